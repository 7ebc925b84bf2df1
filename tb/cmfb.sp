Tauquad integrator CMFB loop gain

* The load is the top level's front end with the I integrator's CMFB loop open. The divider is
* left out, because the loop is measured with both switch gates held at the mid level (Design
* review of the plan, R9). The converter is left out but for its bias diode, because it sits
* behind the summing loads and the mixers' cascodes. Keep the lines marked as at the top level
* equal to cells/tauquad_analog.spice, which tests/test_cmfb_load.py checks.

* Supply
Vsupply vdd 0 {vdd}

* Reference current, 100 uA with 1 Mohm and 1 pF, as in the whole-circuit fixture
Ireference 0 iref 100u
Rreference iref 0 1meg
Creference iref 0 1p

* Bias block for IB, VCM_INT and VCM_REF
* Use the real bias block, because the cascode gates sit on VCM_REF, which moves over corners.
Xbias iref ib_divider ib_integrator_i ib_integrator_q ib_converter vbu vcm_int vcm_ref vdd 0 tauquad_bias

* Bias diodes of the divider and the converter, as drawn in those blocks
Xdivider_load ib_divider ib_divider 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=9u ps=18u
Xconverter_load ib_converter ib_converter 0 0 sg13_lv_nmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=17.4u ps=34.7u

* Switch gates of both integrators at the divider mid level
Vgate gate 0 {vdd-0.225}
Rgate_i_p gate clock_i_p 50
Rgate_i_n gate clock_i_n 50
Rgate_q_p gate clock_q_p 50
Rgate_q_n gate clock_q_n 50

* SET bits
.param bit0=0 bit1=0 bit2=0 bit3=1
Vset0 set0_source 0 {bit0*vdd}
Vset1 set1_source 0 {bit1*vdd}
Vset2 set2_source 0 {bit2*vdd}
Vset3 set3_source 0 {bit3*vdd}
Rset0 set0_source set0 1k
Rset1 set1_source set1 1k
Rset2 set2_source set2 1k
Rset3 set3_source set3 1k

* Segments at code 0 through 200 ohm, as the decoder's bridges drive them
* Hold code 0, where the I mixer weighs 127 with every slice on its positive pair, so the
* integrator under test drives its heaviest and least balanced load. The set states open there too.
Vsegment_on segment_on 0 {vdd}
Rseg_i0 segment_on seg_i0 200
Rseg_i1 segment_on seg_i1 200
Rseg_i2 segment_on seg_i2 200
Rseg_i3 segment_on seg_i3 200
Rseg_i4 segment_on seg_i4 200
Rseg_i5 segment_on seg_i5 200
Rseg_i6 segment_on seg_i6 200
Rseg_i7 segment_on seg_i7 200
Rseg_i8 segment_on seg_i8 200
Rseg_i9 segment_on seg_i9 200
Rseg_i10 segment_on seg_i10 200
Rseg_i11 segment_on seg_i11 200
Rseg_i12 segment_on seg_i12 200
Rseg_i13 segment_on seg_i13 200
Rseg_i14 segment_on seg_i14 200
Rseg_i15 segment_on seg_i15 200
Rseg_i16 segment_on seg_i16 200
Rseg_i17 segment_on seg_i17 200
Rseg_q0 0 seg_q0 200
Rseg_q1 0 seg_q1 200
Rseg_q2 0 seg_q2 200
Rseg_q3 segment_on seg_q3 200
Rseg_q4 segment_on seg_q4 200
Rseg_q5 segment_on seg_q5 200
Rseg_q6 segment_on seg_q6 200
Rseg_q7 segment_on seg_q7 200
Rseg_q8 segment_on seg_q8 200
Rseg_q9 segment_on seg_q9 200
Rseg_q10 segment_on seg_q10 200
Rseg_q11 0 seg_q11 200
Rseg_q12 0 seg_q12 200
Rseg_q13 0 seg_q13 200
Rseg_q14 0 seg_q14 200
Rseg_q15 0 seg_q15 200
Rseg_q16 0 seg_q16 200
Rseg_q17 0 seg_q17 200

* Integrator I with the CMFB loop open at the load gate line
Xintegrator_i clock_i_p clock_i_n set0 set1 set2 set3 vcm_int vcm_ref ib_integrator_i triangle_i_p triangle_i_n
+ vdd 0 cmfb_out load_gate tauquad_integrator_core

* Integrator Q, which biases the Q mixer inputs, as at the top level
Xintegrator_q clock_q_p clock_q_n set0 set1 set2 set3 vcm_int vcm_ref ib_integrator_q triangle_q_p triangle_q_n
+ vdd 0 tauquad_integrator

* Mixers, as at the top level
Xmixers triangle_i_p triangle_i_n triangle_q_p triangle_q_n
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_i4 seg_i5 seg_i6 seg_i7 seg_i8 seg_i9 seg_i10 seg_i11 seg_i12 seg_i13 seg_i14 seg_i15 seg_i16 seg_i17
+ seg_q0 seg_q1 seg_q2 seg_q3 seg_q4 seg_q5 seg_q6 seg_q7 seg_q8 seg_q9 seg_q10 seg_q11 seg_q12 seg_q13 seg_q14 seg_q15 seg_q16 seg_q17
+ vbu sum_p sum_n vdd 0 tauquad_mixers

* Summing loads, as at the top level
Xload_p vdd sum_p 0 rppd w=2u l=1.96u
Xload_n vdd sum_n 0 rppd w=2u l=1.96u

* Wiring between blocks, as at the top level
Cwire_triangle_i_p triangle_i_p 0 10f
Cwire_triangle_i_n triangle_i_n 0 10f
Cwire_triangle_q_p triangle_q_p 0 10f
Cwire_triangle_q_n triangle_q_n 0 10f
Cwire_clock_i_p clock_i_p 0 10f
Cwire_clock_i_n clock_i_n 0 10f
Cwire_clock_q_p clock_q_p 0 10f
Cwire_clock_q_n clock_q_n 0 10f
Cwire_sum_p sum_p 0 5f
Cwire_sum_n sum_n 0 5f

* Tian probe
Vprobe load_gate cmfb_out dc 0 ac 0
Iprobe 0 load_gate dc 0 ac 0

.control
set num_threads=1

foreach code 8 0 15
  echo "cmfb: SET = $code"

  * Set the bench SET bits
  let b3 = floor($code/8)
  let b2 = floor(($code - 8*b3)/4)
  let b1 = floor(($code - 8*b3 - 4*b2)/2)
  let b0 = $code - 8*b3 - 4*b2 - 2*b1
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset

  * Check the operating point
  * A failed operating point leaves the errors at 1 V, so the check refuses it.
  op
  let error_p = 1000
  let error_n = 1000
  let error_p = 1000*(v(xintegrator_i.ramp_p) - v(vcm_int))
  let error_n = 1000*(v(xintegrator_i.ramp_n) - v(vcm_int))
  echo "cmfb: outputs $&error_p mV and $&error_n mV from VCM_INT"
  set accepted = 0
  if abs(error_p) < 10
    if abs(error_n) < 10
      set accepted = 1
    end
  end
  if $accepted = 0
    echo "Error: SET = $code, integrator output off VCM_INT by $&error_p mV and $&error_n mV"
  end

  * Inject voltage, then current
  alter Vprobe ac = 1
  alter Iprobe ac = 0
  ac dec 40 1e3 10e9
  set voltage_plot = $curplot
  alter Vprobe ac = 0
  alter Iprobe ac = 1
  ac dec 40 1e3 10e9
  let v1 = {$voltage_plot}.v(load_gate)
  let i1 = {$voltage_plot}.i(Vprobe)
  let v2 = v(load_gate)
  let i2 = i(Vprobe)

  * Combine the two runs into the loop gain
  let loop_gain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let gain_db = db(loop_gain)
  let phase_deg = cph(loop_gain)*180/pi
  let dc_gain_db = gain_db[0]
  echo "cmfb: low-frequency loop gain $&dc_gain_db dB"

  * Find the unity-gain crossing
  let points = length(gain_db)
  let index = 0
  let found = 0
  let crossing_hz = 0
  let margin = 0
  while index < points - 1
    let next = index + 1
    if found = 0
      if gain_db[index] >= 0
        if gain_db[next] < 0
          let fraction = gain_db[index]/(gain_db[index] - gain_db[next])
          let f_low = real(frequency[index])
          let f_high = real(frequency[next])
          let crossing_hz = f_low*exp(fraction*ln(f_high/f_low))
          let phase_cross = phase_deg[index] + fraction*(phase_deg[next] - phase_deg[index])
          let margin = 180 + phase_cross
          let found = 1
        end
      end
    end
    let index = index + 1
  end
  if dc_gain_db < 0
    let found = 0
  end

  * Print the figures of this SET
  if found = 0
    echo "Error: SET = $code, no unity-gain crossing found"
  end
  if $accepted = 1
    if found = 1
      let unity_mhz = crossing_hz/1e6
      if $code = 8
        echo "phase_margin_deg = $&margin"
        echo "unity_gain_mhz = $&unity_mhz"
      end
      if $code = 0
        echo "phase_margin_set0_deg = $&margin"
        echo "unity_gain_set0_mhz = $&unity_mhz"
      end
      if $code = 15
        echo "phase_margin_set15_deg = $&margin"
        echo "unity_gain_set15_mhz = $&unity_mhz"
      end
    end
  end
end

echo "cmfb: done"
.endc

.end
