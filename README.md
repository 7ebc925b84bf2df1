# Tauquad

Tauquad is an 8-bit clock phase interpolator for memory-interface deskew on IHP SG13G2, built
from 1.2 V MOS only. It divides a 2 GHz differential clock into 1 GHz quadrature square waves,
turns each into a triangle with a current-steering integrator, and sums the two triangles in a
pair of mixers whose tails are segmented current DACs. The weighted sum of two triangles crosses
zero linearly in the weight ratio, so the output phase moves by 1.406 deg (3.9 ps) per code with
no correction table. A CML-to-CMOS converter squares the sum and drives the output.

```
CLK2G_P/N -> divider (CML /2) -I-> integrator I -AC-> +------------+
                              -Q-> integrator Q -AC-> |   mixers   | -SUM_P/N-> converter -> OUT -> 4 x sg13g2_buf_16
IREF -> bias -> tails, VBU, VCM_INT, VCM_REF          | (cascoded  |
SET[3:0] -----------------------> integrator current  |  sum, DAC  |
CODE[7:0], UPD_CLK, RST_N -> decoder -SEG_I, SEG_Q--> |   tails)   |
                                                      +------------+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK2G_P, CLK2G_N | in | 2 GHz differential clock, 0.4 V swing around 0.75 V |
| IREF | in | 100 uA reference current, sunk into a diode-connected NMOS |
| UPD_CLK | in | 250 MHz code-update clock, CMOS levels |
| RST_N | in | Asynchronous active-low reset of the decoder, which selects code 0 |
| CODE[7:0] | in | Phase code, registered on the rising edge of UPD_CLK |
| SET[3:0] | in | Integrator current, (SET + 1) x 20 uA, 8 for every specification row |
| OUT | out | 1 GHz CMOS clock for four sg13g2_buf_16 inputs and 20 fF of wire |
| VDD, VSS | supply | 1.08 to 1.32 V |

The phase is 1.406 deg x (code + 0.5) plus a fixed offset. With x = code mod 64 and
q = code div 64, the I mixer weighs 127 - 2x and the Q mixer 1 + 2x in even quadrants, and the
two swap in odd quadrants. I is negative in quadrants 1 and 2, and Q in quadrants 2 and 3.

The decoder drives SEG_I[17:0] and SEG_Q[17:0] from one register bank. Bits 0, 1 and 2 steer
the slices of weight 1, 2 and 4, and bits 3 to 17 the fifteen slices of weight 8. A set bit steers
its slice to the positive input pair.

## Results

Figures come from `signoff run signoff/tauquad.toml -j 8` (the run that `make test` makes) on the
schematic, with estimated wire loads and no block drawn yet. Rows marked unmet stand in
`signoff/pending` with their reasons.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|---|
| function_typical | sweep.error_max_deg, every eighth code | at most 4 deg | 3.94 | | | | met |
| monotonic | steps.min_step_deg | at least 0 deg | 0.67 | 0.15 | 0.24 | 0.88 | met |
| function_corners | steps.error_max_deg, stepped codes | at most 4 deg | 5.38 | 15.0 | 11.1 | 3.18 | unmet |
| duty_low | steps.duty_min_pct | at least 47% | 50.45 | 50.68 | 50.74 | 50.37 | met |
| duty_high | steps.duty_max_pct | at most 53% | 51.26 | 51.73 | 51.80 | 50.99 | met |
| duty_mismatch | duty.deviation_max_pct, 8 seeds | at most 3% | 1.07 | | | | met |
| supply_pushing | supply.edge_pp_ps | at most 5 ps | 8.94 | 30.4 | 32.9 | 5.75 | unmet |
| power | power.power_mw, code 32 | at most 8 mW | 5.74 | | | | met |
| cmfb_margin | cmfb.phase_margin_deg, SET = 8 | at least 45 deg | 52.0 | 52.1 | 59.3 | 49.4 | met |
| startup | startup.settle_ns | at most 200 ns | 120 | 129 | 149 | 96 | met |
| decoder_bench | decoder.failures | 0 | 0 | | | | met |
| decoder_reset | decoder.unknown_after_reset | 0 | 0 | | | | met |
| segment_order | steps.step_3_4_deg (project row) | 0.7 to 2.1 deg | 1.36 | 1.89 | 1.80 | 1.35 | met |
| repeat | steps.repeat_gap_deg (project row) | at most 0.1 deg | 0.02 | 0.71 | 0.52 | 0.06 | unmet |
| linearity, agreement | error model | 4 and 1.5 deg | | | | | not built |
| flow_slack_slow, flow_slack_fast, flow_violations | decoder flow | 0 | | | | | not built |

The stretch rows (linearity_stretch and the jitter estimate) have no bench yet.

Each bench runs ngspice on one thread. The CPU time of each run, taken as the wall time of its
folder in the same sign-off run on 8 cores, is given below. The whole spec check took 20 minutes.

| Bench | Simulated length | CPU time per run | Runs |
|---|---|---|---|
| steps | 156 ns | 368 to 451 s | 4 corners |
| sweep | 276 ns | 816 s | tt |
| supply | 68 ns | 159 to 193 s | 4 corners |
| duty | 44 ns | 122 to 135 s | 8 seeds at tt |
| power | 40 ns | 100 s | tt |
| startup | 252 ns | 638 to 767 s | 4 corners |
| cmfb | .op and .ac | 1 s | 4 corners |
| decoder | Icarus | under 1 s | once |

## Use

You need the machine's ngspice, Icarus Verilog and `signoff`, the project's sign-off tool. Only a
last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make sim` | Runs the stepped bench at tt (`CORNER=ss_cold` for another) and prints the phase of each code |
| `make test` | Builds the decoder, runs pytest, runs `signoff run signoff/tauquad.toml -j 8` and prints the open items |
| `make converter-supply` | Converter alone with the supply sine at ss_hot and ss_cold |
| `make summing-node` | Summing node and converter front end time constant at ss_hot |

CI runs `.ci/run`, which installs what the checks use and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, and the top level `tauquad_analog` |
| rtl/ | The decoder |
| tb/ | Whole-circuit decks and their fixture, the decoder testbench, block benches in tb/blocks/ |
| tauquad/ | Phase measurement, bench drivers and the code-source generator |
| signoff/ | The configuration, the locked limits copy and the open items |
| tests/ | pytest, with inputs in tests/cases/ |
| doc/ | Design review, design notes |
