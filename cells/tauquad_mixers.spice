* Tauquad I and Q mixers

* Mixer slice
* One slice carries 8 uA per unit of weight. Every current-carrying device is
* a stack of identical fingers, one per unit of weight, so all slices share
* one current density and one transfer.
.subckt tauquad_mixers_slice IN_P IN_N SEG VBU ARRAY_P ARRAY_N VDD VSS weight=1

* Unit finger sizes
* Run 8 uA a unit, so the summing loads reach a 0.3 V drop at a lower resistance and a shorter pole.
* The source's saturation voltage floors near 0.16 V at ss_hot in weak inversion, so its margin comes
* from the tail level, which the wider input finger raises.
.param source_width=16u source_length=2u
.param switch_width=1u switch_length=0.13u
.param input_width=0.36u input_length=0.3u

* Junction geometry
* Give the kit's own finger formulas explicitly, because junction areas
* default to zero in this flow.
.param end_diffusion=0.34u shared_diffusion=0.38u
.param odd='weight-2*floor(weight/2)'
.param inner='max(weight-2,0)/2'
.func source_area(f) {f*(odd*(end_diffusion+(weight-1)/2*shared_diffusion)+(1-odd)*(2*end_diffusion+inner*shared_diffusion))}
.func drain_area(f) {f*(odd*(end_diffusion+(weight-1)/2*shared_diffusion)+(1-odd)*shared_diffusion/2*weight)}
.func source_perimeter(f) {odd*2*(f*((weight-1)/2+1)+end_diffusion+(weight-1)/2*shared_diffusion)+(1-odd)*2*(f*(2+inner)+2*end_diffusion+inner*shared_diffusion)}
.func drain_perimeter(f) {odd*2*(f*((weight-1)/2+1)+end_diffusion+(weight-1)/2*shared_diffusion)+(1-odd)*(f+shared_diffusion)*weight}

* Segment driver
XDRIVER_N1 SEG_BAR SEG VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; minimum, drives one gate
XDRIVER_P1 SEG_BAR SEG VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u    ; twice the NMOS for mobility
XDRIVER_N2 SEG_DRIVE SEG_BAR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XDRIVER_P2 SEG_DRIVE SEG_BAR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Unit source
XSOURCE STEER VBU VSS VSS sg13_lv_nmos w={weight*source_width} l={source_length} ng={weight}
+ ad={drain_area(source_width)} as={source_area(source_width)}
+ pd={drain_perimeter(source_width)} ps={source_perimeter(source_width)}    ; 0.12 V saturation at ss_cold, 0.16 V at ss_hot, 49 mV margin there

* Steering pair
XSWITCH_PLUS TAIL_PLUS SEG_DRIVE STEER VSS sg13_lv_nmos w={weight*switch_width} l={switch_length} ng={weight}
+ ad={drain_area(switch_width)} as={source_area(switch_width)}
+ pd={drain_perimeter(switch_width)} ps={source_perimeter(switch_width)}    ; 16 mV drop at ss_hot
XSWITCH_MINUS TAIL_MINUS SEG_BAR STEER VSS sg13_lv_nmos w={weight*switch_width} l={switch_length} ng={weight}
+ ad={drain_area(switch_width)} as={source_area(switch_width)}
+ pd={drain_perimeter(switch_width)} ps={source_perimeter(switch_width)}

* Plus input pair
* The device on IN_P drains into ARRAY_N, so SUM_P - SUM_N follows IN_P - IN_N.
XINPUT_PLUS_P ARRAY_N IN_P TAIL_PLUS VSS sg13_lv_nmos w={weight*input_width} l={input_length} ng={weight}
+ ad={drain_area(input_width)} as={source_area(input_width)}
+ pd={drain_perimeter(input_width)} ps={source_perimeter(input_width)}    ; 0.152 V overdrive at ff_cold, 0.162 V at ss_cold
XINPUT_PLUS_N ARRAY_P IN_N TAIL_PLUS VSS sg13_lv_nmos w={weight*input_width} l={input_length} ng={weight}
+ ad={drain_area(input_width)} as={source_area(input_width)}
+ pd={drain_perimeter(input_width)} ps={source_perimeter(input_width)}

* Minus input pair
XINPUT_MINUS_P ARRAY_P IN_P TAIL_MINUS VSS sg13_lv_nmos w={weight*input_width} l={input_length} ng={weight}
+ ad={drain_area(input_width)} as={source_area(input_width)}
+ pd={drain_perimeter(input_width)} ps={source_perimeter(input_width)}
XINPUT_MINUS_N ARRAY_N IN_N TAIL_MINUS VSS sg13_lv_nmos w={weight*input_width} l={input_length} ng={weight}
+ ad={drain_area(input_width)} as={source_area(input_width)}
+ pd={drain_perimeter(input_width)} ps={source_perimeter(input_width)}
.ends tauquad_mixers_slice

* Mixer pair with shared loads
.subckt tauquad_mixers IN_I_P IN_I_N IN_Q_P IN_Q_N
+ SEG_I0 SEG_I1 SEG_I2 SEG_I3 SEG_I4 SEG_I5 SEG_I6 SEG_I7 SEG_I8
+ SEG_I9 SEG_I10 SEG_I11 SEG_I12 SEG_I13 SEG_I14 SEG_I15 SEG_I16 SEG_I17
+ SEG_Q0 SEG_Q1 SEG_Q2 SEG_Q3 SEG_Q4 SEG_Q5 SEG_Q6 SEG_Q7 SEG_Q8
+ SEG_Q9 SEG_Q10 SEG_Q11 SEG_Q12 SEG_Q13 SEG_Q14 SEG_Q15 SEG_Q16 SEG_Q17
+ VBU SUM_P SUM_N VDD VSS

* I binary slices
XI0 IN_I_P IN_I_N SEG_I0 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=1
XI1 IN_I_P IN_I_N SEG_I1 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=2
XI2 IN_I_P IN_I_N SEG_I2 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=4

* I thermometer slices
XI3 IN_I_P IN_I_N SEG_I3 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XI4 IN_I_P IN_I_N SEG_I4 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XI5 IN_I_P IN_I_N SEG_I5 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XI6 IN_I_P IN_I_N SEG_I6 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XI7 IN_I_P IN_I_N SEG_I7 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XI8 IN_I_P IN_I_N SEG_I8 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XI9 IN_I_P IN_I_N SEG_I9 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XI10 IN_I_P IN_I_N SEG_I10 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XI11 IN_I_P IN_I_N SEG_I11 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XI12 IN_I_P IN_I_N SEG_I12 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XI13 IN_I_P IN_I_N SEG_I13 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XI14 IN_I_P IN_I_N SEG_I14 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XI15 IN_I_P IN_I_N SEG_I15 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XI16 IN_I_P IN_I_N SEG_I16 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XI17 IN_I_P IN_I_N SEG_I17 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8

* Q binary slices
XQ0 IN_Q_P IN_Q_N SEG_Q0 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=1
XQ1 IN_Q_P IN_Q_N SEG_Q1 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=2
XQ2 IN_Q_P IN_Q_N SEG_Q2 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=4

* Q thermometer slices
XQ3 IN_Q_P IN_Q_N SEG_Q3 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XQ4 IN_Q_P IN_Q_N SEG_Q4 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XQ5 IN_Q_P IN_Q_N SEG_Q5 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XQ6 IN_Q_P IN_Q_N SEG_Q6 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XQ7 IN_Q_P IN_Q_N SEG_Q7 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XQ8 IN_Q_P IN_Q_N SEG_Q8 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XQ9 IN_Q_P IN_Q_N SEG_Q9 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XQ10 IN_Q_P IN_Q_N SEG_Q10 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XQ11 IN_Q_P IN_Q_N SEG_Q11 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XQ12 IN_Q_P IN_Q_N SEG_Q12 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XQ13 IN_Q_P IN_Q_N SEG_Q13 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XQ14 IN_Q_P IN_Q_N SEG_Q14 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XQ15 IN_Q_P IN_Q_N SEG_Q15 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XQ16 IN_Q_P IN_Q_N SEG_Q16 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8
XQ17 IN_Q_P IN_Q_N SEG_Q17 VBU ARRAY_P ARRAY_N VDD VSS tauquad_mixers_slice weight=8

* Cascodes
* Tie the gates to VDD, because no bias line can sit higher.
* Use 0.25 um, which splits the ss_hot stack evenly. At 0.2 um the threshold rises and the
* input devices keep only 34 mV, at 0.3 um the cascode itself keeps -10 mV above saturation.
XCASCODE_P SUM_P VDD ARRAY_P VSS sg13_lv_nmos w=80u l=0.25u ng=40 ad=15.5p as=15.5p pd=97.6u ps=97.6u    ; 1.0 mA, 47 mV and 51 mV margins at ss_hot
XCASCODE_N SUM_N VDD ARRAY_N VSS sg13_lv_nmos w=80u l=0.25u ng=40 ad=15.5p as=15.5p pd=97.6u ps=97.6u

.ends tauquad_mixers
