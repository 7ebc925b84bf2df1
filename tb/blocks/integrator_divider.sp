Tauquad divider and integrators, transient design bench

* Supply
Vsupply vdd 0 {vdd}

* Bias stand-ins
Idivider vdd ib_divider 50u
Rdivider vdd ib_divider 1meg
Iintegrator_i vdd ib_i 20u
Rintegrator_i vdd ib_i 1meg
Iintegrator_q vdd ib_q 20u
Rintegrator_q vdd ib_q 1meg
Vcm_int vcm_int 0 {vdd-0.45}
Vcm_ref vcm_ref 0 0.85

* Clock, 2 GHz from 50 ohm, 40 ps edges
Vclock_p clock_source_p 0 pulse(0.55 0.95 0 50p 50p 200p 500p)
Vclock_n clock_source_n 0 pulse(0.95 0.55 0 50p 50p 200p 500p)
Rclock_p clock_source_p clk_p 50
Rclock_n clock_source_n clk_n 50

* SET = 8
Vset_high set_high 0 {vdd}
Rset0 0 set0 1k
Rset1 0 set1 1k
Rset2 0 set2 1k
Rset3 set_high set3 1k

* Blocks
Xdivider clk_p clk_n i_p i_n q_p q_n ib_divider vdd 0 tauquad_divider
Xintegrator_i i_p i_n set0 set1 set2 set3 vcm_int vcm_ref ib_i out_i_p out_i_n vdd 0 tauquad_integrator
Xintegrator_q q_p q_n set0 set1 set2 set3 vcm_int vcm_ref ib_q out_q_p out_q_n vdd 0 tauquad_integrator

* Mixer input stand-in, 0.2 pF a side until the mixers exist
Cmixer_i_p out_i_p 0 0.2p
Cmixer_i_n out_i_n 0 0.2p
Cmixer_q_p out_q_p 0 0.2p
Cmixer_q_n out_q_n 0 0.2p

* Start from a set state
.ic v(i_p)={vdd} v(i_n)={vdd-0.45} v(q_p)={vdd} v(q_n)={vdd-0.45}
.ic v(xintegrator_i.xcore.ramp_p)={vdd-0.45} v(xintegrator_i.xcore.ramp_n)={vdd-0.45}
.ic v(xintegrator_q.xcore.ramp_p)={vdd-0.45} v(xintegrator_q.xcore.ramp_n)={vdd-0.45}
.ic v(out_i_p)=0.85 v(out_i_n)=0.85 v(out_q_p)=0.85 v(out_q_n)=0.85

.control
set num_threads=1
echo "integrator_divider: transient, 80 ns"
save i(vsupply) v(i_p) v(i_n) v(q_p) v(q_n) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(vdd)
save v(xintegrator_i.xcore.ramp_p) v(xintegrator_i.xcore.ramp_n) v(xintegrator_i.xcore.tail)
save @n.xintegrator_i.xcore.xmswitch_p.nsg13_lv_nmos[vdss] @n.xintegrator_i.xcore.xmswitch_p.nsg13_lv_nmos[ids]
save @n.xintegrator_i.xcore.xmswitch_n.nsg13_lv_nmos[ids] @n.xintegrator_i.xcore.xmload_p.nsg13_lv_pmos[ids]
save @n.xintegrator_i.xcore.xmload_p.nsg13_lv_pmos[vdss] @n.xintegrator_i.xcore.xmload_n.nsg13_lv_pmos[vdss]
save @n.xdivider.xmaster.xmtail.nsg13_lv_nmos[ids] v(xdivider.xmaster.common)
tran 2p 80n 0 10p
echo "integrator_divider: measuring over 70 to 80 ns"

* Mark every measurement as missing
let missing = -1e30
let divider_high = missing
let divider_low = missing
let i_rise = missing
let q_rise = missing
let i_next = missing
let mixer_i_max = missing
let mixer_i_min = missing
let mixer_q_max = missing
let mixer_q_min = missing
let ramp_max = missing
let ramp_min = missing
let ramp_p_high = missing
let ramp_p_low = missing
let ramp_mean_early = missing
let ramp_mean_late = missing
let on_start = missing
let on_end = missing
let switch_margin_min = missing
let switch_share_min = missing
let switch_share_max = missing
let load_margin_p_min = missing
let load_margin_n_min = missing
let integrator_tail_avg = missing
let load_avg = missing
let master_tail_avg = missing
let master_common_min = missing
let supply_current = missing

* Divider levels and quadrature
let i_diff = v(i_p) - v(i_n)
let q_diff = v(q_p) - v(q_n)
meas tran divider_high max v(i_p) from=70n to=80n
meas tran divider_low min v(i_p) from=70n to=80n
meas tran i_rise when i_diff=0 rise=1 from=70n
meas tran q_rise when q_diff=0 rise=1 from=70n
meas tran i_next when i_diff=0 rise=2 from=70n

* Triangles at the mixer side and the integrator side
let mixer_i = v(out_i_p) - v(out_i_n)
let mixer_q = v(out_q_p) - v(out_q_n)
let ramp_diff = v(xintegrator_i.xcore.ramp_p) - v(xintegrator_i.xcore.ramp_n)
meas tran mixer_i_max max mixer_i from=70n to=80n
meas tran mixer_i_min min mixer_i from=70n to=80n
meas tran mixer_q_max max mixer_q from=70n to=80n
meas tran mixer_q_min min mixer_q from=70n to=80n
meas tran ramp_max max ramp_diff from=70n to=80n
meas tran ramp_min min ramp_diff from=70n to=80n
meas tran ramp_p_high max v(xintegrator_i.xcore.ramp_p) from=70n to=80n
meas tran ramp_p_low min v(xintegrator_i.xcore.ramp_p) from=70n to=80n

* Decay of the start-up offset
meas tran ramp_mean_early avg ramp_diff from=8n to=10n
meas tran ramp_mean_late avg ramp_diff from=18n to=20n

* Switch pair, on side in its on half
let switch_vds = v(xintegrator_i.xcore.ramp_n) - v(xintegrator_i.xcore.tail)
let switch_margin = switch_vds - @n.xintegrator_i.xcore.xmswitch_p.nsg13_lv_nmos[vdss]
let switch_sum = @n.xintegrator_i.xcore.xmswitch_p.nsg13_lv_nmos[ids] + @n.xintegrator_i.xcore.xmswitch_n.nsg13_lv_nmos[ids]
let switch_share = @n.xintegrator_i.xcore.xmswitch_p.nsg13_lv_nmos[ids]/switch_sum
meas tran on_start when i_diff=0 rise=1 from=70n
meas tran on_end when i_diff=0 fall=1 from=70.5n
if on_start > 0
  if on_end > on_start
    let window_start = on_start + 100p
    let window_end = on_end - 100p
    meas tran switch_margin_min min switch_margin from=$&window_start to=$&window_end
    meas tran switch_share_min min switch_share from=$&window_start to=$&window_end
  end
end
meas tran switch_share_max max switch_share from=70n to=80n

* PMOS loads at the triangle peaks
let load_margin_p = v(vdd) - v(xintegrator_i.xcore.ramp_p) - @n.xintegrator_i.xcore.xmload_p.nsg13_lv_pmos[vdss]
let load_margin_n = v(vdd) - v(xintegrator_i.xcore.ramp_n) - @n.xintegrator_i.xcore.xmload_n.nsg13_lv_pmos[vdss]
meas tran load_margin_p_min min load_margin_p from=70n to=80n
meas tran load_margin_n_min min load_margin_n from=70n to=80n

* Block currents
meas tran integrator_tail_avg avg switch_sum from=70n to=80n
meas tran load_avg avg @n.xintegrator_i.xcore.xmload_p.nsg13_lv_pmos[ids] from=70n to=80n
meas tran master_tail_avg avg @n.xdivider.xmaster.xmtail.nsg13_lv_nmos[ids] from=70n to=80n
meas tran master_common_min min v(xdivider.xmaster.common) from=70n to=80n
meas tran supply_current avg i(vsupply) from=70n to=80n

* Print what was measured
set failed = 0
if divider_high > -1e29
  if divider_low > -1e29
    let divider_swing = divider_high - divider_low
    echo "divider_high_v = $&divider_high"
    echo "divider_swing_v = $&divider_swing"
  else
    set failed = 1
  end
else
  set failed = 1
end
if i_next > -1e29
  if q_rise > -1e29
    let period = i_next - i_rise
    let quadrature_error = 360*(q_rise - i_rise)/period - 90
    echo "divider_quadrature_error_deg = $&quadrature_error"
  else
    set failed = 1
  end
else
  set failed = 1
end
if mixer_i_max > -1e29
  if mixer_i_min > -1e29
    let triangle_i = 1000*(mixer_i_max - mixer_i_min)
    echo "triangle_i_mvpp = $&triangle_i"
  end
end
if mixer_q_max > -1e29
  if mixer_q_min > -1e29
    let triangle_q = 1000*(mixer_q_max - mixer_q_min)
    echo "triangle_q_mvpp = $&triangle_q"
  end
end
if ramp_max > -1e29
  if ramp_min > -1e29
    let ramp_pp = 1000*(ramp_max - ramp_min)
    echo "ramp_i_mvpp = $&ramp_pp"
    echo "ramp_p_high_v = $&ramp_p_high"
    echo "ramp_p_low_v = $&ramp_p_low"
  end
end
if ramp_mean_late > -1e29
  let decay = ramp_mean_early/ramp_mean_late
  if decay > 1
    let leak_ns = 10/ln(decay)
    echo "leak_time_constant_running_ns = $&leak_ns"
  else
    echo "integrator_divider: start-up offset did not decay, no running leak figure"
  end
end
if switch_margin_min > -1e29
  echo "switch_saturation_margin_v = $&switch_margin_min"
  echo "switch_on_share_min = $&switch_share_min"
else
  set failed = 1
end
if switch_share_max > -1e29
  let off_share = 100*(1 - switch_share_max)
  echo "switch_off_share_percent = $&off_share"
end
if load_margin_p_min > -1e29
  echo "load_saturation_margin_p_v = $&load_margin_p_min"
  echo "load_saturation_margin_n_v = $&load_margin_n_min"
end
if integrator_tail_avg > -1e29
  let integrator_tail_ua = 1e6*integrator_tail_avg
  let load_ua = 1e6*load_avg
  let master_tail_ua = 1e6*master_tail_avg
  echo "integrator_tail_ua = $&integrator_tail_ua"
  echo "integrator_load_ua = $&load_ua"
  echo "divider_master_tail_ua = $&master_tail_ua"
  echo "divider_tail_node_min_v = $&master_common_min"
end
if supply_current > -1e29
  let supply_ma = -1000*supply_current
  echo "supply_current_ma = $&supply_ma"
end
if $failed = 1
  echo "Error: a divider or switch measurement failed"
end
echo "integrator_divider: done"
.endc

.end
