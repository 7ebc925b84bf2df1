Tauquad front-end supply pushing

* Supply with 20 mV peak-to-peak at 100 MHz
vsupply vdd_pad 0 sin({vdd} 10m 100meg)

* Hold code 0 until 44 ns, then code 32 until 75 ns
.param code_change=44n

.include $ROOT/tb/blocks/frontend.inc

* Set state
.include $ROOT/tb/blocks/frontend_state.inc

* Solver
* Integrate by the trapezoidal rule with steps of up to 10 ps, as the whole-circuit benches do
.option method=trap reltol=3e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "frontend_supply: transient, 20 ns settle, code 0 for 24 ns, then code 32 for 31 ns"
save v(vdd) v(xdut.clock_i_p) v(xdut.clock_i_n) v(xdut.clock_q_p) v(xdut.clock_q_n)
save v(xdut.xintegrator_i.xcore.ramp_p) v(xdut.xintegrator_i.xcore.ramp_n) v(xdut.xintegrator_q.xcore.ramp_p) v(xdut.xintegrator_q.xcore.ramp_n)
save v(xdut.triangle_i_p) v(xdut.triangle_i_n) v(xdut.triangle_q_p) v(xdut.triangle_q_n) v(xdut.sum_p) v(xdut.sum_n)
save v(xdut.vcm_int) v(xdut.vcm_ref) v(xdut.xbias.pgate) v(xdut.vbu) v(xdut.xintegrator_i.load_gate)
tran 2p 75n 0 10p
let divider_i = v(xdut.clock_i_p) - v(xdut.clock_i_n)
let divider_q = v(xdut.clock_q_p) - v(xdut.clock_q_n)
let ramp_i = v(xdut.xintegrator_i.xcore.ramp_p) - v(xdut.xintegrator_i.xcore.ramp_n)
let ramp_q = v(xdut.xintegrator_q.xcore.ramp_p) - v(xdut.xintegrator_q.xcore.ramp_n)
let mixer_i = v(xdut.triangle_i_p) - v(xdut.triangle_i_n)
let mixer_q = v(xdut.triangle_q_p) - v(xdut.triangle_q_n)
let sum = v(xdut.sum_p) - v(xdut.sum_n)
let supply = v(vdd)
let level_int = v(xdut.vcm_int)
let level_ref = v(xdut.vcm_ref)
let pmos_gate = v(xdut.xbias.pgate)
let unit_gate = v(xdut.vbu)
let load_gate = v(xdut.xintegrator_i.load_gate)
wrdata frontend_supply.txt divider_i divider_q ramp_i ramp_q mixer_i mixer_q sum supply level_int level_ref pmos_gate unit_gate load_gate
echo "frontend_supply: done"
.endc
.end
