* Converter offset bench

.param ripple=0 swing=0.227m half=500p offset=5m startup=0
.include cells/tauquad_converter.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/blocks/converter_bench.inc

.control
set num_threads=1

* run and keep the nodes the measurement reads
set wr_singlescale
set wr_vecnames
option numdgt=10
save sum_p sum_n out vdd_die i(Vcell) xconverter.first_p xconverter.first_n xconverter.second_p xconverter.second_n xconverter.coupled_p xconverter.coupled_n
tran 1p 50.2n 0 2p
echo "transient done"
* write the waveforms for converter_run.py
wrdata converter_offset.dat v(sum_p) v(sum_n) v(out) v(vdd_die) i(Vcell) v(xconverter.first_p) v(xconverter.first_n) v(xconverter.second_p) v(xconverter.second_n) v(xconverter.coupled_p) v(xconverter.coupled_n)
.endc
.end
