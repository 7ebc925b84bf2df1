* Tauquad CML-to-CMOS converter

.subckt tauquad_converter IN_P IN_N IB OUT VDD VSS

* bias diode, 50 uA from IB
XMBIAS IB IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* first stage
* tail 9 units, 450 uA, wide enough to stay in saturation on the 0.15 V left at ss_cold
XMTAIL1 tail_first IB VSS VSS sg13_lv_nmos w=36u l=0.5u ng=9 ad=5.8p as=5.8p pd=42.9u ps=42.9u
* pair at about 19 uA/um, the density the input level allows at ss_cold
XMIN1P first_n IN_P tail_first VSS sg13_lv_nmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u
XMIN1N first_p IN_N tail_first VSS sg13_lv_nmos w=12u l=0.13u ng=6 ad=1.74p as=2.32p pd=13.7u ps=18.3u
* loads 1.2 kohm, 0.27 V drop keeps the second tail in saturation
XRLOAD1P VDD first_p VSS rppd w=2u l=9u b=0
XRLOAD1N VDD first_n VSS rppd w=2u l=9u b=0
* Cross the Miller capacitance of the pair with 9 fF, so the summing node sees less load.
XCNEUT1P IN_P first_p cap_cmim w=2.4u l=2.4u
XCNEUT1N IN_N first_n cap_cmim w=2.4u l=2.4u

* second stage
* tail 12 units, 600 uA, for a faster second stage at about the same gain
XMTAIL2 tail_second IB VSS VSS sg13_lv_nmos w=48u l=0.5u ng=12 ad=6.96p as=8.12p pd=51.5u ps=60.1u
XMIN2P second_n first_p tail_second VSS sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.32p as=2.9p pd=18.3u ps=22.9u
XMIN2N second_p first_n tail_second VSS sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.32p as=2.9p pd=18.3u ps=22.9u
* loads 1.56 kohm, 0.47 V drop, on the quiet rail so the inverter inputs follow their own supply
XRLOAD2P quiet second_p VSS rppd w=2u l=12u b=0
XRLOAD2N quiet second_n VSS rppd w=2u l=12u b=0
* Cross the Miller capacitance of the second pair with 15 fF, so the first stage settles faster.
XCNEUT2P first_p second_p cap_cmim w=3u l=3u
XCNEUT2N first_n second_n cap_cmim w=3u l=3u

* coupling capacitors, 95 fF against about 50 fF of inverter input
* Keep the coupling small, because the inverter bias must follow the DC content of the sum within a few nanoseconds of a code change. With 300 fF it took 15 ns.
XCCOUPLEP second_p coupled_p cap_cmim w=8u l=8u $ 95 fF
XCCOUPLEN second_n coupled_n cap_cmim w=8u l=8u

* self-biased inverters
XMSELFNP sense_n coupled_p VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.45p as=2.17p pd=11.2u ps=16.7u $ about 50 fF of input against the 95 fF coupling; half size decided no faster
XMSELFPP sense_n coupled_p quiet quiet sg13_lv_pmos w=15u l=0.13u ng=6 ad=2.17p as=2.9p pd=16.7u ps=22.3u $ 1.5 x the NMOS, threshold near mid-rail
XMSELFNN sense_p coupled_n VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.45p as=2.17p pd=11.2u ps=16.7u
XMSELFPN sense_p coupled_n quiet quiet sg13_lv_pmos w=15u l=0.13u ng=6 ad=2.17p as=2.9p pd=16.7u ps=22.3u
* Keep the feedback resistors at 100 kohm so that they do not load the second stage. The input bias then settles in about 4 ns.
XRFEEDP sense_n coupled_p VSS rppd w=0.5u l=195u b=0 $ 100 kohm
XRFEEDN sense_p coupled_n VSS rppd w=0.5u l=195u b=0

* cross-coupled pair
* Size it at one twentieth of the inverters. The inverters take over 100 ps to decide, and with a
* stronger pair the decision waits until after the next corner of the summed triangles, which bends
* the phase law late in each quadrant. At one fifth the converter delay spread by 26 ps over a
* quadrant at tt. With this pair and the smaller buffers it spreads by 19 ps.
XMCROSSNP sense_n sense_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCROSSPP sense_n sense_p quiet quiet sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.26p as=0.26p pd=2.18u ps=2.18u
XMCROSSNN sense_p sense_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCROSSPN sense_p sense_n quiet quiet sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.26p as=0.26p pd=2.18u ps=2.18u

* buffers
* Keep them at 0.4 of the inverters, so the sense nodes carry little load and swing sooner.
XMBUFNP drive_p sense_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
XMBUFPP drive_p sense_n quiet quiet sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.16p as=1.16p pd=9.16u ps=9.16u
XMBUFNN drive_n sense_p VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
XMBUFPN drive_n sense_p quiet quiet sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.16p as=1.16p pd=9.16u ps=9.16u

* output driver, inv_16 size
XMDRIVEN OUT drive_n VSS VSS sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=1.72p as=1.93p pd=16.5u ps=18.5u
XMDRIVEP OUT drive_n quiet quiet sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=2.6p as=2.92p pd=22.6u ps=25.4u

* dummy driver
XMDUMMYN dummy drive_p VSS VSS sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=1.72p as=1.93p pd=16.5u ps=18.5u
XMDUMMYP dummy drive_p quiet quiet sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=2.6p as=2.92p pd=22.6u ps=25.4u

* dummy load, gates of four buf_16 inputs and 20 fF of wire
XMLOADN VSS dummy VSS VSS sg13_lv_nmos w=17.76u l=0.13u ng=8 ad=2.58p as=3.22p pd=20.1u ps=25.1u
XMLOADP quiet dummy quiet quiet sg13_lv_pmos w=26.88u l=0.13u ng=12 ad=3.9p as=4.55p pd=30.4u ps=35.4u
XCLOADWIRE dummy VSS cap_cmim w=3.6u l=3.6u

* decoupling
XCDECAP VDD VSS cap_cmim w=40u l=40u $ 2.4 pF local charge for the first stage's loads on VDD

* quiet rail
* Filter the second stage and the CMOS part through 60 ohm into 95 pF, so about a quarter of a 100 MHz supply ripple reaches them.
XRQUIET VDD quiet VSS rsil w=2u l=16u b=0
* The filter capacitor also holds the bounce of each 0.1 pC driver edge near 1 mV.
XCQUIET quiet VSS cap_cmim w=250u l=250u

.ends tauquad_converter
