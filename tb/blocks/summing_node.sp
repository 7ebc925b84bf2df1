Summing node and converter front end
.include $ROOT/cells/tauquad_bias.spice
.include $ROOT/cells/tauquad_mixers.spice
.include $ROOT/cells/tauquad_converter.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply and reference
vdd vdd 0 {vdd}
iref 0 iref 100u
rref iref 0 1meg

* Bias, mixers at code 32 and converter with its load
xbias iref ib_divider ib_integrator_i ib_integrator_q ib_converter vbu vcm_int vcm_ref vdd 0 tauquad_bias
rdivider ib_divider 0 10k
rintegrator_i ib_integrator_i 0 20k
rintegrator_q ib_integrator_q 0 20k
vseg_i0 seg_i0 0 {1*vdd}
vseg_i1 seg_i1 0 {1*vdd}
vseg_i2 seg_i2 0 {1*vdd}
vseg_i3 seg_i3 0 {1*vdd}
vseg_i4 seg_i4 0 {1*vdd}
vseg_i5 seg_i5 0 {1*vdd}
vseg_i6 seg_i6 0 {1*vdd}
vseg_i7 seg_i7 0 {1*vdd}
vseg_i8 seg_i8 0 {1*vdd}
vseg_i9 seg_i9 0 {1*vdd}
vseg_i10 seg_i10 0 {1*vdd}
vseg_i11 seg_i11 0 {1*vdd}
vseg_i12 seg_i12 0 {1*vdd}
vseg_i13 seg_i13 0 {1*vdd}
vseg_i14 seg_i14 0 {0*vdd}
vseg_i15 seg_i15 0 {0*vdd}
vseg_i16 seg_i16 0 {0*vdd}
vseg_i17 seg_i17 0 {0*vdd}
vseg_q0 seg_q0 0 {0*vdd}
vseg_q1 seg_q1 0 {0*vdd}
vseg_q2 seg_q2 0 {0*vdd}
vseg_q3 seg_q3 0 {1*vdd}
vseg_q4 seg_q4 0 {1*vdd}
vseg_q5 seg_q5 0 {1*vdd}
vseg_q6 seg_q6 0 {1*vdd}
vseg_q7 seg_q7 0 {1*vdd}
vseg_q8 seg_q8 0 {1*vdd}
vseg_q9 seg_q9 0 {1*vdd}
vseg_q10 seg_q10 0 {1*vdd}
vseg_q11 seg_q11 0 {1*vdd}
vseg_q12 seg_q12 0 {1*vdd}
vseg_q13 seg_q13 0 {1*vdd}
vseg_q14 seg_q14 0 {1*vdd}
vseg_q15 seg_q15 0 {0*vdd}
vseg_q16 seg_q16 0 {0*vdd}
vseg_q17 seg_q17 0 {0*vdd}
xmixers in_i_p in_i_n in_q_p in_q_n
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_i4 seg_i5 seg_i6 seg_i7 seg_i8 seg_i9 seg_i10 seg_i11 seg_i12 seg_i13 seg_i14 seg_i15 seg_i16 seg_i17
+ seg_q0 seg_q1 seg_q2 seg_q3 seg_q4 seg_q5 seg_q6 seg_q7 seg_q8 seg_q9 seg_q10 seg_q11 seg_q12 seg_q13 seg_q14 seg_q15 seg_q16 seg_q17
+ vbu sum_p sum_n vdd 0 tauquad_mixers
xload_p vdd sum_p 0 rppd w=2u l=1.96u
xload_n vdd sum_n 0 rppd w=2u l=1.96u
xconverter sum_p sum_n ib_converter out vdd 0 tauquad_converter
xload0 load0 out vdd 0 sg13g2_buf_16
xload1 load1 out vdd 0 sg13g2_buf_16
xload2 load2 out vdd 0 sg13g2_buf_16
xload3 load3 out vdd 0 sg13g2_buf_16
cwire out 0 20f
cwire_sum_p sum_p 0 5f
cwire_sum_n sum_n 0 5f

* Drive the I inputs differentially about VCM_REF from 200 ohm, Q held at VCM_REF
vin_i_p source_i_p vcm_ref dc 0 ac 0.5
vin_i_n source_i_n vcm_ref dc 0 ac -0.5
rin_i_p source_i_p in_i_p 200
rin_i_n source_i_n in_i_n 200
rin_q_p vcm_ref in_q_p 200
rin_q_n vcm_ref in_q_n 200

.control
set num_threads=1
echo "summing_node: operating point"
op
let load_drop = v(vdd) - v(sum_p)
echo "sum_load_drop_v = $&load_drop"
echo "summing_node: ac sweep"
ac dec 40 1e7 2e10

* Take the phase delay of the summing node from the mixer pins at 30 and 200 MHz
* Leave the converter stages to the chain bench, because their input coupling advances the phase here.
let pins = v(in_i_p) - v(in_i_n)
let summing = (v(sum_p) - v(sum_n)) / pins
meas ac summing_phase_slow find vp(summing) at=3e7
meas ac summing_phase_fast find vp(summing) at=2e8
meas ac summing_gain find vm(summing) at=3e7
let summing_lag_slow = -summing_phase_slow / (2 * pi * 3e7) * 1e12
let summing_lag_fast = -summing_phase_fast / (2 * pi * 2e8) * 1e12
echo "summing_lag_30mhz_ps = $&summing_lag_slow"
echo "summing_lag_200mhz_ps = $&summing_lag_fast"
echo "mixer_gain = $&summing_gain"
.endc
.end
