Tauquad front-end start-up

* Supply ramp over 20 ns with both clocks running
vsupply vdd_pad 0 pwl(0 0 20n {vdd})

* Hold code 0 for the whole run
.param code_change=1

.include $ROOT/tb/blocks/frontend.inc

* Solver, as in the whole-circuit start-up bench
.option reltol=1e-3

.control
set num_threads=1
save v(xdut.vbu) v(xdut.vcm_ref) v(xdut.vcm_int) v(xdut.ib_integrator_i) v(xdut.ib_integrator_q)
save v(xdut.xintegrator_i.load_gate) v(xdut.triangle_i_p) v(xdut.sum_p) v(xdut.sum_n)
echo "frontend_startup: 20 ns ramp and 180 ns from zero, code 0"
tran 2p 200n 0 20p uic

* Print each line's distance from its level at 190 ns
* Take the levels as 2 ns means, because the lines carry clock ripple.
let missing = -1e30
foreach line vbu vcm_ref vcm_int ib_integrator_i ib_integrator_q
  let early = missing
  let late = missing
  meas tran early avg v(xdut.$line) from=98n to=100n
  meas tran late avg v(xdut.$line) from=188n to=190n
  if early > -1e29
    if late > -1e29
      let gap_mv = 1000*(early - late)
      echo "off_at_100ns_mv $line $&gap_mv"
    end
  end
end

* Time the summing node's rising crossings at 100 ns and 190 ns
let sum = v(xdut.sum_p) - v(xdut.sum_n)
let early_crossing = missing
let late_crossing = missing
meas tran early_crossing when sum=0 rise=1 from=100n
meas tran late_crossing when sum=0 rise=1 from=190n
if late_crossing > -1e29
  if early_crossing > -1e29
    let gap_deg = 0.36e12*((early_crossing - 100n) - (late_crossing - 190n))
    * Wrap a crossing that slipped past the window's start into the next period
    if gap_deg > 180
      let gap_deg = gap_deg - 360
    end
    if gap_deg < -180
      let gap_deg = gap_deg + 360
    end
    echo "sum_100ns_off_deg = $&gap_deg"
  end
end
echo "frontend_startup: done"
.endc
.end
