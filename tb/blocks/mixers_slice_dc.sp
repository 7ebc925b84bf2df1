* Mixer slice transfer

.include cells/tauquad_mixers.spice

* Supply
VSUPPLY VDD 0 {vdd}

* Unit source replica
* Stand in for the bias block with one weight-8 unit source in diode connection, 8 uA a unit.
IVBU VDD VBU 64u
RVBU_SHUNT VDD VBU 1meg
XVBU_REPLICA VBU VBU 0 0 sg13_lv_nmos w=128u l=2u ng=8 ad=15.6p as=17.3p pd=150u ps=166u
CVBU_DECOUPLE VBU 0 2p

* Half-slice replica
* Stand in for the bias block with one weight-8 input device at half the slice
* current, above an rppd that drops the tail target.
ICM VDD VCM_REF 32u
RCM_SHUNT VDD VCM_REF 1meg
XCM_REPLICA VCM_REF VCM_REF CM_TAIL 0 sg13_lv_nmos w=2.88u l=0.3u ng=8 ad=0.55p as=0.65p pd=7.4u ps=8.6u
XCM_DROP CM_TAIL 0 0 rppd w=0.5u l=12.8u
CCM_DECOUPLE VCM_REF 0 10p

* Differential input
VDIFF DIFF 0 0
EINPUT_P SOURCE_P VCM_REF DIFF 0 0.5
EINPUT_N SOURCE_N VCM_REF DIFF 0 -0.5
RSOURCE_P SOURCE_P IN_P 1k
RSOURCE_N SOURCE_N IN_N 1k

* Segment bit
VSEG SEG_SOURCE 0 {vdd}
RSEG SEG_SOURCE SEG 200

* Array drains
* Hold the array drains at VDD - 0.61 V, near the cascode source level at ss_cold.
VARRAY_LEVEL LEVEL 0 {vdd-0.61}
VARRAY_P ARRAY_P LEVEL 0
VARRAY_N ARRAY_N LEVEL 0

* Weight-8 slice
XSLICE IN_P IN_N SEG VBU ARRAY_P ARRAY_N VDD 0 tauquad_mixers_slice weight=8

.control
set num_threads=1
echo "mixers_slice_dc: operating point at zero input"
op
* Read the bias levels and device margins
let vbu_level = v(VBU)
let vcm_level = v(VCM_REF)
let tail_level = v(XSLICE.TAIL_PLUS)
let steer_level = v(XSLICE.STEER)
let slice_current = -i(VARRAY_P) - i(VARRAY_N)
let overdrive = @n.xslice.xinput_plus_p.nsg13_lv_nmos[vgt]
let input_saturation = @n.xslice.xinput_plus_p.nsg13_lv_nmos[vdss]
let input_drain_source = @n.xslice.xinput_plus_p.nsg13_lv_nmos[vds]
let source_saturation = @n.xslice.xsource.nsg13_lv_nmos[vdss]
let source_drain_source = @n.xslice.xsource.nsg13_lv_nmos[vds]
let input_gate_cap = @n.xslice.xinput_plus_p.nsg13_lv_nmos[cgg]
let idle_gate_cap = @n.xslice.xinput_minus_p.nsg13_lv_nmos[cgg]
echo "RESULT vbu_V $&vbu_level"
echo "RESULT vcm_ref_V $&vcm_level"
echo "RESULT tail_V $&tail_level"
echo "RESULT steer_V $&steer_level"
echo "RESULT slice_current_A $&slice_current"
echo "RESULT input_overdrive_V $&overdrive"
echo "RESULT input_vdsat_V $&input_saturation"
echo "RESULT input_vds_V $&input_drain_source"
echo "RESULT source_vdsat_V $&source_saturation"
echo "RESULT source_vds_V $&source_drain_source"
echo "RESULT active_gate_cap_F $&input_gate_cap"
echo "RESULT idle_gate_cap_F $&idle_gate_cap"

echo "mixers_slice_dc: sweeping differential input"
dc VDIFF -0.3 0.3 0.002
let output_current = i(VARRAY_P) - i(VARRAY_N)
let slope = deriv(output_current)
let gm_zero = -1
let out_plus = -1
let out_minus = 1
let out_zero = -1
meas dc gm_zero find slope at=0
meas dc out_plus find output_current at=0.09
meas dc out_minus find output_current at=-0.09
meas dc out_zero find output_current at=0
if gm_zero < 0 or out_plus < 0 or out_minus > 0
  echo "FAILED transfer measurement"
else
  * Compare the chord over the triangle with the slope at zero
  let compression = 1 - (out_plus - out_minus) / (2 * 0.09 * gm_zero)
  echo "RESULT gm_S $&gm_zero"
  echo "RESULT current_at_plus_90mV_A $&out_plus"
  echo "RESULT current_at_minus_90mV_A $&out_minus"
  echo "RESULT offset_current_A $&out_zero"
  echo "RESULT compression_90mV $&compression"
end
wrdata mixers_slice_dc.txt output_current
echo "mixers_slice_dc: done"
.endc
.end
