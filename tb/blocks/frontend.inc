* Tauquad front-end fixture

* The whole top level with its real converter, driven and loaded as in the whole-circuit fixture.
* The segments stand at static levels through 200 ohm in place of the decoder, so the front-end
* benches need no co-simulation.
.include $ROOT/cells/tauquad_analog.spice

* Supply network, fed by the deck's own vsupply on vdd_pad
rpackage vdd_pad vdd_package 0.2
lpackage vdd_package vdd 1n

* Clock, 2 GHz, 0.4 V swing around 0.75 V, 40 ps edges, from 50 ohm
vclock_p clock_source_p 0 pulse(0.55 0.95 100p 50p 50p 200p 500p)
vclock_n clock_source_n 0 pulse(0.95 0.55 100p 50p 50p 200p 500p)
rclock_p clock_source_p clk2g_p 50
rclock_n clock_source_n clk2g_n 50

* Reference current, 100 uA with 1 Mohm and 1 pF
iref 0 iref 100u
rref iref 0 1meg
cref iref 0 1p

* SET = 8
vset set_high 0 {vdd}
rset0 0 set0 1k
rset1 0 set1 1k
rset2 0 set2 1k
rset3 set_high set3 1k

* Segments
* Hold code 0 until the deck's code_change, then code 32
vsegment_on segment_on 0 {vdd}
vsegment_step segment_step 0 pwl(0 0 {code_change} 0 {code_change+50p} {vdd})
vsegment_drop segment_drop 0 pwl(0 {vdd} {code_change} {vdd} {code_change+50p} 0)
rseg_i0 segment_on seg_i0 200
rseg_i1 segment_on seg_i1 200
rseg_i2 segment_on seg_i2 200
rseg_i3 segment_on seg_i3 200
rseg_i4 segment_on seg_i4 200
rseg_i5 segment_on seg_i5 200
rseg_i6 segment_on seg_i6 200
rseg_i7 segment_on seg_i7 200
rseg_i8 segment_on seg_i8 200
rseg_i9 segment_on seg_i9 200
rseg_i10 segment_on seg_i10 200
rseg_i11 segment_on seg_i11 200
rseg_i12 segment_on seg_i12 200
rseg_i13 segment_on seg_i13 200
rseg_i14 segment_drop seg_i14 200
rseg_i15 segment_drop seg_i15 200
rseg_i16 segment_drop seg_i16 200
rseg_i17 segment_drop seg_i17 200
rseg_q0 0 seg_q0 200
rseg_q1 0 seg_q1 200
rseg_q2 0 seg_q2 200
rseg_q3 segment_on seg_q3 200
rseg_q4 segment_on seg_q4 200
rseg_q5 segment_on seg_q5 200
rseg_q6 segment_on seg_q6 200
rseg_q7 segment_on seg_q7 200
rseg_q8 segment_on seg_q8 200
rseg_q9 segment_on seg_q9 200
rseg_q10 segment_on seg_q10 200
rseg_q11 segment_step seg_q11 200
rseg_q12 segment_step seg_q12 200
rseg_q13 segment_step seg_q13 200
rseg_q14 segment_step seg_q14 200
rseg_q15 0 seg_q15 200
rseg_q16 0 seg_q16 200
rseg_q17 0 seg_q17 200

* Interpolator
xdut clk2g_p clk2g_n iref set0 set1 set2 set3
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_i4 seg_i5 seg_i6 seg_i7 seg_i8 seg_i9 seg_i10 seg_i11 seg_i12 seg_i13 seg_i14 seg_i15 seg_i16 seg_i17
+ seg_q0 seg_q1 seg_q2 seg_q3 seg_q4 seg_q5 seg_q6 seg_q7 seg_q8 seg_q9 seg_q10 seg_q11 seg_q12 seg_q13 seg_q14 seg_q15 seg_q16 seg_q17
+ out vdd 0 tauquad_analog

* Load, four clock buffers on their own supply and 20 fF of wire
vload vdd_load 0 {vdd}
xload0 load_out0 out vdd_load 0 sg13g2_buf_16
xload1 load_out1 out vdd_load 0 sg13g2_buf_16
xload2 load_out2 out vdd_load 0 sg13g2_buf_16
xload3 load_out3 out vdd_load 0 sg13g2_buf_16
cwire_out out 0 20f
cload_out0 load_out0 0 5f
cload_out1 load_out1 0 5f
cload_out2 load_out2 0 5f
cload_out3 load_out3 0 5f
