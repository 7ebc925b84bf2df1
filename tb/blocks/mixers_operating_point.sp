Tauquad mixers operating point
.include $ROOT/cells/tauquad_bias.spice
.include $ROOT/cells/tauquad_mixers.spice

* Supply and reference
vdd vdd 0 {vdd}
iref 0 iref 100u
rref iref 0 1meg

* Bias with its other outputs loaded
xbias iref ib_divider ib_integrator_i ib_integrator_q ib_converter vbu vcm_int vcm_ref vdd 0 tauquad_bias
vdivider ib_divider 0 0.6
vintegrator_i ib_integrator_i 0 0.8
vintegrator_q ib_integrator_q 0 0.8
vconverter ib_converter 0 0.6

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

* Mixers, summing loads as in the top level, inputs at VCM_REF
xmixers vcm_ref vcm_ref vcm_ref vcm_ref
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_i4 seg_i5 seg_i6 seg_i7 seg_i8 seg_i9 seg_i10 seg_i11 seg_i12 seg_i13 seg_i14 seg_i15 seg_i16 seg_i17
+ seg_q0 seg_q1 seg_q2 seg_q3 seg_q4 seg_q5 seg_q6 seg_q7 seg_q8 seg_q9 seg_q10 seg_q11 seg_q12 seg_q13 seg_q14 seg_q15 seg_q16 seg_q17
+ vbu sum_p sum_n vdd 0 tauquad_mixers
xload_p vdd sum_p 0 rppd w=2u l=1.96u
xload_n vdd sum_n 0 rppd w=2u l=1.96u

.control
set num_threads=1
echo "mixers_operating_point: operating point at code 32"
op

* Read levels and the margin of each device above its saturation voltage
let load_drop = v(vdd) - v(sum_p)
let array_level = v(xmixers.array_p)
let tail_level = v(xmixers.xi3.tail_plus)
let source_margin = @n.xmixers.xi3.xsource.nsg13_lv_nmos[vds] - @n.xmixers.xi3.xsource.nsg13_lv_nmos[vdss]
let source_vdsat = @n.xmixers.xi3.xsource.nsg13_lv_nmos[vdss]
let source_current = @n.xmixers.xi3.xsource.nsg13_lv_nmos[ids] / 8 * 1e6
let switch_drop = @n.xmixers.xi3.xswitch_plus.nsg13_lv_nmos[vds]
let input_margin = @n.xmixers.xi3.xinput_plus_p.nsg13_lv_nmos[vds] - @n.xmixers.xi3.xinput_plus_p.nsg13_lv_nmos[vdss]
let input_overdrive = @n.xmixers.xi3.xinput_plus_p.nsg13_lv_nmos[vgt]
let input_vdsat = @n.xmixers.xi3.xinput_plus_p.nsg13_lv_nmos[vdss]
let cascode_vgs = @n.xmixers.xcascode_p.nsg13_lv_nmos[vgs]
let cascode_margin = @n.xmixers.xcascode_p.nsg13_lv_nmos[vds] - @n.xmixers.xcascode_p.nsg13_lv_nmos[vdss]
let supply_current = -i(vdd) * 1e3
echo "load_drop_v = $&load_drop"
echo "sum_level_v = $&v(sum_p)"
echo "array_level_v = $&array_level"
echo "tail_level_v = $&tail_level"
echo "vbu_v = $&v(vbu)"
echo "vcm_ref_v = $&v(vcm_ref)"
echo "unit_current_ua = $&source_current"
echo "source_vdsat_v = $&source_vdsat"
echo "source_margin_v = $&source_margin"
echo "switch_drop_v = $&switch_drop"
echo "input_overdrive_v = $&input_overdrive"
echo "input_margin_v = $&input_margin"
echo "input_vdsat_v = $&input_vdsat"
echo "cascode_vgs_v = $&cascode_vgs"
let cascode_vdsat = @n.xmixers.xcascode_p.nsg13_lv_nmos[vdss]
echo "cascode_vdsat_v = $&cascode_vdsat"
echo "cascode_margin_v = $&cascode_margin"
echo "supply_current_ma = $&supply_current"
.endc
.end
