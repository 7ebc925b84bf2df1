Tauquad supply power
.include $ROOT/cells/tauquad_analog.spice
.include $ROOT/tb/whole_circuit.inc
.include $ROOT/tb/initial_state_code_32.inc
.include $ROOT/tb/power_codes.inc

* Solver
* Relax reltol to 1e-3 with 10 ps steps, because the row averages current over ten cycles and
* no edge time is read.
.option reltol=1e-3

* Supply
vsupply vdd_pad 0 {vdd}

.control
set num_threads=1
* Keep trtol at 7, because the decoder's XSPICE devices otherwise force it to 1 and cost a third of the run
set xtrtol=7
save v(vdd_pad) i(vsupply) v(out)

* Run 20 ns from the set state at code 32, average ten output cycles
tran 2p 20n 0 10p
let supply_power = -v(vdd_pad)*i(vsupply)
meas tran power_w avg supply_power from=8n to=18n
let power_mw = power_w*1000
print power_mw
.endc
.end
