Tauquad integrator CMFB loop gain

* Supply and reference
Vsupply vdd 0 {vdd}
Ireference 0 iref 100u

* Bias block for IB, VCM_INT and VCM_REF
* Use the real bias block, because the cascode gates sit on VCM_REF, which moves over corners.
Xbias iref ib_divider ib ib_q ib_converter vbu vcm_int vcm_ref vdd 0 tauquad_bias
Xdivider_load ib_divider ib_divider 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=9u ps=18u
Xintegrator_q_load ib_q ib_q 0 0 sg13_lv_nmos w=16u l=2u ng=8 ad=3p as=3.6p pd=19u ps=24u
Xconverter_load ib_converter ib_converter 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Switch gates at the divider mid level
Vgate gate 0 {vdd-0.225}
Rgate_p gate ck_p 50
Rgate_n gate ck_n 50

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

* Mixer input stand-in, 0.2 pF a side until the mixers exist
Cmixer_p out_p 0 0.2p
Cmixer_n out_n 0 0.2p

* Integrator with the CMFB loop open at the load gate line
Xintegrator ck_p ck_n set0 set1 set2 set3 vcm_int vcm_ref ib out_p out_n vdd 0 cmfb_out load_gate
+ tauquad_integrator_core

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
  let error_p = 1000*(v(xintegrator.ramp_p) - v(vcm_int))
  let error_n = 1000*(v(xintegrator.ramp_n) - v(vcm_int))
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
