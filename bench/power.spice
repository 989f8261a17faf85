* easel-front normal-mode supply power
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

* ports
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
xin p1 rfin board_input
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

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

.control
tran 10p 20n
meas tran supply_a avg i(vdd) from=10n to=20n
meas tran rfg_start find v(rfin) at=0
meas tran rfg_end avg v(rfin) from=10n to=20n
meas tran vg2_start find v(xdut.vg2) at=0
meas tran vg2_end avg v(xdut.vg2) from=10n to=20n
let power = -1e3 * supply_a * v(vdd)[0]
let rfg_drift = 1e3 * (rfg_end - rfg_start)
let vg2_drift = 1e3 * (vg2_end - vg2_start)
echo "power_mw = $&power"
echo "rfg_v = $&rfg_end"
echo "vg2_v = $&vg2_end"
echo "rfg_drift_mv = $&rfg_drift"
echo "vg2_drift_mv = $&vg2_drift"
.endc
.end
