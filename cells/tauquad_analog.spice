* Tauquad analog top level

.subckt tauquad_analog CLK2G_P CLK2G_N IREF SET0 SET1 SET2 SET3
+ SEG_I0 SEG_I1 SEG_I2 SEG_I3 SEG_I4 SEG_I5 SEG_I6 SEG_I7 SEG_I8 SEG_I9 SEG_I10 SEG_I11 SEG_I12 SEG_I13 SEG_I14 SEG_I15 SEG_I16 SEG_I17
+ SEG_Q0 SEG_Q1 SEG_Q2 SEG_Q3 SEG_Q4 SEG_Q5 SEG_Q6 SEG_Q7 SEG_Q8 SEG_Q9 SEG_Q10 SEG_Q11 SEG_Q12 SEG_Q13 SEG_Q14 SEG_Q15 SEG_Q16 SEG_Q17
+ OUT VDD VSS

* Bias
Xbias IREF ib_divider ib_integrator_i ib_integrator_q ib_converter vbu vcm_int vcm_ref VDD VSS tauquad_bias

* Quadrature divider
Xdivider CLK2G_P CLK2G_N clock_i_p clock_i_n clock_q_p clock_q_n ib_divider VDD VSS tauquad_divider

* Integrators
Xintegrator_i clock_i_p clock_i_n SET0 SET1 SET2 SET3 vcm_int vcm_ref ib_integrator_i triangle_i_p triangle_i_n
+ VDD VSS tauquad_integrator
Xintegrator_q clock_q_p clock_q_n SET0 SET1 SET2 SET3 vcm_int vcm_ref ib_integrator_q triangle_q_p triangle_q_n
+ VDD VSS tauquad_integrator

* Mixers
Xmixers triangle_i_p triangle_i_n triangle_q_p triangle_q_n
+ SEG_I0 SEG_I1 SEG_I2 SEG_I3 SEG_I4 SEG_I5 SEG_I6 SEG_I7 SEG_I8 SEG_I9 SEG_I10 SEG_I11 SEG_I12 SEG_I13 SEG_I14 SEG_I15 SEG_I16 SEG_I17
+ SEG_Q0 SEG_Q1 SEG_Q2 SEG_Q3 SEG_Q4 SEG_Q5 SEG_Q6 SEG_Q7 SEG_Q8 SEG_Q9 SEG_Q10 SEG_Q11 SEG_Q12 SEG_Q13 SEG_Q14 SEG_Q15 SEG_Q16 SEG_Q17
+ vbu sum_p sum_n VDD VSS tauquad_mixers

* Summing loads
* Keep the loads outside the drawn mixers core, so their value can follow the converter's input.
* Hold the drop near 0.3 V, because the ss_hot stack of unit source, input device and cascode leaves
* no more for the drop and the summing node's swing at 1.08 V.
Xload_p VDD sum_p VSS rppd w=2u l=1.96u    ; 0.30 V drop at ss_cold, 0.32 V at ss_hot
Xload_n VDD sum_n VSS rppd w=2u l=1.96u

* Converter
Xconverter sum_p sum_n ib_converter OUT VDD VSS tauquad_converter

* Supply decoupling
* Size the decoupling for 100 pF, so with the package's 1 nH it resonates near 500 MHz, well above the 100 MHz ripple
Xdecoupling VDD VSS cap_cmim w=260u l=260u $ 100 pF

* Damp the package resonance with a lossy branch, because code changes excite it and an undamped ring lasts 2L/R = 10 ns
Xdamping_capacitor VDD damping cap_cmim w=367u l=367u $ 200 pF
Xdamping_resistor damping VSS VSS rsil w=20u l=6.5u $ 2.5 ohm, near the characteristic impedance of 1 nH and 300 pF

* Wiring between blocks
Cwire_triangle_i_p triangle_i_p VSS 10f $ estimated wire load
Cwire_triangle_i_n triangle_i_n VSS 10f $ estimated wire load
Cwire_triangle_q_p triangle_q_p VSS 10f $ estimated wire load
Cwire_triangle_q_n triangle_q_n VSS 10f $ estimated wire load
Cwire_clock_i_p clock_i_p VSS 10f $ estimated wire load
Cwire_clock_i_n clock_i_n VSS 10f $ estimated wire load
Cwire_clock_q_p clock_q_p VSS 10f $ estimated wire load
Cwire_clock_q_n clock_q_n VSS 10f $ estimated wire load
Cwire_sum_p sum_p VSS 5f $ estimated wire load
Cwire_sum_n sum_n VSS 5f $ estimated wire load
.ends tauquad_analog
