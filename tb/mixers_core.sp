Tauquad mixers core unit step

* Supply
VSUPPLY VDD 0 {vdd}

* Unit source bias
* Stand in for the bias block with one weight-8 unit source in diode connection.
IVBU VDD VBU 64u
XVBU_REPLICA VBU VBU 0 0 sg13_lv_nmos w=128u l=2u ng=8 ad=24.32p as=29.12p pd=131.04u ps=163.64u
CVBU_DECOUPLE VBU 0 2p

* Input level
* Stand in for the bias block with one weight-8 input device at half the
* slice current, above an rppd that drops the tail target.
ICM VDD VCM_REF 32u
XCM_REPLICA VCM_REF VCM_REF CM_TAIL 0 sg13_lv_nmos w=2.88u l=0.3u ng=8 ad=0.547p as=0.655p pd=5.92u ps=7.24u
XCM_DROP CM_TAIL 0 0 rppd w=0.5u l=17u

* Inputs
* Drive I with 0.4 V differential, so that each pair steers its whole tail.
* Q stays balanced and adds a constant.
.param drive=0.2
VIN_I_P SOURCE_I_P VCM_REF {drive}
VIN_I_N SOURCE_I_N VCM_REF {-drive}
RIN_I_P SOURCE_I_P IN_I_P 1k
RIN_I_N SOURCE_I_N IN_I_N 1k
RIN_Q_P VCM_REF IN_Q_P 1k
RIN_Q_N VCM_REF IN_Q_N 1k

* Summing nodes
* Hold both 0.35 V below the supply, the largest load drop of the plan, and read the currents.
VSUM_P SUM_SOURCE_P 0 {vdd-0.35}
VSUM_N SUM_SOURCE_N 0 {vdd-0.35}
RSUM_P SUM_SOURCE_P SUM_P 1
RSUM_N SUM_SOURCE_N SUM_N 1

* Segments
* The binary slices and the thermometer slice I3 are stepped one at a time,
* and all others sit low.
.param step0=0 step1=0 step2=0 step3=0
VSEG_I0 SOURCE_I0 0 {vdd*step0}
VSEG_I1 SOURCE_I1 0 {vdd*step1}
VSEG_I2 SOURCE_I2 0 {vdd*step2}
VSEG_I3 SOURCE_I3 0 {vdd*step3}
VSEG_LOW SOURCE_LOW 0 0
RSEG_I0 SOURCE_I0 SEG_I0 200
RSEG_I1 SOURCE_I1 SEG_I1 200
RSEG_I2 SOURCE_I2 SEG_I2 200
RSEG_I3 SOURCE_I3 SEG_I3 200
RSEG_LOW SOURCE_LOW SEG_LOW 200
XDUT IN_I_P IN_I_N IN_Q_P IN_Q_N
+ SEG_I0 SEG_I1 SEG_I2 SEG_I3 SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW
+ SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW
+ SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW
+ SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW SEG_LOW
+ VBU SUM_P SUM_N VDD 0 tauquad_mixers

* Operating point
* Skip gmin stepping and go straight to source stepping, because gmin stepping
* on the extracted core stalled for minutes at ff_cold and at tt.
.option gminsteps=0

.control
set num_threads=1
echo "mixers_core: operating points at five segment words"

* Read the differential sink current with every slice low
op
let base = i(vsum_p) - i(vsum_n)
set base_plot = $curplot

* Step each slice alone and scale to one unit of weight
* The step swings a slice from one bus to the other, so it is twice the slice
* current. Each reset starts a new plot, so note where each figure is kept.
alterparam step3=1
reset
op
let unit_step_ua = (i(vsum_p) - i(vsum_n) - {$base_plot}.base)/16*1e6
set unit_plot = $curplot
print unit_step_ua
alterparam step3=0
alterparam step0=1
reset
op
let weight1_ua = (i(vsum_p) - i(vsum_n) - {$base_plot}.base)/2*1e6
set weight1_plot = $curplot
print weight1_ua
alterparam step0=0
alterparam step1=1
reset
op
let weight2_ua = (i(vsum_p) - i(vsum_n) - {$base_plot}.base)/4*1e6
set weight2_plot = $curplot
print weight2_ua
alterparam step1=0
alterparam step2=1
reset
op
let weight4_ua = (i(vsum_p) - i(vsum_n) - {$base_plot}.base)/8*1e6
print weight4_ua

* Compare the binary units with the thermometer unit
let unit = {$unit_plot}.unit_step_ua
let deviation = max(abs({$weight1_plot}.weight1_ua - unit), abs({$weight2_plot}.weight2_ua - unit))
let deviation = max(deviation, abs(weight4_ua - unit))
let unit_deviation_pct = 100*deviation/unit
print unit_deviation_pct
echo "mixers_core: done"
.endc
.end
