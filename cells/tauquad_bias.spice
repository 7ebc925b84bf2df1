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
.ends tauquad_bias
