* Tauquad CML quadrature divider

.subckt tauquad_divider_latch CLOCK_P CLOCK_N D_P D_N Q_P Q_N BIAS VDD VSS

* Loads
XRload_p VDD Q_P VSS rppd w=1u l=4.3u b=0 $ 1.23 kohm, 0.5 V swing at tt
XRload_n VDD Q_N VSS rppd w=1u l=4.3u b=0

* Track pair
XMtrack_p Q_N D_P track VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.38p as=0.76p pd=4.5u ps=5.7u $ full steering with 0.5 V swing
XMtrack_n Q_P D_N track VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.38p as=0.76p pd=4.5u ps=5.7u

* Hold pair
* Make the hold pair wide enough to steer fully, because a leaking hold pair pulls the high output down at the other latch's edge, and the integrator switch pair carries that step into its ramp.
XMhold_p Q_N Q_P hold VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=0.76p as=1.14p pd=9u ps=10.3u $ loop gain about 2.4
XMhold_n Q_P Q_N hold VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=0.76p as=1.14p pd=9u ps=10.3u

* Clock pair
* Make the clock pair wide because its gates sit at the bench's fixed 0.75 V level, which leaves the tail only about 0.2 V at ss_cold.
XMclock_p track CLOCK_P common VSS sg13_lv_nmos w=24u l=0.13u ng=8 ad=2p as=2.4p pd=27u ps=31u $ low Vgs at the clock crossing
XMclock_n hold CLOCK_N common VSS sg13_lv_nmos w=24u l=0.13u ng=8 ad=2p as=2.4p pd=27u ps=31u

* Tail
XMtail common BIAS VSS VSS sg13_lv_nmos w=64u l=0.5u ng=16 ad=8.7p as=9.8p pd=74u ps=84u $ 8 x the bias diode, 0.4 mA nominal

* Output wiring
Cwire_p Q_P VSS 5f $ estimated wire load
Cwire_n Q_N VSS 5f $ estimated wire load
.ends tauquad_divider_latch

.subckt tauquad_divider CLK_P CLK_N I_P I_N Q_P Q_N IB VDD VSS

* Quiet rail
* Feed the latches through 60 ohm into 190 pF, a 14 MHz corner. The latch delay follows the
* supply against the clock's fixed level, and this moved the edges 1.2 ps pp under the 100 MHz
* supply sine at ss_cold, against 0.17 ps with the filter.
XRrail VDD rail VSS rsil w=4u l=32u b=0 $ 60 ohm, 48 mV at the latches' 0.8 mA
XCrail rail VSS cap_cmim w=353u l=353u $ 190 pF

* Bias diode
XMbias IB IB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=9u ps=18u $ 50 uA, one eighth of each tail

* Master tracks while CLK_P is high
Xmaster CLK_P CLK_N Q_N Q_P I_P I_N IB rail VSS tauquad_divider_latch

* Slave tracks while CLK_N is high, a quarter output period later
Xslave CLK_N CLK_P I_P I_N Q_P Q_N IB rail VSS tauquad_divider_latch
.ends tauquad_divider
