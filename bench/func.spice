* easel-front whole-circuit function: kick, quiet window, -40 dBm tone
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

* source: a 100 mV, 50 ps kick at 1 ns, then a -40 dBm tone (6.325 mV EMF) from 60 ns
vkick src kicked pulse(0 0.1 1n 20p 20p 50p 1)
vtone kicked 0 dc 0 sin(0 6.325m 2.44e9 60n)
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
* A 5 ps step limit from the start, because a free step can stride over a growing
* GHz mode in the quiet window and report it as quiet.
tran 2p 100n 0 5p
meas tran idle_max max v(rfout) from=15n to=55n
meas tran idle_min min v(rfout) from=15n to=55n
meas tran out_max max v(rfout) from=80n to=100n
meas tran out_min min v(rfout) from=80n to=100n
meas tran rfg_start find v(rfin) at=0
meas tran rfg_end avg v(rfin) from=80n to=100n
meas tran vg2_start find v(xdut.vg2) at=0
meas tran vg2_end avg v(xdut.vg2) from=80n to=100n
let idle_vpp = idle_max - idle_min
let gain = 20 * log10((out_max - out_min) / 6.325e-3)
let rfg_drift = 1e3 * (rfg_end - rfg_start)
let vg2_drift = 1e3 * (vg2_end - vg2_start)
echo "idle_vpp_v = $&idle_vpp"
echo "gain_db = $&gain"
echo "rfg_v = $&rfg_end"
echo "vg2_v = $&vg2_end"
echo "rfg_drift_mv = $&rfg_drift"
echo "vg2_drift_mv = $&vg2_drift"
.endc
.end
