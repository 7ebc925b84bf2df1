* Mixers bandwidth and input load

.include cells/tauquad_mixers.spice

* Supply
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 0.2

* Unit source replica
* Stand in for the bias block with one weight-8 unit source in diode connection, 8 uA a unit.
IVBU VDD VBU 64u
RVBU_SHUNT VDD VBU 1meg
XVBU_REPLICA VBU VBU 0 0 sg13_lv_nmos w=128u l=2u ng=8 ad=15.6p as=17.3p pd=150u ps=166u
CVBU_DECOUPLE VBU 0 2p

* Half-slice replica
* Stand in for the bias block with one weight-8 input device at half the slice
* current, above an rppd that drops the tail target.
ICM VDD VCM_REF 32u
RCM_SHUNT VDD VCM_REF 1meg
XCM_REPLICA VCM_REF VCM_REF CM_TAIL 0 sg13_lv_nmos w=2.88u l=0.3u ng=8 ad=0.55p as=0.65p pd=7.4u ps=8.6u
XCM_DROP CM_TAIL 0 0 rppd w=0.5u l=12.8u
CCM_DECOUPLE VCM_REF 0 10p

* Differential drive
* Drive I with a unit differential signal and hold Q at its common mode.
VDRIVE DRIVE 0 DC 0 AC 1
EIN_I_P SOURCE_I_P VCM_REF DRIVE 0 0.5
EIN_I_N SOURCE_I_N VCM_REF DRIVE 0 -0.5
RIN_I_P SOURCE_I_P IN_I_P 1k
RIN_I_N SOURCE_I_N IN_I_N 1k
RIN_Q_P VCM_REF IN_Q_P 1k
RIN_Q_N VCM_REF IN_Q_N 1k

* Segment words
* Code 32, with I = 95 and Q = 96. SEG_I3 steps its weight-8 slice from the
* plus to the minus pair at 1 ns for the step response.
* I segment word
VSEG_I0 SOURCE_I0 0 {vdd}
RSEG_I0 SOURCE_I0 SEG_I0 200
VSEG_I1 SOURCE_I1 0 {vdd}
RSEG_I1 SOURCE_I1 SEG_I1 200
VSEG_I2 SOURCE_I2 0 {vdd}
RSEG_I2 SOURCE_I2 SEG_I2 200
VSEG_I3 SOURCE_I3 0 PULSE({vdd} 0 1n 50p 50p 10n 20n)
RSEG_I3 SOURCE_I3 SEG_I3 200
VSEG_I4 SOURCE_I4 0 {vdd}
RSEG_I4 SOURCE_I4 SEG_I4 200
VSEG_I5 SOURCE_I5 0 {vdd}
RSEG_I5 SOURCE_I5 SEG_I5 200
VSEG_I6 SOURCE_I6 0 {vdd}
RSEG_I6 SOURCE_I6 SEG_I6 200
VSEG_I7 SOURCE_I7 0 {vdd}
RSEG_I7 SOURCE_I7 SEG_I7 200
VSEG_I8 SOURCE_I8 0 {vdd}
RSEG_I8 SOURCE_I8 SEG_I8 200
VSEG_I9 SOURCE_I9 0 {vdd}
RSEG_I9 SOURCE_I9 SEG_I9 200
VSEG_I10 SOURCE_I10 0 {vdd}
RSEG_I10 SOURCE_I10 SEG_I10 200
VSEG_I11 SOURCE_I11 0 {vdd}
RSEG_I11 SOURCE_I11 SEG_I11 200
VSEG_I12 SOURCE_I12 0 {vdd}
RSEG_I12 SOURCE_I12 SEG_I12 200
VSEG_I13 SOURCE_I13 0 {vdd}
RSEG_I13 SOURCE_I13 SEG_I13 200
VSEG_I14 SOURCE_I14 0 0
RSEG_I14 SOURCE_I14 SEG_I14 200
VSEG_I15 SOURCE_I15 0 0
RSEG_I15 SOURCE_I15 SEG_I15 200
VSEG_I16 SOURCE_I16 0 0
RSEG_I16 SOURCE_I16 SEG_I16 200
VSEG_I17 SOURCE_I17 0 0
RSEG_I17 SOURCE_I17 SEG_I17 200

* Q segment word
VSEG_Q0 SOURCE_Q0 0 0
RSEG_Q0 SOURCE_Q0 SEG_Q0 200
VSEG_Q1 SOURCE_Q1 0 0
RSEG_Q1 SOURCE_Q1 SEG_Q1 200
VSEG_Q2 SOURCE_Q2 0 0
RSEG_Q2 SOURCE_Q2 SEG_Q2 200
VSEG_Q3 SOURCE_Q3 0 {vdd}
RSEG_Q3 SOURCE_Q3 SEG_Q3 200
VSEG_Q4 SOURCE_Q4 0 {vdd}
RSEG_Q4 SOURCE_Q4 SEG_Q4 200
VSEG_Q5 SOURCE_Q5 0 {vdd}
RSEG_Q5 SOURCE_Q5 SEG_Q5 200
VSEG_Q6 SOURCE_Q6 0 {vdd}
RSEG_Q6 SOURCE_Q6 SEG_Q6 200
VSEG_Q7 SOURCE_Q7 0 {vdd}
RSEG_Q7 SOURCE_Q7 SEG_Q7 200
VSEG_Q8 SOURCE_Q8 0 {vdd}
RSEG_Q8 SOURCE_Q8 SEG_Q8 200
VSEG_Q9 SOURCE_Q9 0 {vdd}
RSEG_Q9 SOURCE_Q9 SEG_Q9 200
VSEG_Q10 SOURCE_Q10 0 {vdd}
RSEG_Q10 SOURCE_Q10 SEG_Q10 200
VSEG_Q11 SOURCE_Q11 0 {vdd}
RSEG_Q11 SOURCE_Q11 SEG_Q11 200
VSEG_Q12 SOURCE_Q12 0 {vdd}
RSEG_Q12 SOURCE_Q12 SEG_Q12 200
VSEG_Q13 SOURCE_Q13 0 {vdd}
RSEG_Q13 SOURCE_Q13 SEG_Q13 200
VSEG_Q14 SOURCE_Q14 0 {vdd}
RSEG_Q14 SOURCE_Q14 SEG_Q14 200
VSEG_Q15 SOURCE_Q15 0 0
RSEG_Q15 SOURCE_Q15 SEG_Q15 200
VSEG_Q16 SOURCE_Q16 0 0
RSEG_Q16 SOURCE_Q16 SEG_Q16 200
VSEG_Q17 SOURCE_Q17 0 0
RSEG_Q17 SOURCE_Q17 SEG_Q17 200

* Converter input stand-in
CCONVERTER_P SUM_P 0 40f
CCONVERTER_N SUM_N 0 40f

* Summing loads, as in the top level
XLOAD_P VDD SUM_P 0 rppd w=2u l=1.96u
XLOAD_N VDD SUM_N 0 rppd w=2u l=1.96u

* Mixers
XMIXERS IN_I_P IN_I_N IN_Q_P IN_Q_N
+ SEG_I0 SEG_I1 SEG_I2 SEG_I3 SEG_I4 SEG_I5 SEG_I6 SEG_I7 SEG_I8
+ SEG_I9 SEG_I10 SEG_I11 SEG_I12 SEG_I13 SEG_I14 SEG_I15 SEG_I16 SEG_I17
+ SEG_Q0 SEG_Q1 SEG_Q2 SEG_Q3 SEG_Q4 SEG_Q5 SEG_Q6 SEG_Q7 SEG_Q8
+ SEG_Q9 SEG_Q10 SEG_Q11 SEG_Q12 SEG_Q13 SEG_Q14 SEG_Q15 SEG_Q16 SEG_Q17
+ VBU SUM_P SUM_N VDD 0 tauquad_mixers

.control
set num_threads=1
echo "mixers_bandwidth: operating point"
op
* Read the levels from the operating point
let sum_level = v(SUM_P)
let array_level = v(XMIXERS.ARRAY_P)
let cascode_saturation = @n.xmixers.xcascode_p.nsg13_lv_nmos[vdss]
let cascode_drain_source = @n.xmixers.xcascode_p.nsg13_lv_nmos[vds]
let supply_current = -i(VSUPPLY)
echo "RESULT sum_dc_V $&sum_level"
echo "RESULT array_dc_V $&array_level"
echo "RESULT cascode_vdsat_V $&cascode_saturation"
echo "RESULT cascode_vds_V $&cascode_drain_source"
echo "RESULT supply_current_A $&supply_current"

echo "mixers_bandwidth: small-signal sweep"
ac dec 40 10meg 100g
* Take the gain from the pins, so the source resistors do not count
let pin = v(IN_I_P) - v(IN_I_N)
let gain = (v(SUM_P) - v(SUM_N)) / pin
let magnitude = abs(gain)
let gain_low = magnitude[0]
let corner_level = gain_low / sqrt(2)
let corner_frequency = -1
meas ac corner_frequency when magnitude=$&corner_level fall=1
if corner_frequency < 0
  echo "FAILED corner frequency measurement"
end
let time_constant_ps = 1e12 / (2 * pi * corner_frequency)
let pin_current = (v(SOURCE_I_P) - v(IN_I_P)) / 1k
let pin_capacitance = imag(pin_current / v(IN_I_P)) / (2 * pi * frequency)
let input_capacitance = -1
meas ac input_capacitance find pin_capacitance at=100meg
if input_capacitance < 0
  echo "FAILED input capacitance measurement"
end
echo "RESULT low_frequency_gain $&gain_low"
echo "RESULT corner_frequency_Hz $&corner_frequency"
echo "RESULT time_constant_ps $&time_constant_ps"
echo "RESULT input_capacitance_per_pin_F $&input_capacitance"

echo "mixers_bandwidth: segment step with 90 mV on I"
alter VDRIVE dc=0.09
tran 1p 4n 0 2p
let summed = v(SUM_P) - v(SUM_N)
let step_before = -1
let step_after = -1
meas tran step_before find summed at=0.95n
meas tran step_after find summed at=3.9n
let level_10 = step_before + 0.1 * (step_after - step_before)
let level_90 = step_before + 0.9 * (step_after - step_before)
let time_10 = -1
let time_90 = -1
meas tran time_10 when summed=$&level_10 cross=1 td=1n
meas tran time_90 when summed=$&level_90 cross=1 td=1n
let step_time_constant_ps = 1e12 * (time_90 - time_10) / 2.2
let step_ps = 1e12 * (time_90 - time_10)
if time_10 < 0 or time_90 < 0 or step_before < 0 or step_after < 0
  echo "FAILED segment step measurement"
else
  echo "RESULT step_before_V $&step_before"
  echo "RESULT step_after_V $&step_after"
  echo "RESULT step_10_90_ps $&step_ps"
  echo "RESULT step_time_constant_ps $&step_time_constant_ps"
end
echo "mixers_bandwidth: done"
.endc
.end
