* easel-front two-tone intermodulation, -30 dBm a tone at 2.435 and 2.445 GHz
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

* two tones of 20 mV EMF each (-30 dBm available) from a 50 ohm source
vtone1 src mid dc 0 sin(0 20m 2.435e9)
vtone2 mid 0 dc 0 sin(0 20m 2.445e9)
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

.options reltol=1e-4 klu
.control
* 200 ns holds whole periods of both tones and of their 10 MHz spacing
tran 5p 220n 20n 5p
linearize v(rfout)
set wr_vecnames
wrdata twotone.dat v(rfout)
.endc
.end
