Tauquad integrator leak and coupling time constants

* Supply and reference
Vsupply vdd 0 {vdd}
Ireference 0 iref 100u

* Bias block for IB, VCM_INT and VCM_REF
* Use the real bias block, because the cascode gates sit on VCM_REF, which moves over corners.
.include $ROOT/cells/tauquad_bias.spice
.include $ROOT/cells/tauquad_integrator.spice
Xbias iref ib_divider ib ib_q ib_converter vbu vcm_int vcm_ref vdd 0 tauquad_bias
Xdivider_load ib_divider ib_divider 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=9u ps=18u
Xintegrator_q_load ib_q ib_q 0 0 sg13_lv_nmos w=16u l=2u ng=8 ad=3p as=3.6p pd=19u ps=24u
Xconverter_load ib_converter ib_converter 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Switch gates
* Drive the ac sweep around the mid level and the transient with a 1 GHz square at the divider levels, because the leak differs between the two states.
Vgate_p gate_p 0 dc {vdd-0.225} ac 0.5 pulse({vdd-0.45} {vdd} 0 50p 50p 450p 1n)
Vgate_n gate_n 0 dc {vdd-0.225} ac -0.5 pulse({vdd} {vdd-0.45} 0 50p 50p 450p 1n)
Rgate_p gate_p ck_p 50
Rgate_n gate_n ck_n 50

* SET = 8
Vset_high set_high 0 {vdd}
Rset0 0 set0 1k
Rset1 0 set1 1k
Rset2 0 set2 1k
Rset3 set_high set3 1k

* Mixer input stand-in, 0.2 pF a side until the mixers exist
Cmixer_p out_p 0 0.2p
Cmixer_n out_n 0 0.2p

Xintegrator ck_p ck_n set0 set1 set2 set3 vcm_int vcm_ref ib out_p out_n vdd 0 tauquad_integrator

* Start the transient with a 60 mV differential offset
.ic v(xintegrator.xcore.ramp_p)={vdd-0.42} v(xintegrator.xcore.ramp_n)={vdd-0.48}

.control
set num_threads=1
echo "integrator_time_constants: ac sweep with the switch pair driven differentially"
ac dec 50 1e5 1e9
let ramp = v(xintegrator.xcore.ramp_p) - v(xintegrator.xcore.ramp_n)
let mixer = v(out_p) - v(out_n)
let coupling = mixer/ramp

* Find the leak corner of the ramp
let ramp_db = db(ramp)
let leak_level = ramp_db[0] - 3
let leak_corner = -1
meas ac leak_corner when ramp_db=leak_level fall=1
if leak_corner > 0
  let leak_ns = 1e9/(2*pi*leak_corner)
  echo "leak_time_constant_ns = $&leak_ns"
else
  echo "Error: no leak corner found"
end

* Find the high-pass corner of the coupling
let coupling_db = db(coupling)
let coupling_level = coupling_db[length(coupling_db) - 1] - 3
let coupling_corner = -1
meas ac coupling_corner when coupling_db=coupling_level rise=1
if coupling_corner > 0
  let coupling_ns = 1e9/(2*pi*coupling_corner)
  let coupling_gain = mag(coupling[length(coupling) - 1])
  echo "coupling_time_constant_ns = $&coupling_ns"
  echo "coupling_gain = $&coupling_gain"
else
  echo "Error: no coupling corner found"
end

* Run with the switch pair toggling from the offset set below
echo "integrator_time_constants: transient with a 1 GHz square on the switch pair"
tran 2p 30n 0 10p
let ramp = v(xintegrator.xcore.ramp_p) - v(xintegrator.xcore.ramp_n)
let early = -1e30
let late = -1e30
meas tran early avg ramp from=4n to=6n
meas tran late avg ramp from=14n to=16n
if late > -1e29
  let decay = early/late
  echo "integrator_time_constants: period means $&early V and $&late V"
  if decay > 1
    let running_ns = 10/ln(decay)
    echo "leak_time_constant_running_ns = $&running_ns"
  else
    echo "Error: the offset did not decay"
  end
else
  echo "Error: running leak measurement failed"
end
echo "integrator_time_constants: done"
.endc

.end
