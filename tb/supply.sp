Tauquad supply pushing
.include $ROOT/cells/tauquad_analog.spice
.include $ROOT/tb/whole_circuit.inc
.include $ROOT/tb/initial_state.inc
.include $ROOT/tb/supply_codes.inc

* Supply
* Add 20 mV peak-to-peak at 100 MHz
vsupply vdd_pad 0 sin({vdd} 10m 100meg)

.control
set num_threads=1
* Keep trtol at 7, because the decoder's XSPICE devices otherwise force it to 1 and cost a third of the run
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(out)
* Run 20 ns to settle, then codes 0 and 32 for 24 ns each
tran 2p 69n 0 5p
wrdata supply.txt v(out)
.endc
.end
