* Tauquad set state

* Divider: master and slave agree while CLK2G_P is low
.ic v(xdut.clock_i_p)={vdd} v(xdut.clock_i_n)={vdd-0.45}
.ic v(xdut.clock_q_p)={vdd} v(xdut.clock_q_n)={vdd-0.45}

* Integrators, at the steady-state ramp levels of t = 0 from a tt run
* Set both ends of each coupling capacitor, because a charge left on it decays only with the 20 ns coupling time constant and shows as triangle offset.
.ic v(xdut.xintegrator_i.xcore.ramp_p)={vdd-0.456+0.0146} v(xdut.xintegrator_i.xcore.ramp_n)={vdd-0.456-0.0146}
.ic v(xdut.xintegrator_q.xcore.ramp_p)={vdd-0.456-0.0496} v(xdut.xintegrator_q.xcore.ramp_n)={vdd-0.456+0.0496}

* Mixer inputs around an estimate of VCM_REF, which falls about 0.5 V per volt of supply
.param triangle_level={0.735-0.525*(vdd-1.2)}
.ic v(xdut.triangle_i_p)={triangle_level+0.0133} v(xdut.triangle_i_n)={triangle_level-0.0133}
.ic v(xdut.triangle_q_p)={triangle_level-0.0441} v(xdut.triangle_q_n)={triangle_level+0.0441}
