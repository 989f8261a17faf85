* easel-front two-tone intermodulation in low gain, at -33 and -39 dBm a tone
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

* two tones at 2.435 and 2.445 GHz from a 50 ohm source
* 14.16 mV EMF each is -33 dBm available
.param tone_emf=14.159m
vtone1 src mid dc 0 sin(0 {tone_emf} 2.435e9)
vtone2 mid 0 dc 0 sin(0 {tone_emf} 2.445e9)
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

* enabled, low gain
xenpin en vdd pin_high
xlgpin lg vdd pin_high

xdut vdd 0 rfin rfout iref tone ten tenb selin selout vdetp vdetn b2 en lg easel_front

* IM3 sits about 80 dB under the tones at the lower level. These tolerances read it there
* within 0.2 dB of a run at reltol 1e-8, vntol 1e-11 and a 1.25 ps step.
.options reltol=1e-6 vntol=1e-9 klu
.control
set wr_vecnames
* 200 ns holds whole periods of both tones and of their 10 MHz spacing
tran 5p 220n 20n 5p
linearize v(rfout)
wrdata twotone.dat v(rfout)
destroy all

* 6 dB lower, 7.096 mV EMF
alterparam tone_emf=7.0962m
reset
tran 5p 220n 20n 5p
linearize v(rfout)
wrdata twotone_low.dat v(rfout)
.endc
.end
