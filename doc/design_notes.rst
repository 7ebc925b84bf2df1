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

Each block's shortest bench was run once at four crossed corners, outside CI, with ``make crossed``
on the schematic: ss at -10 C and 1.32 V (ss_cold_high), ff at 105 C and 1.08 V (ff_hot_low), ss at
-10 C and 1.08 V with the bcs passives (ss_cold_bcs), and ff at -10 C and 1.32 V with the wcs
passives (ff_cold_wcs). The corners live in ``tb/crossed/crossed.toml``, a configuration that
``make test`` does not run. Five benches ran at each corner: cmfb, bias_headroom,
mixers_operating_point, summing_node and converter_chain.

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
     - 413
     - 45
     - 25
     - 459
   * - converter_chain, lag spread over codes 16 to 48 (deg)
     - 2.75 to 5.09 over the four corners, worst at ss_cold_bcs
     -
     -
     -
   * - summing_node, lag at 30 MHz (ps)
     - 72.1
     - 86.7
     - 77.8
     - 76.6

The cmfb bench refused its figure at ff_hot_low, where the integrator outputs sat 10.2 mV off
VCM_INT at SET = 8 and 16.0 mV at SET = 15, and at ss_cold_bcs, 15.9 mV off at SET = 15. The check
allows 10 mV. At ff_hot_low the mixers' cascode falls 14 mV into triode and the unit source keeps
only 19 mV, and the bias reference cascode sits 3 mV inside its saturation voltage. None of these
is mended yet. Each stands in ``signoff/pending``.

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
