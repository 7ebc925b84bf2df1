Design review
=============

Tauquad's plan was reviewed before design by reviewers who had no part in it and who worked
concrete failing cases by hand. A second review of the plan added two more cases. The first
circuit was then rerun at every corner with its inner nodes saved (cases C1 to C4), and the
revised converter plan was checked by hand calculation (cases D1 to D6). The table gives each
case that held, the fix that the design carries, and the test or run that covers it. A case
marked open has no covering run yet, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The summing node carries every array drain, so its pole (66 to 78 ps) bends the phase law
       near each quadrant corner by 1.4 deg or more, which a model of summed currents cannot see.
     - Serious
     - A common-gate cascode on each side isolates the array drains. The node and the converter
       front end must settle within 40 ps at ss_hot.
     - ``make block BENCH=summing_node CORNER=ss_hot`` (block run, recorded in the design notes),
       the agreement row (steps.model_gap_deg) at every corner, and the 100 ps pole test of
       ``tests/test_model.py``.
   * - R2
     - Common-mode feedback leaves the integrator's differential level free, so PMOS mismatch puts
       about 25 mV of offset on the triangle and moves the duty cycle by 12 points.
     - Serious
     - The triangle reaches the mixers through series cap_cmim, and the mixer inputs sit at
       VCM_REF through rppd.
     - duty_mismatch (8 seeds at tt), and the linearity row (model, 8 seeds at every corner).
   * - R3
     - Two CMOS stages and an inverter threshold that follows VDD/2 move the edges by 5.3 to 8.6 ps
       under the supply sine, over the 5 ps limit.
     - Serious
     - The converter's CML stages give at least 10 mV/ps, its first CMOS stage is a cross-coupled
       pair of AC-coupled self-biased inverters, and one driver drives OUT.
     - supply_pushing at every corner, and ``make block BENCH=converter_supply`` at ss_hot and
       ss_cold.
   * - R4
     - With the triangle DC-coupled, the mixer input pair sits in weak inversion at ss_cold and
       compresses the triangle by 4.8 to 5.9 deg.
     - Serious
     - AC coupling frees VCM_REF, which a replica half-slice sets, and the input devices keep at
       least 0.15 V of overdrive at ss_cold and ff_cold.
     - function_corners, and the slice DC sweep ``tb/blocks/mixers_slice_dc.sp``.
   * - R5
     - A core of separate unit cells and unbounded benches take CI past 30 minutes.
     - Serious
     - Each slice is one device per function, every bench but start-up starts from a set state,
       and each bench states its length.
     - The CPU time of each bench in the CI log, listed in the README.
   * - R6
     - Benches that start from the DC operating point see the integrator clamped for several leak
       time constants, and a start-up figure can call a slow drift settled.
     - Serious
     - Time constants of at most 25 ns, a set state (.ic) settled at the opening code of each
       transient with 8 ns of lead-in before its first code slot, a measurement that refuses a
       drifting window, and code 0 repeated at the end of the steps bench.
     - The steps bench's repeat_gap_deg row, the drift test of the measurement, and the startup row.
   * - R7
     - A model that reports one zero crossing turns summed pair offset into phase that the
       transistors do not show.
     - Moderate
     - The model squares the weighted sum about its mean and takes the phase of its fundamental.
     - The summed-offset test of ``tests/test_error_model.py``, and the agreement row.
   * - R8
     - The phase law's step was written as T/512 per code instead of T/256.
     - Moderate
     - Corrected to 1.406 deg per code.
     - The measurement's delay test (one step reads 1.406 deg), and the ideal-blocks test of
       ``tests/test_error_model.py`` (1.406 deg per code within 0.001 deg).
   * - R9
     - A CMFB margin taken with the switch pair driven statically describes a clamped state, and
       one SET value hides a loop gain that moves several times.
     - Moderate
     - The cmfb bench biases both switch gates equally, refuses its figure unless both outputs lie
       within 10 mV of VCM_INT, and prints the margin at SET = 0 and 15 too.
     - cmfb_margin.
   * - R10
     - A fixed VCM_INT fails ff_cold (switch pair in triode) or ss_cold (PMOS loads out of
       saturation).
     - Moderate
     - VCM_INT is referenced to VDD, about 0.45 V below it.
     - ``tb/blocks/integrator_divider.sp`` at ff_cold and ss_cold, and function_corners.
   * - S1
     - Nothing defined which SEG bit drives which binary slice. Swapped weight-2 and weight-4
       slices pass every stepped and swept code, because there n[2] always equals n[1], yet code 3
       lies 2.8 deg late and code 4 2.8 deg early.
     - Serious
     - SEG_x0, SEG_x1 and SEG_x2 drive the slices of weight 1, 2 and 4, and SEG_x3 to SEG_x17 the
       weight-8 slices. The steps bench steps codes 3 and 4.
     - The project row segment_order (steps.step_3_4_deg within 0.7 to 2.1 deg), and the decoder
       testbench, which checks each bit's weight.
   * - S2
     - The first converter stage clips, so mixer and amplifier offsets are already edge shifts
       before the AC coupling. 5 mV of offset leaves about 23 ps of pulse-width error after it.
     - Serious
     - Open. A slow differential feedback from the limited output to the first-stage loads,
       filtered by rppd and cap_cmim, was built and measured but not kept, because its loop gain
       of about 1 removed only half of a 5 mV offset's duty error and it added supply pushing.
     - duty_mismatch (8 seeds at tt, 1.07% at worst), which does not yet reach the 3-sigma case.
   * - C1
     - The first circuit's self-biased inverters decided about 210 ps after their inputs crossed at
       ss_cold, with 1.1 mV/ps on each input. The next corner of the summed triangles fell inside
       that interval and bent the law late in each quadrant (15.0 deg at ss_cold).
     - Serious
     - The converter is AC-coupled from the summing node, each stage sits on a level set for its
       own tail, and the first rail-to-rail inverter sees at least 5 mV/ps.
     - function_corners at every corner, and the chain figures that the steps bench prints
       (inverter slope and delay).
   * - C2
     - Supply ripple put common mode on the summing node, a second tail in triode turned it into
       current, and each inverter decided alone against its own threshold, so OUT moved 22.6 to
       31.8 ps at ss_cold.
     - Serious
     - Tails at least 50 mV inside saturation, a decision that follows the input difference, and
       a quiet rail for the CMOS part.
     - supply_pushing at every corner, and the converter supply block bench.
   * - C3
     - Every bench started from tt's node levels, so the slow corners were still settling when the
       codes were measured (repeat 0.71 deg at ss_cold).
     - Moderate
     - A set state for each corner, generated from a block run and committed with its generator.
     - The repeat row at every corner.
   * - C4
     - The mixers' unit source kept 17 mV above saturation at ss_hot, a converter tail was in triode
       at both slow corners, and the bias PMOS outputs moved by -5 to +11% over corners.
     - Moderate
     - Wider unit sources, tails set by replica levels, and cascoded bias mirrors.
     - The operating-point figures of the bias and mixers block benches at ss_cold, ss_hot and
       ff_cold.
   * - D1
     - A gain of 17 to 32 from two resistor-loaded stages leaves each stage a loaded unity-gain
       frequency of 6 to 10 GHz, so the chain lags enough to cost 2.5 to 4.6 deg.
     - Serious
     - The chain is sized by its share of the law error, about 2 deg, from a stage table run
       through the law calculation with limiting (``tauquad/model.py``).
     - The steps bench's chain share figure at every corner, and the model's tests.
   * - D2
     - A delay-spread figure of 5 ps can be met by three 100 ps poles that still cost 1.27 deg on
       the stepped codes and 1.74 deg over all codes.
     - Serious
     - The figure is the chain's share of the error itself, OUT less the summing node, code by
       code, printed beside the summing node's own error.
     - The steps bench's chain and summing-node error figures at every corner.
   * - D3
     - The triangles already moved 1.8 to 2.1 ps and the second stage 2.4 ps at ss_cold, so the
       supply-pushing margin was zero or negative before the CMOS part.
     - Serious
     - The front end up to the summing node gets 1.5 ps, found and cut first.
     - The front-end supply block bench at ss_cold and ss_hot, and supply_pushing.
   * - D4
     - AC coupling at the summing node with a 4 ns time constant moves the crossing of code 0 by
       7.8 ps and of code 32 by 5.9 ps, 0.36 deg of error.
     - Moderate
     - A coupling time constant of 10 ns or more.
     - The law calculation in ``tauquad/model.py`` and function_corners.
   * - D5
     - The array drains stay near 0.44 V at ss_cold, so a 0.18 V unit-source saturation voltage at
       ss_hot leaves 10 to 15 mV, and a higher load resistance lengthens the summing node's lag.
     - Moderate
     - A wider unit source, a triangle of 200 mV pp or less, and the added slope bought with
       current at a lower resistance.
     - The mixers operating-point block bench at ss_hot and ss_cold.
   * - D6
     - Losing at most 15% of the swing in an AC coupling into 50 fF needs a 3.9 ns time constant,
       which settles in about 18 ns against 8 ns code slots.
     - Moderate
     - The swing lost in a coupling counts against the slope figure, and the inverter bias
       settles within 2 ns of a code change.
     - The steps bench's inverter-bias figure.


Review of the redrawn converter
-------------------------------

The redrawn converter was given, with the specification and the plan, to a reviewer who had no
part in it. The reviewer worked its operating points at ss_hot, ss_cold and tt, ran the converter
alone on ideal summed triangles at ss_hot, and repeated the law calculation by hand. The cases
below are open unless their row says otherwise, and each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The converter has three CML stages ahead of the self-biased inverters, where the
       specification names a two-stage differential amplifier. The plan allows only a second
       cross-coupled pair of inverters as a further limiting stage.
     - Serious
     - Closed. The converter has two resistor-loaded stages, the first with a degeneration zero,
       then self-biased inverters and a second cross-coupled pair.
     - The schematic, ``cells/tauquad_converter.spice``.
   * - E2
     - The converter alone on ideal summed triangles gives a chain share of 2.23 deg over five
       codes at ss_hot. The CML stages cause about 1.2 deg, and the slow decision turns a 5.5%
       slope difference at the inverter input into 6.7 ps.
     - Serious
     - Open. Bring the decision within 50 ps, and add a decision term to the stage table.
     - function_corners at ss_hot, and the steps bench's chain share figure.
   * - E3
     - The first-stage level replica carries about 10 uA instead of 20 uA at ss_hot, because its
       PMOS feed is in triode, so the first tail keeps 49 mV and about 41 mV at the trough of
       the supply sine.
     - Moderate
     - Closed. The tails are built from 16 um units and keep 83 mV or more at ss_hot, and the
       replica runs at 100 uA.
     - The converter_chain bench's tail margins at ss_hot.
   * - E4
     - The mixers' unit source keeps 49 mV and the cascode 47 mV above saturation at ss_hot,
       against 50 mV.
     - Moderate
     - Open. Lower the load drop and take the slope from a degenerated first stage.
     - The mixers_source_margin figure at ss_cold and ss_hot.
   * - E5
     - The converter alone moves OUT by 3.4 ps under the supply sine, against its 2.5 ps share,
       and the first two stages keep their loads on VDD.
     - Serious
     - Closed. The second stage runs from its own filtered rail and the quiet rail corner is
       9 MHz. supply_pushing reads 2.24 to 4.02 ps at the four corners, and the converter alone
       2.25 and 2.37 ps at the slow corners (``make test``, extracted core).
     - supply_pushing, and the converter_supply_pushing figure.
   * - E6
     - Power at code 32 reads 7.85 mW, and the decoder's 36 registers at 250 MHz draw about
       0.32 mW more that the co-simulated decoder does not show.
     - Moderate
     - Closed in part. The power bench simulates the decoder as the kit's standard cells and
       counts it, 0.175 mW of 7.73 mW at code 32. The 0.5 mW to recover is still open.
     - The power row, which prints both shares.
   * - E7
     - The converter's three couplings and quiet rail settle with 10 to 12 ns, and the set state
       does not hold them, so the slow corners still drift at the repeated code.
     - Moderate
     - The set state now holds every node of the macro, settled at each code a transient opens
       on. The repeat row still misses (E12).
     - The repeat row.
   * - E8
     - The inverter bias settles with 0.57 ns only while the inverter is linear. While it switches,
       the time constant is about 2.5 ns, and 45% of a step remains after 2 ns.
     - Moderate
     - Open. State the figure for the switching inverter. Phase is not affected, because the
       10 ns couplings ahead of it dominate.
     - The steps bench's inverter_bias_settle_ns figure.
   * - E9
     - The two-stage converter meets its tail and supply rows through a 45 fF inverter coupling
       whose high-pass advances the slow decision by about 110 ps at ss_hot and 74 ps at ss_cold.
       The advance follows the inverters' gain, not a drawn time constant, and it puts the inverter
       input's crossing where the slope is 1.0 to 1.8 mV/ps.
     - Serious
     - Open. A decision within 50 ps needs about 5 mV/ps at the inverter input, which two stages
       at a 0.5 V drop and gm/Id of 9 do not give at ss_hot.
     - The steps bench's inverter slope and delay, and ``converter_chain`` at ff_cold.
   * - E10
     - The CMOS part's PMOS wells sit at three quarters of the quiet rail, about 0.27 V of forward
       bias, to speed the inverters at the slow corners. A larger forward bias, or a well node that
       does not follow the rail, risks junction current and latch-up.
     - Moderate
     - Open. The well's level, 0.79 V at ss_hot against 0.79 V from the divider alone, shows no
       junction current at the operating point. A layout check of the well ties is not made.
     - The ``well_v`` figure of ``converter_chain`` against three quarters of ``quiet_v``.
   * - E11
     - After a quadrant change the phase at OUT is still 1.7 to 3.5 deg off in the first whole
       period and settles within 0.1 deg 3 to 4 ns after the code registers at ss_hot, where code
       holds of 4 ns need about 1.5 ns.
     - Serious
     - Open.
     - The period-by-period phase of OUT in the steps bench, not yet a figure.
   * - E12
     - The repeat gap at ss_hot rose from 0.00004 to 0.37 deg with the two-stage converter. The
       summing node's crossings moved by 0.07 ps between the first and the repeated code 0, and
       the inverter inputs' by 1.4 ps, so the drift lies in the converter's 10 and 12 ns couplings
       and its rails, which the set state does not hold.
     - Moderate
     - Open at ss_cold. With a set state of every node the gap read 0.265, 0.575, 0.924 and
       0.197 deg at tt, ss_cold, ss_hot and ff_cold, and the first code-0 window still drifted by
       up to 0.06 deg/ns at ss_hot, because one 80 ns settle run from tt's levels had not reached
       the slow corners' steady state. Settled once more from those levels, the set states hold
       the first window within 0.01 deg, and the gap reads 0.050, 0.120, 0.040 and 0.057 deg
       (``make test`` in the work tree, extracted core). At ss_cold the
       repeated code follows the step from code 224 and still moves by about 0.04 deg across its
       window (E11).
     - The repeat row at every corner.

Review of the second circuit
----------------------------

The second circuit, with the drawn mixers core extracted, was read and rerun by a reviewer who
had no part in it. The reviewer reproduced the landed figures in a clean-clone CI run, kept the
core's couplings to VDD in a supply run, built small-signal decks of the front end, loaded the
CMFB bench with the real mixers, and fed the start-up and phase measurements synthetic inputs.
A fresh reviewer then tried to break the revised converter plan (cases G1 to G5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The reduction of the extracted core treated VDD as quiet and moved all 206 fF of its
       couplings onto VSS, so no row under the supply sine saw them. IN_I_N had 25.1 fF to VDD
       and IN_I_P 0.05 fF, because IN_I_P ran under an array bus with no VDD neighbour.
     - Serious
     - The reduction keeps every coupling to VDD. The core's input buses, trunks and gate leads
       are drawn alike for both inputs of each pair, which now agree within 1.4 fF on every rail
       (Input wiring of the mixers core, in the design notes).
     - The extraction test that a coupling to VDD survives, the coupling report of ``python3 -m
       tauquad.extraction --report-couplings``, and supply_pushing and frontend_supply on the
       new netlist (2.30, 4.00, 3.63 and 2.01 ps at tt, ss_cold, ss_hot and ff_cold, and 1.48
       and 0.78 ps at ss_cold and ss_hot, clean-clone CI run).
   * - F2
     - The start-up figure never counted the time before the first output edge, so an output
       silent until 150 ns read as settled at once.
     - Serious
     - A stretch without edges longer than 1.5 periods after the ramp, the wait for the first
       edge included, counts as unsettled, and a run that falls silent before its end is refused.
     - ``tests/test_bench.py`` (silent lead-in reads 130 ns, a known decay, a silent stretch, a
       silent end), and the startup row (61.2, 72.9, 145.9 and 40.6 ns).
   * - F3
     - The phase tests passed a worst-error pick that ignored the sign and a shortest pulse that
       looked at high pulses only.
     - Moderate
     - Worst picks are tested with unequal values in both orders and both signs, and a 60% duty
       case has its low pulse shortest.
     - ``tests/test_phase.py``, and the same rule for every worst pick in ``tests/test_bench.py``.
   * - F4
     - The CMFB bench loaded each integrator output with 0.2 pF in place of the mixers and fed
       IREF without its source impedance.
     - Moderate
     - The bench drives the top level's front end with the mixers at a held code, the summing
       and wire loads, and IREF through 1 Mohm and 1 pF.
     - cmfb_margin at every corner (52.9, 52.3, 60.5 and 50.8 deg), and the planted CMFB fault
       on the same bench, which reads 28.0 to 42.0 deg (clean-clone CI run).
   * - F5
     - The front-end block benches ran on an old copy of the top level that replaced the
       converter by 600 ohm and 20 fF and kept old summing loads and bias diode.
     - Serious
     - The front-end fixture instantiates the top level with its real converter and output load.
     - frontend_settle and frontend_supply, and the front-end set state settled again.
   * - F6
     - The power row counted the analog supply only and left out the decoder's registers.
     - Moderate
     - The power bench simulates the decoder's gate netlist, synthesised onto the kit's cells,
       beside the whole circuit and adds its supply power.
     - The power row, which prints each share.
   * - F7
     - Supply filters hold about 1250 pF of cap_cmim, about 0.84 mm2 against 0.07 mm2 for the
       drawn core.
     - Moderate
     - None yet, since the specification sets no area limit. The README states the area of
       every block's passives and of the drawn core.
     - ``make area`` (``python3 -m tauquad.area``), which ``make test`` prints.
   * - G1
     - Two resistor-loaded stages cannot bring 5 mV/ps to the inverters at ss_hot from 0.4 to
       0.6 mV/ps at the summing node.
     - Serious
     - Open, for the converter sizing that follows the error model. The plan asks for the
       chain's share of the error with the decision within 80 ps, not for a slope.
     - The steps bench's chain share, slope and decision figures at every corner.
   * - G2
     - The stages limit too softly for the lag after them to act as a pure delay, so that lag
       still bends the law.
     - Serious
     - Open, for the converter sizing that follows the error model, which takes the converter's
       response from a transistor simulation.
     - The steps bench's chain share at every corner.
   * - G3
     - The summing node's own error stood outside the chain's budget, so node error and chain
       share added to 5.0 to 5.3 deg with the other lines.
     - Serious
     - Open, for the converter sizing that follows the error model. The budget gives the
       summing node 1.0 deg and the chain 1.5 deg.
     - The steps bench's summing-node error and chain share at every corner.
   * - G4
     - A coupling that passes 0.8 of the signal into the inverters also passes the supply's
       common mode, which would move OUT by 1.8 to 2.8 ps.
     - Serious
     - Open, for the converter sizing that follows the error model. The inverters' common mode
       is to be set through a short path and held to 1.25 mV pp of ripple.
     - supply_pushing at every corner.
   * - G5
     - A coupling that passes 0.8 cannot settle the self-bias within 2 ns of a code step.
     - Moderate
     - Open, for the converter sizing that follows the error model. The figure becomes duty
       within 1% of its settled value 4 ns after a 45 deg code step.
     - The steps bench's duty after each code change, not yet a figure.
