Tauquad phase sweep, every eighth code
.include $ROOT/cells/tauquad_analog.spice
.include $ROOT/tb/whole_circuit.inc
.include $ROOT/tb/initial_state.inc
.include $ROOT/tb/sweep_codes.inc

* Supply
vsupply vdd_pad 0 {vdd}

.control
set num_threads=1
* Keep trtol at 7, because the decoder's XSPICE devices otherwise force it to 1 and cost a third of the run
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(out)
* Run 20 ns to settle, then 32 codes of 8 ns
* Keep steps of at most 5 ps, because with 10 ps the decoder's co-simulation hit a time reversal at 115 ns and then crawled.
tran 2p 277n 0 5p
wrdata sweep.txt v(out)
.endc
.end
