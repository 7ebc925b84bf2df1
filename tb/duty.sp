Tauquad duty cycle
.include $ROOT/cells/tauquad_analog.spice
.include $ROOT/tb/whole_circuit.inc
.include $ROOT/tb/initial_state.inc
.include $ROOT/tb/duty_codes.inc

* Supply
vsupply vdd_pad 0 {vdd}

.control
set num_threads=1
* Keep trtol at 7, because the decoder's XSPICE devices otherwise force it to 1 and cost a third of the run
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(out)
* Run 12 ns from the set state, then codes 0 and 32 for 12 ns each
tran 2p 36n 0 5p
wrdata duty.txt v(out)
.endc
.end
