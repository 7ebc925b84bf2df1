Tauquad converter chain under supply ripple
.include $ROOT/cells/tauquad_bias.spice
.include $ROOT/cells/tauquad_mixers.spice
.include $ROOT/cells/tauquad_converter.spice

* Supply through the package with 20 mV peak-to-peak at 100 MHz, and reference
vsupply vdd_pad 0 sin({vdd} 10m 100meg)
rpackage vdd_pad vdd_package 0.2
lpackage vdd_package vdd 1n
xdecoupling vdd 0 cap_cmim w=260u l=260u
iref 0 iref 100u
rref iref 0 1meg

* Bias with its other outputs loaded
xbias iref ib_divider ib_integrator_i ib_integrator_q ib_converter vbu vcm_int vcm_ref vdd 0 tauquad_bias
vdivider ib_divider 0 0.6
vintegrator_i ib_integrator_i 0 0.8
vintegrator_q ib_integrator_q 0 0.8

* Segments at code 32, I at +63 and Q at +65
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

* Triangles
* Drive 200 mV peak-to-peak differential at the mixer inputs, I falling through zero at 0 ns and Q a
* quarter period later, each side from 200 ohm about VCM_REF. Start both at zero, because the
* operating point stores the starting sum on the converter's input coupling.
vtriangle_i triangle_i 0 pwl(0 0 0.25n -0.05 0.75n 0.05 1n 0) r=0
vtriangle_q triangle_q 0 pwl(0 0 0.25n -0.05 0.75n 0.05 1n 0) r=0 td=0.25n
ei_p source_i_p vcm_ref triangle_i 0 1
ei_n source_i_n vcm_ref triangle_i 0 -1
eq_p source_q_p vcm_ref triangle_q 0 1
eq_n source_q_n vcm_ref triangle_q 0 -1
ri_p source_i_p in_i_p 200
ri_n source_i_n in_i_n 200
rq_p source_q_p in_q_p 200
rq_n source_q_n in_q_n 200
cline_i_p in_i_p 0 10f
cline_i_n in_i_n 0 10f
cline_q_p in_q_p 0 10f
cline_q_n in_q_n 0 10f

* Mixers, summing loads as in the top level, converter and its load
xmixers in_i_p in_i_n in_q_p in_q_n
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_i4 seg_i5 seg_i6 seg_i7 seg_i8 seg_i9 seg_i10 seg_i11 seg_i12 seg_i13 seg_i14 seg_i15 seg_i16 seg_i17
+ seg_q0 seg_q1 seg_q2 seg_q3 seg_q4 seg_q5 seg_q6 seg_q7 seg_q8 seg_q9 seg_q10 seg_q11 seg_q12 seg_q13 seg_q14 seg_q15 seg_q16 seg_q17
+ vbu sum_p sum_n vdd 0 tauquad_mixers
xload_p vdd sum_p 0 rppd w=2u l=1.96u
xload_n vdd sum_n 0 rppd w=2u l=1.96u
cwire_sum_p sum_p 0 5f
cwire_sum_n sum_n 0 5f
xconverter sum_p sum_n ib_converter out vdd 0 tauquad_converter
vload vdd_load 0 {vdd}
xbuffer0 buffer0 out vdd_load 0 sg13g2_buf_16
xbuffer1 buffer1 out vdd_load 0 sg13g2_buf_16
xbuffer2 buffer2 out vdd_load 0 sg13g2_buf_16
xbuffer3 buffer3 out vdd_load 0 sg13g2_buf_16
cwire_out out 0 20f

* Solver
* Integrate by the trapezoidal rule with steps of up to 10 ps, as the whole-circuit benches do
.option method=trap reltol=3e-4

.control
set num_threads=1
echo "converter_supply: operating point"
op

* Read each tail's margin above its saturation voltage
let tail_first_margin = @n.xconverter.xmtail1p.nsg13_lv_nmos[vds] - @n.xconverter.xmtail1p.nsg13_lv_nmos[vdss]
let tail_second_margin = @n.xconverter.xmtail2.nsg13_lv_nmos[vds] - @n.xconverter.xmtail2.nsg13_lv_nmos[vdss]
let tail_level_margin = @n.xconverter.xmlevelsink.nsg13_lv_nmos[vds] - @n.xconverter.xmlevelsink.nsg13_lv_nmos[vdss]
let feed_level_margin = abs(@n.xconverter.xmlevelfeed.nsg13_lv_pmos[vds]) - abs(@n.xconverter.xmlevelfeed.nsg13_lv_pmos[vdss])
let pair_first_margin = @n.xconverter.xmin1p.nsg13_lv_nmos[vds] - @n.xconverter.xmin1p.nsg13_lv_nmos[vdss]
let pair_second_margin = @n.xconverter.xmin2p.nsg13_lv_nmos[vds] - @n.xconverter.xmin2p.nsg13_lv_nmos[vdss]
let pair_first_gm_id = @n.xconverter.xmin1p.nsg13_lv_nmos[gm] / @n.xconverter.xmin1p.nsg13_lv_nmos[ids]
let pair_second_gm_id = @n.xconverter.xmin2p.nsg13_lv_nmos[gm] / @n.xconverter.xmin2p.nsg13_lv_nmos[ids]
let first_drop = v(vdd) - v(xconverter.first_p)
let second_drop = v(xconverter.amplifier) - v(xconverter.second_p)
let inverter_current = @n.xconverter.xmselfnp.nsg13_lv_nmos[ids]
echo "tail_first_margin_v = $&tail_first_margin"
echo "tail_second_margin_v = $&tail_second_margin"
echo "tail_level_margin_v = $&tail_level_margin"
echo "feed_level_margin_v = $&feed_level_margin"
echo "pair_first_margin_v = $&pair_first_margin"
echo "pair_second_margin_v = $&pair_second_margin"
echo "pair_first_gm_id = $&pair_first_gm_id"
echo "pair_second_gm_id = $&pair_second_gm_id"
echo "first_drop_v = $&first_drop"
echo "second_drop_v = $&second_drop"
echo "inverter_current_a = $&inverter_current"
echo "level_v = $&v(xconverter.level)"
echo "quiet_v = $&v(xconverter.quiet)"
echo "amplifier_v = $&v(xconverter.amplifier)"
echo "well_v = $&v(xconverter.well)"
echo "inverter_input_v = $&v(xconverter.coupled_p)"

echo "converter_supply: transient, 27 ns at code 32"
set wr_singlescale
set wr_vecnames
save v(out) v(sum_p) v(sum_n) v(xconverter.first_p) v(xconverter.first_n) v(xconverter.second_p) v(xconverter.second_n)
+ v(xconverter.coupled_p) v(xconverter.coupled_n) v(xconverter.sense_p) v(xconverter.sense_n) v(xconverter.quiet) v(vdd)
+ v(xconverter.input_p) v(xconverter.input_n) v(xconverter.link_p) v(xconverter.link_n) v(xconverter.drive_p) v(xconverter.drive_n)
tran 2p 27n 0 10p
wrdata converter_supply.txt v(out) v(sum_p) v(sum_n) v(xconverter.first_p) v(xconverter.first_n) v(xconverter.second_p) v(xconverter.second_n)
+ v(xconverter.coupled_p) v(xconverter.coupled_n) v(xconverter.sense_p) v(xconverter.sense_n) v(xconverter.quiet) v(vdd)
+ v(xconverter.input_p) v(xconverter.input_n) v(xconverter.link_p) v(xconverter.link_n) v(xconverter.drive_p) v(xconverter.drive_n)
.endc
.end
