* easel-front strong tone in high gain: -40 dBm probe, 100 ns at -10 dBm, then the probe to 1.2 us
.include ../spice/coil.spice
.include ../spice/lna_core.spice
.include ../spice/lna_bias.spice
.include ../spice/sf_buffer.spice
.include ../spice/test_switch.spice
.include ../spice/env_detector.spice
.include ../spice/easel_front.spice
.include board.spice

vdd vdd 0 {vdd}
xref iref vdd reference

* source: 6.325 mV EMF (-40 dBm) from the operating point, 200 mV (-10 dBm) from 50 to 150 ns
* Both edges sit on zero crossings of the tone (122 and 366 periods), 100 ps long.
* burst_emf is swept for the largest safe input (sweeps/safe_input.py)
.param burst_emf=200m
venv env 0 pwl(0 6.325m 50n 6.325m 50.1n {burst_emf} 150n {burst_emf} 150.1n 6.325m)
btone src 0 v = v(env) * sin(6.283185307e0 * 2.44e9 * time)
rsource src p1 50
xin p1 rfin board_input
rload rfout 0 50

* normal mode, tester off
rtone tone 0 50
xen ten pin_low
xenb tenb vdd pin_high
xselin selin pin_low
xselout selout pin_low
rmeter vdetp vdetn 10meg

* enabled, high gain
xenpin en vdd pin_high
xlgpin lg pin_low

xdut vdd 0 rfin rfout iref tone ten tenb selin selout vdetp vdetn b2 en lg easel_front

* KLU, a quarter faster than the default solver on these transients
.options klu

.control
set wr_vecnames
set wr_singlescale

* every net of the devices in rf/stress.py, and the source for the probe's gain
save v(src) v(vdd) v(rfin) v(rfout) v(b2) v(lg) v(tone) v(ten) v(tenb) v(selin) v(selout)
+ v(xdut.ls) v(xdut.drn) v(xdut.vg2) v(xdut.vbn) v(xdut.det) v(xdut.xcore.mid)
+ v(xdut.xcore.lgs) v(xdut.xcore.lg_gate) v(xdut.xcore.clamp_body) v(xdut.xbuf.src)
+ v(xdut.xsw.tap) v(xdut.xsw.far)

* 20 ps ceiling from the start
* It reads the swing a little low: a 10 ps ceiling raised M2's largest VDS by 11 mV and the
* probe's gain by 0.03 dB (stress, tt, extracted). The recovery compares the probe with itself.
tran 20p 1.2u 0 20p
wrdata stress.dat v(src) v(vdd) v(rfin) v(rfout) v(b2) v(lg) v(tone) v(ten) v(tenb)
+ v(selin) v(selout) v(xdut.ls) v(xdut.drn) v(xdut.vg2) v(xdut.vbn) v(xdut.det)
+ v(xdut.xcore.mid) v(xdut.xcore.lgs) v(xdut.xcore.lg_gate) v(xdut.xcore.clamp_body)
+ v(xdut.xbuf.src) v(xdut.xsw.tap) v(xdut.xsw.far)
.endc
.end
