Tauquad jitter estimate
.include $ROOT/cells/tauquad_bias.spice
.include $ROOT/cells/tauquad_mixers.spice
.include $ROOT/cells/tauquad_converter.spice

* The figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in
* transient, so the noise comes from .noise at one frozen crossing and the slope from a noiseless
* transient at the same corner. The deck holds two copies of the mixers and converter. The top level
* runs a short transient at code 32 for the real triangles, the crossing levels and the slope. A
* second copy with the mixers' inputs held at those levels then gives the noise.

* Top level at code 32
* Start from the code-32 set state and switch the static segments to code 32 at once.
vsupply vdd_pad 0 {vdd}
.param code_change=1p
.include $ROOT/tb/blocks/frontend.inc
.include $ROOT/tb/initial_state_code_32.inc

* Noise copy, supply and reference as in the top level
vnoise_supply noise_vdd 0 {vdd}
inoise_reference 0 noise_iref 100u
rnoise_reference noise_iref 0 1meg
cnoise_reference noise_iref 0 1p

* Bias with its other outputs held
xnoise_bias noise_iref noise_ib_divider noise_ib_integrator_i noise_ib_integrator_q noise_ib_converter
+ noise_vbu noise_vcm_int noise_vcm_ref noise_vdd 0 tauquad_bias
vnoise_divider noise_ib_divider 0 0.6
vnoise_integrator_i noise_ib_integrator_i 0 0.8
vnoise_integrator_q noise_ib_integrator_q 0 0.8

* Mixer inputs at the crossing
* Hold each input at the level the top level's triangle has when its summing node crosses zero. The
* control block sets the four levels. Feed them through 200 ohm and 10 fF, the source that the
* converter benches use, and keep those resistors silent, because the integrators' own noise is
* not part of this estimate.
vnoise_i_p noise_source_i_p 0 dc 0.75 ac 1
vnoise_i_n noise_source_i_n 0 dc 0.75
vnoise_q_p noise_source_q_p 0 dc 0.75
vnoise_q_n noise_source_q_n 0 dc 0.75
rnoise_i_p noise_source_i_p noise_in_i_p 200 noisy=0
rnoise_i_n noise_source_i_n noise_in_i_n 200 noisy=0
rnoise_q_p noise_source_q_p noise_in_q_p 200 noisy=0
rnoise_q_n noise_source_q_n noise_in_q_n 200 noisy=0
cnoise_line_i_p noise_in_i_p 0 10f
cnoise_line_i_n noise_in_i_n 0 10f
cnoise_line_q_p noise_in_q_p 0 10f
cnoise_line_q_n noise_in_q_n 0 10f

* Mixers at code 32, I at +63 and Q at +65
vnoise_segment noise_on 0 {vdd}
xnoise_mixers noise_in_i_p noise_in_i_n noise_in_q_p noise_in_q_n
+ noise_on noise_on noise_on noise_on noise_on noise_on noise_on noise_on noise_on
+ noise_on noise_on noise_on noise_on noise_on 0 0 0 0
+ 0 0 0 noise_on noise_on noise_on noise_on noise_on noise_on
+ noise_on noise_on noise_on noise_on noise_on noise_on 0 0 0
+ noise_vbu noise_sum_p noise_sum_n noise_vdd 0 tauquad_mixers

* Summing loads and wiring as in the top level
xnoise_load_p noise_vdd noise_sum_p 0 rppd w=2u l=1.96u
xnoise_load_n noise_vdd noise_sum_n 0 rppd w=2u l=1.96u
cnoise_wire_sum_p noise_sum_p 0 5f
cnoise_wire_sum_n noise_sum_n 0 5f

* Converter
* Its input coupling holds the amplifier balanced whatever the summing node's level, and the
* inverters' feedback resistors hold them at their switching point, so the operating point is the
* crossing without any loop around the converter.
xnoise_converter noise_sum_p noise_sum_n noise_ib_converter noise_out noise_vdd 0 tauquad_converter

* Load, four clock buffers on their own supply and 20 fF of wire
vnoise_load noise_vdd_load 0 {vdd}
xnoise_buffer0 noise_buffer0 noise_out noise_vdd_load 0 sg13g2_buf_16
xnoise_buffer1 noise_buffer1 noise_out noise_vdd_load 0 sg13g2_buf_16
xnoise_buffer2 noise_buffer2 noise_out noise_vdd_load 0 sg13g2_buf_16
xnoise_buffer3 noise_buffer3 noise_out noise_vdd_load 0 sg13g2_buf_16
cnoise_wire_out noise_out 0 20f
cnoise_buffer0 noise_buffer0 0 5f
cnoise_buffer1 noise_buffer1 0 5f
cnoise_buffer2 noise_buffer2 0 5f
cnoise_buffer3 noise_buffer3 0 5f

* Solver
* Integrate by the trapezoidal rule with steps of up to 10 ps, as the whole-circuit benches do.
* Keep the Sparse solver, because ngspice refuses .noise under KLU.
.option method=trap reltol=3e-4 sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "jitter: an estimate, since ngspice has no periodic noise analysis and its devices are silent in transient"
echo "jitter: top level at code 32, 4 ns from the set state"
* Run 4 ns only, since the set state is settled at code 32 and the inverters' slope repeats within
* 0.3% from the first period on.
save v(vdd) v(out) v(xdut.sum_p) v(xdut.sum_n) v(xdut.xconverter.sense_p) v(xdut.xconverter.sense_n)
+ v(xdut.triangle_i_p) v(xdut.triangle_i_n) v(xdut.triangle_q_p) v(xdut.triangle_q_n)
tran 2p 4n 0 10p

* Mark every measurement as missing
let missing = -1e30
let out_edge = missing
let decision = missing
let crossing = missing
let sense_before = missing
let sense_after = missing
let summing_before = missing
let summing_after = missing
let level_i_p = missing
let level_i_n = missing
let level_q_p = missing
let level_q_n = missing

* Find the last rising edge of OUT
* Take the decision as the inverter outputs' crossing before that edge, and the noise and slope both
* there. The inverters are the last stage that is still linear at its crossing, so their outputs hold
* the chain's filtering and the inverters' own noise. The inverter inputs would miss both. The drive
* latch and driver after them switch from rail to rail, where the gain of a frozen balance says
* nothing about the edge, and their own noise meets a slope steeper than the inverters' outputs.
let out_mid = v(out) - 0.5 * v(vdd)
let sense = v(xdut.xconverter.sense_p) - v(xdut.xconverter.sense_n)
let summing = v(xdut.sum_p) - v(xdut.sum_n)
meas tran out_edge when out_mid=0 rise=last
let decision_start = out_edge - 450e-12
meas tran decision when sense=0 cross=1 from=$&decision_start

* Take the slope at the decision over 5 ps either side
let decision_before = decision - 5e-12
let decision_after = decision + 5e-12
meas tran sense_before find sense at=$&decision_before
meas tran sense_after find sense at=$&decision_after

* Find the summing node's crossing of the same edge and the mixers' input levels there
let crossing_start = decision - 450e-12
meas tran crossing when summing=0 cross=1 from=$&crossing_start
let crossing_before = crossing - 5e-12
let crossing_after = crossing + 5e-12
meas tran summing_before find summing at=$&crossing_before
meas tran summing_after find summing at=$&crossing_after
meas tran level_i_p find v(xdut.triangle_i_p) at=$&crossing
meas tran level_i_n find v(xdut.triangle_i_n) at=$&crossing
meas tran level_q_p find v(xdut.triangle_q_p) at=$&crossing
meas tran level_q_n find v(xdut.triangle_q_n) at=$&crossing

* Check every measurement
let found = 1
if out_edge < -1e29
  let found = 0
end
if decision < -1e29
  let found = 0
end
if crossing < -1e29
  let found = 0
end
if sense_before < -1e29
  let found = 0
end
if sense_after < -1e29
  let found = 0
end
if summing_before < -1e29
  let found = 0
end
if summing_after < -1e29
  let found = 0
end
if level_i_p < -1e29
  let found = 0
end
if level_i_n < -1e29
  let found = 0
end
if level_q_p < -1e29
  let found = 0
end
if level_q_n < -1e29
  let found = 0
end
if found < 0.5
  echo "Error: jitter: a crossing or level of the top level was not found"
  quit 1
end

* Keep the slopes in mV/ps
let slope = abs(sense_after - sense_before) / 10e-12 * 1e-9
let summing_slope = abs(summing_after - summing_before) / 10e-12 * 1e-9
let input_i = (level_i_p - level_i_n) * 1e3
let input_q = (level_q_p - level_q_n) * 1e3
let decision_lag = (decision - crossing) * 1e12
set slope_value = "$&slope"
echo "slope_mv_per_ps = $&slope"
echo "summing_slope_mv_per_ps = $&summing_slope"
echo "decision_lag_ps = $&decision_lag"
echo "input_i_mv = $&input_i"
echo "input_q_mv = $&input_q"

* Hold the noise copy at the crossing
* Switch the top level off, so that its latches need not be solved again at DC.
alter vnoise_i_p dc = level_i_p
alter vnoise_i_n dc = level_i_n
alter vnoise_q_p dc = level_q_p
alter vnoise_q_n dc = level_q_n
alter vsupply dc = 0
delete all
echo "jitter: operating point of the noise copy at the crossing"
op

* Check that the amplifier and inverters sit balanced
let balance = abs(v(xnoise_converter.sense_p) - v(xnoise_converter.sense_n)) * 1e3
let input_balance = abs(v(xnoise_converter.coupled_p) - v(xnoise_converter.coupled_n)) * 1e3
echo "balance_mv = $&balance"
echo "input_balance_mv = $&input_balance"
if balance > 1
  echo "Error: jitter: the inverters of the noise copy are not balanced"
  quit 1
end

* Integrate the noise at the inverter outputs
* Integrate from 1 MHz to 20 GHz, the whole band that the chain passes. Any frequency in it moves the
* one edge whose crossing samples it. Below 1 MHz the couplings block the summing node, and above
* 20 GHz the stages pass nothing. Ask for the summary of every source, so the post script can check
* the kit's resistors and find any negative source.
echo "jitter: noise at the inverter outputs, 1 MHz to 20 GHz"
set sqrnoise
noise v(xnoise_converter.sense_p, xnoise_converter.sense_n) vnoise_i_p dec 20 1meg 20g 1
setplot noise2
let noise = sqrt(onoise_total) * 1e6
let rms = sqrt(onoise_total) * 1e6 / $slope_value
print all > jitter_sources.txt
echo "noise_uv = $&noise"
echo "rms_fs = $&rms"
echo "jitter: rms_fs is an estimate from .noise at the crossing over the transient slope, not a simulated jitter"
setplot noise1
wrdata jitter_spectrum.txt onoise_spectrum
echo "jitter: done"
.endc
.end
