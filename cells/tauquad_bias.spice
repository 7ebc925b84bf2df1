* Tauquad bias distribution

.subckt tauquad_bias IREF IB_DIV IB_INT_I IB_INT_Q IB_CNV VBU VCM_INT VCM_REF VDD VSS

* Reference diode
* NMOS unit is 8u/4u for 10 uA. Use 4 um, because the sinks below sit up to 0.4 V above the diode's drain and a 1 um device moved its current by 13% at ff_cold.
XMreference IREF IREF VSS VSS sg13_lv_nmos w=80u l=4u ng=10 ad=13.6p as=15.2p pd=98u ps=114u $ 100 uA from the bench

* Sink for the PMOS gate line
XMsink_pmos pgate IREF VSS VSS sg13_lv_nmos w=40u l=4u ng=5 ad=7.6p as=8.4p pd=49u ps=56u $ 50 uA

* PMOS gate line of the unit feed and the replica
* PMOS unit is 4u/1u for 10 uA, 0.15 V saturation so outputs keep headroom over a 0.7 V diode at 1.08 V
XMdiode_pmos pgate pgate VDD VDD sg13_lv_pmos w=20u l=1u ng=5 ad=3.8p as=4.2p pd=23.6u ps=26.4u $ 50 uA diode
XCpgate pgate VDD cap_cmim w=20u l=20u $ 0.6 pF, holds the line to VDD through supply ripple

* Cascoded PMOS lines of the block currents
* Run the cascoded mirror at a quarter of the unit density (16u/1u for 10 uA), so that each
* device keeps about 0.1 V of saturation voltage and the stack fits above a 0.75 V pin at ss_cold.
* The resistor between the two gates sets the main devices' drain voltage, about 0.25 V.
* Leave both gate lines without added capacitance, because at start-up the 50 uA sink must pull
* them down from VDD. With 3.4 pF added and a 20 uA sink the block currents took 150 ns to settle.
* The main devices' own 2.5 pF of gate to source holds the main line to VDD through supply ripple.
* Use an 8 um sink, scaled to the 4 um reference, because its drain sits 0.3 V under the diode at
* ss_cold and 0.1 V over it at ff_cold, and a 4 um sink moved the block currents from -3% to +9%.
XMsink_cascode cascode_gate IREF VSS VSS sg13_lv_nmos w=70.8u l=8u ng=10 ad=13.5p as=15.1p pd=85u ps=99u $ 50 uA, 4% over the 8 to 4 um ratio to centre the block currents
XRcascode main_gate cascode_gate VSS rppd w=1u l=18u b=0 $ 5 kohm, 0.25 V at 50 uA
XMreference_main reference_mid main_gate VDD VDD sg13_lv_pmos w=80u l=1u ng=20 ad=15.2p as=16.8p pd=94u ps=106u $ 50 uA
XMreference_cascode main_gate cascode_gate reference_mid VDD sg13_lv_pmos w=80u l=0.5u ng=20 ad=15.2p as=16.8p pd=94u ps=106u $ same fingers as the main device, 0.5 um for a short cascode

* Block currents, sourced into each block's own diode
XMdivider divider_mid main_gate VDD VDD sg13_lv_pmos w=80u l=1u ng=20 ad=15.2p as=16.8p pd=94u ps=106u $ 50 uA
XMdivider_cascode IB_DIV cascode_gate divider_mid VDD sg13_lv_pmos w=80u l=0.5u ng=20 ad=15.2p as=16.8p pd=94u ps=106u $ cascode at the main device's width, holds its drain at the reference's level
XMintegrator_i integrator_i_mid main_gate VDD VDD sg13_lv_pmos w=32u l=1u ng=8 ad=6.1p as=6.7p pd=38u ps=42u $ 20 uA
XMintegrator_i_cascode IB_INT_I cascode_gate integrator_i_mid VDD sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.1p as=6.7p pd=38u ps=42u $ cascode at the main device's width, holds its drain at the reference's level
XMintegrator_q integrator_q_mid main_gate VDD VDD sg13_lv_pmos w=32u l=1u ng=8 ad=6.1p as=6.7p pd=38u ps=42u $ 20 uA
XMintegrator_q_cascode IB_INT_Q cascode_gate integrator_q_mid VDD sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.1p as=6.7p pd=38u ps=42u $ cascode at the main device's width, holds its drain at the reference's level
XMconverter converter_mid main_gate VDD VDD sg13_lv_pmos w=80u l=1u ng=20 ad=15.2p as=16.8p pd=94u ps=106u $ 50 uA
XMconverter_cascode IB_CNV cascode_gate converter_mid VDD sg13_lv_pmos w=80u l=0.5u ng=20 ad=15.2p as=16.8p pd=94u ps=106u $ cascode at the main device's width, holds its drain at the reference's level

* Mixer unit-source gate line
* Replicate the mixer unit finger (16u/2u, 8 uA) ten times, so VBU sets 8 uA per weight in the array
XMunit_feed VBU pgate VDD VDD sg13_lv_pmos w=32u l=1u ng=8 ad=6.1p as=6.7p pd=37u ps=41u $ 80 uA
XMunit_diode VBU VBU VSS VSS sg13_lv_nmos w=160u l=2u ng=10 ad=19.5p as=21.6p pd=187u ps=208u $ ten unit fingers
XCvbu VBU VSS cap_cmim w=36u l=36u $ 2 pF line decoupling

* Mixer input level
* Replicate one half-slice at the array's current density, one input finger (0.2u/0.3u) at 3 uA each, above a resistor that drops the 0.22 V tail target.
* Feed it from the plain gate line, because VCM_REF sits only 0.28 V below VDD at ss_cold, too little for a cascode.
XMreplica_feed VCM_REF pgate VDD VDD sg13_lv_pmos w=12u l=1u ng=3 ad=2.3p as=2.5p pd=14u ps=16u $ 30 uA
XMreplica_input VCM_REF VCM_REF replica_tail VSS sg13_lv_nmos w=2u l=0.3u ng=10 ad=0.6p as=0.68p pd=8.2u ps=9.0u $ ten input fingers
XRreplica_tail replica_tail VSS VSS rppd w=1u l=26u b=0 $ 7.3 kohm, 0.22 V at 30 uA
XCvcm_ref VCM_REF VSS cap_cmim w=26u l=26u $ 1 pF

* Integrator output level, 0.45 V below VDD
XMlevel_sink VCM_INT IREF VSS VSS sg13_lv_nmos w=32u l=4u ng=4 ad=6.1p as=6.7p pd=39u ps=45u $ 40 uA
XRlevel VDD VCM_INT VSS rppd w=1u l=40u b=0 $ 11.25 kohm
XCvcm_int VCM_INT VDD cap_cmim w=26u l=26u $ 1 pF to VDD, so the level follows supply ripple

* Start-up timer
* Hold the boost until about 70 ns, some 50 ns after a 20 ns supply ramp. The capacitor lifts the
* timer node with the supply and the resistor then drains it with a 70 ns time constant, so the first
* inverter trips near 70 ns. The operating point leaves the node at VSS, so benches that start from
* it run unboosted.
XCtimer VDD timer cap_cmim w=36u l=36u $ 2 pF
XRtimer timer VSS VSS rppd w=0.5u l=69u b=0 $ 35 kohm, 70 ns with 2 pF
XMtimer_n boost_n timer VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum, drives switch gates only
XMtimer_p boost_n timer VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for mobility
XMboost_n boost boost_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum
XMboost_p boost boost_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for mobility

* Boost gate line
* Give the boost feeds their own gate line at the density of PGATE, so each boosted replica settles at
* its own line's level. A pass switch from PGATE itself sat near cut-off at the slow corners, and the
* boost gates then discharged into PGATE and held every feed low for 60 ns.
* The switch opens the sink at release and the diode then lifts the line to VDD.
XMboost_sink boost_sink_drain IREF VSS VSS sg13_lv_nmos w=80u l=4u ng=10 ad=15.2p as=17p pd=97u ps=113u $ 100 uA, twice the PGATE sink
XMboost_sink_switch boost_pgate boost boost_sink_drain VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.38p as=0.76p pd=4.5u ps=5.7u $ 20 mV drop at 100 uA
XMboost_diode boost_pgate boost_pgate VDD VDD sg13_lv_pmos w=40u l=1u ng=10 ad=7.6p as=8.4p pd=47u ps=53u $ 100 uA, PGATE's density
* Return the charge that the sink draws from IREF when its drain falls at release. Without it IREF
* dipped and PGATE rose 9 mV, and the block currents took 40 ns more to settle at ss_hot.
XCboost_return boost_n IREF cap_cmim w=11.3u l=11.3u $ 0.19 pF, about the sink's change of gate charge over a 1.08 V step

* Boosted replica of the unit-source line
* Drive VBU from a replica of four times its feed and diode during start-up. The mixer unit gates load
* VBU with tens of pF, so 80 uA alone took 200 ns to settle at ss_hot.
XMunit_boost_feed vbu_boost boost_pgate VDD VDD sg13_lv_pmos w=128u l=1u ng=32 ad=24.3p as=26.9p pd=150u ps=166u $ 320 uA
XMunit_boost_diode vbu_boost vbu_boost VSS VSS sg13_lv_nmos w=640u l=2u ng=40 ad=78p as=86p pd=748u ps=832u $ forty unit fingers
XMunit_boost_switch vbu_boost boost VBU VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=1.52p pd=9u ps=11.4u $ 0.8 V of gate drive at VBU's level

* Boosted replica of the mixer input level
* Drive VCM_REF from three more half-slice replicas during start-up. The level charges the four mixer
* inputs through their 16 kohm bias resistors, and alone it settled with a 70 ns time constant.
XMreplica_boost_feed vcm_boost boost_pgate VDD VDD sg13_lv_pmos w=36u l=1u ng=9 ad=6.8p as=7.6p pd=42u ps=48u $ 90 uA
XMreplica_boost_input vcm_boost vcm_boost vcm_boost_tail VSS sg13_lv_nmos w=6u l=0.3u ng=30 ad=1.8p as=2.0p pd=25u ps=27u $ thirty input fingers
XRreplica_boost_tail vcm_boost_tail VSS VSS rppd w=3u l=26u b=0 $ 2.4 kohm, three replica tails side by side
XMreplica_boost_switch vcm_boost boost_n VCM_REF VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.38p as=0.76p pd=4.5u ps=5.7u $ PMOS, because VCM_REF sits near 0.75 V

* Boosted integrator bias
* Add four times each integrator's current into four times its bias diode during start-up. The tail
* and CMFB gates load each IB pin with several pF, which 20 uA alone charged in about 100 ns.
XMintegrator_i_boost_feed ib_i_boost boost_pgate VDD VDD sg13_lv_pmos w=32u l=1u ng=8 ad=6.1p as=6.7p pd=38u ps=42u $ 80 uA
XMintegrator_i_boost_diode ib_i_boost ib_i_boost VSS VSS sg13_lv_nmos w=64u l=2u ng=32 ad=12p as=14p pd=76u ps=96u $ four integrator bias diodes
XMintegrator_i_boost_switch ib_i_boost boost IB_INT_I VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries the charging current only
XMintegrator_q_boost_feed ib_q_boost boost_pgate VDD VDD sg13_lv_pmos w=32u l=1u ng=8 ad=6.1p as=6.7p pd=38u ps=42u $ 80 uA
XMintegrator_q_boost_diode ib_q_boost ib_q_boost VSS VSS sg13_lv_nmos w=64u l=2u ng=32 ad=12p as=14p pd=76u ps=96u $ four integrator bias diodes
XMintegrator_q_boost_switch ib_q_boost boost IB_INT_Q VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries the charging current only

* Boosted converter bias
* Add four times the converter's bias current into four of its bias diodes during start-up, because
* the three converter tails load IB_CNV with about 3 pF. Keep the diode equal to the converter's.
XMconverter_boost_feed ib_converter_boost boost_pgate VDD VDD sg13_lv_pmos w=80u l=1u ng=20 ad=15.2p as=16.8p pd=94u ps=106u $ 200 uA
XMconverter_boost_diode ib_converter_boost ib_converter_boost VSS VSS sg13_lv_nmos w=32u l=1u ng=4 ad=5.4p as=6.8p pd=38u ps=47u $ four converter bias diodes, 8u/1u each
XMconverter_boost_switch ib_converter_boost boost IB_CNV VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.38p as=0.76p pd=4.5u ps=5.7u $ carries the charging current only
.ends tauquad_bias
