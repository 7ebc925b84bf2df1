* Noise of one kit resistor
.lib {models}/cornerRES.lib res_typ
.temp {temp}

* Resistance from a small current, noise from an equal resistor without current
itest 0 biased 1u
xbiased biased 0 0 {model} w={width} l={length} b=0
xquiet quiet 0 0 {model} w={width} l={length} b=0
vprobe probe 0 dc 0 ac 1
rprobe probe quiet 1e12 noisy=0

.control
set num_threads=1
set sqrnoise
op
let resistance = v(biased) / 1e-6
echo "resistance_ohm = $&resistance"
noise v(quiet) vprobe lin 2 1e8 2e8
setplot noise1
let density = onoise_spectrum[0]
echo "density_v2_per_hz = $&density"
.endc
.end
