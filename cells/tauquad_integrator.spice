* Tauquad current-steering integrator

.subckt tauquad_integrator_core CK_P CK_N SET0 SET1 SET2 SET3 VCM_INT VCM_REF IB OUT_P OUT_N VDD VSS
+ CMFB_OUT LOAD_GATE

* Tail bias diode
XMbias IB IB VSS VSS sg13_lv_nmos w=16u l=2u ng=8 ad=3p as=3.6p pd=19u ps=24u $ 2 um fingers

* Cascode gate bias
* Take the cascode gates from VCM_REF, which is one input device's Vgs plus 0.22 V and so tracks
* the cascode's own Vgs over corners. A resistor lift on the IB pin put the pin at 0.85 V at
* ss_cold and left the bias block's PMOS no room for a cascode.
XCcascode_gate VCM_REF VSS cap_cmim w=14u l=14u $ 0.3 pF, holds the gate against tail steps

* Binary tail, unit always on
* Use 2 um long tail devices because this kit's short devices move their current by 40% per volt of drain voltage.
* Widen the fingers by 10% over the bias diode because the cascode holds their drains near 0.17 V, half the diode's voltage.
XMunit sources IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u $ unit 20 uA
* Draw each unit as its own instance, because copies made with m share one mismatch draw.
XMsource0 drain0 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u $ 20 uA
XMsource1_0 drain1 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u $ 40 uA in 2 units
XMsource1_1 drain1 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u
XMsource2_0 drain2 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u $ 80 uA in 4 units
XMsource2_1 drain2 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u
XMsource2_2 drain2 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u
XMsource2_3 drain2 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u
XMsource3_0 drain3 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u $ 160 uA in 8 units
XMsource3_1 drain3 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u
XMsource3_2 drain3 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u
XMsource3_3 drain3 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u
XMsource3_4 drain3 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u
XMsource3_5 drain3 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u
XMsource3_6 drain3 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u
XMsource3_7 drain3 IB VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 ad=3.3p as=4p pd=21u ps=26u

* SET switches
* Keep m on the switches, because they run in triode and their mismatch barely moves the current.
XMenable0 sources SET0 drain0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 20 mV drop at 20 uA per finger
XMenable1 sources SET1 drain1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMenable2 sources SET2 drain2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMenable3 sources SET3 drain3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Tail cascode
* Put a cascode between the binary sources and the switch pair. The pair's common source follows the high clock level, which settles and steps at the other latch's clock edge, and without the cascode it charges 90 fF of source drains out of the ramp nodes and kinks every ramp.
XMcascode tail VCM_REF sources VSS sg13_lv_nmos w=18u l=0.13u ng=3 ad=1.6p as=2.4p pd=9.6u ps=11.5u $ short for a small tail node, 18 um for a low Vgs under VCM_REF

* Switch pair
* Size the pair for 0.2 V of tail headroom at ss_cold with both gates at the mid level, because the CMFB check runs there. A narrower pair would sit further into saturation at ff_cold.
XMswitch_p ramp_n CK_P tail VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.58p as=1.16p pd=6.5u ps=7.7u $ holds 160 uA each with the gates at mid level
XMswitch_n ramp_p CK_N tail VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.58p as=1.16p pd=6.5u ps=7.7u

* PMOS loads
XMload_p ramp_p LOAD_GATE VDD VDD sg13_lv_pmos w=24u l=0.5u ng=8 ad=2.3p as=3.2p pd=27u ps=33u $ 8 x diode, I_int/2
XMload_n ramp_n LOAD_GATE VDD VDD sg13_lv_pmos w=24u l=0.5u ng=8 ad=2.3p as=3.2p pd=27u ps=33u

* Integrating capacitors
XCramp_p ramp_p VSS cap_cmim w=11.3u l=11.3u $ 0.19 pF, plus 0.17 pF through the coupling
XCramp_n ramp_n VSS cap_cmim w=11.3u l=11.3u
Cwire_ramp_p ramp_p VSS 5f $ estimated wire load
Cwire_ramp_n ramp_n VSS 5f $ estimated wire load

* Common-mode sense
* The sense resistors and the load output resistance together set the differential leak, about 12 ns with 0.46 pF a side.
XRsense_p ramp_p sense VSS rppd w=0.5u l=118u b=0 $ 60 kohm
XRsense_n ramp_n sense VSS rppd w=0.5u l=118u b=0 $ 60 kohm

* Bridge each resistor with 54 fF to cancel the pole of the sense node with the CMFB pair gate.
XCfeed_p ramp_p sense cap_cmim w=6u l=6u $ 54 fF feedforward
XCfeed_n ramp_n sense cap_cmim w=6u l=6u

* CMFB tail, one eighth of the integrator tail
* Widen the CMFB fingers 3% over the tail fingers because their cascode runs near triode at the CMFB pair's low source level. This keeps the output level within 9 mV of VCM_INT at SET 0, 8 and 15.
XMcmfb_unit cmfb_sources IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u $ 2.5 uA, one finger of the tail unit
XMcmfb_source0 cmfb_drain0 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_source1_0 cmfb_drain1 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_source1_1 cmfb_drain1 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_source2_0 cmfb_drain2 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_source2_1 cmfb_drain2 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_source2_2 cmfb_drain2 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_source2_3 cmfb_drain2 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_source3_0 cmfb_drain3 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_source3_1 cmfb_drain3 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_source3_2 cmfb_drain3 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_source3_3 cmfb_drain3 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_source3_4 cmfb_drain3 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_source3_5 cmfb_drain3 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_source3_6 cmfb_drain3 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_source3_7 cmfb_drain3 IB VSS VSS sg13_lv_nmos w=2.27u l=2u ng=1 ad=0.77p as=0.77p pd=5.2u ps=5.2u
XMcmfb_enable0 cmfb_sources SET0 cmfb_drain0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMcmfb_enable1 cmfb_sources SET1 cmfb_drain1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMcmfb_enable2 cmfb_sources SET2 cmfb_drain2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMcmfb_enable3 cmfb_sources SET3 cmfb_drain3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* CMFB cascode
* Cascode the CMFB units from the same gate, so their drains track the tail units' drains over corners and the 1 to 8 ratio holds.
XMcmfb_cascode cmfb_tail VCM_REF cmfb_sources VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ one sixth of the tail cascode, as tuned with the 12 um cascode

* CMFB pair
* Keep the pair near moderate inversion because its gm sets both the common-mode accuracy and the loop crossover near 100 MHz.
XMsense dump sense cmfb_tail VSS sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMreference CMFB_OUT VCM_INT cmfb_tail VSS sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMdiode CMFB_OUT CMFB_OUT VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sets the load gates from VDD
XMdump dump dump VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ balances the pair

* Coupling to the mixer side
XCcouple_p ramp_p OUT_P cap_cmim w=26u l=26u $ 1 pF, 83% of the triangle reaches the mixer
XCcouple_n ramp_n OUT_N cap_cmim w=26u l=26u
XRbias_p OUT_P VCM_REF VSS rppd w=0.5u l=31u b=0 $ 16 kohm, 19 ns with 1.2 pF
XRbias_n OUT_N VCM_REF VSS rppd w=0.5u l=31u b=0
Cwire_out_p OUT_P VSS 5f $ estimated wire load
Cwire_out_n OUT_N VSS 5f $ estimated wire load

* Start-up timer
* Bridge the bias resistors until about 70 ns, as long as the bias block boosts, so the mixer inputs
* follow VCM_REF while the outputs' level settles. Through 16 kohm alone their level settled with a
* 70 ns time constant at ss_hot. The operating point leaves the timer at VSS and the switches open.
XCtimer VDD timer cap_cmim w=26u l=26u $ 1 pF
XRtimer timer VSS VSS rppd w=0.5u l=138u b=0 $ 70 kohm, 70 ns with 1 pF
XMtimer_n bridge_n timer VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, drives two switch gates
XMtimer_p bridge_n timer VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for mobility

* Bias resistor bridges
* Use PMOS, because the mixer inputs sit near 0.75 V. Keep them small, because their junctions load the triangle.
XMbridge_p OUT_P bridge_n VCM_REF VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about 1.5 kohm at start-up, 2 fF on the output
XMbridge_n OUT_N bridge_n VCM_REF VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends tauquad_integrator_core

.subckt tauquad_integrator CK_P CK_N SET0 SET1 SET2 SET3 VCM_INT VCM_REF IB OUT_P OUT_N VDD VSS
Xcore CK_P CK_N SET0 SET1 SET2 SET3 VCM_INT VCM_REF IB OUT_P OUT_N VDD VSS load_gate load_gate
+ tauquad_integrator_core
.ends tauquad_integrator
