Tauquad start-up
.include $ROOT/cells/tauquad_analog.spice
.include $ROOT/tb/whole_circuit.inc

.include $ROOT/tb/startup_codes.inc

* Solver
* Relax reltol to 1e-3 and allow 20 ps steps, because the row judges edges within 1 deg (2.8 ps)
* and the run at 1e-4 and 10 ps took 21 to 27 minutes. The stepped phases moved by up to 0.11 deg.
.option reltol=1e-3

* Supply
* Ramp the supply over 20 ns with both clocks running
vsupply vdd_pad 0 pwl(0 0 20n {vdd})

.control
set num_threads=1
* Keep trtol at 7, because the decoder's XSPICE devices otherwise force it to 1 and cost a third of the run
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(out)
* Start from zero, with no set state, and run 233 ns after the ramp
* End at 253 ns, because a run to 220 ns left the final window at ss_hot drifting by 0.139 deg.
tran 2p 253n 0 20p uic
wrdata startup.txt v(out)
.endc
.end
