Tauquad front-end settling

* Quiet supply
vsupply vdd_pad 0 {vdd}

* Hold code 0 for the whole run
.param code_change=1

.include $ROOT/tb/blocks/frontend.inc

* Set state
.include $ROOT/tb/blocks/frontend_state.inc

.control
set num_threads=1
echo "frontend_settle: transient at code 0, 80 ns from the set state"
save v(xdut.clock_i_p) v(xdut.clock_i_n) v(xdut.clock_q_p) v(xdut.clock_q_n)
save v(xdut.xintegrator_i.xcore.ramp_p) v(xdut.xintegrator_i.xcore.ramp_n) v(xdut.xintegrator_q.xcore.ramp_p) v(xdut.xintegrator_q.xcore.ramp_n)
save v(xdut.triangle_i_p) v(xdut.triangle_i_n) v(xdut.triangle_q_p) v(xdut.triangle_q_n) v(xdut.sum_p) v(xdut.sum_n) v(vdd)
tran 2p 80n 0 5p
echo "frontend_settle: levels at 80 ns, one whole number of periods after the set state"

* Take each set-state node at the end
let sum = v(xdut.sum_p) - v(xdut.sum_n)
let missing = -1e30
let supply_end = missing
let clock_i_p_end = missing
let clock_i_n_end = missing
let clock_q_p_end = missing
let clock_q_n_end = missing
let ramp_i_p_end = missing
let ramp_i_n_end = missing
let ramp_q_p_end = missing
let ramp_q_n_end = missing
let triangle_i_p_end = missing
let triangle_i_n_end = missing
let triangle_q_p_end = missing
let triangle_q_n_end = missing
meas tran supply_end find v(vdd) at=80n
meas tran clock_i_p_end find v(xdut.clock_i_p) at=80n
meas tran clock_i_n_end find v(xdut.clock_i_n) at=80n
meas tran clock_q_p_end find v(xdut.clock_q_p) at=80n
meas tran clock_q_n_end find v(xdut.clock_q_n) at=80n
meas tran ramp_i_p_end find v(xdut.xintegrator_i.xcore.ramp_p) at=80n
meas tran ramp_i_n_end find v(xdut.xintegrator_i.xcore.ramp_n) at=80n
meas tran ramp_q_p_end find v(xdut.xintegrator_q.xcore.ramp_p) at=80n
meas tran ramp_q_n_end find v(xdut.xintegrator_q.xcore.ramp_n) at=80n
meas tran triangle_i_p_end find v(xdut.triangle_i_p) at=80n
meas tran triangle_i_n_end find v(xdut.triangle_i_n) at=80n
meas tran triangle_q_p_end find v(xdut.triangle_q_p) at=80n
meas tran triangle_q_n_end find v(xdut.triangle_q_n) at=80n

* Time the summing node's rising crossings early and late
let early_crossing = missing
let late_crossing = missing
meas tran early_crossing when sum=0 rise=1 from=22n
meas tran late_crossing when sum=0 rise=1 from=78n
if late_crossing > -1e29
  if early_crossing > -1e29
    let drift_ps = 1e12*((late_crossing - 78n) - (early_crossing - 22n))
    let drift_deg = 0.36*drift_ps
    * Wrap a crossing that slipped past the window's start into the next period
    if drift_deg > 180
      let drift_deg = drift_deg - 360
    end
    if drift_deg < -180
      let drift_deg = drift_deg + 360
    end
    echo "sum_drift_deg = $&drift_deg"
  end
end

* Print the levels against VDD
let measured = 0
if triangle_q_n_end > -1e29
  if clock_q_n_end > -1e29
    let measured = 1
  end
end
if measured = 1
  let clock_i_p = clock_i_p_end - supply_end
  let clock_i_n = clock_i_n_end - supply_end
  let clock_q_p = clock_q_p_end - supply_end
  let clock_q_n = clock_q_n_end - supply_end
  let ramp_i_p = ramp_i_p_end - supply_end
  let ramp_i_n = ramp_i_n_end - supply_end
  let ramp_q_p = ramp_q_p_end - supply_end
  let ramp_q_n = ramp_q_n_end - supply_end
  echo "clock_i_p_v = $&clock_i_p"
  echo "clock_i_n_v = $&clock_i_n"
  echo "clock_q_p_v = $&clock_q_p"
  echo "clock_q_n_v = $&clock_q_n"
  echo "ramp_i_p_v = $&ramp_i_p"
  echo "ramp_i_n_v = $&ramp_i_n"
  echo "ramp_q_p_v = $&ramp_q_p"
  echo "ramp_q_n_v = $&ramp_q_n"
  echo "triangle_i_p_v = $&triangle_i_p_end"
  echo "triangle_i_n_v = $&triangle_i_n_end"
  echo "triangle_q_p_v = $&triangle_q_p_end"
  echo "triangle_q_n_v = $&triangle_q_n_end"
else
  echo "Error: a set-state level was not measured"
end
echo "frontend_settle: done"
.endc
.end
