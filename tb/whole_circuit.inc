* Tauquad whole-circuit fixture

* Supply network, fed by the deck's own vsupply on vdd_pad
rpackage vdd_pad vdd_package 0.2
lpackage vdd_package vdd 1n

* Clock, 2 GHz, 0.4 V swing around 0.75 V, 40 ps from 10 to 90%, from 50 ohm each side
vclock_p clock_source_p 0 pulse(0.55 0.95 100p 50p 50p 200p 500p)
vclock_n clock_source_n 0 pulse(0.95 0.55 100p 50p 50p 200p 500p)
rclock_p clock_source_p clk2g_p 50
rclock_n clock_source_n clk2g_n 50

* Reference current, 100 uA with 1 Mohm and 1 pF
iref 0 iref 100u
rref iref 0 1meg
cref iref 0 1p

* Integrator current, SET = 8
vset set_high 0 {vdd}
rset0 0 set0 1k
rset1 0 set1 1k
rset2 0 set2 1k
rset3 set_high set3 1k

* Update clock, 250 MHz, rising at 3 ns and every 4 ns after
vupdate update_source 0 pulse(0 {vdd} 2.975n 50p 50p 1.95n 4n)
rupdate update_source upd_clk 1k

* Reset, released at 1 ns
vreset reset_source 0 pwl(0 0 1n 0 1.05n {vdd})
rreset reset_source rst_n 1k

* Decoder, co-simulated in Icarus from rtl/decoder.sv
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model decoder d_cosim delay=1p simulation="ivlng" sim_args=["$ROOT/build/decoder/decoder_cosim.vvp"]
adecoder_in [upd_clk rst_n code7 code6 code5 code4 code3 code2 code1 code0]
+ [digital_clock digital_reset digital_code7 digital_code6 digital_code5 digital_code4 digital_code3 digital_code2
+ digital_code1 digital_code0] logic_in
adecoder [digital_clock digital_reset digital_code7 digital_code6 digital_code5 digital_code4 digital_code3 digital_code2
+ digital_code1 digital_code0] [digital_q17 digital_q16 digital_q15 digital_q14 digital_q13 digital_q12 digital_q11 digital_q10 digital_q9 digital_q8 digital_q7 digital_q6 digital_q5 digital_q4 digital_q3 digital_q2 digital_q1 digital_q0 digital_i17 digital_i16 digital_i15 digital_i14 digital_i13 digital_i12 digital_i11 digital_i10 digital_i9 digital_i8 digital_i7 digital_i6 digital_i5 digital_i4 digital_i3 digital_i2 digital_i1 digital_i0] decoder
adecoder_out [digital_q17 digital_q16 digital_q15 digital_q14 digital_q13 digital_q12 digital_q11 digital_q10 digital_q9 digital_q8 digital_q7 digital_q6 digital_q5 digital_q4 digital_q3 digital_q2 digital_q1 digital_q0 digital_i17 digital_i16 digital_i15 digital_i14 digital_i13 digital_i12 digital_i11 digital_i10 digital_i9 digital_i8 digital_i7 digital_i6 digital_i5 digital_i4 digital_i3 digital_i2 digital_i1 digital_i0] [bridge_q17 bridge_q16 bridge_q15 bridge_q14 bridge_q13 bridge_q12 bridge_q11 bridge_q10 bridge_q9 bridge_q8 bridge_q7 bridge_q6 bridge_q5 bridge_q4 bridge_q3 bridge_q2 bridge_q1 bridge_q0 bridge_i17 bridge_i16 bridge_i15 bridge_i14 bridge_i13 bridge_i12 bridge_i11 bridge_i10 bridge_i9 bridge_i8 bridge_i7 bridge_i6 bridge_i5 bridge_i4 bridge_i3 bridge_i2 bridge_i1 bridge_i0] logic_out
rseg_i0 bridge_i0 seg_i0 200
rseg_i1 bridge_i1 seg_i1 200
rseg_i2 bridge_i2 seg_i2 200
rseg_i3 bridge_i3 seg_i3 200
rseg_i4 bridge_i4 seg_i4 200
rseg_i5 bridge_i5 seg_i5 200
rseg_i6 bridge_i6 seg_i6 200
rseg_i7 bridge_i7 seg_i7 200
rseg_i8 bridge_i8 seg_i8 200
rseg_i9 bridge_i9 seg_i9 200
rseg_i10 bridge_i10 seg_i10 200
rseg_i11 bridge_i11 seg_i11 200
rseg_i12 bridge_i12 seg_i12 200
rseg_i13 bridge_i13 seg_i13 200
rseg_i14 bridge_i14 seg_i14 200
rseg_i15 bridge_i15 seg_i15 200
rseg_i16 bridge_i16 seg_i16 200
rseg_i17 bridge_i17 seg_i17 200
rseg_q0 bridge_q0 seg_q0 200
rseg_q1 bridge_q1 seg_q1 200
rseg_q2 bridge_q2 seg_q2 200
rseg_q3 bridge_q3 seg_q3 200
rseg_q4 bridge_q4 seg_q4 200
rseg_q5 bridge_q5 seg_q5 200
rseg_q6 bridge_q6 seg_q6 200
rseg_q7 bridge_q7 seg_q7 200
rseg_q8 bridge_q8 seg_q8 200
rseg_q9 bridge_q9 seg_q9 200
rseg_q10 bridge_q10 seg_q10 200
rseg_q11 bridge_q11 seg_q11 200
rseg_q12 bridge_q12 seg_q12 200
rseg_q13 bridge_q13 seg_q13 200
rseg_q14 bridge_q14 seg_q14 200
rseg_q15 bridge_q15 seg_q15 200
rseg_q16 bridge_q16 seg_q16 200
rseg_q17 bridge_q17 seg_q17 200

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
