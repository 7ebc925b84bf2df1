* Tauquad CML-to-CMOS converter

.subckt tauquad_converter IN_P IN_N IB OUT VDD VSS

* Bias diode, 50 uA from IB
* Use a 16 um unit, so the tails keep 78 mV or more above their saturation voltage at ss_hot.
XMBIAS IB IB VSS VSS sg13_lv_nmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=17.4u ps=34.7u $ tail unit, 50 uA

* Input level
* Mirror IB into a PMOS diode, then feed a replica of one amplifier input device at the pair's
* density above an rppd that drops the tail target. Both stages take their input level from it, so
* each tail keeps its margin whatever the stage before it drops.
XMLEVELSINK level_gate IB VSS VSS sg13_lv_nmos w=6.4u l=1u ng=1 ad=2.18p as=2.18p pd=13.5u ps=13.5u $ 20 uA, 0.4 of the tail unit
XMLEVELDIODE level_gate level_gate VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ 1 to 1 with the feed below
XMLEVELFEED level level_gate VDD VDD sg13_lv_pmos w=20u l=1u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u $ 100 uA, five times the diode
XMLEVELINPUT level level level_tail VSS sg13_lv_nmos w=5u l=0.13u ng=5 ad=1.1p as=1.1p pd=8.2u ps=8.2u $ the pairs' density, 20 uA/um
* Size the drop for the ss_hot tail, whose saturation voltage is the highest. The feed runs short of
* headroom at the slow corners, so the drop is set by measurement.
* Run the replica at 100 uA, five times the first cut, because at 20 uA the level node saw about
* 30 kohm and 3.8 pF of couplings and rose for 150 ns after start-up at ss_hot.
XRLEVELTAIL level_tail VSS VSS rppd w=2.5u l=57u b=0 $ about 5.8 kohm
XCLEVEL level VSS cap_cmim w=26u l=26u $ 1 pF

* Input coupling
* Couple the summing node through 0.6 pF into 20 kohm, a 12 ns time constant, so the coupling
* bends the law by less than 0.2 deg and removes the mixers' offset before the gain.
XCINP IN_P input_p cap_cmim w=20u l=20u $ 0.6 pF
XCINN IN_N input_n cap_cmim w=20u l=20u
XRINP level input_p VSS rppd w=0.5u l=39u b=0 $ 20 kohm
XRINN level input_n VSS rppd w=0.5u l=39u b=0

* First stage
* Split the tail into one source per side and join the sources through rppd and cap_cmim. The
* capacitor shorts the degeneration at the crossing's frequencies, so the stage has a zero that
* advances part of the summing node's pole.
XMTAIL1P tail_first_p IB VSS VSS sg13_lv_nmos w=144u l=1u ng=18 ad=23.0p as=26.1p pd=163u ps=183u $ 9 units, 450 uA, 1 um against common-mode ripple
XMTAIL1N tail_first_n IB VSS VSS sg13_lv_nmos w=144u l=1u ng=18 ad=23.0p as=26.1p pd=163u ps=183u $ 9 units, 450 uA
XMIN1P first_n input_p tail_first_p VSS sg13_lv_nmos w=20u l=0.13u ng=10 ad=2.9p as=3.5p pd=22.9u ps=27.5u $ gm/Id 9 at ss_hot
XMIN1N first_p input_n tail_first_n VSS sg13_lv_nmos w=20u l=0.13u ng=10 ad=2.9p as=3.5p pd=22.9u ps=27.5u
XRDEGEN tail_first_p tail_first_n VSS rppd w=4u l=1.7u b=0 $ about 140 ohm, low-frequency gain down by 1.3
XCDEGEN tail_first_p tail_first_n cap_cmim w=25u l=25u $ 0.95 pF, zero near 130 ps
XRLOAD1P VDD first_p VSS rppd w=2u l=7.6u b=0 $ about 1 kohm, 0.49 V drop at ss_hot, gain 3.5 before degeneration
XRLOAD1N VDD first_n VSS rppd w=2u l=7.6u b=0
* Cross the Miller capacitance of the pair, so the summing node sees less load.
XCNEUT1P input_p first_p cap_cmim w=3.3u l=3.3u $ about Cgd of the pair
XCNEUT1N input_n first_n cap_cmim w=3.3u l=3.3u

* Second stage coupling
* Couple through 10 ns, so the second stage's input level comes from the replica and its tail keeps its margin.
XCLINKP first_p link_p cap_cmim w=16u l=16u $ 0.4 pF against about 40 fF
XCLINKN first_n link_n cap_cmim w=16u l=16u
XRLINKP level link_p VSS rppd w=0.5u l=49u b=0 $ 25 kohm, 10 ns
XRLINKN level link_n VSS rppd w=0.5u l=49u b=0

* Second stage
XMTAIL2 tail_second IB VSS VSS sg13_lv_nmos w=256u l=1u ng=32 ad=40.8p as=46.4p pd=290u ps=326u $ 16 units, 800 uA, for the power row
XMIN2P second_n link_p tail_second VSS sg13_lv_nmos w=20u l=0.13u ng=10 ad=2.9p as=3.5p pd=22.9u ps=27.5u $ as the first pair
XMIN2N second_p link_n tail_second VSS sg13_lv_nmos w=20u l=0.13u ng=10 ad=2.9p as=3.5p pd=22.9u ps=27.5u
XRLOAD2P amplifier second_p VSS rppd w=2u l=8.6u b=0 $ about 1.1 kohm, on the amplifier rail
XRLOAD2N amplifier second_n VSS rppd w=2u l=8.6u b=0
XCNEUT2P link_p second_p cap_cmim w=3.3u l=3.3u $ about Cgd of the pair
XCNEUT2N link_n second_n cap_cmim w=3.3u l=3.3u

* Inverter coupling
* Couple through about 45 fF into the inverters' feedback resistors. The short high-pass advances
* the inverters' slow decision by about 60 ps at the slow corners and sets their bias within about
* 1 ns. At 140 fF the advance was too small at ss_hot, and at 30 fF too large over all codes.
XCCOUPLEP second_p coupled_p cap_cmim w=5.2u l=5.2u $ about 45 fF
XCCOUPLEN second_n coupled_n cap_cmim w=5.2u l=5.2u

* Self-biased inverters
XMSELFNP sense_n coupled_p VSS VSS sg13_lv_nmos w=7u l=0.13u ng=3 ad=1.0p as=1.5p pd=8.2u ps=12.2u $ 0.7 of the first cut, for power at tt
XMSELFPP sense_n coupled_p quiet well sg13_lv_pmos w=10.5u l=0.13u ng=4 ad=1.5p as=2.0p pd=12.2u ps=16.5u $ 1.5 x the NMOS, threshold near mid-rail
XMSELFNN sense_p coupled_n VSS VSS sg13_lv_nmos w=7u l=0.13u ng=3 ad=1.0p as=1.5p pd=8.2u ps=12.2u
XMSELFPN sense_p coupled_n quiet well sg13_lv_pmos w=10.5u l=0.13u ng=4 ad=1.5p as=2.0p pd=12.2u ps=16.5u
XRFEEDP sense_n coupled_p VSS rppd w=0.5u l=41u b=0 $ 21 kohm
XRFEEDN sense_p coupled_n VSS rppd w=0.5u l=41u b=0

* PMOS well
* Hold the CMOS part's n-well at three quarters of the quiet rail, about 0.27 V of forward bias,
* because at the slow corners the inverters sit only a little above their two thresholds and
* decide slowly. The junction passes well under 1 nA. The capacitor keeps the well on the rail's
* ripple, so the ripple does not move the thresholds.
XRWELLTOP quiet well VSS rppd w=0.5u l=60u b=0 $ about 29 kohm
XRWELLBOT well VSS VSS rppd w=0.5u l=180u b=0 $ about 87 kohm, 9 uA in the divider
XCWELL quiet well cap_cmim w=20u l=20u $ 0.6 pF

* Cross-coupled pair
* Keep it weak, because at one quarter of the inverters its hysteresis added 50 ps to the decision
* at ss_cold (190 against 141 ps in the converter chain bench).
XMCROSSNP sense_n sense_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one fourteenth of the inverter
XMCROSSPP sense_n sense_p quiet well sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.26p as=0.26p pd=2.18u ps=2.18u
XMCROSSNN sense_p sense_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCROSSPN sense_p sense_n quiet well sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.26p as=0.26p pd=2.18u ps=2.18u

* Second cross-coupled pair
* Buffer each side at half the first cut, so the inverters see less load, and cross-couple the
* buffer outputs, so that the driver's edge follows both sides and not one side's common mode.
XMBUFNP drive_p sense_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.58p pd=2.58u ps=5.16u $ half the first cut
XMBUFPP drive_p sense_n quiet well sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.58p as=0.58p pd=5.16u ps=5.16u $ 1.5 x the NMOS
XMBUFNN drive_n sense_p VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.58p pd=2.58u ps=5.16u
XMBUFPN drive_n sense_p quiet well sg13_lv_pmos w=3u l=0.13u ng=3 ad=0.58p as=0.58p pd=5.16u ps=5.16u
XMCROSSDRIVENP drive_p drive_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half the buffer
XMCROSSDRIVEPP drive_p drive_n quiet well sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 1.5 x the NMOS
XMCROSSDRIVENN drive_n drive_p VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCROSSDRIVEPN drive_n drive_p quiet well sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Output driver, inv_16 size
XMDRIVEN OUT drive_n VSS VSS sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=1.72p as=1.93p pd=16.5u ps=18.5u $ inv_16 NMOS
XMDRIVEP OUT drive_n quiet well sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=2.6p as=2.92p pd=22.6u ps=25.4u $ inv_16 PMOS

* Dummy driver
XMDUMMYN dummy drive_p VSS VSS sg13_lv_nmos w=11.84u l=0.13u ng=16 ad=1.72p as=1.93p pd=16.5u ps=18.5u $ equal to the driver
XMDUMMYP dummy drive_p quiet well sg13_lv_pmos w=17.92u l=0.13u ng=16 ad=2.6p as=2.92p pd=22.6u ps=25.4u

* Dummy load, gates of four buf_16 inputs and 20 fF of wire
XMLOADN VSS dummy VSS VSS sg13_lv_nmos w=17.76u l=0.13u ng=8 ad=2.58p as=3.22p pd=20.1u ps=25.1u $ four buf_16 NMOS inputs
XMLOADP quiet dummy quiet quiet sg13_lv_pmos w=26.88u l=0.13u ng=12 ad=3.9p as=4.55p pd=30.4u ps=35.4u $ four buf_16 PMOS inputs
XCLOADWIRE dummy VSS cap_cmim w=3.6u l=3.6u $ 20 fF, the output's wire load

* Decoupling
XCDECAP VDD VSS cap_cmim w=40u l=40u $ 2.4 pF local charge for the first stage's loads on VDD

* Amplifier rail
* Filter the second stage's loads through 20 ohm into 300 pF, so that the supply sine reaches the
* inverter inputs as less common mode. The rail drops about 20 mV and leaves the second pair 76 mV
* of margin at ss_hot.
XRAMPLIFIER VDD amplifier VSS rsil w=4u l=10.7u b=0 $ 20 ohm
XCAMPLIFIER amplifier VSS cap_cmim w=450u l=450u $ 300 pF

* Quiet rail
* Filter the CMOS part through 40 ohm into 450 pF, a 9 MHz corner, because the buffers and driver
* take about 200 ps at the slow corners and the rail's ripple sets most of the converter's supply
* pushing. The rail settles with an 18 ns time constant after start-up.
XRQUIET VDD quiet VSS rsil w=2u l=10.7u b=0 $ 40 ohm
XCQUIET quiet VSS cap_cmim w=550u l=550u $ 450 pF

.ends tauquad_converter
