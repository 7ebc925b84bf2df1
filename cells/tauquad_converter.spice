* Tauquad CML-to-CMOS converter

.subckt tauquad_converter IN_P IN_N IB OUT VDD VSS

* Bias diode, 50 uA from IB
XMBIAS IB IB VSS VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u

* Input level
* Mirror IB into a PMOS diode, then feed a replica of one amplifier input device at the pair's
* density above an rppd that drops the tail target. Every stage takes its input level from it, so
* each tail keeps its margin whatever the stage before it drops.
XMLEVELSINK level_gate IB VSS VSS sg13_lv_nmos w=3.2u l=1u ng=1 ad=1.09p as=1.09p pd=7.1u ps=7.1u $ 20 uA
XMLEVELDIODE level_gate level_gate VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ 1 to 1 with the feed below
XMLEVELFEED level level_gate VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ 20 uA
XMLEVELINPUT level level level_tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ first pair's density, 20 uA/um
* Size the drop for the ss_hot tail, whose saturation voltage is the highest. The feed runs short of
* headroom at the slow corners, so the drop is set by measurement, 50 mV tail margin at ss_hot.
XRLEVELTAIL level_tail VSS VSS rppd w=0.5u l=57u b=0 $ about 29 kohm
XCLEVEL level VSS cap_cmim w=26u l=26u $ 1 pF

* Input coupling
* Couple the summing node through 0.6 pF into 20 kohm, a 12 ns time constant, so the coupling
* bends the law by less than 0.2 deg and removes the mixers' offset before the gain.
XCINP IN_P input_p cap_cmim w=20u l=20u
XCINN IN_N input_n cap_cmim w=20u l=20u
XRINP level input_p VSS rppd w=0.5u l=39u b=0 $ 20 kohm
XRINN level input_n VSS rppd w=0.5u l=39u b=0

* First stage
* Use 1 um tails. At 0.5 um the third tail turned 15 mV of common-mode ripple on its inputs into
* 6.7 mV at its outputs, and the converter alone moved its edges 4.3 ps under the supply sine,
* against 3.4 ps at 1 um.
XMTAIL1 tail_first IB VSS VSS sg13_lv_nmos w=128u l=1u ng=16 ad=20.4p as=23.2p pd=145u ps=163u $ 16 units, 800 uA
XMIN1P first_n input_p tail_first VSS sg13_lv_nmos w=20u l=0.13u ng=10 ad=2.9p as=3.5p pd=22.9u ps=27.5u $ gm/Id 11 at ss_cold, 9.5 at ss_hot
XMIN1N first_p input_n tail_first VSS sg13_lv_nmos w=20u l=0.13u ng=10 ad=2.9p as=3.5p pd=22.9u ps=27.5u
XRLOAD1P VDD first_p VSS rppd w=2u l=6.2u b=0 $ about 825 ohm, 0.32 V drop, gain 2.9
XRLOAD1N VDD first_n VSS rppd w=2u l=6.2u b=0
* Cross the Miller capacitance of the pair, so the summing node sees less load.
XCNEUT1P input_p first_p cap_cmim w=3.3u l=3.3u
XCNEUT1N input_n first_n cap_cmim w=3.3u l=3.3u

* Second stage coupling
* Couple each stage through 10 ns, so its input level comes from the replica and its tail keeps its margin.
XCLINKP first_p link_p cap_cmim w=16u l=16u $ 0.4 pF against about 40 fF
XCLINKN first_n link_n cap_cmim w=16u l=16u
XRLINKP level link_p VSS rppd w=0.5u l=49u b=0 $ 25 kohm, 10 ns
XRLINKN level link_n VSS rppd w=0.5u l=49u b=0

* Second stage
XMTAIL2 tail_second IB VSS VSS sg13_lv_nmos w=112u l=1u ng=14 ad=17.9p as=20.3p pd=127u ps=143u $ 14 units, 700 uA, for the power row
XMIN2P second_n link_p tail_second VSS sg13_lv_nmos w=20u l=0.13u ng=10 ad=2.9p as=3.5p pd=22.9u ps=27.5u
XMIN2N second_p link_n tail_second VSS sg13_lv_nmos w=20u l=0.13u ng=10 ad=2.9p as=3.5p pd=22.9u ps=27.5u
XRLOAD2P VDD second_p VSS rppd w=2u l=6.2u b=0 $ about 825 ohm, on VDD because the third tail rejects the ripple
XRLOAD2N VDD second_n VSS rppd w=2u l=6.2u b=0
XCNEUT2P link_p second_p cap_cmim w=3.3u l=3.3u
XCNEUT2N link_n second_n cap_cmim w=3.3u l=3.3u

* Third stage coupling
XCLINK3P second_p link3_p cap_cmim w=16u l=16u $ 0.4 pF
XCLINK3N second_n link3_n cap_cmim w=16u l=16u
XRLINK3P level link3_p VSS rppd w=0.5u l=49u b=0 $ 25 kohm, 10 ns
XRLINK3N level link3_n VSS rppd w=0.5u l=49u b=0

* Third stage
* Run the third stage at 600 uA, because the power row leaves no more. At 800 uA the lag spread
* over codes 16 to 48 was 0.8 ps shorter at ss_hot.
XMTAIL3 tail_third IB VSS VSS sg13_lv_nmos w=96u l=1u ng=12 ad=15.3p as=17.4p pd=108u ps=123u $ 12 units, 600 uA
XMIN3P third_n link3_p tail_third VSS sg13_lv_nmos w=20u l=0.13u ng=10 ad=2.9p as=3.5p pd=22.9u ps=27.5u
XMIN3N third_p link3_n tail_third VSS sg13_lv_nmos w=20u l=0.13u ng=10 ad=2.9p as=3.5p pd=22.9u ps=27.5u
XRLOAD3P quiet third_p VSS rppd w=2u l=7.2u b=0 $ about 960 ohm, on the quiet rail with the inverters
XRLOAD3N quiet third_n VSS rppd w=2u l=7.2u b=0
XCNEUT3P link3_p third_p cap_cmim w=3.3u l=3.3u
XCNEUT3N link3_n third_n cap_cmim w=3.3u l=3.3u

* Inverter coupling
* Keep the inverter bias fast, 140 fF into 21 kohm over an inverter gain of about 6, so it settles
* within 2 ns of a code change. The third stage limits, so the high-pass sees a symmetric wave.
XCCOUPLEP third_p coupled_p cap_cmim w=9.6u l=9.6u $ 0.14 pF
XCCOUPLEN third_n coupled_n cap_cmim w=9.6u l=9.6u

* Self-biased inverters
XMSELFNP sense_n coupled_p VSS VSS sg13_lv_nmos w=7u l=0.13u ng=3 ad=1.0p as=1.5p pd=8.2u ps=12.2u $ 0.7 of the first cut, for power at tt
XMSELFPP sense_n coupled_p quiet quiet sg13_lv_pmos w=10.5u l=0.13u ng=4 ad=1.5p as=2.0p pd=12.2u ps=16.5u $ 1.5 x the NMOS, threshold near mid-rail
XMSELFNN sense_p coupled_n VSS VSS sg13_lv_nmos w=7u l=0.13u ng=3 ad=1.0p as=1.5p pd=8.2u ps=12.2u
XMSELFPN sense_p coupled_n quiet quiet sg13_lv_pmos w=10.5u l=0.13u ng=4 ad=1.5p as=2.0p pd=12.2u ps=16.5u
XRFEEDP sense_n coupled_p VSS rppd w=0.5u l=41u b=0 $ 21 kohm
XRFEEDN sense_p coupled_n VSS rppd w=0.5u l=41u b=0

* Cross-coupled pair
* Keep it weak, because at one quarter of the inverters its hysteresis added 50 ps to the decision
* at ss_cold (190 against 141 ps in the converter chain bench).
XMCROSSNP sense_n sense_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCROSSPP sense_n sense_p quiet quiet sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.26p as=0.26p pd=2.18u ps=2.18u
XMCROSSNN sense_p sense_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCROSSPN sense_p sense_n quiet quiet sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.26p as=0.26p pd=2.18u ps=2.18u

* Buffers
XMBUFNP drive_p sense_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
XMBUFPP drive_p sense_n quiet quiet sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.16p as=1.16p pd=9.16u ps=9.16u
XMBUFNN drive_n sense_p VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
XMBUFPN drive_n sense_p quiet quiet sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.16p as=1.16p pd=9.16u ps=9.16u

* Output driver, inv_16 size
XMDRIVEN OUT drive_n VSS VSS sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=1.72p as=1.93p pd=16.5u ps=18.5u
XMDRIVEP OUT drive_n quiet quiet sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=2.6p as=2.92p pd=22.6u ps=25.4u

* Dummy driver
XMDUMMYN dummy drive_p VSS VSS sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=1.72p as=1.93p pd=16.5u ps=18.5u
XMDUMMYP dummy drive_p quiet quiet sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=2.6p as=2.92p pd=22.6u ps=25.4u

* Dummy load, gates of four buf_16 inputs and 20 fF of wire
XMLOADN VSS dummy VSS VSS sg13_lv_nmos w=17.76u l=0.13u ng=8 ad=2.58p as=3.22p pd=20.1u ps=25.1u
XMLOADP quiet dummy quiet quiet sg13_lv_pmos w=26.88u l=0.13u ng=12 ad=3.9p as=4.55p pd=30.4u ps=35.4u
XCLOADWIRE dummy VSS cap_cmim w=3.6u l=3.6u $ 20 fF, the output's wire load

* Decoupling
XCDECAP VDD VSS cap_cmim w=40u l=40u $ 2.4 pF local charge for the first stage's loads on VDD

* Quiet rail
* Filter the third stage and the CMOS part through 40 ohm into 300 pF, a 13 MHz corner, because the
* buffers and driver take about 150 ps at the slow corners. The rail takes about 40 ns to settle
* after start-up, with a 12 ns time constant.
XRQUIET VDD quiet VSS rsil w=2u l=10.7u b=0 $ 40 ohm
XCQUIET quiet VSS cap_cmim w=450u l=450u $ 300 pF

.ends tauquad_converter
