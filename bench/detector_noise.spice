* easel-front detector output noise in test mode, tone idle, SEL_IN then SEL_OUT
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

* ports, terminated during the test
* plain resistors, so that their thermal noise is in the run
rp1 p1 0 50
xin p1 rfin board_input
rp2 rfout 0 50

* tester tone, present and off
* venv is also the input source that the noise analysis asks for; the output
* noise does not depend on it
.param sel_out=0
venv env 0 dc 0 ac 1
xtone tone env tester_tone

* test mode, each pin through the tester's 1 kohm driver
xen ten vdd pin_high
xenb tenb pin_low
vselin selin_drive 0 {(1-sel_out)*vdd}
vselout selout_drive 0 {sel_out*vdd}
rselin selin_drive selin 1k
rselout selout_drive selout 1k
rmeter vdetp vdetn 10meg

* enabled, high gain
xenpin en vdd pin_high
xlgpin lg pin_low

xdut vdd 0 rfin rfout iref tone ten tenb selin selout vdetp vdetn b2 en lg easel_front

.control
* SEL_IN: operating point, then the output noise from 0.01 Hz
op
let offset_uv = 1e6 * (v(vdetp) - v(vdetn))
let supply_ma = -1e3 * i(vdd)
echo "in_vdetp_v = $&v(vdetp)"
echo "in_offset_uv = $&offset_uv"
echo "in_sel_in_v = $&v(selin)"
echo "in_sel_out_v = $&v(selout)"
echo "iref_v = $&v(iref)"
echo "test_supply_ma = $&supply_ma"
noise v(vdetp, vdetn) venv dec 20 0.01 10e6
setplot noise1
set wr_vecnames
wrdata noise_in.dat onoise_spectrum
setplot noise2
let total_uv = 1e6 * onoise_total
echo "in_total_uv = $&total_uv"

* SEL_OUT
alterparam sel_out=1
reset
op
let offset_uv = 1e6 * (v(vdetp) - v(vdetn))
echo "out_vdetp_v = $&v(vdetp)"
echo "out_offset_uv = $&offset_uv"
echo "out_sel_in_v = $&v(selin)"
echo "out_sel_out_v = $&v(selout)"
noise v(vdetp, vdetn) venv dec 20 0.01 10e6
setplot noise3
wrdata noise_out.dat onoise_spectrum
setplot noise4
let total_uv = 1e6 * onoise_total
echo "out_total_uv = $&total_uv"

* each device's share from 1 to 10 Hz, where flicker noise sets the step's noise,
* written to flicker.txt as rms volts at the output (onoise_total.*), for the record
noise v(vdetp, vdetn) venv dec 10 1 10 1
setplot noise6
print all > flicker.txt
.endc
.end
