# Tauquad

Tauquad is an 8-bit clock phase interpolator for memory-interface deskew on IHP SG13G2, built
from 1.2 V MOS only. It divides a 2 GHz differential clock into 1 GHz quadrature square waves,
turns each into a triangle with a current-steering integrator, and sums the two triangles in a
pair of mixers whose tails are segmented current DACs. The weighted sum of two triangles crosses
zero linearly in the weight ratio, so the output phase moves by 1.406 deg (3.9 ps) per code with
no correction table. A CML-to-CMOS converter, AC-coupled from the summing node, squares the sum
and drives the output. The mixers core is drawn by a Magic script and judged on its own with
DRC, LVS and one row on the extracted layout.

```
CLK2G_P/N -> divider (CML /2) -I-> integrator I -AC-> +------------+
                              -Q-> integrator Q -AC-> |   mixers   | -SUM_P/N-AC-> converter -> OUT -> 4 x sg13g2_buf_16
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

Figures come from `signoff run signoff/tauquad.toml -j 8` in `.ci/run` on a clean clone, which
took 50 minutes of wall time on 8 cores. They are schematic figures. The blocks carry estimated
wire loads, except inside the mixers core, whose estimates LVS refuses. The whole-circuit rows do
not run on the extracted mixers core yet, because it made every whole-circuit run 1.37 times
slower, which would take the sweep past signoff's 30-minute stop on this machine. The drawn core
is judged in `signoff/mixers.toml`. Rows marked unmet stand in `signoff/pending` with their reasons
and their best figures.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|---|
| function_typical | sweep.error_max_deg, every eighth code | at most 4 deg | 1.79 | | | | met |
| monotonic | steps.min_step_deg | at least 0 deg | 1.00 | 0.97 | 0.77 | 1.11 | met |
| function_corners | steps.error_max_deg, stepped codes | at most 4 deg | 2.35 | 3.03 | 4.81 | 1.46 | unmet at ss_hot |
| duty_low | steps.duty_min_pct | at least 47% | 50.38 | 50.74 | 50.45 | 50.17 | met |
| duty_high | steps.duty_max_pct | at most 53% | 51.32 | 51.43 | 50.93 | 50.82 | met |
| duty_mismatch | duty.deviation_max_pct, 8 seeds | at most 3% | 1.50 | | | | met |
| supply_pushing | supply.edge_pp_ps | at most 5 ps | 4.22 | 6.68 | 6.98 | 3.25 | unmet at ss_cold and ss_hot |
| power | power.power_mw, code 32 | at most 8 mW | 7.68 | | | | met |
| cmfb_margin | cmfb.phase_margin_deg, SET = 8 | at least 45 deg | 54.8 | 53.5 | 62.3 | 53.0 | met |
| startup | startup.settle_ns | at most 200 ns | 128.7 | refused | refused | 93.2 | unmet at ss_cold and ss_hot |
| decoder_bench | decoder.failures | 0 | 0 | | | | met |
| decoder_reset | decoder.unknown_after_reset | 0 | 0 | | | | met |
| segment_order | steps.step_3_4_deg (project row) | 0.7 to 2.1 deg | 1.37 | 1.16 | 1.33 | 1.34 | met |
| repeat | steps.repeat_gap_deg (project row) | at most 0.1 deg | 0.006 | 0.366 | 0.00004 | 0.051 | unmet at ss_cold |
| linearity, agreement | error model | 4 and 1.5 deg | | | | | not built |
| flow_slack_slow, flow_slack_fast, flow_violations | decoder flow | 0 | | | | | not built |

The stepped bench also prints the converter figures of the plan. They are schematic figures from
the same run.

| Figure of the stepped bench | Plan | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| chain_error_max_deg, OUT less the summing node | at most 2 deg | 2.46 | 2.97 | 4.42 | 1.74 |
| sum_error_max_deg, the summing node's own error | | 0.46 | 0.76 | 0.65 | 0.40 |
| inverter_slope_mv_per_ps | at least 5 | 4.38 | 6.73 | 3.50 | 3.85 |
| inverter_delay_ps | at most 50 | 76.0 | 106.1 | 117.9 | 58.6 |
| inverter_bias_settle_ns | at most 2 | 0 | 1 | 0 | 0 |

The stretch rows (linearity_stretch and the jitter estimate) have no bench yet.

Block figures at the design corners are printed as stretch rows of the same run, and gate nothing.

| Block figure (stretch row) | Plan | ss_cold | ss_hot |
|---|---|---|---|
| frontend_supply.sum_edge_pp_ps, summing node under the supply sine | at most 1.5 ps | 1.33 | 1.31 |
| converter_supply.edge_pp_ps, converter alone | at most 2.5 ps | 3.67 | 3.75 |
| converter_chain.lag_spread_deg, codes 16 to 48 | at most 2 deg | 3.54 | 4.90 |
| mixers_operating_point.source_margin_v | at least 0.05 V | 0.092 | 0.049 |
| summing_node.summing_lag_30mhz_ps | | 74.1 | 80.6 |

The drawn mixers core, from `signoff run signoff/mixers.toml` in the same CI run (SIGNOFF PASS, about 4 minutes):

| Check | Figure |
|---|---|
| DRC (KLayout deck of the kit) | 0 errors |
| LVS (Magic and netgen) | match |
| unit_agreement, extracted core | 0.17% at worst (ss_hot), against at most 1% |
| Area | 72,385 um2 |
| Extracted devices | 2324 fingers, of which 322 are shorted dummies, merged to 398 devices by `make extracted` |
| Planted layout fault (one cascode source on the wrong bus) | caught by LVS |

Each bench runs ngspice on one thread. The CPU time of each run below is the wall time of its
folder in the same sign-off run, with one run on each of the 8 cores. On this machine a
whole-circuit run costs about 6.5 CPU-seconds per simulated nanosecond, so the stepped bench,
the sweep and the start-up bench exceed the 10-minute aim, and that stands in `signoff/pending`.

| Bench | Simulated length | CPU time per run | Runs |
|---|---|---|---|
| steps | 156 ns | 826 to 1030 s | 4 corners |
| sweep | 276 ns | 1734 s | tt |
| supply | 68 ns | 386 to 487 s | 4 corners |
| duty | 44 ns | 237 to 327 s, one seed 684 s | 8 seeds at tt |
| power | 40 ns | 238 s | tt |
| startup | 252 ns | 1260 to 1393 s, with steps of up to 10 ps | 4 corners |
| cmfb | .op and .ac | 2 to 4 s | 4 corners |
| frontend_supply | 68 ns, front end only | 338 to 438 s | ss_cold, ss_hot |
| converter_chain | converter alone, 3 codes | 141 to 158 s | ss_cold, ss_hot |
| converter_supply | converter alone | 114 to 116 s | ss_cold, ss_hot |
| summing_node, mixers_operating_point | .op and .ac | under 10 s | ss_cold, ss_hot |
| decoder | Icarus | under 1 s | once |
| mixers_core (signoff/mixers.toml) | extracted core, .op steps | about 45 s | 4 corners |

## Use

You need the machine's ngspice, Icarus Verilog, Magic, Netgen, KLayout and `signoff`, the
project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` means signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test`
prints.

| Command | What it does |
|---|---|
| `make sim` | Runs the stepped bench at tt (`CORNER=ss_cold` for another) and prints the phase of each code |
| `make test` | Builds the decoder and the layout, runs pytest, runs `signoff run` on `signoff/mixers.toml` and `signoff/tauquad.toml` with `JOBS` jobs, and prints the open items |
| `make layout` | Draws the mixers core into `build/layout/tauquad_mixers.gds` (`make layout-picture` pictures it) |
| `make extracted` | Extracts the drawn core and reduces it into `build/extracted/tauquad_mixers_merged.spice`, the netlist that the whole-circuit benches simulate |
| `python3 -m tauquad.state` | Settles the whole circuit at code 0 at each corner (`settle` bench) and writes every node's level into `tb/initial_state.inc` |
| `make block BENCH=converter_chain CORNER=ss_hot` | Runs one block bench at one corner through `signoff sim` |
| `make crossed` | Runs each block's shortest bench at the four crossed corners of `tb/crossed/crossed.toml` |

CI runs `.ci/run`, which installs what the checks use and calls `make test` with one job for
each core.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, and the top level `tauquad_analog` |
| layout/ | The Magic script that draws the mixers core, and its picture script |
| rtl/ | The decoder |
| tb/ | Whole-circuit decks and their fixture, the decoder testbench, block benches in tb/blocks/, the crossed corners in tb/crossed/ |
| tauquad/ | Phase measurement, bench drivers, the law calculation, the extraction reduction, the set-state generator and the code-source generator |
| signoff/ | The configurations, the locked limits copy and the open items |
| tests/ | pytest, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | Design review, design notes, the layout picture |
