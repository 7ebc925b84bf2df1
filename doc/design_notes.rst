Design notes
============

Each entry records a design failure met while building Tauquad, its cause and its fix. Figures
come from the schematic unless an entry says otherwise, and each names its run.

Integrator common-mode feedback
-------------------------------

The CMFB tail, first drawn from 0.5 um fingers, gave 15% less than its one-eighth ratio because of
narrow-width effects, which left up to 110 mV of common-mode offset (``tb/cmfb.sp`` operating point,
four corners). The CMFB and tail sources are
now built from the same 2 um finger, with the CMFB fingers 4% wider to offset their lower drain
voltage.

An 8u/2u CMFB pair put a pole near 80 MHz with the 60 kohm sense resistors, and the phase margin
was 15 to 20 deg (``tb/cmfb.sp``, four corners). A 4u/1u pair and 54 fF feedforward capacitors across the sense resistors raised
it to 48.7 deg or more at every corner and SET value (``tb/cmfb.sp`` through the block runner).

At ss_cold and SET = 15, with both switch gates at the mid level, a 3 um switch pair left the tail
node at 0.1 V and the outputs 27 mV from VCM_INT (``tb/cmfb.sp`` at ss_cold). The pair is now 6 um
wide.

The sense resistors alone predicted an 18 ns differential leak, but the PMOS loads' output
resistance (about 80 kohm) and the switch pair cut it to about 12 ns. Raising the sense resistors
from 40 to 60 kohm gained only 0.5 ns. The ac check with both switches half on still gives 8.8 ns
at ff_cold, under the 10 ns floor, while the switching measurement gives 12 to 14 ns at every
corner (``tb/blocks/integrator_time_constants.sp``).

Divider
-------

With the bench's fixed 0.75 V clock level, the divider tail fell to 0.13 V at the clock crossing,
and at ss_cold the tail gave only 290 uA of its 400 uA. Widening the clock pair and the tail
recovered 326 uA (``tb/blocks/integrator_divider.sp`` at ss_cold). AC coupling of the clock input
was not tried.

Mixers
------

With the cascode gates at VDD and a minimum-length cascode, the array drains fell to 0.36 to
0.41 V at ss_cold, which put the input devices out of saturation. Minimum length has the higher
threshold in this kit, and the body effect adds to it. A 50u/0.3u cascode gives 0.464 V
(``tb/blocks/mixers_slice_dc.sp`` at ss_cold).

The first sizing (0.25u/0.38u input fingers, 60u/0.3u cascode) gave a summing-node time constant
of 47 ps at ss_hot. The cascode source node dominates, with about 200 fF of cascode gate, unit
drains and drain bus on about 150 ohm. Smaller input fingers and cascode brought it to 42.4 ps,
still over the 40 ps budget of the summing node and converter front end together
(``tb/blocks/mixers_bandwidth.sp`` at ss_hot).

Converter
---------

A 32 kohm bias resistor on each AC-coupled inverter looked like about 4 kohm through the coupling
capacitor, against the second stage's 2 kohm loads. It cut the second stage's gain by about 40%
and turned its output into a sine (``tb/blocks/converter_transient.sp`` at tt). The resistors are
now 100 kohm.

With only 2.4 pF of local decoupling, each 0.1 pC edge of the output driver bounced the die by 85
to 105 mV through the 1 nH, and a large undamped decoupling capacitor rang near 750 MHz. The second
stage and the CMOS part now run from a quiet rail, 60 ohm of rsil into 95 pF, which took the
converter's own supply pushing at ss_cold from 11.6 and 17.5 ps to 4.9 and 4.3 ps (rising and
falling, ``tb/blocks/converter_supply.sp``).

At ss_hot the first stage reaches only 5 to 7 of gm/Id at the current density that its 0.15 V of
tail headroom allows. Neutralizing capacitors across both stages cut the front-end lag from 85 to
59 ps with a current-source stand-in for the mixers, still over the 40 ps budget
(``tb/blocks/converter_frontend.sp`` at ss_hot).

A slow offset-cancelling loop from the limited output back to the first-stage loads was built and
measured, then left out. Its loop gain was only about 1, so a 5 mV offset moved the amplifier duty
from 48.0 to 49.1% instead of back to 50%, and it raised the rising-edge supply pushing at ss_cold
from 4.9 to 5.8 ps (``tb/blocks/converter_offset.sp`` at tt and ``converter_supply.sp`` at ss_cold).
The duty cycle with mismatch therefore rests on the inverters' own AC coupling.

With 300 fF coupling capacitors, the inverters' bias took about 15 ns to follow a change in the DC
content of the sum. In the whole circuit the output duty cycle was still 45% at the end of the
20 ns settle interval, and after a code change the phase crept for more than 5 ns. The
capacitors are now 95 fF, which settles in about 4 ns (whole circuit, codes 0, 128 and 160 at tt,
before and after).

The converter alone, with the supply sine of the supply-pushing row and the 95 fF coupling, moves
its rising and falling edges by 3.04 and 3.12 ps peak-to-peak at ss_hot and by 4.73 and 5.19 ps at
ss_cold (``make converter-supply``, a current-source stand-in for the mixers). The budget for the
CMOS part is 3.2 ps, so ss_cold is over it. Its delay from the summing node to OUT is 330 ps at tt
and 430 ps at the slow corners, against the 70 ps that the budget gives the CMOS part, and the
slope at the first CMOS input is 2.8 to 4.4 mV/ps against the 10 mV/ps of design review R3. Both
are open.

The summing node and the converter front end, driven at the mixer pins, first read a lag of 62 ps
to the summing node and 93 ps to the first-stage output at ss_hot, and 53 and 129 ps at tt
(``make summing-node``, an .ac group delay at 200 MHz, code 32). The 129 ps was an artefact of the
measurement, as explained below, and the true first-stage lag at tt was 80 ps. The budget
of design review R1 is 40 ps.

The phase-law error of the converter was attacked a second time, and this brought the sweep at tt
from 4.95 to 3.94 deg, within the 4 deg of the function_typical row (``signoff sim`` of sweep at
tt, before and after). The mixers' cascodes went from
0.3 to 0.2 um and their summing loads from 330 to 270 ohm, which moved the summing node up to
VDD - 0.21 V. The converter's second stage went from 400 to 600 uA on 1.56 kohm loads, its
cross-coupled pair from one fifth to one twentieth of the inverters, and its buffers to half
size. The lag from the mixer pins fell from 53.5 to 42.0 ps at the summing node and from 80 to
70 ps at the first-stage output at tt (phase delay at 30 MHz, ``make summing-node``). Over codes
0, 16, 32, 48 and 64 at tt, whole circuit, the phase error went from -3.5 to +5.7 deg to -2.3 to
+4.6 deg. The cost is a second tail in triode at ss_hot and ss_cold, and more supply pushing in the
converter alone, 5.45 and 4.48 ps (rising and falling) at ss_hot and 5.53 and 5.40 ps at ss_cold
(``make converter-supply`` after the change, with a 270 ohm stand-in for the summing loads). Probing every stage's crossing against
the ideal weighted sum showed where the error comes from. The summing node's delay varies by only
2 ps over the codes and the second stage's by about 4 ps, while the inverters flip about 140 ps
after their input crosses zero. For late-quadrant codes the next corner of the triangle sum
arrives inside that interval. The inverter input has a slope of 2.6 mV/ps, where design review R3
asks for 10 mV/ps, so the amplifier stages need more gain-bandwidth.

Two tries on the way failed. Halving both load resistors and shrinking the coupling capacitors to
50 fF made the converter miss edges at ss_cold under the supply sine, because the slope at the
inverter input could no longer flip the cross-coupled pair. The bench's group delay at 200 MHz
read 129 ps where the true lag was 80 ps, because the cross-coupled pair rests balanced at the
operating point and rings near 200 MHz in the .ac analysis, and the neutralizing capacitors carry
it back into the first stage. The bench now reads the phase delay at 30 MHz as well.

Whole circuit
-------------

With straight triangles, the whole circuit still gave 4.95 deg of phase error over every eighth
code at tt (``signoff sim`` of sweep), and 6.7 deg over the stepped codes, with the phase late by
up to 8 deg at codes 32 to 56 against codes 0, 16 and 62. Single-code runs at tt that took the
phase at three places located it. An ideal mixer on the simulated triangles stays within 0.9 deg
of the law, and the mixers' own summed output within 0.45 deg, but OUT is late by 5.8 deg at code
32 and 8.0 deg at code 48 against code 16 (whole circuit, 30 ns at each of codes 16, 32, 48, 56
and 62, tt). The error is the converter's. In mid-quadrant the sum is a trapezoid whose corner
lies only 60 to 190 ps before the crossing, while near a quadrant boundary it is a triangle whose
turn lies 250 ps before it. A later probe of every stage showed that the inverters, which flip
about 140 ps after their input crosses zero, are the slow part (see the converter entries).

The first set state fixed the integrator ramps but not the mixer side of the coupling capacitors.
The operating point then left the ramp difference on the coupling capacitors, which showed as
about 10 mV of offset on the I triangle and decayed only with the 20 ns coupling time constant.
The duty cycle wandered from 50.3 to 55.6% as codes changed sign. The set state now holds both
ends of each coupling capacitor at their tt steady-state values.

The supply-pushing row failed at tt with 7.6 ps against 5 ps (``signoff run``, supply bench).
A whole-circuit run at code 0 with the same 20 mV, 100 MHz sine located it by the edges' deviation
from a straight-line fit at each stage: 1.0 ps at the divider output, 1.2 ps on the triangles,
1.5 ps at the summing node and 5.4 ps at OUT. The converter adds about 4 ps in the whole circuit,
twice what it showed alone with a current-source stand-in. Its cause inside the converter is not
located yet. One difference is that the real summing loads carry VDD ripple into the converter's
input common mode, which the stand-in did not. This is open.

A code change switches the gates of up to 36 steering pairs at once, about 0.2 pC from VDD. The
package inductance and the 100 pF of decoupling rang at 500 MHz with a decay time of 2L/R = 10 ns,
2.6 mV peak-to-peak on the die, and the phase followed it. A damping branch of 200 pF in series
with 2.5 ohm of rsil, near the characteristic impedance of the network, removed the ring
(whole circuit at tt, codes 0, 128 and 160).

Keeping one eighth of the unit current in each idle input pair's tail was tried against the slow
phase creep after a code change. The run overlapped a change of the converter, so its effect is
not known, and it was not kept. A later probe showed the mixers' output settled within 1 ns of
the change, which points at the converter's input coupling instead.

Triangle kink
-------------

In the first whole-circuit run at tt, each triangle had a kink in the middle of every ramp, which
is exactly where its own zero crossing lies. An ideal mixer on those triangles already gave
2.35 deg of phase error over every eighth code, and the transistors gave 4.3 deg in the sweep
(``signoff sim`` of sweep at tt). The switch pair's common source follows the high level of the
divider output, and about 90 fF of binary-source drain capacitance on that node drew current
through the on switch, so the switch current swung from 162 to 230 uA around its 192 uA mean.
The high level itself dropped 50 mV when the latch entered hold, because its 4 um hold pair did
not fully steer. The integrator now has a 12u/0.13u tail cascode that hides the sources'
capacitance, biased by a 22 kohm lift between the IB pin and the mirror node, with the CMFB units
cascoded from the same gate. The divider's hold pair is 8 um wide. An ideal mixer on the new
triangles gives 0.51 deg (whole circuit at tt, 80 ns at code 0). About 25 fF on the tail node
still follows the high level and leaves a smooth 0.8 deg bow.

The cascode first cut the tail current by 15%, because the 2 um sources lose about 25% of their
current per volt of drain voltage. The tail fingers are 10% wider, and the CMFB fingers were
retuned to 2.27 um with a 2 um CMFB cascode, after a 1.5 um one left 10.8 to 17 mV of
common-mode error at SET = 15. A 48 um clock pair in the divider flattened its high level but
raised the residual error with the cascode in place, and was not kept.

Bias accuracy
-------------

With the tail cascode, the integrator's IB pin sits at 0.76 to 0.85 V. The bias block's 1 um NMOS
sink that feeds the PMOS gate line saw 0.4 V more drain voltage than the reference diode at
ff_cold, so every PMOS output ran 13% high there and 7% low at ss_cold (integrator IB of 22.7 and
18.6 uA against 20 uA, bias and integrators at the operating point). Lengthening the reference,
the sink and the level sink to 4 um gave 22.2 and 18.9 uA. The rest comes from the PMOS output,
which has only 0.23 V across it at ss_cold, and from the sink's remaining drain-voltage error. The
triangle amplitude follows the integrator current. Cascodes on both mirrors are the fix, not yet
made.

Benches and tools
-----------------

ngspice's co-simulation bridge to Icarus stalled with no error when the decoder's output port was
one 36-bit vector. Any port wider than 32 bits stalls it. The wrapper ``tb/decoder_cosim.sv`` now
has two 18-bit output ports.

The co-simulation model adds 1 ns to every output by default. The fixture sets ``delay=1p`` on it
and 100 ps on the input bridge, so a code lands 100 ps after its update clock edge with 50 ps edges.

A pulse source with zero width came out as a sawtooth in the mixer bench, because ngspice treats a
zero width as unset. A repeating PWL replaced it.

Transient runs that started with ``uic`` left the integrator bias node charging for tens of
nanoseconds. The block benches start from an operating point with ``.ic`` instead.

Converter at the slow corners
-----------------------------

The first converter decided about 210 ps after its input crossed at ss_cold, and its OUT edges
moved by 30.5 ps under the supply sine at code 32 (``converter_probe``, a copy of the supply bench
with the chain's nodes saved, ss_cold). The summing node gave 0.37 mV/ps, the two CML stages 1.0
and 3.0 mV/ps, and the AC-coupled inverters sat near threshold on a 1.03 V rail. The converter now
takes the summing node through a 12 ns coupling into three CML stages, each coupled through 10 ns
and biased from a replica of the pair above an rppd, so no tail depends on the stage before it.
function_corners went from 15.0 to 3.30 deg at ss_cold and from 11.1 to 4.79 deg at ss_hot, and
supply_pushing from 30.4 to 7.39 ps at ss_cold and from 32.9 to 7.59 ps at ss_hot (``signoff sim``
of steps and supply, schematic, with the front end of the first circuit). Both rows still missed
at ss_hot, and supply_pushing at ss_cold. The specification names a two-stage differential
amplifier ahead of the inverters, so the third stage is a departure from it, which stands open.

The chain's share of the law error stayed near 4.4 deg at ss_hot, worst at code 48, whose next
triangle corner comes 61 ps after the summing-node crossing. The lag spread between codes 16 and 48
grows stage by stage, about 7 ps through the CML stages and 6 ps through the inverters and driver
(``converter_chain`` at ss_hot). Larger or smaller inverters, a stronger cross-coupled pair,
smaller buffers, lower loads and capacitive degeneration of the first stage each moved it by
less than 1.5 ps. A 30% larger summing-node slope gained 2 ps.

A tail target of 0.28 V left the converter's first tail 30 mV above saturation at ss_cold, and
0.39 V left 18 mV at ss_hot, where the tail's saturation voltage is highest. The replica's PMOS feed
also runs out of headroom at the slow corners, so the replica's drop is set by measurement. With
1 um tails the first tail keeps 49 mV at ss_hot (``converter_chain`` operating point).

A cross-coupled pair at one quarter of the inverters added about 50 ps to the decision at ss_cold
(190 against 141 ps), because its hysteresis holds the sense nodes until the input difference
overcomes it (``converter_chain`` at ss_cold). The pair stays at one twentieth.

With three stages at 800 uA the whole circuit took 8.25 mW at code 32 against 8 mW (``power`` at
tt). The third tail went to 600 uA, the inverters to 0.7 of their size, the second tail to 700 uA
and the level replica to 20 uA, which gave 7.85 mW. Each step lengthened the lag spread over codes
16 to 48 by 0.5 to 0.8 ps at ss_hot, and function_corners there rose from 4.54 to 4.79 deg.

With 0.5 um tails the third stage turned 15 mV of common-mode ripple on its inputs into 6.7 mV at
its outputs, and the converter alone moved its edges by 4.3 ps under the supply sine at ss_cold.
Tails of 1 um at twice the width gave 5.1 mV and 3.4 ps (``converter_supply`` at ss_cold).

The quiet rail's 40 ohm and 300 pF settle with a 12 ns time constant after the operating point,
because the switching CMOS draws more than the static circuit. A straight-line fit of the edges
then reads the 12 mV drift as supply pushing, so the converter supply bench fits a quadratic.

The mixers' stack at ss_hot leaves no room for a 0.35 V load drop. The unit source's saturation
voltage floors near 0.16 V in weak inversion whatever its width, the input device needs 0.22 V and
the cascode 0.21 V, each wants 50 mV of margin, and at 1.08 V that leaves about 0.33 V for the
drop and the summing node's swing. The unit now runs at 8 uA and the loads drop 0.30 V at ss_cold
and 0.32 V at ss_hot. The unit source, input device and cascode keep 49, 47 and 51 mV at ss_hot
(``mixers_operating_point`` at code 32). The larger cascode and input fingers raised the summing
node's lag to 66 ps at ss_hot (``summing_node``, phase delay at 200 MHz).

The law calculation of ``tauquad/model.py``, fed the stage table of ``converter_chain``, predicts
1.65 deg at ss_hot and 1.59 deg at ss_cold for the chain, against 4.41 and 3.20 deg measured in the
whole circuit. It underestimates by about 2.5 times, because it stands the inverters in as a
fitted linear pole with a limit. The inverters' slow decision is not linear.

Two-stage converter
-------------------

The specification names a two-stage differential amplifier ahead of the self-biased inverters, and
the converter had three CML stages (design review E1). You now find two resistor-loaded stages,
the cross-coupled self-biased inverters, a second cross-coupled pair at the buffers, and the
inv_16 driver with its dummy. The table gives the stages at ss_hot and ss_cold (``converter_chain``,
schematic, code 32). Gain is the ratio of the slopes at the stage's crossing, and lag is the
crossing's delay over the stage before it.

.. list-table::
   :header-rows: 1

   * - Stage
     - Current
     - Load
     - gm/Id, ss_hot and ss_cold
     - Load drop at ss_hot
     - Tail margin at ss_hot and ss_cold
     - Gain, ss_hot and ss_cold
     - Lag, ss_hot and ss_cold
   * - First, degenerated by 140 ohm and 0.95 pF
     - 900 uA
     - 1 kohm on VDD
     - 9.1 and 10.5
     - 0.48 V
     - 83 and 122 mV
     - 2.55 and 3.12
     - 27 and 27 ps
   * - Second
     - 800 uA
     - 1.1 kohm on the amplifier rail
     - 9.4 and 10.9
     - 0.48 V
     - 91 and 130 mV
     - 2.33 and 2.76
     - 40 and 36 ps
   * - Coupling into the inverters, 45 fF
     -
     - 21 kohm feedback
     -
     -
     -
     - 0.43 and 0.47
     - 112 and 74 ps advance
   * - Self-biased inverters
     - 66 and 27 uA
     - buffers at half the first cut
     -
     -
     -
     - 8.0 and 6.1
     - 133 and 121 ps
   * - Buffers and driver
     -
     - four buf_16 and 20 fF
     -
     -
     -
     -
     - 223 and 194 ps

Each tail now uses a 16 um unit, so it keeps 78 mV or more above its saturation voltage at
ss_hot, against 49 mV before. The level replica's PMOS feed is still in triode at the slow
corners, because the level sits only 0.12 V under VDD at 1.08 V.

Two stages at a 0.35 V drop and gm/Id of 9 cannot give the gain of 10 that 5 mV/ps at the
inverter input needs at ss_hot, and the inverters decide slowly because at the slow corners they
sit only a little above their two thresholds (54 uA in the 7 um NMOS at ss_hot and 19 uA at
ss_cold). A summing-node
stand-in ran the converter alone at codes 0 to 62 in 30 s, against 180 s for ``converter_chain``
with the mixers. It drove the real rppd loads from ideal current sources and matched
``converter_chain`` at ss_hot within 0.1 ps of lag spread. It was a design aid and gives no
figure in this document except the comparisons below, each at ss_hot and labelled as the stand-in's.
The attempts, in order:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Two stages at 900 uA, 780 ohm loads, the second on the quiet rail, 140 fF inverter coupling
     - 7.6 deg lag spread over codes 16 to 48 (stand-in), 2 mV/ps at the inverters, 160 ps decision
   * - Regenerative pair on the second stage's loads, a cross-coupled pair at the buffers, a third
       inverter pair, 1 mA tails, larger degeneration zeros
     - each within 0.5 deg of the attempt it changed, or worse (stand-in)
   * - Shunt-feedback inverters (3 and 8 kohm feedback) as a linear stage, a second pair deciding
     - 7.4 and 8.4 deg (stand-in), because the inverters' gain-bandwidth at ss_hot is about 4 GHz
   * - Inverter coupling cut from 140 to 45 fF, so its high-pass advances the slow decision
     - 3.86 deg at ss_hot and 3.43 deg at ss_cold (``converter_chain``). The whole circuit at ss_hot
       gave 4.32 deg error and 3.95 deg chain share, but the converter alone moved OUT 5.08 ps under
       the supply sine at ss_cold, with the second stage's loads on VDD
   * - PMOS well of the CMOS part at three quarters of the quiet rail
     - inverter current at ss_hot from 54 to 70 uA, lag spread 0.3 deg shorter (stand-in)
   * - Second stage on a 20 ohm, 300 pF amplifier rail, quiet rail at 450 pF, a cross-coupled
       pair at the buffers, 80 fF coupling
     - 4.27 and 3.60 deg (``converter_chain``), 2.56 and 2.55 ps under the supply sine
       (``converter_supply``), whole circuit 4.49 deg at ss_hot and 3.51 deg at ss_cold
   * - The same with 45 fF coupling, kept
     - see the results below

A replica of the quiet rail with an ideal capacitor showed where the supply pushing comes from.
With the rail ideal, the converter alone moved OUT by 0.4 and 0.6 ps (stand-in at ss_cold), so the
rail's ripple through the 200 ps of CMOS delay sets most of the figure. The second stage's loads
on VDD added about 2 ps more, because the inverters took the supply sine as common mode and each
buffer decides on one side alone.

The short coupling advances by about 110 ps at ss_hot and 74 ps at ss_cold, because its advance
follows the inverters' gain. The stand-in predicted too large an advance at ff_cold, but
``converter_chain`` there gives 1.61 deg with 45 fF against 1.59 deg with 80 fF, and every stage
still limits.

Results of the kept converter, schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - ss_hot
     - ss_cold
     - Three-stage converter, ss_hot and ss_cold
     - Run
   * - Lag spread over codes 16, 32 and 48
     - 2 deg
     - 3.84 deg
     - 3.10 deg
     - 4.90 and 3.54 deg
     - ``converter_chain``
   * - Chain share of the law error, whole circuit
     - 2 deg
     - 3.91 deg
     - 3.07 deg
     - 4.42 deg at ss_hot
     - steps
   * - Law error, whole circuit (function_corners)
     - 4 deg
     - 4.29 deg
     - 3.11 deg
     - 4.81 and 3.03 deg
     - steps
   * - Slope at the inverter input
     - 5 mV/ps
     - 0.96 mV/ps
     - 1.80 mV/ps
     - 4.4 mV/ps at ss_hot
     - steps
   * - Inverter decision, input to output crossing
     - 50 ps
     - 155 ps
     - 143 ps
     - 118 and 106 ps
     - steps
   * - Smallest tail margin
     - 50 mV
     - 83 mV
     - 122 mV
     - 53 mV at ss_hot
     - ``converter_chain``
   * - OUT movement under the supply sine, converter alone
     - 2.5 ps
     - 2.45 ps
     - 2.48 ps
     - 3.4 ps
     - ``converter_supply``
   * - OUT movement under the supply sine, whole circuit (supply_pushing)
     - 5 ps
     - 2.21 ps
     - 3.19 ps
     - 6.98 and 6.68 ps
     - supply
   * - Duty cycle, whole circuit
     - 47 to 53%
     - 51.3 to 51.8%
     - 51.4 to 52.1%
     -
     - steps
   * - Repeat gap, whole circuit
     - 0.1 deg
     - 0.37 deg
     - 0.57 deg
     - 0.00004 and 0.37 deg
     - steps
   * - Power at code 32, tt, without the decoder
     - 7.68 mW with the decoder's 0.32 mW
     - 7.44 mW at tt, with the 80 fF coupling
     -
     - 7.68 mW
     - power

At tt and ff_cold the lag spread over codes 16 to 48 is 1.96 and 1.61 deg, every stage still
limits and nothing oscillates (``converter_chain``). In the whole circuit under the supply sine at
ss_hot, OUT moved 1.35 and 1.72 ps at codes 0 and 32, and the inverters decided 132 and 142 ps
after their inputs crossed (``converter_probe``).

The quiet rail's corner is 9 MHz, so the buffers and driver, at 190 to 220 ps, meet the plan's
rail alternative. The slope and decision rows are the cost of the high-pass advance, which moves the
inverter input's crossing about 110 ps ahead of the second stage's, where the slope is smaller.
The whole circuit's phase settles within 0.1 deg of its final value 2.7 to 4.0 ns after a code
registers at ss_hot, and 1.7 to 3.5 deg remain in the first whole period after a quadrant
change (steps at ss_hot, edges of OUT period by period). The 4 ns code holds of the coming
benches need about 1.5 ns, so this is open. The repeat gap grew. Between the first and the repeated code 0 the
summing node's crossings moved by 0.07 ps and the inverter inputs' by 1.4 ps at ss_hot, so the
drift lies in the converter's couplings and rails, which the set state does not hold (design
review E7 and E12).

The law calculation of ``tauquad/model.py`` was not rerun with the new table, because it stands
the inverters in as a linear pole and underestimated the three-stage chain by about 2.5 times.

Front-end supply pushing
------------------------

The front end moved the edges at the summing node by 2.33 ps pp at ss_cold and 1.86 ps at ss_hot
under the 20 mV, 100 MHz supply sine, against the 1.5 ps budget (``frontend_supply`` bench,
schematic, with the set state of tt). Probing each stage put 1.59 ps at the divider outputs. With
ideal bias currents and the sine on the divider alone, the divider moved 1.19 ps, and 0.39 ps when
the clock sources followed the supply, so the latch delay follows the supply against the clock's
fixed level. The latches now run from a rail of 60 ohm of rsil into 190 pF, a 14 MHz corner, which
gave 0.17 ps in the same probe. The summing node then moves 1.20 ps at ss_cold and 1.11 ps at
ss_hot (``frontend_supply``, before and after). The rail takes 48 mV off the latches' high level.

With no supply sine at all, the triangle edges moved 0.6 ps pp at ss_cold from the tt set state,
because the straight-line fit cannot remove a decaying offset. Supply-pushing figures taken from an
unsettled start include that drift.

Bias headroom
-------------

The integrator's 22 kohm lift resistor put its IB pin at 0.85 V at ss_cold, which left the bias
PMOS 22 mV inside saturation and no room for a cascode (``bias_headroom`` at ss_cold). The IB pin
now drives the mirror diode directly and sits at 0.40 V. The tail and CMFB cascodes take their gate
from VCM_REF, which tracks an NMOS Vgs plus 0.22 V, and the tail cascode is 18 um wide so that the
sources keep their drain voltage. The CMFB cascode went from 2 to 3 um to keep its ratio, after
the 18 um tail cascode left the output 16.5 mV off VCM_INT at ss_hot and SET = 15 (``cmfb``).
The divider, integrator and converter currents now come from a cascoded PMOS line at a quarter of
the unit density. A 4 um sink for that line moved the block currents from -3% at ss_cold to +9% at
ff_cold, because its drain sits 0.3 V under the reference diode at ss_cold and 0.1 V over it at
ff_cold. An 8 um sink, scaled to the 4 um reference, gives integrator IB of 20.15, 19.63 and
20.60 uA at ss_cold, ss_hot and ff_cold, against 18.9 to 22.2 uA before (``bias_headroom``).

The first cascoded line had 3.4 pF added to its gates and a 20 uA sink, and the block currents
took 150 ns to settle after the supply ramp at ss_hot (bias alone, 20 ns ramp). Without the added
capacitance and with a 50 uA sink they settle in 74 ns, and the whole circuit starts in 168.5 ns
at ss_hot (``startup``, with the first converter, 149 ns before).

The integrator tail cascode stays 0.10 to 0.13 V inside its saturation voltage at ss_cold and
ss_hot, the CMFB units 0.01 to 0.16 V, and the divider tail 0.03 to 0.06 V (``bias_headroom``).
This is open.

Start-up
--------

At ss_cold and ss_hot the start-up bench refused a figure, because its final window still drifted.
You can follow the front end alone from a supply ramp with ``tb/blocks/frontend_startup.sp``
(front end, code 0, 200 ns), which prints how far each bias line and the summing node's phase
stand at 100 ns from their levels at 190 ns. Probing that bench with every line saved showed which
line settled last, and why.

.. list-table:: Slow lines before the fix (front end alone, ss_hot, level at 100 ns and 199 ns)
   :header-rows: 1

   * - Line
     - 100 ns
     - 199 ns
     - Cause
   * - VBU
     - 0.195 V
     - 0.233 V
     - 80 uA charges the gates of 254 unit sources (8,100 um2). The line slews until 100 ns and then settles with about 40 ns.
   * - IB_INT_I, IB_INT_Q
     - 0.318 V
     - 0.349 V
     - 20 uA charges 670 um2 of tail and CMFB gates. The CMFB settles only after it, near 120 ns.
   * - VCM_REF and the mixer inputs
     - 0.624 V
     - 0.748 V
     - The four 16 kohm bias resistors share the replica's 8.5 kohm, so the inputs' common level settles with about (4 + 8.5) kohm times 6 pF, 75 ns, not the 19 ns of one resistor.

The summing node's phase came within 0.1 deg of its final value at 167 ns (ss_hot) and 172 ns
(ss_cold). The reference, PGATE and the cascoded lines settle by 80 ns and were not the cause.

The bias block now has a start-up timer (2 pF lifted by the supply ramp, drained by 35 kohm) that
boosts the slow lines until about 70 ns, some 50 ns after the ramp. Each integrator has its own copy of the
timer. The operating point leaves every timer at VSS, so all other benches run unboosted, and no
boost draws current once released.

.. list-table:: Start-up boosts
   :header-rows: 1

   * - Line
     - Boost while the timer runs
   * - VBU
     - A replica of four unit feeds and diodes, 320 uA, switched onto the line
   * - IB_INT_I, IB_INT_Q
     - 80 uA each into four copies of the integrator's bias diode
   * - IB_CNV
     - 200 uA into four copies of the converter's bias diode
   * - VCM_REF
     - Three more half-slice replicas, 90 uA
   * - Mixer inputs
     - PMOS switches across the 16 kohm bias resistors, inside each integrator

Two earlier tries failed. Feeding the boost gate line from PGATE through an NMOS pass switch left the
switch near cut-off at the slow corners, and the boost gates then discharged into PGATE and held
every feed 30 mV short for 60 ns, so the summing node came within 0.1 deg only at 147 ns at ss_hot. The boost
line now has its own diode and sink. That sink, switched off at release, drew its gate charge from
IREF and lifted PGATE by 9 mV, which held the block currents off their levels for 40 ns. A 0.19 pF
capacitor from the timer's inverted output returns that charge. IREF now moves by 2 mV at ss_hot
and 4 mV at ss_cold at release.

With the boost the front end settles within about 100 ns except for VCM_REF
(``frontend_startup``, after the boost, against the probe before it).

.. list-table:: Front end at 100 ns, distance from the level at 190 ns
   :header-rows: 1

   * - Line
     - ss_cold before
     - ss_cold after
     - ss_hot before
     - ss_hot after
   * - VBU
     - -38 mV
     - +5.1 mV
     - -36 mV
     - +1.5 mV
   * - IB_INT_I
     - -14 mV
     - +4.4 mV
     - -29 mV
     - +2.7 mV
   * - VCM_REF
     - -224 mV
     - -45 mV
     - -110 mV
     - -45 mV
   * - Summing node phase
     - about +6 deg
     - -0.11 deg
     - about +2 deg
     - +0.07 deg

The boost moved no steady-state figure of the block benches at ss_cold and ss_hot. ``cmfb`` gives
53.4 and 62.3 deg, ``bias_headroom`` the same margins to 0.1 mV, and ``mixers_operating_point`` a
source margin of 0.092 and 0.049 V, as before. ``frontend_supply`` moved from 1.333 and 1.306 ps
to 1.308 and 1.281 ps, because the 0.19 pF return capacitor couples the supply into IREF.

The whole circuit now starts as the table shows (``startup``, schematic, 253 ns run at reltol 1e-3
and 20 ps steps). The CPU time is the wall time of each single-threaded run, two at a time on a
machine that other runs kept at a load of about 8.

.. list-table:: Start-up bench before and after the boost
   :header-rows: 1

   * - Corner
     - settle_ns before
     - settle_ns after
     - CPU time after
   * - tt
     - 128.7
     - 64.2
     - 829 s
   * - ss_cold
     - refused, final window drifts
     - 151.9
     - 675 s
   * - ss_hot
     - refused, final window drifts
     - 155.9
     - 621 s
   * - ff_cold
     - 93.2
     - 44.7
     - 775 s

At ss_cold and ss_hot the converter now settles last. Its input level rises along a near-straight
line for the whole run, and its couplings and quiet rail follow it, while the summing node holds
its phase. The output edges stand 10.7 deg off at 100 to 110 ns at ss_hot and close in with about
33 ns. The table gives the converter's nodes at ss_hot from a probe copy of the start-up deck.

.. list-table:: Converter nodes after the boost (ss_hot)
   :header-rows: 1

   * - Node
     - 100 ns
     - 140 ns
     - 180 ns
     - 220 ns
     - 252 ns
   * - level
     - 0.713 V
     - 0.771 V
     - 0.827 V
     - 0.871 V
     - 0.896 V
   * - input_p
     - 0.652 V
     - 0.743 V
     - 0.804 V
     - 0.854 V
     - 0.884 V
   * - link_p
     - 0.672 V
     - 0.735 V
     - 0.801 V
     - 0.854 V
     - 0.884 V
   * - link3_p
     - 0.710 V
     - 0.741 V
     - 0.803 V
     - 0.855 V
     - 0.885 V
   * - quiet
     - 1.0217 V
     - 1.0243 V
     - 1.0228 V
     - 1.0219 V
     - 1.0215 V
   * - IB_CNV
     - 0.4463 V
     - 0.4482 V
     - 0.4473 V
     - 0.4466 V
     - 0.4463 V

At ss_cold the level goes from 0.731 V at 100 ns to 0.924 V at 252 ns and the quiet rail from
1.0427 V to 1.0375 V. The level's replica feeds 20 uA into about 30 kohm, and the couplings hang
about 2.8 pF on it, so the level cannot settle within 100 ns. A run that ends near 190 ns needs the
converter's level settled too. Ending the present run at 232 ns instead of 253 ns would leave
about 0.05 deg of drift in the final window at ss_hot (estimated on the ss_hot waveform cut at
232 ns), inside the bench's 0.1 deg, but the schedule is unchanged.

VCM_REF still creeps. Its boost slews 120 uA into the four mixer inputs and releases near 75 ns,
before the line arrives, so the line stands 80 mV short at 100 ns and 19 mV short at 252 ns at
ss_hot (0.785 V at the operating point, ``mixers_operating_point``). The creep moves the summing
node's level by 9 mV but not its phase. A larger boost or a later release would settle it.

The level's replica now runs at 100 uA, five times its first cut, with a fifth of the resistance
under it, so the level sees about 6 kohm and settles with about 25 ns. The level itself did not
move (0.958 V at ss_hot, ``converter_chain`` before and after). With the two-stage converter and
this replica the start-up bench settled in 144.4 ns at ss_hot in 704 s (``signoff sim
signoff/tauquad.toml startup --corner ss_hot``, extracted core). A run cut to 220 ns left the
final window at ss_hot drifting by 0.139 deg between its halves, and the bench refused its figure
(``make test`` in the work tree), so the run ends at 253 ns again.

The start-up bench judged each edge against the phase of its own last 30 ns, so it had to run
until the circuit had settled to about 0.1 deg, 253 ns, which took 842 to 984 s in CI. It now runs
two transients side by side: the start-up from zero, and 16 ns from the set state at code 0,
whose phase is the settled phase. The start-up run has to come within 0.5 deg of that phase in
its last 10 ns, and is judged to 1 deg before that. Both runs take the trapezoidal rule at reltol
1e-3 with steps of up to 20 ps, which ran the old 253 ns bench in 628 s at ss_hot against 895 s
at 3e-4 and 10 ps, with the same figure, 144.37 ns (``startup`` at ss_hot, two scratch decks,
extracted mixers core, wall times with other runs sharing the cores).
Against the set state's phase the output at ss_hot stood 0.67 deg off at 170 to 178 ns and
0.48 deg off at 178 to 186 ns, so a run to 190 ns was refused (341 s) and the run ends at 200 ns.
Measured against the old bench's final window instead, the same decay read 0.62 and 0.45 deg in
the 8 ns bins from 174 and 182 ns, so the set state's phase is the phase that the start-up
approaches, to about 0.05 deg. The divider may come up in either of its two states, half a period apart, so
the bench wraps each edge's error into half a period and says which state it found.

Converter start-up at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The converter's quiet rail, not its input level, holds the start-up at ss_hot. The rail charges
its 450 pF through the 40 ohm rsil, whose 3100 ppm/K puts the time constant near 25 ns at 105 C,
so the rail still stands 37 mV low at 100 ns. Each millivolt on the rail moves the output edge by
about 0.28 deg at ss_hot. The input level is the second cause. When the bias block releases, the
mixers start to conduct and the summing node's common mode falls by about 350 mV. The input
couplings pass that fall, so the converter's input level dips 100 to 250 mV and recovers over some
30 ns. The table gives the converter's nodes against their levels at 243 to 253 ns, from a probe
copy of the start-up deck of that time that saves them (ss_hot, schematic, extracted mixers core, the same
144.4 ns as the bench).

.. list-table:: Converter at ss_hot before any change, distance from the final level
   :header-rows: 1

   * - Node
     - 80 ns
     - 100 ns
     - 120 ns
     - 140 ns
   * - quiet
     - -78 mV
     - -37 mV
     - -18 mV
     - -8.5 mV
   * - level
     - -26 mV
     - -20 mV
     - -8.7 mV
     - -3.9 mV
   * - input_p
     - -241 mV
     - -108 mV
     - -42 mV
     - -18 mV
   * - link_p
     - -77 mV
     - -55 mV
     - -20 mV
     - -9.8 mV
   * - Output edge
     - +86 deg
     - +10.4 deg
     - +5.2 deg
     - +2.5 deg

You can study the converter alone in about 50 s instead of 12 minutes. A converter-only copy of
the start-up deck, with the bias block, the four buffers and the supply and summing node replayed
from the whole-circuit run through a filesource, gave 145.4 ns at ss_hot and 87.9 ns at ss_cold
against 144.4 and 86.9 ns for the whole circuit. The copy is not kept in the project. Held at its
final level until 80 ns by an ideal switch, the quiet rail alone brought ss_hot to 75.9 ns. Holding
the level, input and link nodes instead left ss_hot at 149.4 ns.

Two more causes lie outside the converter, both in the bias block.

* The converter boost drives 200 uA into a 32 um diode, which was four converter diodes when the
  converter's bias diode was 8 um. The diode is now 16 um, so IB_CNV stands 34 mV high at ss_hot
  (18 mV at ss_cold) while the bias boost runs. The tails then carry too much, and the first-stage
  outputs keep moving for about 30 ns after the bias block releases, which the link couplings pass
  on. A 64 um boost diode removed the excess in the converter-only copy.
* VCM_REF's creep, which leaves the summing node's phase alone, does move its swing. The converter's
  delay follows the input slope, so the creep reaches the output edge, about 0.25 deg per percent
  of swing at ss_hot.

.. list-table:: Summing node swing against its final swing (whole circuit, same runs as below)
   :header-rows: 1

   * - Corner
     - 100 ns
     - 120 ns
     - 140 ns
   * - ss_hot
     - -7.9%
     - -4.8%
     - -2.7%
   * - ss_cold
     - +3.9%
     - +2.7%
     - +0.9%
   * - tt
     - +10.4%
     - +4.3%
     - +1.7%
   * - ff_cold
     - +7.7%
     - +3.6%
     - +1.8%

Before any change, the slow rail and the input dip happen to offset this creep at ss_cold and tt.
At ss_hot the rail's error is far larger than the creep. A converter that settles cleanly
therefore uncovers the creep at every corner, so you cannot reach 90 ns at ss_hot from the
converter alone. Three boosts were tried in the converter, each from a local copy of the
integrators' timer (1 pF into 80 kohm, released near 88 ns at ss_hot, 90 ns at ss_cold and 70 ns
at tt and ff_cold) that the operating point leaves released.

.. list-table:: Start-up boosts tried in the converter
   :header-rows: 1

   * - Attempt
     - Boost while the timer runs
   * - 1
     - A replica leg at four times the level replica (400 uA) with its own gate line, and 2u/0.13u PMOS bridges across the input and link bias resistors
   * - 2
     - A 100u/0.13u PMOS across the quiet rail's resistor, and a 1.9 kohm rppd load to VSS behind an NMOS switch that keeps the rail near its running drop
   * - 3
     - Both

.. list-table:: Start-up bench with each attempt (schematic, extracted mixers core, 253 ns)
   :header-rows: 1

   * - Corner
     - Before
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - ss_hot
     - 144.4 ns, 620 s
     - 148.4 ns, 709 s
     - 83.9 ns, 718 s
     - 109.9 ns, 678 s
   * - ss_cold
     - 86.9 ns, 735 s
     - 86.4 ns, 778 s
     - 107.3 ns, 779 s
     - 90.9 ns, 743 s
   * - tt
     - 61.7 ns, 683 s
     -
     -
     - 83.2 ns, 766 s
   * - ff_cold
     - 48.6 ns, 752 s
     -
     -
     - 57.6 ns, 755 s

The CPU time is the user time of each single-threaded run, two at a time. The runs before any
change are the probe copies, which save 20 more nodes. Attempt 2 reaches 83.9 ns at ss_hot only
because the input dip still offsets the creep there. At ss_cold the faster rail no longer offsets
the dip. Attempt 3 helps ss_hot but loses at tt and ff_cold, where the slow rail had offset the
creep. It also moved the converter's lag by 1.8 ps (``converter_chain`` at ss_hot, 325.2 against
323.4 ps at code 32) and left ``converter_supply`` at 2.258 ps against 2.25 ps. None of the three
was kept.

With the summing node's swing held at its final value after wake-up (converter-only copy, swing
scaled period by period), attempt 3 settles in 82 ns at ss_hot and 70 ns at ss_cold, and is no
slower than the present converter at tt and ff_cold.

.. list-table:: Converter-only copy with the summing swing held, settle_ns
   :header-rows: 1

   * - Corner
     - Present converter
     - Attempt 3
   * - ss_hot
     - 136.4
     - 82.4
   * - ss_cold
     - 88.4
     - 69.9
   * - tt
     - 69.2
     - 61.7
   * - ff_cold
     - 55.1
     - 54.6

Settle VCM_REF and widen the bias block's converter boost diode to 64 um first. Then bring in
attempt 3, and check that its added devices leave the lag within 0.05 deg.

Set state
---------

The set state held tt's levels, so the slow corners were still settling when the steps bench
measured code 0 (repeat 0.71 deg at ss_cold, 0.52 deg at ss_hot). ``tb/blocks/set_state.py`` now
runs the front end at code 0 for 80 ns at each corner (``frontend_settle`` bench) and writes the
levels at a whole number of periods into ``tb/initial_state.inc``. A control section picks ss_hot by
temperature and resets the circuit, because ngspice cannot read the temperature while it reads the
deck. The repeat gap fell to 0.146 deg at ss_cold and 0.311 deg at ss_hot (steps, with the first
converter), still over 0.1 deg. The set state does not hold the converter's new coupling nodes, so
those settle from the operating point.

The set state now holds every node of the macro. ``python3 -m tauquad.state`` runs the whole
circuit at code 0 for 80 ns at each corner (``settle`` bench), takes every node voltage at the
last time point, a whole number of clock, divider and update periods after the start, and writes
one ``.ic`` a node. A bench then starts on the settled waveform and needs 12 ns instead of 20 ns
before its first code. At t = 0 the decoder's bridges still start from 0 V and reach the
code-0 segment levels 50 ps later, which disturbs the converter's couplings. After a tt snapshot
the output phase still drifted by 0.065 deg over the first 13 ns (steps at tt, two parts, schematic
core).

A part that opened on a code far from code 0 and jumped there at the first update edge did not
settle in 12 ns. At ss_cold the summing node's phase was still moving by 0.2 to 0.5 deg a period
10 ns after a jump from code 0 to code 65, and a jump from code 0 to code 96 left the window
drifting by 0.105 deg, so the bench refused (steps at ss_cold, three parts, first converter,
extracted core). A
large code step changes which input pairs load the triangles, and the integrators follow with
their differential leak of 12 to 15 ns. Each part now opens on a code with a set state of its
own, settled there for 80 ns: codes 0, 32 and 64 at every corner, and codes 128 and 192 at tt for
the sweep. A set state lists only nodes that exist in the deck, because ngspice stops on a level
for a missing node inside a subcircuit it has, so the block benches of the front end read a
front-end subset, ``tb/blocks/frontend_state.inc``.

Trapezoidal integration at reltol 1e-4 moved the stepped phases by at most 0.023 deg against
gear once a common offset was removed, and ran 7% faster (steps at ss_cold, two parts, first
converter, extracted core). The benches kept gear then, because the kit's devices often stop on
too small a timestep without it (Tools and traps, section ngspice), and 7% did not pay for that
risk. With steps of up to 10 ps the trapezoidal rule saves about half the time, and none of the
whole-circuit runs recorded in these notes since has stopped on a timestep (Simulation time, below).

One settle run of 80 ns from tt's levels did not reach the slow corners' steady state. The first
code-0 window still drifted by up to 0.06 deg/ns at ss_hot, and the repeat gap read 0.924 deg there
(``make test``, two-stage converter, extracted core). The generator starts each settle run from
the set state of the pass before, so a second pass, with the trapezoidal solver, holds the first
window within 0.01 deg.
The repeat gap fell to 0.050, 0.120, 0.040 and 0.057 deg at tt, ss_cold, ss_hot and ff_cold
(clean-clone ``.ci/run``, extracted core). Run ``python3 -m tauquad.state`` again after any change
to the circuit, and twice after a large one.

Simulation time
---------------

On this machine a whole-circuit run costs about 6.5 CPU-seconds per simulated nanosecond, against
2.7 on the machine that landed the first circuit. The stepped bench took 900 to 1120 s of CPU at
each corner, and a first try of the stepped bench at four corners without ``set xtrtol=7`` ran into
signoff's 30-minute stop at every corner while eight other runs shared the cores. A profile of the
power bench at tt (``rusage``) put 88% of its time in device evaluation. Removing the decoder's
co-simulation changed the time by less than 1%, and the default reltol saved 16%.

``set xtrtol=7`` moved the stepped phases by at most 0.024 deg at tt, 0.016 deg at ss_cold,
0.016 deg at ss_hot and 0.017 deg at ff_cold once a common offset was removed (steps at four
corners, first circuit, with and without the option), so every whole-circuit deck now sets it.

Steps of up to 10 ps instead of 5 ps moved the stepped phases by 0.048 deg at tt but by 0.121 deg
at ss_cold (steps, first circuit, offset removed), so the stepped bench keeps 5 ps. With 10 ps
steps the sweep's decoder co-simulation hit a time reversal at 115 ns and the run reached only
187 ns in 30 minutes (``signoff run``, sweep at tt), so the sweep keeps 5 ps and is allowed 60
minutes, which stands open. The start-up bench, which judges edges to 1 deg, takes steps of up to
10 ps and 24 to 27 minutes a corner. At ss_cold and ss_hot its final window then drifted by 0.112
and 0.161 deg between its halves, and the bench refused a settling figure. Whether that drift is
the circuit's slow rails or the coarser step is not yet known.

The whole circuit with the extracted mixers core ran 1.37 times slower than on the schematic (power
bench at tt, side by side). At that cost the sweep and the start-up bench come close to signoff's
30-minute stop on this machine, so the whole-circuit rows still run on the schematic, and the
extracted core is judged in its own configuration.

A reltol of 1e-3 with steps of up to 10 ps ran the stepped bench in 574 s at tt and 598 s at
ss_cold, against 1075 s and 1036 s at 1e-4 and 5 ps, but moved the stepped phases by up to
0.11 deg at tt and 0.10 deg at ss_cold once a common offset was removed, and one window at tt
drifted by 0.159 deg, so the bench refused its figures (steps at tt and ss_cold, both settings,
first converter, schematic core). The repeat row needs 0.1 deg, so the stepped, sweep, supply and duty benches
keep 1e-4 and 5 ps. The start-up bench, which judges edges to 1 deg, and the power bench, which
averages current, take 1e-3. At ss_hot the start-up bench then ran 253 ns in 559 s.

Since no solver setting brings a 156 ns stepped run within 10 minutes, the command benches now
split their codes into parts, each a transient of its own from the set state, and run the parts
side by side. The stepped bench in two parts from a set state of every node (below) gave phases
within 0.08 deg of the single run at tt, offset removed, in 502 s a part (schematic core).

The trapezoidal rule at reltol 3e-4 with steps of up to 10 ps runs the whole circuit about 1.7
to 2 times faster than gear at 1e-4 and 5 ps. On a 12 ns run from the code-32 set state at tt,
gear at 5 ps put the output edges 0.34 ps later than the trapezoidal rule at 2 ps, the
trapezoidal rule at 10 ps 0.33 ps later, and gear at 10 ps 0.87 ps later, in 91, 46 and 71 s of
analysis (scratch decks through ``signoff sim``). Gear and the trapezoidal rule at 2 ps agreed
within 0.06 ps. The stepped bench with the trapezoidal rule moved the stepped phases by at most
0.010 deg at tt, 0.003 deg at ss_cold and 0.003 deg at ss_hot against gear, offset removed, and
the other figures by at most 0.006 deg and 0.01%, in 307 to 328 s a part against 534 to 577 s (steps
at the three corners with both solvers, two parts each, extracted core, other runs sharing the
cores). ff_cold was not compared. The whole-circuit command benches, duty, power and the
converter and front-end supply benches now use it, and the set states were settled again with it.

The monotonic row's codes were stepped in two transients, 62 and 63 in one and 64, 65 and 80 in the
other, although the row asks for one. The stepped bench now runs codes 0, 16, 32, 48, 62, 63, 64,
65 and 80 in its first part and 0, 3, 4, 96, 128, 160, 192, 224 and 0 in its second, both from the
code-0 set state, and the repeat row compares the two code-0 windows of the second part.

With the trapezoidal rule the decoder's co-simulation reported a time reversal in the stepped
bench at ff_cold and in the sweep at tt (``Error: time reversal (2.711e-08->2.710880281e-08) in
Icarus Shim VPI!``), which gear at 5 ps never did. The analog solver rejected its step just after
the decoder's outputs changed at 27.11 ns and went back 1.2 ps, which the Icarus shim cannot
follow. The same report came with slower output bridges and without ``xtrtol`` (three 30 ns
scratch runs at ff_cold). No decoder input changes within that 1.2 ps, since UPD_CLK reaches
Icarus at 27.10 ns, so the decoder's state is the same at both times. The command benches now
accept such a report only where the step back is under 5 ps and no decoder input changes within
5 ps of it, print it, and refuse any other. Duty and power became command benches for that
reason, since signoff voids a deck run on any ngspice error.

In CI the first eight runs that signoff starts are the stepped and supply runs, which had two
parts each, so 16 ngspice processes shared 8 cores and each stepped run took about twice its
parts' time. The supply bench now steps codes 0 and 32 in one 64 ns transient, with a window
that opens 7.3 ns after each code registers and spans 20.7 ns. At ss_cold it gave 4.05 ps in
248 s of CPU against 4.10 ps in two parts (``supply`` at ss_cold, extracted core).

With these changes the clean-clone run of ``.ci/run`` took 21 minutes 55 seconds on 8 cores, and
its longest runs were the start-up runs, 510 to 591 s, and the stepped runs, 498 to 523 s. In the
work-tree run before it, with the supply bench still in two parts and a second simulation job on
two more cores, the stepped runs took 822 to 903 s and the start-up runs 693 to 806 s.

Planted faults
--------------

Swapping the CMFB sense and reference inputs sent the integrator outputs 0.37 V off VCM_INT, so the
cmfb bench refused its figure at every corner, which is no catch. Both feedforward capacitors drawn
0.6 um wide instead of 6 um left 29.7 to 42.0 deg of margin with the first integrator, but 33.2 to
45.3 deg with the cascoded one, which passes at one corner. Both capacitors tied to VSS instead of
the sense node leave 28.2 to 42.7 deg at the four corners against 45 deg (``cmfb``, present
integrator), so that slip is the planted circuit fault.

Crossed corners
---------------

Each block's shortest bench runs once at four crossed corners, outside CI, with ``make crossed``:
ss at -10 C and 1.32 V (ss_cold_high), ff at 105 C and 1.08 V (ff_hot_low), ss at -10 C and
1.08 V with the bcs passives (ss_cold_bcs), and ff at -10 C and 1.32 V with the wcs passives
(ff_cold_wcs). The corners live in ``tb/crossed/crossed.toml``, a configuration that ``make test``
does not run. Five benches run at each corner: cmfb, bias_headroom, mixers_operating_point,
summing_node and converter_chain. The table gives the run on the two-stage converter, the
start-up boosts, on the extracted mixers core with the other blocks as schematics (``make crossed
JOBS=3``). The first run, on the first converter and the schematic core, gave the same cmfb
margins and the same mixers and bias margins to within 2 mV.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_cold_high
     - ff_hot_low
     - ss_cold_bcs
     - ff_cold_wcs
   * - cmfb, margin at SET = 8 (deg)
     - 52.0
     - refused
     - refused
     - 51.2
   * - mixers_operating_point, unit source margin (mV)
     - 127
     - 19
     - 63
     - 124
   * - mixers_operating_point, cascode margin (mV)
     - 147
     - -14
     - 203
     - 19
   * - bias_headroom, reference cascode margin (mV)
     - 143
     - -3
     - 191
     - 55
   * - bias_headroom, replica feed margin (mV)
     - 414
     - 47
     - 25
     - 459
   * - bias_headroom, integrator tail cascode margin (mV)
     - 172
     - -115
     - -100
     - 175
   * - bias_headroom, integrator unit source margin (mV)
     - -49
     - 74
     - 45
     - -1
   * - bias_headroom, divider tail margin (mV)
     - 24
     - 23
     - -25
     - 111
   * - converter_chain, lag spread over codes 16 to 48 (deg)
     - 1.69
     - 3.25
     - 3.40
     - 1.23
   * - converter_chain, level replica feed margin (mV)
     - -141
     - -166
     - -154
     - -122
   * - summing_node, lag at 30 MHz (ps)
     - 87.5
     - 105.7
     - 93.1
     - 92.3

The cmfb bench refuses its figure at ff_hot_low, where the integrator outputs sit 10.2 mV off
VCM_INT at SET = 8 and 16.0 mV at SET = 15, and at ss_cold_bcs, 15.9 mV off at SET = 15. The check
allows 10 mV. At ff_hot_low the mixers' cascode falls 14 mV into triode and the unit source keeps
only 19 mV, the bias reference cascode sits 3 mV inside its saturation voltage, and the integrator
tail cascode 115 mV. At ss_cold_bcs the replica feed keeps 25 mV, the divider tail falls 25 mV into
triode, and the converter's lag spread reaches 3.40 deg against 2 deg. The converter's level replica
feed sits 122 to 166 mV in triode at all four. None of these is mended. Each stands in
``signoff/pending``.

Mixers layout
-------------

The first drawn core put every track and trunk on a 0.6 um pitch. Its C-only extraction gave the
array drains 670 fF and 569 fF, with 229 fF between ARRAY_P and ARRAY_N, and each input line
about 440 fF, with 145 fF between IN_I_P and IN_I_N (``signoff extract signoff/mixers.toml``,
extracted). The schematic had estimated 30 fF and 10 fF. The tracks now lie on a 1 um pitch, each
column track reaches only as far as its vias, the trunks have fixed places that keep the P and N
members of a pair apart, the input drains land straight on the array buses, and supply tracks
separate the input buses next to the input rows. The array drains now carry 186 fF and 194 fF and
the input lines 171 to 186 fF (same extraction). With the top-level loads the summing node lags by
76.1 ps at ss_hot, against 40.6 ps on the schematic without wire loads (``tb/blocks/summing_node.sp``
with the extracted core, ss_hot).

Magic's extraction writes one device per gate finger, so the extracted core held 2294 MOS, 322 of
them dummy fingers with every terminal on VSS, against 398 in the schematic. The whole-circuit
power bench then took 1278 s of CPU at tt against about 100 s on the schematic, and gave 5.78 mW
(``signoff sim signoff/tauquad.toml power --corner tt``, extracted core). ``make extracted`` now
merges the parallel fingers of signoff's extraction into one device each and drops the shorted
dummies (``tauquad/extraction.py``), which leaves 398 devices and every capacitor of the
extraction. The power bench then gave 5.774 mW in 328 s against 5.732 mW in 240 s on the
schematic, both run side by side at tt on a loaded machine.

A plain operating point of the extracted core stalled in gmin stepping for more than seven minutes
at ff_cold, and a supply sweep from zero stalled at its first point at tt (``tb/mixers_core.sp``,
extracted). The bench now sets ``gminsteps=0``, so that ngspice goes straight to source stepping,
and each corner takes about 85 s.

Input wiring of the mixers core
-------------------------------

The two inputs of each mixer pair carry one triangle in opposite phase, so they should see the
same capacitance to every rail and to the array and summing nets. In the first drawn core they did
not. IN_I_P had 0.05 fF to VDD against 25.07 fF on IN_I_N, and IN_Q_P 7.6 fF more in all than
IN_Q_N (``make extracted`` at commit 2588887, Magic's netlist of the extracted core).

You print each input's couplings with the following command. It reads Magic's netlist, gives
each rail and signal net its own column in fF, lumps the slices' local nets under other, and
fails on a missing file or a net that the netlist does not hold.

.. code-block:: bash

   python3 -m tauquad.extraction --report-couplings IN_I_P,IN_I_N,IN_Q_P,IN_Q_N build/extracted/tauquad_mixers.spice

The bus order was only one of four causes in ``layout/tauquad_mixers.tcl``.

* IN_I_P lay at the top of the input buses, below the ARRAY_N bus and above a VSS bus. It had no
  VDD neighbour and 26.36 fF to array_n against about 9.5 fF on the other inputs.
* Each input reaches its rows on a metal4 trunk in every slice column of its mixer. The IN_P trunk
  ran 0.9 um from the TAIL_MINUS trunk over three rows, and the IN_N trunk 1.8 um from the SEG_BAR
  trunk. IN_P had 37.8 fF to the tail_minus nets against 16.0 fF on IN_N, and IN_N 12.7 to
  15.2 fF to the seg_bar nets against 1.6 fF on IN_P.
* The buses lay below all four input rows, so the IN_P trunk began one row, 5.9 um, above the
  IN_N trunk, and the Q trunks ran four bus tracks further than the I trunks.
* Every input device led its gate up from its first strip, so the IN_N tracks in the rows ran
  about 3.6 um further to their trunk than the IN_P tracks.

The bus order VSS, IN_I_P, VDD, IN_I_N, VSS, IN_Q_P, VDD, IN_Q_N alone matched the rails within
3.3 fF but left the totals 5.8 fF apart for I and 9.2 fF apart for Q (``make extracted`` with that
order alone). The core is now wired as follows.

* The input buses lie between the plus rows and the minus rows. Each input trunk runs from its
  plus row to its minus row across one row and all the buses, so the four trunks have one length.
* The buses run VSS, IN_I_P, VDD, IN_I_N, VSS, IN_Q_P, VDD, IN_Q_N, VSS. Each input bus lies
  between one VDD and one VSS bus, and no input bus runs beside an array bus or a tail track.
* The trunk places of a slice column lie 0.8 um apart about its centre. The IN_P and IN_N trunks
  lie 1.6 um either side of the VSS trunk, and a VSS shield runs 1.6 um outside each of them, so
  each input sees VSS on both sides and no tail, VDD or segment drive trunk.
* An N input device leads its gate up from its last strip, which mirrors the P input about the
  column's centre. The single-finger devices of I0 and Q0 keep the first strip, because their last
  strip is the source.

The common-centroid placement, the port labels and the pin list did not change. The planted
layout fault still applies with its lines moved by four. The first table gives the couplings
before the change (``make extracted`` at commit 2588887, Magic's netlist).

.. list-table::
   :header-rows: 1

   * - Input
     - Total (fF)
     - VSS (fF)
     - VDD (fF)
     - VBU (fF)
     - array_n (fF)
     - array_p (fF)
     - SUM_P and SUM_N (fF)
   * - IN_I_P
     - 170.75
     - 73.36
     - 0.05
     - 0.00
     - 26.36
     - 9.16
     - 0
   * - IN_I_N
     - 170.23
     - 72.20
     - 25.07
     - 0.00
     - 9.51
     - 10.62
     - 0
   * - IN_Q_P
     - 185.49
     - 75.64
     - 29.10
     - 0.00
     - 9.11
     - 9.16
     - 0
   * - IN_Q_N
     - 177.87
     - 73.16
     - 28.61
     - 0.00
     - 9.51
     - 10.62
     - 0

The second table gives them after the change (``make extracted``, Magic's netlist).

.. list-table::
   :header-rows: 1

   * - Input
     - Total (fF)
     - VSS (fF)
     - VDD (fF)
     - VBU (fF)
     - array_n (fF)
     - array_p (fF)
     - SUM_P and SUM_N (fF)
   * - IN_I_P
     - 176.73
     - 104.29
     - 26.45
     - 0.00
     - 7.86
     - 7.93
     - 0
   * - IN_I_N
     - 177.44
     - 103.33
     - 27.57
     - 0.00
     - 7.21
     - 9.26
     - 0
   * - IN_Q_P
     - 177.44
     - 104.14
     - 27.61
     - 0.00
     - 7.86
     - 7.90
     - 0
   * - IN_Q_N
     - 177.52
     - 103.34
     - 27.57
     - 0.00
     - 7.21
     - 9.26
     - 0

The inputs of each pair now agree within 1.4 fF on every rail and array net and within 0.8 fF in
total, and the I and Q pairs within 0.8 fF of each other. IN_I_P and IN_I_N now share 1.95 fF
against 7.67 fF, and each input has 1.1 to 1.3 fF to the seg_bar nets and as much to the
seg_drive nets.

The rewiring moves other nets too (same two runs). ARRAY_P rose from 195.6 to 212.2 fF, because
the top VSS bus now lies 1.3 um below the ARRAY_P bus of the second plus row, and ARRAY_N from
204.3 to 206.7 fF. Over the 18 slices of one mixer the tail_minus nets rose by 43 fF and the
tail_plus nets by 21 fF, because the TAIL_MINUS trunk now crosses the buses and both tail trunks
sit at the column edges. Magic's netlist grew from 2744 capacitors (5261.1 fF) to 2956
(5611.7 fF), mostly to VSS and VDD, and the reduced core from 6394.4 to 6925.2 fF, still with 820
capacitors, 594 of them couplings, and 1313.5 fF split against 1133.3 fF. The summing-node lag was
not run again on the rewired core.

The rewired core passes its own sign-off with no KLayout DRC violation, 398 devices and 45 ports
matched in LVS, and the planted layout fault caught by LVS. Its unit_agreement row gives 0.042,
0.110, 0.170 and 0.030% at tt, ss_cold, ss_hot and ff_cold against the 1% limit (``signoff run
signoff/mixers.toml -j 2``, extracted core, 135 s wall and 231 s CPU).

Extracted core in the whole circuit
-----------------------------------

With its fingers merged, the extracted mixers core still made the whole-circuit power bench 1.42
times slower than the schematic, 392 s against 275 s of CPU at tt, run side by side. It had the
schematic's 398 devices and 227 nodes, and a 15 ns copy of the power deck with ``rusage all``
took the same 3602 accepted and 247 rejected time points and about 12450 iterations on either
netlist. Device evaluation cost the same. The difference lay in the matrix. Of Magic's 2744
capacitors, 2518 coupled two nets other than VSS, and 1780 joined signal nets that no device
joins, 292 of those between the steer nodes of I and Q slices with up to 55 fF each. They raised
the circuit matrix from 11824 to 16280 entries and its fill-in from 2400 to 9216, so factoring
took 29.7 s against 6.7 s and solving 5.0 s against 1.5 s.

``make extracted`` now reduces the netlist further (``tauquad/extraction.py``). You get the
following steps.

* Parallel devices with the same terminals and exactly the same length become one device. Its
  junction areas and perimeters follow the kit's finger rules, with the measured smaller side
  inner, and the drain inner where both sides measure the same. Only the steer side of the
  weight-2, weight-4 and weight-8 unit sources changes, from Magic's 10.9, 21.8 and 33.9 um2 to
  6.1, 17.0 and 29.1 um2, because the drawn sources do not share their steer diffusions as the
  kit's rule assumes. The summing lag below did not move.
* Each merged device takes its schematic path and drain side, such as ``xi3.xsource``, so the
  schematic's device probes, for example in ``tb/blocks/mixers_operating_point.sp``, reach it.
* Series resistor pieces are joined through inner nodes that nothing else touches. The C-only
  extraction has none.
* Couplings to VSS and VBU go to ground at their other end. Couplings to VDD stay couplings to
  VDD, because the supply bench drives VDD through the package.
* A coupling between two nets that share no device becomes one capacitor to ground at each end,
  unless both nets are input lines, array buses or summing outputs (``IN_*``, ``array_*``,
  ``SUM_*``). This splits 1133 fF and keeps 594 couplings.
* Capacitors under 0.05 fF are dropped. None was left after the steps above, so 0 fF was dropped.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Devices
     - Nodes
     - Capacitors
     - Couplings off VSS
     - Capacitance (fF)
   * - Magic's extraction
     - 2324
     - 227
     - 2744
     - 2518
     - 5261
   * - fingers merged
     - 398
     - 227
     - 2744
     - 2518
     - 5261
   * - reduced
     - 398
     - 227
     - 820
     - 594
     - 6394

The table gives the first drawn core with the first reduction, which moved every coupling to VDD
onto VSS. With the inputs wired alike (Input wiring of the mixers core) and the couplings to VDD
kept, ``make extracted`` reads 2956 capacitors (5612 fF) and writes 972 (6925 fF), of which 746
are couplings and 380 fF are couplings to VDD. It splits 1314 fF.

The split couplings count at both ends, so the reduced netlist holds more capacitance than
Magic's. signoff matches it to the schematic before each run. The 15 ns copy then took 105 s
against 110 s on the schematic, with 12576 matrix entries and 1666 fill-ins.

.. list-table::
   :header-rows: 1

   * - Power bench at tt
     - CPU (s)
     - Power (mW)
   * - schematic
     - 228
     - 7.676
   * - extracted, fingers merged
     - 392
     - 7.680
   * - extracted, reduced
     - 245
     - 7.686

The schematic and the reduced core ran side by side (``signoff sim signoff/tauquad.toml power
--corner tt``). The reduced core's 245 s include about 20 s in which signoff extracts the layout
and matches the netlist, so the simulation itself ran within 1% of the schematic's. The fingers
merged core ran beside the first schematic run, which took 275 s. Every whole-circuit row now runs
on the reduced core.

The summing node lags 100.1 ps at 30 MHz at ss_hot on the extracted core, with or without the
split, against 80.6 ps on the schematic (``summing_node`` at ss_hot). The operating point at
ss_hot is the schematic's to the last digit: the unit source keeps 48.9 mV, the input device
47.1 mV and the cascode 51.4 mV above saturation (``mixers_operating_point``, extracted core).
At tt the converter's lag spread over codes 16 to 48 is 2.99 deg on the extracted core against
3.10 deg on the schematic (``converter_chain`` at tt). The summing lag and the margins were run
at ss_hot only, and the lag spread at tt only.

Two-stage converter on the extracted core
-----------------------------------------

In the whole circuit on the extracted core, with the set states at each opening code, the
two-stage converter gave function_corners of 3.53, 4.02, 7.29 and 4.25 deg at tt, ss_cold, ss_hot
and ff_cold (``make test`` in the work tree). On the schematic core, in one 156 ns run from the
older set state, it had given 4.29 deg at ss_hot and 3.11 deg at ss_cold, and the three-stage
converter 1.46 deg at ff_cold. The chain's share rose to 6.11 deg at ss_hot, and the summing
node's own error to 1.2 to 1.5 deg from 0.4 to 0.8 deg. The summing node lags 100 ps at ss_hot
on the extracted core against 81 ps on the schematic, and the inverters see 0.41 to 1.64 mV/ps.
The three-stage converter on the extracted core with the first of these set states gave 3.74 deg
at ss_cold with a summing-node error of 1.52 deg (steps at ss_cold, two parts, extracted core), so the larger
summing-node error comes with the extracted core and the new bench, not with the converter. Which
of the extracted load and the shorter settle before each part's first code causes it was not
isolated, and the 45 fF advancing coupling was not sized again for the extracted load.


Decoder power
-------------

The decoder of the whole-circuit benches runs in Icarus and draws nothing, so the power row did
not count it. The power bench now runs a second ngspice transient beside the whole circuit, on
the decoder as the kit's standard cells. ``make decoder-netlist``, which ``make rtl`` runs,
synthesises the decoder with Yosys onto the cells of the kit's typical Liberty and writes it as a
SPICE subcircuit. It maps to 111 cells, of which 36 are sg13g2_dfrbpq_1. The cells' transistor
netlists come from the kit's standard-cell SPICE through the power bench's ``cell`` list, as the
load buffers do, and the corner's header gives their MOS models.

The decoder runs from its own supply at the corner's VDD. Its update clock, reset and code enter
as in the whole circuit, 250 MHz through 1 kohm with 50 ps edges, the reset released at 1 ns and
the code held at 32. Each of the 36 outputs drives 200 ohm into 1.4 fF. The capacitance stands
in for a mixer slice's segment driver, an inverter of 0.3 and 0.6 um at 0.13 um, and is the
2.87 fF of sg13g2_inv_1 in the typical Liberty scaled by width. The bench averages the decoder's
supply power over ten update periods from 8 to 48 ns and adds it to the analog figure. At a held
code only the registers' clock moves, so this is the figure that the row defines at code 32.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Share
   * - analog_power_mw, analog blocks
     - 7.559 mW
     - 97.7%
   * - decoder_power_mw, gate-level decoder
     - 0.175 mW
     - 2.3%
   * - power_mw, the row's figure
     - 7.734 mW
     -

The run was ``signoff sim signoff/tauquad.toml power --corner tt`` on the first drawn core, and
the clean-clone CI run of 19b7d84 on the rewired core gave the same three figures. Its
two ngspice runs took 58 s of CPU in 32 s, 27 s for the whole circuit and 32 s for the decoder.
Steps of up to 50 ps in the decoder's run gave 0.1751 mW in 28 s, against 0.1748 mW in 74 s at
10 ps (copies of the decoder's deck at tt).

The update clock source delivers a further 0.043 mW to charge the 36 clock pins through its
1 kohm. The bench prints it and does not count it, as it does not count the 2 GHz clock's
sources. The netlist has no clock tree, because the decoder's flow is not built yet.

The kit's typical Liberty gives 0.21 mW for the registers' clock pins in the same states, with
8 registers holding 1 and 28 holding 0, which is 20% more than the simulation. The kit's cell
netlists carry no layout wiring, which likely accounts for most of the difference. Both stand
below the earlier estimate of 0.32 mW (Design review, E6).

CMFB bench load
---------------

The cmfb bench loaded each integrator output with 0.2 pF in place of the mixers and fed IREF
from an ideal source. It now opens the CMFB loop of the I integrator inside the top level's own
front end. The Q integrator, the mixers core at code 0 through the coupling network, the summing
loads and the top level's wire loads are its load, and IREF enters through 1 Mohm and 1 pF. The
divider stays out, because the margin is taken with both switch gates held at the mid level
(Design review of the plan, R9). The converter stays out but for its bias diode, because it sits
behind the summing loads and the mixers' cascodes. With the whole converter in, the margin at tt
moved from 53.019 to 53.021 deg, and with an ideal IREF to 52.963 deg (``cmfb`` probes at tt,
extracted core). A test compares the deck's load lines with the top level's.

The segments stand at code 0 through 200 ohm. There the I mixer weighs 127 with every slice on its
positive pair, so the integrator under test drives its heaviest and least balanced load, and the
set states open on that code. Code 32 gave 53.006 deg at tt against 53.019 deg at code 0
(``cmfb`` probe at tt, extracted core).

The table gives ``signoff sim`` runs of ``cmfb`` on the first drawn core, before its inputs were
wired alike. On the rewired core the clean-clone CI run of 19b7d84 gave 52.9, 52.3, 60.5 and
50.8 deg at SET = 8, and the planted fault 28.0 to 42.0 deg.

.. list-table:: CMFB phase margin in deg (``cmfb``, code 0)
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - SET = 8 (row cmfb_margin), extracted core
     - 53.0
     - 52.5
     - 60.9
     - 51.0
   * - SET = 0, extracted core
     - 66.5
     - 65.5
     - 70.8
     - 63.2
   * - SET = 15, extracted core
     - 56.5
     - 59.6
     - 72.1
     - 54.9
   * - SET = 8, schematic core
     - 55.1
     - 53.6
     - 62.5
     - 53.6
   * - SET = 8, 0.2 pF in place of the mixers (``make test``)
     - 54.8
     - 53.4
     - 62.3
     - 52.9
   * - SET = 8, planted fault, extracted core
     - 30.3
     - 27.9
     - 42.2
     - 27.9

The schematic core lies within 0.4 deg of the 55.4, 53.8, 62.9 and 54.0 deg in the design review
(Review of the second circuit, F4). The extracted core carries about 170 fF of wiring on each
input line, which lowers the crossover at SET = 8 from 94 to 84 MHz at tt and costs 1.1 to
2.6 deg against the schematic. The outputs lie within 8.2 mV of VCM_INT at every corner and SET
(ss_hot, SET = 15, -8.2 mV). Each run took 20 to 39 s of CPU time on the extracted core and 13 to
16 s on the schematic core.

The planted fault, both feedforward capacitors tied to VSS, still fails the row at every corner
(``cmfb`` in a patched copy of the work tree, extracted core, 22 to 39 s a run). ss_hot misses by
the least, 2.8 deg.

Front-end fixture
-----------------

The front-end benches ran on an old copy of the top level, with the converter stood in by 600 ohm
to ground, 20 fF on each input and a 4 um bias diode where the converter has 16 um, no converter
rail branches, and summing loads of 1.85 um against the top level's 1.96 um.
``tb/blocks/frontend.inc`` now includes the top level itself and instantiates ``tauquad_analog``
with the real converter. OUT drives four sg13g2_buf_16 on their own supply and 20 fF, as in the
whole-circuit fixture. The segments stand at static levels through 200 ohm, code 0 and then code
32, so no decoder is co-simulated. No part is replaced. signoff finds the converter and the
buffers in the included top level and fixture, so the deck benches list no cell. The summing
nodes are now ``xdut.sum_p`` and ``xdut.sum_n``, and the set-state nodes keep their names.
``frontend_supply``, ``frontend_settle``, ``frontend_startup`` and ``bias_headroom`` use it.

``python3 -m tauquad.state --frontend --jobs 1`` settled the front-end set state again from the
previous one (``frontend_settle`` at four corners, 212 to 264 s each, 943 s in all). The levels
moved by at most 0.63 mV, on the triangles at ss_cold, and the clocks and ramps by 0.07 mV. The
summing node drifted by -0.079, 0.004, 0.014 and -0.220 deg over the 56 ns at tt, ss_cold,
ss_hot and ff_cold. From the new set state ``frontend_settle`` drifts by -0.011 deg at ss_cold
and 0.004 deg at ss_hot (245 and 186 s). The converter's nodes start from the operating point.

The next two tables give ``signoff sim`` runs on the first drawn core, before its inputs were
wired alike, with the code-32 window opening 1 ns after the code change.

.. list-table:: Front-end supply pushing on the new fixture (``frontend_supply``, extracted core)
   :header-rows: 1

   * - Figure (ps pp)
     - ss_cold
     - ss_hot
   * - sum_edge_pp_ps
     - 4.96
     - 4.41
   * - code 0, rising and falling
     - 4.52, 1.68
     - 4.41, 3.03
   * - code 32, rising and falling
     - 4.96, 1.14
     - 4.11, 2.20
   * - divider_edge_pp_ps
     - 0.25
     - 0.18
   * - ramp_edge_pp_ps
     - 3.80
     - 4.05
   * - mixer_input_edge_pp_ps
     - 5.59
     - 5.98
   * - CPU time
     - 122 s
     - 115 s

``bias_headroom`` moved only on the converter's line, whose pin fell from 0.525 to 0.410 V at
ss_cold and from 0.500 to 0.368 V at ss_hot into the real 16 um diode, which raised the converter
cascode's margin from 0.186 to 0.300 V and from 0.166 to 0.296 V. Every other margin and current
stayed within 1.3 mV and 0.02 uA (``bias_headroom`` at ss_cold and ss_hot on both fixtures, 27 to
34 s). ``frontend_startup`` runs on the new fixture and gave a summing-node phase 1.12 deg off its
190 ns value at 100 ns (tt, 258 s).

To find what raised ``frontend_supply`` from 1.33 ps on the schematic core to 5.26 ps on the
extracted one, the bench ran at ss_cold on both fixtures with the reduced core, with the core's
couplings to VDD kept (``python3 -m tauquad.extraction`` with ``VDD`` among the signal nets) and on
the schematic core. Five probes on the new fixture then split groups of couplings to ground at
both ends, or removed the supply sine. Each run took 87 to 123 s of CPU time.

.. list-table:: ``frontend_supply`` at ss_cold, figures in ps pp
   :header-rows: 1

   * - Fixture and mixers core
     - sum_edge_pp_ps
     - code 0 rising, falling
     - code 32 rising, falling
     - ramp
     - mixer input
   * - old, reduced
     - 5.26
     - 4.52, 1.67
     - 5.26, 1.16
     - 3.82
     - 5.62
   * - old, VDD kept
     - 4.58
     - 1.50, 2.29
     - 4.58, 1.59
     - 2.16
     - 2.89
   * - old, schematic
     - 1.31
     - 0.91, 0.90
     - 1.31, 0.83
     - 0.69
     - 0.79
   * - new, reduced
     - 4.96
     - 4.52, 1.68
     - 4.96, 1.14
     - 3.80
     - 5.59
   * - new, VDD kept
     - 4.40
     - 1.55, 2.21
     - 4.40, 1.50
     - 2.17
     - 2.91
   * - new, schematic
     - 1.35
     - 0.89, 0.89
     - 1.35, 0.83
     - 0.69
     - 0.79
   * - new, VDD kept, input lines to array buses, VDD and summing nodes split
     - 4.46
     - 2.96, 0.50
     - 4.46, 0.79
     - 2.89
     - 4.07
   * - new, VDD kept, input lines to slice tails split
     - 4.79
     - 1.17, 3.42
     - 4.79, 2.72
     - 1.78
     - 2.62
   * - new, VDD kept, every coupling of the input lines split
     - 4.31
     - 1.32, 1.35
     - 4.31, 1.72
     - 1.28
     - 1.76
   * - new, VDD kept, every coupling split
     - 1.82
     - 1.33, 1.39
     - 1.49, 1.82
     - 1.27
     - 1.76
   * - new, reduced, no supply sine
     - 4.70
     - 0.15, 0.13
     - 4.70, 1.06
     - 2.09
     - 2.87

The old fixture did not make the rise. The new fixture moves the figure by 0.3 ps or less on every
netlist, and the schematic core still reads 1.31 ps on the old fixture.

The reduction made part of it. In the code-0 window the rising edges move 4.5 ps on the reduced
core and 1.5 ps with the couplings to VDD kept, on either fixture, where the falling edges then
move 2.2 to 2.3 ps. IN_I_N couples 25.1 fF to VDD and IN_I_P 0.05 fF, while IN_I_P couples 26.4 fF
to ARRAY_N and IN_I_N 9.5 fF. ARRAY_N sits one cascode Vgs under VDD and carries the sine too, so
with both kept the two imbalances partly cancel. With every coupling of the input lines split, the
code-0 window reads 1.35 ps against 0.9 ps on the schematic.

The figure itself comes from the code-32 window, and there it is not supply pushing. Without any
supply sine the reduced core still reads 4.70 ps there and 0.15 ps at code 0. The first rising edge
of the window, 1 ns after the code change, comes 3.9 ps late, and the I triangle's rising and
falling crossings then move apart by about 0.27 ps a period each, so its differential level is
still settling. The schematic core shows neither, with the sine its I triangle drifts by 0.01 ps a
period and its first edge lies within 0.9 ps of the fit. Splitting the input lines' couplings
removes the triangles' drift but leaves 4.31 ps at the summing node, and only splitting every
coupling of the core brings the window to 1.49 ps. The core's inner couplings therefore carry a
code-change transient that outlasts the 1 ns before the window.

The bench now opens the code-32 window 7.3 ns after the code change and runs to 75 ns, as the
whole circuit's supply bench opens its windows. With that window, the inputs wired alike (Input
wiring of the mixers core) and the couplings to VDD kept by the reduction, ``frontend_supply``
reads 1.48 ps at ss_cold, within the 1.5 ps budget. Code 0 gives 1.48 and 1.31 ps and code 32
1.12 and 1.13 ps for the rising and falling crossings, and the ramps move 0.64 ps and the mixer
inputs 0.70 ps (``signoff sim signoff/tauquad.toml frontend_supply --corner ss_cold``, extracted
core, 100 s). The rise from 1.33 to 5.26 ps therefore came from the unequal couplings of the
input lines to VDD and the array buses, which the reduction then also moved onto VSS, and from a
window that opened inside the code-change transient. The old fixture moved it by 0.3 ps or less.

Whole circuit on the rewired core
---------------------------------

The clean-clone CI run of 19b7d84 ran every row on the rewired core, with the couplings to VDD
kept by the reduction, the start-up figure counting a silent lead-in, the CMFB bench on its real
load, the front-end benches on the top level and the decoder in the power row. The table sets its
figures beside the previous clean-clone run, whose core had the first input wiring and whose
reduction moved the couplings to VDD onto VSS. Both are the whole circuit with the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Previous run (tt, ss_cold, ss_hot, ff_cold)
     - This run
   * - supply_pushing (ps)
     - 2.27, 4.05, 4.12, 1.89
     - 2.30, 4.00, 3.63, 2.01
   * - function_corners (deg)
     - 3.57, 4.05, 7.46, 4.27
     - 2.47, 4.29, 6.03, 3.24
   * - summing node's own error (deg)
     - 1.24, 1.55, 1.22, 1.21
     - 0.39, 0.71, 0.68, 0.38
   * - chain's share (deg)
     - 2.33, 3.76, 6.24, 3.07
     - 2.29, 4.04, 5.50, 2.87
   * - function_typical at tt (deg)
     - 3.29
     - 2.52
   * - startup (ns)
     - 62.2, 74.4, 143.4, 48.6
     - 61.2, 72.9, 145.9, 40.6
   * - repeat (deg)
     - 0.050, 0.120, 0.040, 0.057
     - 0.048, 0.122, 0.046, 0.053
   * - cmfb_margin (deg)
     - 54.8, 53.4, 62.3, 52.9
     - 52.9, 52.3, 60.5, 50.8
   * - summing lag at 30 MHz, ss_cold and ss_hot (ps)
     - 89.6, 100.1
     - 87.5, 97.5

The summing node's own error fell by about half at every corner. The rewiring gave both inputs
of each pair the same couplings to the slice tails, the segment drivers and the array buses, and
the reduction now keeps the couplings to VDD. The two changes were not run apart in the stepped
bench, so which of them lowered the error is not known. function_corners is met at ff_cold for the first time and
still misses at ss_cold and ss_hot, where the chain's share holds most of the error. The CMFB
margin fell by 1.1 to 2.1 deg with the real load, mostly through the core's 177 fF on each input
line. Supply pushing moved by 0.5 ps or less except at ss_hot, where it fell by 0.49 ps.

Start-up measurement
--------------------

The start-up figure looked for late or wrong edges only between edges, so it never counted the
time from the end of the supply ramp to the first edge. An output held low until 150 ns and then
toggling at the settled phase read 0 ns. The measurement now counts the wait for the first edge
like any other stretch without edges longer than 1.5 periods, and it refuses a run whose output
falls silent before its end, which the last 10 ns check had passed with no edge in it. The
synthetic case reads 130 ns (``tests/test_bench.py``). On the whole circuit the figure moved from
62.2, 74.4, 143.4 and 48.6 ns to 61.2, 72.9, 145.9 and 40.6 ns at tt, ss_cold, ss_hot and
ff_cold, with the rewired core in the same run, so the change of the rule and the change of the
core were not run apart.

Decoder flow
------------

The decoder runs through the kit's stock OpenROAD flow as the command bench ``flow``. The flow
repairs both Liberty corners (slow at 1.08 V and 125 C, fast at 1.32 V and -40 C) in one session
with a hold margin of 50 ps, builds the clock tree in clusters of 8 with buffers every 100 um,
puts the routing tracks on the cells' grid (0.48 um by 0.42 um on Metal1 to Metal5), and fills
with filler cells only. The port budgets count from the mean clock arrival at the registers, so
the constraints are sourced again once the tree is built, and timing is repaired then rather than
in the stock step. The inputs get 1.6 ns of the 4 ns period and the outputs 1 ns, with a 5%
derate on cells and nets, early and late.

Timing and routing closed on the first complete run. In the run of ``signoff sim`` on commit
b163068 the slack was 0.325 ns at the slow corner and 0.106 ns at the fast corner, both set by
the hold check of the outputs (SEG_Q[14]) against their -min output delay of 0. Three things
needed a change on the way.

- The stock final report gives only the worst slack of both corners together, and the
  ``report_worst_slack`` of this OpenROAD takes no corner (STA-0562). A hook after the final
  report writes ``report_checks -scenes CORNER -format slack_only`` for each corner and for setup
  and hold, on the extracted layout, and the bench reads that report.
- The kit's minimal KLayout deck, run on the final GDS, reported 15 items, one for each global
  density rule (Activ, GatPoly, Metal1 to Metal5, their fill coverage, and both top metals). A
  block of 124 um cannot meet a chip's density, which fill sets at the top level, so the bench
  leaves those rules out by name and counts every other item. No other item was reported.
- The platform's Liberty files are an older revision of the kit's (0.1.3 against 0.1.4, with
  other footprints and capacitance ranges), so the flow reads the kit's own files.

With HOME set to an empty string, KLayout writes its settings folder at the root of the file
system. With HOME set to an empty folder, the bench gives the same figures.


Jitter estimate
---------------

The jitter bench estimates the rms jitter of the rising edge of OUT at code 32 from .noise of the
mixers and converter. ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is the noise of one frozen crossing divided by the slope of a noiseless
transient at the same corner. It is an estimate, and the bench says so wherever it prints it.

The deck holds the top level and a second copy of the bias, the extracted mixers core, the summing
loads, the converter and the output load (four sg13g2_buf_16 on their own supply and 20 fF). The
top level runs 4 ns from the code-32 set state. From it the bench takes the slope of the inverter
outputs at their crossing before the last rising edge of OUT, and the four mixer input levels at
the summing node's crossing of the same edge. These levels are not the ideal weighted balance
(I stands at about +50 mV and Q at about -14 mV differential), because the summing node lags the
inputs. The copy's inputs are then held at those levels through silent 200 ohm sources, the top
level's supply is switched off, and .noise runs at the copy's operating point. The converter's
input coupling and the inverters' feedback resistors hold the copy's amplifier and inverters
balanced with no loop around them, and the bench refuses a copy whose inverter outputs sit more
than 1 mV apart.

The noise and the slope are both taken at the inverter outputs. A probe of the tt run, with the
noise taken at four nodes of the same copy and each divided by the slope at that node in the same
transient, shows how far the ratio moves along the chain.

.. list-table::
   :header-rows: 1

   * - Node (probe of the jitter bench at tt, extracted core)
     - Noise over slope (fs)
   * - summing node
     - 1187
   * - inverter inputs
     - 1662
   * - inverter outputs (the bench's figure)
     - 971
   * - drive latch
     - 681

Each stage filters the noise more than the ramp, so the ratio keeps falling after the inverters.
The drive latch and the driver switch from rail to rail by the time they cross, though, so the
gain of their frozen balance says nothing about their edge. The inverters are still nearly linear
where their outputs cross. In a second probe at tt their inputs stand 84 mV apart at that instant,
and the noise density at their outputs is about 17 times that at their inputs near 1 GHz, against
a ratio of 14 between the transient slopes. The own noise of the drive latch, the driver and the
load buffers adds 45 fs at the drive latch's 17.7 mV/ps in the first probe, and the figure leaves
it out.

The noise is integrated from 1 MHz to 20 GHz, the whole band that the chain passes, since any
frequency in it moves the edge whose crossing samples it. The input couplings block the summing
node below 10 MHz, which holds under 0.02% of the noise power, and the stages pass little above
5 GHz, which holds 1.0 to 6.3%.

.. list-table::
   :header-rows: 1

   * - Figure (jitter bench, extracted core, commit 308937a)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - rms_fs, an estimate (stretch limit 300 fs)
     - 971
     - 769
     - 1238
     - 913
   * - noise at the inverter outputs (uV rms)
     - 9534
     - 8696
     - 8432
     - 8912
   * - slope at the inverter outputs (mV/ps)
     - 9.82
     - 11.31
     - 6.81
     - 9.76
   * - slope at the summing node (mV/ps)
     - 0.398
     - 0.400
     - 0.299
     - 0.440
   * - mixers' share of the noise power (%)
     - 43.8
     - 47.6
     - 38.7
     - 44.6
   * - summing loads' share (%)
     - 18.6
     - 19.4
     - 18.6
     - 17.8
   * - converter's share (%)
     - 37.6
     - 33.0
     - 42.8
     - 37.6
   * - the kit's resistors' share (%)
     - 30.9
     - 30.8
     - 32.4
     - 30.4
   * - CPU and wall time of the run (s)
     - 25.7, 25.1
     - 25.7, 25.0
     - 24.2, 23.7
     - 28.3, 27.5

The mixers' input pairs give 33 to 43% of the noise power and their cascodes 4 to 7%. The
converter's first pair gives 16 to 20% and its first-stage loads and degeneration resistor 9 to
10%. The bias adds under 0.001%, because its noise reaches both sides alike. The estimate misses
300 fs at every corner because the summing node crosses at only 0.30 to 0.44 mV/ps while it
carries about 5.5 nV per root hertz differential over some 5 GHz, so the summing node alone gives
1.2 ps at tt. The row is a stretch row and gates nothing.

The kit's resistors are compiled r3_cmc devices, and the bench checks that they add noise. ngspice's
noise summary lists each resistor's body, contact, flicker and shot sources, and the post script
adds them into the resistor share above. It refuses a run whose resistors add nothing. A pytest
case runs one rppd or rsil alone and holds its noise to 4kTR within 3%. It read 288.3 ohm at 27 C,
19.84 kohm at -10 C, 289.7 ohm at 105 C and a 41.6 ohm rsil, each within 0.1% of 4kTR. ngspice
writes a wrong total for each compiled device (at tt one summing load's total reads 4.4e-5 V^2
against 8.4e-6 V^2 from its components and 9.1e-5 V^2 at the output), so the post script adds
the components and refuses a summary whose components do not add up to the output total. No source read negative at any corner.
The design uses only sg13_lv MOS, so the kit's negative thermal noise of a fully-on 5 V device
cannot arise.

The estimate leaves out the integrators' and the divider's own noise (the 16 kohm bias resistors
at the mixer inputs, the timing noise of the triangles), the stages after the decision, the other
codes and the falling edge, and any change of the noise along the triangle, since the operating
point is frozen at the crossing.

Error model
-----------

The model bench takes its parts from three block runs at the corner and sample that signoff
gives (README, Error model). Four failures were met while it was built.

- The first mixers run swept each mixer once with every slice on its plus pair and once with
  each slice turned round, 38 sweeps, and took each slice's share as a difference of two sweeps.
  At reltol 1e-6 and vntol 1e-9 every sweep point fell back to gmin and source stepping, and one
  sweep took about 50 s. The run now keeps the drain current of every input device, so two
  sweeps a mixer (every slice on its plus pair, then on its minus pair) give each slice's current
  in either state, and reltol 1e-5 with vntol 1e-7 solves them without stepping. The mixers run
  fell from over 10 minutes to 9 s at tt.
- The converter was first fed by a PWL source of 100 points a period. ngspice sets a breakpoint
  at every PWL corner and cuts its step after each, and the run of 20 codes took 47 s. A
  B-source that follows the same points with pwl(time, ...) sets no breakpoint, took 11.5 s, and
  moved every lag by the same 0.08 deg. With 40 PWL points a period the run took 23 s and the
  lags moved by up to 0.1 deg, and with two periods a slot instead of three the first slot's lag
  moved by 1 deg.
- The converter run first stopped on the last point of its last period, one point short of the
  period's end, so the last slot's window was cut. The run now closes its last period on the
  first point of the wave, and the reading refuses a run that ends before its last window.
- The clean-clone CI run of f632ed9 missed the agreement row at ss_cold, 1.67 deg against
  1.5 deg, while tt, ss_hot and ff_cold read 0.44, 0.83 and 0.91 deg. The converter run started
  from its operating point, and its rails and couplings then settled through the whole run, so
  the lag of the same wave grew by about 3 deg from the first slot to the last at ss_cold. The
  model put code 63 and code 64, which take the lags of the last and the first slot, 1.8 deg
  apart against the transistors' 1.07 deg step. The converter run now starts from the whole
  circuit's set state at code 32 for the bias and converter nodes, with two periods of lead-in.
  A probe at ss_cold with six periods a slot then showed that after a step of eight codes the
  first period still reads up to 8 deg off its settled lag, the second up to 0.35 deg and the
  third 0.05 deg, so each slot runs three periods and the bench prints the change between the
  last two as converter_drift_deg (0.02 to 0.18 deg at the four corners). Against the
  transistors of that CI run, the model then agreed within 0.19, 0.21, 0.26 and 0.25 deg at tt,
  ss_cold, ss_hot and ff_cold (model runs on commit ad71bd2, ``signoff sim ... model --samples 0``).
- The clean-clone CI run of c3ce559 refused two of the 32 mismatch runs of the model at ss_cold.
  In the supply run of sample 1 the output edges moved by 3 ps a period while they settled after
  the supply step, and a falling edge sat 1 ps after the start of the timed period and again
  2 ps before its end. The reading resampled one period and closed it on its first point, so the
  edge counted twice. Each period is now timed from its one rising edge and the falling edge
  after it, one period of the last wave follows the slots so that the last falling edge is in
  the run, and a period with a second rising edge is refused.
- The same samples showed the front-end run's triangles at the mixer inputs 4 to 27 mV off zero
  on average, and a quadrature error of 33 deg taken from the falling zero crossings. Each
  triangle reaches its mixer through a 1 pF coupling with 16 kohm to VCM_REF (19 ns), so the
  differential level at the mixer inputs averages to zero once settled, but a sample's integrator
  offset builds up during the 13 ns run and still passes the coupling at its end. The model now
  removes each triangle's mean and prints what it removed, and takes the quadrature error from
  the triangles' fundamentals (-0.60 and -0.26 deg for samples 1 and 2 at ss_cold, which read
  3.36 and 3.38 deg against 4 deg in ``signoff sim ... model --corner ss_cold --samples 2``).
- In the clean-clone CI run of 570ea6c one mixers run of 32 (ss_cold, sample 6) took 92 s
  against 9 s for the others. Its operating points failed direct, gmin and source stepping, and
  ngspice fell back to a pseudo-transient each time. With every slice on one pair the other
  pairs' tails float behind their open switches. A shunt of 1 Tohm on every node (rshunt) let the
  same deck solve in 9.5 s with no stepping failure and moved the summing node's sweep by less
  than 1e-5 of its swing.
- The clean-clone CI run of 337d57a, with the shunt, still gave four of the 32 mixers runs at
  ss_cold 20 to 107 s against 5 s, with up to 15 failed operating points each. On the worst
  deck (sample 1) the failures stayed without the converter (3 failures, 37 s) and vanished
  without the bias block (0 failures, 4 s), whose start-up circuit has more than one solution
  from scratch. The mixers run now holds VBU and the converter's bias node at their levels at the
  end of the front-end run, which carry the sample's own bias mismatch, and leaves the bias block
  out. Samples 1 and 2 at ss_cold then took 5 s each for the mixers run and read 3.38 and 3.34 deg
  against 3.36 and 3.38 deg before (``signoff sim ... model --corner ss_cold --samples 2``).
- A thermometer slice drawn at weight 1 would move the model through the mixers run, but the
  mixers core simulates as its extraction, which must match the schematic. A slip in the
  schematic alone breaks that match before any row runs, so it would not be caught by the model.
  The planted circuit fault of the model is therefore in the top level, which the front-end run
  reads: SET2 and SET3 exchanged on the Q integrator's instance. On a patched copy of commit
  577d83b, `signoff sim signoff/tauquad.toml model --corner tt --samples 0` gave a Q triangle
  of 33.5 mV peak against 61.5 mV for I, a quadrature error of 6.6 deg and error_max_deg of
  15.2 deg against 4 deg.

The front-end run settles 12 ns from the code-32 set state and keeps one period. With the first
20 ns the run took 41 s of CPU at tt, against 26 s now. Without mismatch the shorter settle moved
the quadrature error from 0.17 to 0.26 deg and error_max_deg from 2.530 to 2.531 deg (model at
tt, before and after the change).

One model run at tt took 43 to 50 s of ngspice CPU (front end about 26 s, mixers 9 s, the three
converter runs 10 to 15 s), and the model's own arithmetic well under 1 s. Without mismatch, on
commit ad71bd2, it predicts 2.71, 3.22, 5.30 and 3.11 deg over the 256 codes at tt, ss_cold,
ss_hot and ff_cold.

Model and transistors under mismatch
------------------------------------

`make mismatch-agreement` ran the stepped bench at tt with eight mismatch samples beside the
nominal run, outside CI, on commit ad71bd2 (`signoff sim signoff/tauquad.toml steps --corner tt
--samples 8 -j 8`, extracted core). Each run's model takes the same seed through its own block
runs. The gap between model and transistors over the nine monotonic codes, after one common
offset, stayed within 0.51 deg in every sample, against the 1.5 deg that the agreement row
allows without mismatch, so the comparison is met.

.. list-table:: Stepped bench at tt with mismatch
   :header-rows: 1

   * - Sample
     - Transistors, error over the stepped codes (deg)
     - Model, error over 256 codes (deg)
     - Gap over the nine monotonic codes (deg)
   * - none
     - 2.47
     - 2.71
     - 0.19
   * - 1
     - 2.36
     - 2.88
     - 0.28
   * - 2
     - 2.49
     - 2.83
     - 0.19
   * - 3
     - 2.74
     - 2.81
     - 0.44
   * - 4
     - 2.62
     - 2.83
     - 0.33
   * - 5
     - 2.44
     - 2.93
     - 0.27
   * - 6
     - 2.73
     - 2.68
     - 0.24
   * - 7
     - 2.64
     - 2.75
     - 0.22
   * - 8
     - 3.21
     - 3.11
     - 0.51

The same comparison on commit 577d83b, before the converter run started from the set state,
gave gaps of 0.35 to 0.58 deg. ngspice draws a device's mismatch in the order in which it reads
the devices, and the model's block runs hold other devices around the blocks than the
whole-circuit run does. Whether each device of a sample gets the same draw in both was not
checked, so the comparison holds sample by sample only as far as the draws agree. The runs
shared the 8 cores with up to 18 ngspice processes and took about 310 s of CPU each, of which the
model's block runs were about 45 s.
