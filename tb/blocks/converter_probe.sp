Tauquad converter probe under supply ripple
.include $ROOT/cells/tauquad_analog.spice
.include $ROOT/tb/whole_circuit.inc
.include $ROOT/tb/initial_state.inc
.include $ROOT/tb/converter_probe_codes.inc

* Supply
* Add 20 mV peak-to-peak at 100 MHz
vsupply vdd_pad 0 sin({vdd} 10m 100meg)

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
* Save the chain's nodes, so each stage's edge movement can be taken
save v(out) v(xdut.sum_p) v(xdut.sum_n) v(xdut.xconverter.first_p) v(xdut.xconverter.first_n)
+ v(xdut.xconverter.second_p) v(xdut.xconverter.second_n) v(xdut.xconverter.coupled_p) v(xdut.xconverter.coupled_n)
+ v(xdut.xconverter.sense_p) v(xdut.xconverter.sense_n) v(xdut.xconverter.quiet) v(vdd)
* Run 20 ns to settle, then codes 0 and 32 for 24 ns each
tran 2p 69n 0 5p
wrdata probe.txt v(out) v(xdut.sum_p) v(xdut.sum_n) v(xdut.xconverter.first_p) v(xdut.xconverter.first_n)
+ v(xdut.xconverter.second_p) v(xdut.xconverter.second_n) v(xdut.xconverter.coupled_p) v(xdut.xconverter.coupled_n)
+ v(xdut.xconverter.sense_p) v(xdut.xconverter.sense_n) v(xdut.xconverter.quiet) v(vdd)
.endc
.end
