* Mixers crossing against code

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

* Triangles
* I rises through zero at 0.25 ns and Q lags it by 250 ps.
VTRIANGLE_I TRIANGLE_I 0 PWL(0 -0.09 0.5n 0.09 1n -0.09) r=0
VTRIANGLE_Q TRIANGLE_Q 0 PWL(0 -0.09 0.5n 0.09 1n -0.09) r=0 td=0.25n
EIN_I_P SOURCE_I_P VCM_REF TRIANGLE_I 0 0.5
EIN_I_N SOURCE_I_N VCM_REF TRIANGLE_I 0 -0.5
EIN_Q_P SOURCE_Q_P VCM_REF TRIANGLE_Q 0 0.5
EIN_Q_N SOURCE_Q_N VCM_REF TRIANGLE_Q 0 -0.5
RIN_I_P SOURCE_I_P IN_I_P 1k
RIN_I_N SOURCE_I_N IN_I_N 1k
RIN_Q_P SOURCE_Q_P IN_Q_P 1k
RIN_Q_N SOURCE_Q_N IN_Q_N 1k

* Segment words
* Codes 0, 8, 16, 32, 48 and 63 with I = 127 - 2x and Q = 1 + 2x,
* changing at 6.6 ns and every 4 ns after.
* I segment sources
VSEG_I0 SOURCE_I0 0 PWL(0.000n {vdd} 22.600n {vdd} 22.650n 0)
RSEG_I0 SOURCE_I0 SEG_I0 200
VSEG_I1 SOURCE_I1 0 PWL(0.000n {vdd} 22.600n {vdd} 22.650n 0)
RSEG_I1 SOURCE_I1 SEG_I1 200
VSEG_I2 SOURCE_I2 0 PWL(0.000n {vdd} 22.600n {vdd} 22.650n 0)
RSEG_I2 SOURCE_I2 SEG_I2 200
VSEG_I3 SOURCE_I3 0 PWL(0.000n {vdd})
RSEG_I3 SOURCE_I3 SEG_I3 200
VSEG_I4 SOURCE_I4 0 PWL(0.000n {vdd})
RSEG_I4 SOURCE_I4 SEG_I4 200
VSEG_I5 SOURCE_I5 0 PWL(0.000n {vdd})
RSEG_I5 SOURCE_I5 SEG_I5 200
VSEG_I6 SOURCE_I6 0 PWL(0.000n {vdd})
RSEG_I6 SOURCE_I6 SEG_I6 200
VSEG_I7 SOURCE_I7 0 PWL(0.000n {vdd})
RSEG_I7 SOURCE_I7 SEG_I7 200
VSEG_I8 SOURCE_I8 0 PWL(0.000n {vdd})
RSEG_I8 SOURCE_I8 SEG_I8 200
VSEG_I9 SOURCE_I9 0 PWL(0.000n {vdd})
RSEG_I9 SOURCE_I9 SEG_I9 200
VSEG_I10 SOURCE_I10 0 PWL(0.000n {vdd})
RSEG_I10 SOURCE_I10 SEG_I10 200
VSEG_I11 SOURCE_I11 0 PWL(0.000n {vdd} 22.600n {vdd} 22.650n 0)
RSEG_I11 SOURCE_I11 SEG_I11 200
VSEG_I12 SOURCE_I12 0 PWL(0.000n {vdd} 18.600n {vdd} 18.650n 0)
RSEG_I12 SOURCE_I12 SEG_I12 200
VSEG_I13 SOURCE_I13 0 PWL(0.000n {vdd} 18.600n {vdd} 18.650n 0)
RSEG_I13 SOURCE_I13 SEG_I13 200
VSEG_I14 SOURCE_I14 0 PWL(0.000n {vdd} 14.600n {vdd} 14.650n 0)
RSEG_I14 SOURCE_I14 SEG_I14 200
VSEG_I15 SOURCE_I15 0 PWL(0.000n {vdd} 14.600n {vdd} 14.650n 0)
RSEG_I15 SOURCE_I15 SEG_I15 200
VSEG_I16 SOURCE_I16 0 PWL(0.000n {vdd} 10.600n {vdd} 10.650n 0)
RSEG_I16 SOURCE_I16 SEG_I16 200
VSEG_I17 SOURCE_I17 0 PWL(0.000n {vdd} 6.600n {vdd} 6.650n 0)
RSEG_I17 SOURCE_I17 SEG_I17 200

* Q segment sources
VSEG_Q0 SOURCE_Q0 0 PWL(0.000n 0 22.600n 0 22.650n {vdd})
RSEG_Q0 SOURCE_Q0 SEG_Q0 200
VSEG_Q1 SOURCE_Q1 0 PWL(0.000n 0 22.600n 0 22.650n {vdd})
RSEG_Q1 SOURCE_Q1 SEG_Q1 200
VSEG_Q2 SOURCE_Q2 0 PWL(0.000n 0 22.600n 0 22.650n {vdd})
RSEG_Q2 SOURCE_Q2 SEG_Q2 200
VSEG_Q3 SOURCE_Q3 0 PWL(0.000n {vdd})
RSEG_Q3 SOURCE_Q3 SEG_Q3 200
VSEG_Q4 SOURCE_Q4 0 PWL(0.000n {vdd})
RSEG_Q4 SOURCE_Q4 SEG_Q4 200
VSEG_Q5 SOURCE_Q5 0 PWL(0.000n {vdd})
RSEG_Q5 SOURCE_Q5 SEG_Q5 200
VSEG_Q6 SOURCE_Q6 0 PWL(0.000n {vdd})
RSEG_Q6 SOURCE_Q6 SEG_Q6 200
VSEG_Q7 SOURCE_Q7 0 PWL(0.000n {vdd})
RSEG_Q7 SOURCE_Q7 SEG_Q7 200
VSEG_Q8 SOURCE_Q8 0 PWL(0.000n {vdd})
RSEG_Q8 SOURCE_Q8 SEG_Q8 200
VSEG_Q9 SOURCE_Q9 0 PWL(0.000n {vdd})
RSEG_Q9 SOURCE_Q9 SEG_Q9 200
VSEG_Q10 SOURCE_Q10 0 PWL(0.000n {vdd})
RSEG_Q10 SOURCE_Q10 SEG_Q10 200
VSEG_Q11 SOURCE_Q11 0 PWL(0.000n 0 6.600n 0 6.650n {vdd})
RSEG_Q11 SOURCE_Q11 SEG_Q11 200
VSEG_Q12 SOURCE_Q12 0 PWL(0.000n 0 10.600n 0 10.650n {vdd})
RSEG_Q12 SOURCE_Q12 SEG_Q12 200
VSEG_Q13 SOURCE_Q13 0 PWL(0.000n 0 14.600n 0 14.650n {vdd})
RSEG_Q13 SOURCE_Q13 SEG_Q13 200
VSEG_Q14 SOURCE_Q14 0 PWL(0.000n 0 14.600n 0 14.650n {vdd})
RSEG_Q14 SOURCE_Q14 SEG_Q14 200
VSEG_Q15 SOURCE_Q15 0 PWL(0.000n 0 18.600n 0 18.650n {vdd})
RSEG_Q15 SOURCE_Q15 SEG_Q15 200
VSEG_Q16 SOURCE_Q16 0 PWL(0.000n 0 18.600n 0 18.650n {vdd})
RSEG_Q16 SOURCE_Q16 SEG_Q16 200
VSEG_Q17 SOURCE_Q17 0 PWL(0.000n 0 22.600n 0 22.650n {vdd})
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
save SUM_P SUM_N IN_I_P IN_I_N IN_Q_P IN_Q_N TRIANGLE_I XMIXERS.ARRAY_P VSUPPLY#branch
echo "mixers_transient: running 26 ns"
tran 1p 26n 0 2p
let summed = v(SUM_P) - v(SUM_N)
let pin_i = v(IN_I_P) - v(IN_I_N)
let pin_q = v(IN_Q_P) - v(IN_Q_N)

* Code windows
let codes = vector(6)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 16
let codes[3] = 32
let codes[4] = 48
let codes[5] = 63
let source_offsets = vector(6)
let mixer_delays = vector(6)
let failures = 0

* Measure each window two periods after its code change
* Take each crossing after the reference crossing of the ideal I triangle,
* because the source resistors alone delay the pins by about 100 ps. The pin
* crossing is where the weighted sum of the pin voltages crosses zero, so the
* summed crossing minus the pin crossing is the delay of the mixers alone.
let index = 0
while index < 6
  let code = codes[index]
  let start = 4.5e-9 + 4e-9 * index
  let weighted = (127 - 2 * code) * pin_i + (1 + 2 * code) * pin_q
  let ref_rise = -1
  let ref_fall = -1
  let pin_rise = -1
  let pin_fall = -1
  let sum_rise = -1
  let sum_fall = -1
  meas tran ref_rise when v(TRIANGLE_I)=0 rise=1 td=$&start
  meas tran ref_fall when v(TRIANGLE_I)=0 fall=1 td=$&start
  meas tran pin_rise when weighted=0 rise=1 td=$&ref_rise
  meas tran pin_fall when weighted=0 fall=1 td=$&ref_fall
  meas tran sum_rise when summed=0 rise=1 td=$&ref_rise
  meas tran sum_fall when summed=0 fall=1 td=$&ref_fall
  if ref_rise < 0 or ref_fall < 0 or pin_rise < 0 or pin_fall < 0 or sum_rise < 0 or sum_fall < 0
    echo "FAILED crossing measurement at code $&code"
    let failures = failures + 1
  end
  let rise_ps = 1e12 * (sum_rise - ref_rise)
  let fall_ps = 1e12 * (sum_fall - ref_fall)
  let mixer_rise_ps = 1e12 * (sum_rise - pin_rise)
  let mixer_fall_ps = 1e12 * (sum_fall - pin_fall)
  let source_offsets[index] = 0.5 * (sum_rise - ref_rise + sum_fall - ref_fall)
  let mixer_delays[index] = 0.5 * (sum_rise - pin_rise + sum_fall - pin_fall)
  echo "RESULT code $&code rise_offset_ps $&rise_ps fall_offset_ps $&fall_ps mixer_rise_ps $&mixer_rise_ps mixer_fall_ps $&mixer_fall_ps"
  let index = index + 1
end

* Compare with the linear law of 3.906 ps per code
let ideal = 3.90625e-12 * codes
let offset = mean(source_offsets - ideal)
let residual_ps = 1e12 * (source_offsets - ideal - offset)
let offset_ps = 1e12 * offset
let code_mean = mean(codes)
let offset_mean = mean(source_offsets)
let slope = mean((codes - code_mean) * (source_offsets - offset_mean)) / mean((codes - code_mean) * (codes - code_mean))
let slope_ps = 1e12 * slope
let worst_ps = vecmax(abs(residual_ps))
let mixer_spread_ps = 1e12 * (vecmax(mixer_delays) - vecmin(mixer_delays))
let mixer_mean_ps = 1e12 * mean(mixer_delays)
echo "RESULT fixed_offset_ps $&offset_ps"
echo "RESULT fitted_slope_ps_per_code $&slope_ps"
echo "RESULT residual_ps $&residual_ps"
echo "RESULT worst_residual_ps $&worst_ps"
echo "RESULT mixer_delay_mean_ps $&mixer_mean_ps"
echo "RESULT mixer_delay_spread_ps $&mixer_spread_ps"

* Summing-node levels
let sum_average = -1
let sum_lowest = -1
let array_average = -1
let supply_current = 1
meas tran sum_average avg v(SUM_P) from=4n to=6n
meas tran sum_lowest min v(SUM_P) from=4n to=26n
meas tran array_average avg v(XMIXERS.ARRAY_P) from=4n to=6n
meas tran supply_current avg VSUPPLY#branch from=4n to=6n
if sum_average < 0 or sum_lowest < 0 or array_average < 0 or supply_current > 0
  echo "FAILED level measurement"
  let failures = failures + 1
end
let supply_current = -supply_current
echo "RESULT sum_dc_V $&sum_average"
echo "RESULT sum_lowest_V $&sum_lowest"
echo "RESULT array_dc_V $&array_average"
echo "RESULT supply_current_A $&supply_current"
echo "RESULT measurement_failures $&failures"
echo "mixers_transient: done"
.endc
.end
