* easel-front noise figure at 2.44 GHz, normal mode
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

* source and load
* Both are noiseless, so inoise at vsrc holds only the amplifier's own noise and
* F = 1 + inoise^2 / (4 k 290 K 50 ohm) at any corner temperature
vsrc src 0 dc 0 ac 1
rsource src p1 50 noisy=0
xin p1 rfin board_input
rload rfout 0 50 noisy=0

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
noise v(rfout) vsrc lin 1 2.44e9 2.44e9
setplot noise1
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
