* Converter supply pushing bench

.param ripple=20m swing=0.227m half=500p offset=0 startup=0
.include cells/tauquad_converter.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/blocks/converter_bench.inc

.control
set num_threads=1

* run and keep the nodes the measurement reads
set wr_singlescale
set wr_vecnames
option numdgt=10
save out vdd_die
tran 1p 62.2n 0 2p
echo "transient done"
* write the waveforms for converter_run.py
wrdata converter_supply.dat v(out) v(vdd_die)
.endc
.end
