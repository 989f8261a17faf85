* test_switch and env_detector block testbench, typical corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 k=0.4
.param amp=0.3 f0=2.44e9

.include ../spice/test_switch.spice
.include ../spice/env_detector.spice

* supplies and IDET mirror leg
vsup vdd 0 {vdd}
vref vref 0 {vdd}
iref vref dref 100u
rref vref dref 1Meg
xmirror dref dref 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2 ad=1.218 pd=8.98 as=2.436 ps=17.96
xleg idet dref 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2 ad=1.218 pd=8.98 as=2.436 ps=17.96

* tone from a 50 ohm source, stepped off, full, half per window
vlevel level 0 pwl(0 0 100n 0 100.5n {amp} 200n {amp} 200.5n {amp/2} 300n {amp/2} 300.5n 0
+ 400n 0 400.5n {amp} 500n {amp} 500.5n {amp/2} 600n {amp/2})
btone emf 0 v=v(level)*sin(6.283185307*f0*time)
rsource emf tone 50

* amplifier input: gate bias, gate capacitance, gate coil to the 50 ohm port
rbias rfg gbias 40k
vgbias gbias 0 0.75
cgate rfg 0 300f
lgate rfg port 12n
rport port 0 50

* amplifier output: k times the tone into the 50 ohm port
eout follow 0 tone 0 {2*k}
rfollow follow rfout 50
rload rfout 0 50

* test mode, SEL_IN for the first three windows, SEL_OUT for the last three
ven ten 0 {vdd}
venb tenb 0 0
vselin selin 0 pwl(0 {vdd} 300n {vdd} 300.5n 0)
vselout selout 0 pwl(0 0 300.5n 0 301n {vdd})
rmeter vdetp vdetn 10Meg

xswitch tone rfg rfout det ten tenb selin selout vdd 0 test_switch
xdetector det idet ten vdetp vdetn vdd 0 env_detector

* second copy held in normal mode for leakage and port loading
vsupn vddn 0 {vdd}
xlegn idetn dref 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2 ad=1.218 pd=8.98 as=2.436 ps=17.96
rtonen tonen 0 50
vrfgn rfgn 0 dc 0.75 ac 0
vrfoutn rfoutn 0 dc 0 ac 1
vtenn tenn 0 0
vtenbn tenbn 0 {vdd}
xnormal_switch tonen rfgn rfoutn detn tenn tenbn 0 0 vddn 0 test_switch
xnormal_detector detn idetn tenn vdetpn vdetnn vddn 0 env_detector

.control
set num_threads=1

* bias point
op
let pair_ua = @m.xdetector.xtail1.msky130_fd_pr__nfet_01v8[id]*1e6
let replica_ua = @m.xdetector.xtail2.msky130_fd_pr__nfet_01v8[id]*1e6
let m1 = @m.xdetector.xsig.msky130_fd_pr__nfet_01v8[vds] - @m.xdetector.xsig.msky130_fd_pr__nfet_01v8[vdsat]
let m2 = @m.xdetector.xref1.msky130_fd_pr__nfet_01v8[vds] - @m.xdetector.xref1.msky130_fd_pr__nfet_01v8[vdsat]
let m3 = @m.xdetector.xrep.msky130_fd_pr__nfet_01v8[vds] - @m.xdetector.xrep.msky130_fd_pr__nfet_01v8[vdsat]
let m4 = @m.xdetector.xref2.msky130_fd_pr__nfet_01v8[vds] - @m.xdetector.xref2.msky130_fd_pr__nfet_01v8[vdsat]
let m5 = @m.xdetector.xtail1.msky130_fd_pr__nfet_01v8[vds] - @m.xdetector.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let m6 = @m.xdetector.xtail2.msky130_fd_pr__nfet_01v8[vds] - @m.xdetector.xtail2.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin = (m1 + m2 - abs(m1 - m2))/2
let pair_margin = (pair_margin + m3 - abs(pair_margin - m3))/2
let pair_margin_mv = 1e3*(pair_margin + m4 - abs(pair_margin - m4))/2
let tail_margin_mv = 1e3*(m5 + m6 - abs(m5 - m6))/2
let idet_v = v(idet)
let test_ua = -i(vsup)*1e6
let normal_na = -i(vsupn)*1e9
let far_test_mv = v(xswitch.far)*1e3
let far_normal_mv = v(xnormal_switch.far)*1e3
echo "pair_current_ua = $&pair_ua"
echo "replica_current_ua = $&replica_ua"
echo "pair_sat_margin_mv = $&pair_margin_mv"
echo "tail_sat_margin_mv = $&tail_margin_mv"
echo "idet_v = $&idet_v"
echo "test_current_ua = $&test_ua"
echo "normal_current_na = $&normal_na"
echo "far_test_mv = $&far_test_mv"
echo "far_normal_mv = $&far_normal_mv"

* normal-mode port loading at 2.44 GHz
ac lin 1 2.44e9 2.44e9
let rfout_load_ff = abs(imag(i(vrfoutn)))/(2*pi*2.44e9)*1e15
echo "rfout_load_ff = $&rfout_load_ff"
alter vrfoutn acmag=0
alter vrfgn acmag=1
ac lin 1 2.44e9 2.44e9
let rfg_load_ff = abs(imag(i(vrfgn)))/(2*pi*2.44e9)*1e15
let rfg_shunt_kohm = 1/abs(real(i(vrfgn)))/1e3
echo "rfg_load_ff = $&rfg_load_ff"
echo "rfg_shunt_kohm = $&rfg_shunt_kohm"

* tone windows
save v(vdetp) v(vdetn) v(rfout) v(tone) v(det) v(level)
tran 5p 600n 0 5p
let d = v(vdetp) - v(vdetn)
meas tran in_off avg d from=60n to=100n
meas tran in_full avg d from=160n to=200n
meas tran in_half avg d from=260n to=300n
meas tran out_off avg d from=360n to=400n
meas tran out_full avg d from=460n to=500n
meas tran out_half avg d from=560n to=600n
meas tran tone_pp pp v(tone) from=160n to=200n
meas tran tap_pp pp v(det) from=160n to=200n
meas tran tone_emf_v max v(level)
meas tran rfout_peak max v(rfout) from=400n to=500n
let step_in_mv = (in_full - in_off)*1e3
let step_out_mv = (out_full - out_off)*1e3
let law_error_in_db = 10*log10((in_full - in_off)/(in_half - in_off)) - 20*log10(2)
let law_error_out_db = 10*log10((out_full - out_off)/(out_half - out_off)) - 20*log10(2)
let tap_ratio = tap_pp/tone_pp
* settling to within 1% of the output step after the tone turns on
let target = out_off + 0.99*(out_full - out_off)
meas tran t_settle when d=target rise=1 from=400n
let settle_ns = (t_settle - 400n)*1e9
echo "tone_emf_v = $&tone_emf_v"
echo "tap_ratio = $&tap_ratio"
echo "rfout_peak_v = $&rfout_peak"
echo "step_in_mv = $&step_in_mv"
echo "step_out_mv = $&step_out_mv"
echo "law_error_in_db = $&law_error_in_db"
echo "law_error_out_db = $&law_error_out_db"
echo "settle_ns = $&settle_ns"
.endc
.end
