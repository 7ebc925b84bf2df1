* Converter front-end time constant bench

.param ripple=0 swing=0 half=500p offset=0 startup=0
.include cells/tauquad_converter.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/blocks/converter_bench.inc

* differential test current at the summing node
Itestp sum_p 0 dc 0 ac 0.5m
Itestn sum_n 0 dc 0 ac -0.5m

.control
set num_threads=1
ac dec 20 1e7 2e10
echo "ac done"

* group delay at low frequency equals the ramp lag
let summing = v(sum_n) - v(sum_p)
let first = v(xconverter.first_p) - v(xconverter.first_n)
let lag_summing = -deriv(cph(summing)) / (2 * pi)
let lag_first = -deriv(cph(first)) / (2 * pi)
let gain_first = vm(first) / vm(summing)
meas ac tau_summing find lag_summing at=2e8
meas ac tau_first find lag_first at=2e8
meas ac gain_first_low find gain_first at=2e8
meas ac gain_first_1g find gain_first at=1e9
meas ac summing_ohm find vm(summing) at=2e8
.endc
.end
