* Converter bench fixture

* supply
Vsupply supply_base 0 dc {vdd} sin({vdd} {ripple/2} 100meg 0 0 0)
Vramp supply supply_base pwl(0 {-vdd*startup} 20n 0)
Rsupply supply feed 0.2
Lsupply feed vdd_die 1n
Vcell vdd_die vdd_cell 0

* bias current
Ibias vdd_die ib_pin 50u
Rbias vdd_die ib_pin 1meg

* summing node stand-in, 270 ohm loads as in the mixers
XRSUMP vdd_die sum_p 0 rppd w=4u l=4u b=0
XRSUMN vdd_die sum_n 0 rppd w=4u l=4u b=0
Isump sum_p 0 pulse({0.76m+swing} {0.76m-swing} {-half/2} {half-1p} {half-1p} 2p 1n)
Isumn sum_n 0 pulse({0.76m-swing} {0.76m+swing} {-half/2} {half-1p} {half-1p} 2p 1n)
Rsump sum_p 0 100k
Rsumn sum_n 0 100k

* input offset, stepped in at 2 ns
Ioffsetp sum_p 0 pulse(0 {offset/660} 2n 100p 100p 1 2)
Ioffsetn sum_n 0 pulse(0 {-offset/660} 2n 100p 100p 1 2)

* estimated array and wire capacitance
Cwirep sum_p 0 50f
Cwiren sum_n 0 50f

* converter
Xconverter sum_p sum_n ib_pin out vdd_cell 0 tauquad_converter

* output load on its own supply
Vload vdd_load 0 1.2
Xload1 load1 out vdd_load 0 sg13g2_buf_16
Xload2 load2 out vdd_load 0 sg13g2_buf_16
Xload3 load3 out vdd_load 0 sg13g2_buf_16
Xload4 load4 out vdd_load 0 sg13g2_buf_16

* estimated output wire
Cwireout out 0 20f
