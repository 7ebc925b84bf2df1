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
| SET[3:0] | in | Integrator current, (SET + 1) x 20 uA. Only SET = 8 is characterised, and every specification row is given there. At SET = 0 the output fails. The stepped bench at tt, run on a copy with SET = 0 (extracted core, other blocks schematic), gave no edge on OUT at any of its 18 code slots, with OUT held high |
| OUT | out | 1 GHz CMOS clock for four sg13g2_buf_16 inputs and 20 fF of wire |
| VDD, VSS | supply | 1.08 to 1.32 V |

The phase is 1.406 deg x (code + 0.5) plus a fixed offset. A higher code delays OUT. With
x = code mod 64 and q = code div 64, the I mixer weighs 127 - 2x and the Q mixer 1 + 2x in even
quadrants, and the two swap in odd quadrants. I is negative in quadrants 1 and 2, and Q in
quadrants 2 and 3.

The decoder drives SEG_I[17:0] and SEG_Q[17:0] from one register bank. Bits 0, 1 and 2 steer
the slices of weight 1, 2 and 4, and bits 3 to 17 the fifteen slices of weight 8. A set bit steers
its slice to the positive input pair.

## Results

The [Tauquad datasheet](doc/datasheet.rst) gives every figure with its limit, source and run.

Figures come from the clean-clone run of `.ci/run` on commit 20b8ca9 with 8 jobs, which runs
`signoff run signoff/tauquad.toml -j 8` on the whole circuit with the drawn mixers core extracted
and reduced (`make extracted`), and the blocks around it as schematics. signoff labels these rows
"schematic" because the blocks around the core are not drawn. The linearity rows come from the
error model, whose block runs simulate the same netlists. Rows marked unmet stand in
`signoff/pending` with their reasons, best figures and attempts. The run ended in SIGNOFF OPEN.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|---|
| function_typical | sweep.error_max_deg, every eighth code | at most 4 deg | 2.52 | | | | met |
| monotonic | steps.min_step_deg | at least 0 deg | 1.01 | 0.78 | 0.60 | 1.09 | met |
| function_corners | steps.error_max_deg, stepped codes | at most 4 deg | 2.47 | 4.29 | 6.03 | 3.24 | unmet at ss_cold and ss_hot |
| linearity | model.error_max_deg, 256 codes, worst of 8 seeds | at most 4 deg | 3.17 | 3.80 | 5.77 | 3.59 | unmet at ss_hot |
| agreement | steps.model_gap_deg, nine monotonic codes | at most 1.5 deg | 0.19 | 0.22 | 0.26 | 0.25 | met |
| duty_low | steps.duty_min_pct | at least 47% | 51.16 | 51.44 | 51.29 | 50.65 | met |
| duty_high | steps.duty_max_pct | at most 53% | 51.31 | 51.51 | 51.41 | 50.90 | met |
| duty_mismatch | duty.deviation_max_pct, 8 seeds | at most 3% | 1.32 | | | | met |
| supply_pushing | supply.edge_pp_ps | at most 5 ps | 2.30 | 4.00 | 3.63 | 2.01 | met |
| power | power.power_mw, code 32 | at most 8 mW | 7.73 | | | | met |
| cmfb_margin | cmfb.phase_margin_deg, SET = 8 | at least 45 deg | 52.9 | 52.3 | 60.5 | 50.8 | met |
| startup | startup.settle_ns | at most 200 ns | 61.2 | 72.9 | 145.9 | 40.6 | met |
| decoder_bench | decoder.failures | 0 | 0 | | | | met |
| decoder_reset | decoder.unknown_after_reset | 0 | 0 | | | | met |
| flow_slack_slow | flow.slack_slow_ns | at least 0 ns | 0.325 | | | | met |
| flow_slack_fast | flow.slack_fast_ns | at least 0 ns | 0.106 | | | | met |
| flow_violations | flow.violations | 0 | 0 | | | | met |
| segment_order | steps.step_3_4_deg (project row) | 0.7 to 2.1 deg | 1.41 | 1.46 | 1.51 | 1.36 | met |
| repeat | steps.repeat_gap_deg (project row) | at most 0.1 deg | 0.048 | 0.122 | 0.046 | 0.053 | unmet at ss_cold |
| linearity_stretch (stretch) | model.error_max_deg, worst of 8 seeds | at most 2 deg | 3.17 | | | | missed, gates nothing |
| jitter (stretch) | jitter.rms_fs, estimate | at most 300 fs | 971 | 769 | 1238 | 913 | missed, gates nothing |

The model's runs spread as follows over the eight seeds of each corner, in the same CI run. The
model follows the transistors' chain share, and linearity misses at ss_hot, where the chain
after the summing node takes most of the error. At ss_cold the model's error over 256 codes stays
under 4 deg, while function_corners reads 4.29 deg there. The two rows remove their offsets over
different codes (256 against the 15 stepped codes), and the stepped codes meet the model within
0.22 deg at ss_cold after one common offset (agreement row).

| Model figure, 8 seeds | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| error_max_deg, 256 codes | 2.76 to 3.17 | 3.22 to 3.80 | 5.27 to 5.77 | 3.20 to 3.59 |
| sum_error_max_deg, the summing node's own error | 0.79 to 1.22 | 1.01 to 1.42 | 1.12 to 1.39 | 0.74 to 1.19 |
| chain_error_max_deg, the converter's share | 1.98 to 2.12 | 2.73 to 3.03 | 4.91 to 5.55 | 2.41 to 2.52 |
| quadrature_error_deg | -0.49 to 0.43 | -0.66 to 0.43 | -0.73 to 0.39 | -0.39 to 0.49 |
| triangle offset removed, I and Q (mV) | -16.4 to 20.7 | -19.7 to 27.1 | -23.4 to 31.2 | -14.1 to 16.6 |
| converter_delay_ps_per_v | -209 to -198 | -436 to -406 | -314 to -283 | -171 to -159 |
| converter_drift_deg, last two periods of a code | 0.04 to 0.07 | 0.09 to 0.15 | 0.02 to 0.06 | 0.02 to 0.06 |

Without mismatch, in the stepped bench of the same run, the model reads 2.71, 3.20, 5.29 and
3.11 deg over the 256 codes at tt, ss_cold, ss_hot and ff_cold.

Four faults are planted, each a patch under `tests/faults/` that signoff applies to a copy.

| Planted fault | Row | Result in the same run |
|---|---|---|
| CMFB feedforward capacitors tied to VSS | cmfb_margin | caught, 28.0 to 42.0 deg against 45 deg |
| SET2 and SET3 exchanged on the Q integrator's instance | linearity (model) | 15.12 to 26.42 deg in all 32 runs against 4 deg, but not counted, because linearity misses at ss_hot without the fault; listed in `signoff/pending` |
| Weight-2 and weight-4 segment bits swapped in the decoder | decoder_bench | caught, 128 failures |
| One cascode source of the mixers core on the wrong bus (signoff/mixers.toml) | LVS | caught |

The power row counts the analog blocks and the decoder. The analog supply draws 7.559 mW (97.7%)
and the decoder, simulated as the kit's standard cells beside the whole circuit, 0.175 mW (2.3%).

The stepped bench also prints the converter figures of the plan, from the same run.

| Figure of the stepped bench | Plan | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| chain_error_max_deg, OUT less the summing node | at most 1.5 deg | 2.29 | 4.04 | 5.50 | 2.87 |
| sum_error_max_deg, the summing node's own error | at most 1.0 deg | 0.39 | 0.71 | 0.68 | 0.38 |
| inverter_slope_mv_per_ps | printed | 0.68 | 1.65 | 0.68 | 0.43 |
| inverter_delay_ps | at most 80 | 134 | 160 | 171 | 118 |

Block figures at the design corners are printed as stretch rows of the same run, and gate
nothing. Each block bench simulates
the extracted mixers core and the other blocks it needs as schematics. The front-end benches
(frontend_supply, frontend_settle, frontend_startup, bias_headroom) simulate the top level itself
with its real converter and the whole-circuit output load, and hold the segments at static levels
through 200 ohm in place of the decoder, so no part is replaced. The cmfb bench opens one
integrator's CMFB loop inside the top level's front end, the other integrator, the mixers core at
code 0 and the summing and wire loads, and feeds IREF through 1 Mohm and 1 pF. It leaves out the
divider, because both switch gates are held at the divider's mid level, and the converter but for
its bias diode.

| Block figure (stretch row) | Plan | ss_cold | ss_hot |
|---|---|---|---|
| frontend_supply.sum_edge_pp_ps, summing node under the supply sine, extracted core | at most 1.5 ps | 1.48 | 0.78 |
| converter_supply.edge_pp_ps, converter behind ideal triangles, extracted core | at most 2.5 ps | 2.25 | 2.08 |
| converter_chain.lag_spread_deg, codes 16 to 48, extracted core | at most 2 deg | 3.26 | 3.59 |
| mixers_operating_point.source_margin_v, extracted core | at least 0.05 V | 0.092 | 0.049 |
| summing_node.summing_lag_30mhz_ps, extracted core | | 87.5 | 97.5 |

The front-end supply figure had risen from 1.33 and 1.31 ps on the schematic core to 5.26 and
4.46 ps on the first extracted core. Two causes made the rise. The first drawn core coupled
IN_I_N 25.1 fF to VDD and IN_I_P 0.05 fF, and the first reduction moved every coupling to VDD onto
VSS. The bench also opened its code-32 window 1 ns after the code change, where a code-change
transient of the extracted core read 4.70 ps with no supply sine at all. The old front-end
fixture moved the figure by 0.3 ps or less (design notes, Front-end fixture). The core now wires
both inputs of each pair alike, the reduction keeps every coupling to VDD, and the window opens
7.3 ns after the code change, as in the whole circuit's supply bench.

The jitter bench estimates the rms jitter of the rising edge of OUT at code 32. It runs the top
level for 4 ns from the code-32 set state, takes the slope of the converter's inverter outputs
where they cross and the mixers' input levels where the summing node crosses, and then runs .noise
of a second copy of the bias, the extracted mixers core, the summing loads, the converter and the
output load with its inputs held at those levels. It divides the rms noise at the inverter outputs,
from 1 MHz to 20 GHz, by their slope. The figure is an estimate, because ngspice has no periodic
noise analysis and its devices are silent in transient, and the bench prints it as one. It leaves
out the integrators' and the divider's own noise. A post script checks that no noise source is
negative and prints each block's share, and the kit's resistors' share shows that they add noise.
The figures came from `signoff sim signoff/tauquad.toml jitter` at each corner on commit 308937a,
one run at a time, and the clean-clone CI run of 20b8ca9 gave the same rms_fs. The stretch row
gates nothing. Design notes, Jitter estimate,
gives the reasons and the parts left out.

| Figure of the jitter bench, extracted core | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| rms_fs, an estimate | at most 300 fs (stretch) | 971 | 769 | 1238 | 913 |
| noise_uv, at the inverter outputs | | 9534 | 8696 | 8432 | 8912 |
| slope_mv_per_ps, at the inverter outputs | | 9.82 | 11.31 | 6.81 | 9.76 |
| summing_slope_mv_per_ps | | 0.398 | 0.400 | 0.299 | 0.440 |
| resistor_share_pct, the kit's resistors | | 30.9 | 30.8 | 32.4 | 30.4 |
| CPU and wall time of the run | | 26 s, 25 s | 26 s, 25 s | 24 s, 24 s | 28 s, 28 s |

The drawn mixers core, from `signoff run signoff/mixers.toml` in the same run (SIGNOFF PASS):

| Check | Figure |
|---|---|
| DRC (KLayout deck of the kit) | 0 errors |
| LVS (Magic and netgen) | match |
| unit_agreement, extracted core | 0.042, 0.110, 0.170 and 0.030% at tt, ss_cold, ss_hot and ff_cold, against 1% |
| Extracted devices | 2324 fingers, of which 322 are shorted dummies, merged to 398 devices by `make extracted` |
| Extracted capacitors | 2956 (5612 fF), reduced to 972, of which 746 couplings (6925 fF, split couplings counted at both ends) |
| Couplings to VDD | 380 fF, kept as couplings to VDD |
| Mixer inputs | IN_I_P, IN_I_N, IN_Q_P and IN_Q_N carry 176.7, 177.4, 177.4 and 177.5 fF, of which 26.5, 27.6, 27.6 and 27.6 fF to VDD |
| Planted layout fault (one cascode source on the wrong bus) | caught by LVS |

The IP's area is set by its supply filters, not by the drawn core. `make area`, which `make test`
printed in the same run, reads every capacitor and resistor of the cells and the drawn core's
GDS. A capacitor counts its cap_cmim plate and a resistor its drawn body, without heads,
enclosures or spacing, so the real footprint is somewhat larger. The specification sets no area limit.

| Block | Capacitors | Capacitor area | Resistors | Resistor area |
|---|---|---|---|---|
| top level (decoupling 100 pF, damping 200 pF, summing loads) | 2 | 0.2023 mm2 | 3 | 0.00014 mm2 |
| bias | 6 | 0.0045 mm2 | 5 | 0.00020 mm2 |
| divider (rail filter 190 pF) | 1 | 0.1246 mm2 | 5 | 0.00015 mm2 |
| integrators, both | 16 | 0.0051 mm2 | 10 | 0.00044 mm2 |
| converter (quiet rail 450 pF, amplifier rail 300 pF) | 17 | 0.5097 mm2 | 16 | 0.00053 mm2 |
| all passives | 42 | 0.8462 mm2 | 39 | 0.0014 mm2 |
| drawn mixers core, bounding box 436.8 um by 166.7 um | | 0.0728 mm2 | | |

Each ngspice run is one thread. The stepped bench runs two transients side by side, each from
the set state at code 0, the sweep four, one for each quadrant from the set state at its first
code, the start-up bench the start-up beside a 16 ns run from the set state, and the power bench
the whole circuit beside the decoder as the kit's standard cells. The other benches run one
transient. The whole-circuit transients use the trapezoidal rule at reltol 3e-4 with steps of up
to 10 ps (the start-up bench 1e-3 and 20 ps). Each command bench prints the CPU time of its
ngspice runs. The table gives the clean-clone run of `.ci/run` on commit 20b8ca9 on 8 cores,
where up to eight runs and their parts shared the cores. `.ci/run` took 22 minutes 11 seconds,
and every run finished within 5 minutes. signoff ran the rows in 753 s and the planted faults in
556 s after them. The faults run side by side with two jobs each, so the 32 model runs of the
linearity fault set the time of that stage. The machine of this run was about twice as fast as
that of the earlier record, whose supply runs took 231 to 266 s of CPU against 96 to 109 s here.

| Bench | Simulated length | CPU time per run | Wall time per run | Runs |
|---|---|---|---|---|
| steps | two transients of 80 ns, then the model's block runs | 301 to 333 s | 252 to 278 s | 4 corners |
| sweep | four transients of 72 ns | 435 s | 166 s | tt |
| supply | 64 ns | 96 to 109 s | 96 to 118 s | 4 corners |
| duty | 36 ns | 55 to 63 s | 63 to 74 s | 8 seeds at tt |
| power | 20 ns of the whole circuit beside 49 ns of the gate-level decoder | 70 s for both | 55 s | tt |
| startup | 200 ns from zero, beside 16 ns from the set state | 190 to 213 s | 210 to 230 s | 4 corners |
| model | 13 ns of the top level, 4 DC sweeps and 2 .ac of the mixers, 65 ns and twice 6 ns of the converter | 41 to 49 s | 46 to 86 s | 8 seeds at 4 corners, and again for the planted fault |
| flow | OpenROAD flow of the decoder on two cores | | 100 s | once |
| cmfb | .op and .ac at SET = 8, 0 and 15 | at most the wall time | 26 to 49 s | 4 corners |
| frontend_supply | 75 ns, top level with static segments | at most the wall time | 113 to 117 s | ss_cold, ss_hot |
| converter_chain | converter alone, 3 codes | at most the wall time | 45 to 57 s | ss_cold, ss_hot |
| converter_supply | converter alone | at most the wall time | 30 to 31 s | ss_cold, ss_hot |
| summing_node, mixers_operating_point | .op and .ac | at most the wall time | 2 to 3 s | ss_cold, ss_hot |
| decoder | Icarus | at most the wall time | about 1 s | once |
| mixers_core (signoff/mixers.toml, beside the rest) | extracted core | at most the wall time | 86 to 202 s | 4 corners |
| jitter | 4 ns of the top level, then .noise of a copy | at most the wall time | 39 to 51 s | 4 corners |

signoff starts runs in the order of the specification's rows, so the four stepped runs start
first and the start-up runs near the middle. The deck benches print no CPU time. Each runs one
ngspice thread, so its CPU time is at most its wall time, which includes the time that other runs
took from it.

## Error model

The linearity row is judged on a model, because 256 codes at four corners with eight mismatch
samples are far too long for transistors. The command bench `model` (`tauquad/model.py`, with
its block runs in `tauquad/blocks.py`) simulates three blocks at the corner and sample that
signoff gives, through the header and netlist of that run, and reads nothing from another run.

| Block run | What it simulates | What the model takes |
|---|---|---|
| Front end | The top level at code 32 with static segments, 13 ns from the set state | The differential I and Q triangles at the mixer inputs over the last period, with their levels |
| Mixers | The top level's mixers core, summing loads and converter, with DC sources on the mixer inputs and VBU and the converter's bias held at their levels in the front-end run. Each mixer is swept over the triangle's range with every slice on its plus pair and then on its minus pair. An .ac run gives the summing node's response at 1 to 64 GHz | Each slice's current into the array in either state, with its own mismatch, the summing node's volts per ampere, and its response |
| Converter | The top level's bias and converter with the whole-circuit output load, from the whole circuit's set state, fed the model's own summing-node wave of 20 codes of the first quadrant for three periods each, and code 32 at VDD and VDD + 20 mV | The converter's lag behind the summing node by position in the quadrant, its duty cycle, its delay against VDD, and the change of its lag over each code's last two periods |

For each of the 256 codes the model takes the slice bits that the decoder registers, adds each
slice's current on the pair its bit selects along the triangles, filters the sum by the summing
node's response, and takes the phase of the squared wave about its mean, the midpoint of its
rising and falling crossings. It then adds the converter's lag at the code's position. The bench
prints every code's phase, error_max_deg against the linear law with one common offset removed,
and the parts behind it, and writes `model_phases.csv` into its run folder.

Stand-ins are used in the block runs, and nowhere else. DC sources hold the mixer inputs in the
mixers run, and VBU and the converter's bias node are held there at the levels that the
front-end run ended on, in place of the bias block. An ideal behavioural source carries the
model's summing-node wave to the converter's inputs, so the converter's kick-back into the
summing node is left out, and the bias block's outputs for the divider and integrators are held
at fixed levels in the converter run.

The stepped bench runs the same model at its own corner without mismatch and prints
model_gap_deg, the largest gap between model and transistors over the nine monotonic codes after
one common offset (the agreement row). `make mismatch-agreement` runs the stepped bench with
eight mismatch samples at tt, outside CI, so that the model meets each sample's transistors.

The planted fault `tests/faults/integrator_q_setting_swapped.patch` exchanges SET2 and SET3 on
the Q integrator's instance, so the Q integrator runs at 100 uA against 180 uA. The model's
front-end run reads the top level, so the fault reaches the model through its triangles.

## Decoder flow

The decoder is placed and routed by the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2),
which is the command bench `flow`. You run it with `make flow`, or as signoff does with
`signoff sim signoff/tauquad.toml flow --corner tt --out build/work/flow`. `flow/run.sh`
synthesises `rtl/decoder.sv` through the slang front end of Yosys, places and routes it for the
250 MHz update clock on two cores, times the extracted layout at the kit's slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty with a 5% derate on cells and nets, and checks the GDS with the
kit's minimal KLayout deck. Its work folder is `build/flow`, or the run folder that signoff gives.
You need OpenROAD and the flow scripts at `$FLOW_HOME` (`/opt/orfs/flow`).

The bench prints three figures, which `tauquad/flow.py` reads from the flow's own reports.

| Figure | Meaning | Limit |
|---|---|---|
| slack_slow_ns | Worst setup, hold, recovery or removal slack at the slow corner | at least 0 ns |
| slack_fast_ns | The same at the fast corner | at least 0 ns |
| violations | Routing DRC errors, nets that break the antenna rule, max slew, capacitance and fanout violations, and items of the KLayout deck | 0 |

The KLayout count leaves out the deck's fifteen global density rules. They are judged on the
whole chip after fill, and a block this small fails every one of them.

The run of `signoff sim signoff/tauquad.toml flow --corner tt --out build/work/flow` on commit
b163068 met all three rows. It took 65 s of wall time and 69 s of CPU time.

| Result | Slow corner | Fast corner |
|---|---|---|
| Setup slack | 0.779 ns | 1.699 ns |
| Hold slack (output SEG_Q[14]) | 0.325 ns | 0.106 ns |
| Recovery and removal slack of RST_N | 1.317 and 0.769 ns | 1.926 and 0.385 ns |
| Printed figure | slack_slow_ns = 0.3250 | slack_fast_ns = 0.1064 |

| Result | Value |
|---|---|
| violations | 0 (routing 0, antenna 0, slew, capacitance and fanout 0, KLayout 0) |
| Die | 124.4 um by 124.4 um, core 7720 um2 |
| Cells | 206, of which 36 registers, 9 clock buffers and 61 port and repair buffers, 42% of the core |

`doc/decoder_layout.png` shows the routed decoder, with the segment outputs on the top edge, which
faces the mixers core, and CODE, UPD_CLK and RST_N on the bottom edge.

The planted logic fault `tests/faults/decoder_weight_bits_swapped.patch` swaps the weight-2 and
weight-4 binary segment bits. On a patched copy of this commit,
`signoff sim signoff/tauquad.toml decoder --corner tt` printed failures = 128 and missed the row
decoder_bench, which the `[[fault]]` entry names. The unpatched design prints failures = 0.

## Use

You need the machine's ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout and `signoff`, the
project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` means signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test`
prints.

| Command | What it does |
|---|---|
| `make sim` | Runs the preview bench at tt (`CORNER=ss_cold` for another) and prints each code's phase and its error against the linear law. It simulates the whole circuit at codes 0, 64, 128 and 192, each for 12 ns from its own set state, one after another, and took 82 s of CPU (94 s for the whole target) at tt. It gates nothing, and ends by naming the full runs |
| `make datasheet RUN="the clean-clone CI run of COMMIT"` | Generates the datasheet's table of figures and its plots from the last `signoff run` of both configurations and the last `make sim` |
| `make test` | Builds the decoder and the layout, runs pytest, runs `signoff run` on `signoff/mixers.toml` and `signoff/tauquad.toml` with `JOBS` jobs, and prints the open items |
| `make layout` | Draws the mixers core into `build/layout/tauquad_mixers.gds` (`make layout-picture` pictures it) |
| `make flow` | Runs the decoder through the kit's OpenROAD flow in `build/flow` and prints its slack at both corners and its violations |
| `make flow-picture` | Pictures the routed decoder into `doc/decoder_layout.png`, and runs the flow first if it has not run |
| `make extracted` | Extracts the drawn core and reduces it into `build/extracted/tauquad_mixers_merged.spice`, the netlist that the whole-circuit benches simulate |
| `python3 -m tauquad.state` | Settles the whole circuit at codes 0 and 32 at each corner and at codes 64, 128 and 192 at tt (`settle` bench), writes every node's level into `tb/initial_state*.inc`, then settles the front end alone for its block benches |
| `make block BENCH=converter_chain CORNER=ss_hot` | Runs one block bench at one corner through `signoff sim` |
| `make mismatch-agreement` | Runs the stepped bench with eight mismatch samples at tt, outside CI, and prints each sample's gap between model and transistors |
| `make crossed` | Runs each block's shortest bench at the four crossed corners of `tb/crossed/crossed.toml` |
| `make area` | Prints the area of every block's capacitors and resistors and the drawn core's bounding box |
| `python3 -m tauquad.extraction --report-couplings IN_I_P,IN_I_N build/extracted/tauquad_mixers.spice` | Prints each named net's capacitance to every rail and signal net in Magic's netlist |

CI runs `.ci/run`, which installs what the checks use and calls `make test` with one job for
each core.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, and the top level `tauquad_analog` |
| layout/ | The Magic script that draws the mixers core, and the picture script of the core and the routed decoder |
| rtl/ | The decoder |
| flow/ | The decoder's OpenROAD flow configuration, constraints, hooks and bench script |
| tb/ | Whole-circuit decks and their fixture, the decoder testbench, block benches in tb/blocks/, the crossed corners in tb/crossed/ |
| tauquad/ | Phase measurement, bench drivers, the error model and its block runs, the law calculation, the extraction reduction and its coupling report, the set-state generator, the code-source generator, the decoder's gate netlist for ngspice, and the area report |
| signoff/ | The configurations, the locked limits copy and the open items |
| tests/ | pytest, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | Design review, design notes, the layout picture |
