* easel-front modes: power-down current, wake-up, and gain settling after LG edges
.include ../spice/coil.spice
.include ../spice/lna_core.spice
.include ../spice/lna_bias.spice
.include ../spice/sf_buffer.spice
.include ../spice/test_switch.spice
.include ../spice/env_detector.spice
.include ../spice/easel_front.spice
.include board.spice

* The IP's supply pin is sensed apart from the reference's, which the radio switches with EN
vdd vdd 0 {vdd}
vpin vdd vdd_ip 0
xref iref vdd en_drive reference_switched

* enable and gain control, 200 ps edges through the board's 1 kohm
* asleep=1 starts from the power-down operating point and wakes at wake_at; lg_toggle=1
* raises LG at lg_up and lowers it at lg_down.
.param asleep=1 wake_at=20n lg_toggle=0 lg_up=10n lg_down=50n tone_emf=6.325m
ven en_drive 0 pwl(0 {vdd*(1-asleep)} {wake_at} {vdd*(1-asleep)} {wake_at+0.2n} {vdd})
xenpin en en_drive pin_driven
vlg lg_drive 0 pwl(0 0 {lg_up} 0 {lg_up+0.2n} {vdd*lg_toggle} {lg_down} {vdd*lg_toggle}
+ {lg_down+0.2n} 0)
xlgpin lg lg_drive pin_driven

* tone from a 50 ohm source, on from the operating point
vtone src 0 dc 0 sin(0 {tone_emf} 2.44e9)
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

xdut vdd_ip 0 rfin rfout iref tone ten tenb selin selout vdetp vdetn b2 en lg easel_front

* KLU, a quarter faster than the default solver on these transients
.options klu

.control
* 16 samples a period of the tone for the post script's phasors
set wr_vecnames
set wr_singlescale
* wrdata's default 8 digits leave the time grid of a 3 us run too uneven for the phasors
set numdgt=12

* settled gain, enabled from the operating point, -40 dBm
* This run and the wake-up take the output step as their ceiling, which reads the wake-up
* within 2 ns of a 10 ps ceiling (ss_hot, schematic).
alterparam asleep=0
reset
tran 25.61475p 30n 0 25.61475p
linearize v(src) v(rfout)
wrdata settled.dat v(src) v(rfout)
destroy all

* power-down current with the tone on, then the wake-up
alterparam asleep=1
reset
tran 25.61475p 3.1u 0 25.61475p
* 40 whole periods of the tone, so that its own current averages out
meas tran pd_current avg i(vpin) from=2n to=18.3934n
meas tran vg2_asleep find v(xdut.vg2) at=19n
meas tran rfg_asleep find v(rfin) at=19n
* The nanoamps left flow either way while the tone settles the junctions, so the row takes
* their size.
let pd_current_ua = 1e6 * abs(pd_current)
let pd_op_ua = 1e6 * i(vpin)[0]
echo "pd_current_ua = $&pd_current_ua"
echo "pd_op_ua = $&pd_op_ua"
echo "vg2_asleep_v = $&vg2_asleep"
echo "rfg_asleep_v = $&rfg_asleep"
linearize v(src) v(rfout)
wrdata wake.dat v(src) v(rfout)
destroy all

* LG up and down with a -20 dBm tone, enabled from the operating point
alterparam asleep=0
alterparam lg_toggle=1
alterparam tone_emf=63.25m
reset
tran 25.61475p 90n 0 10p
linearize v(src) v(rfout) v(lg)
wrdata lg.dat v(src) v(rfout) v(lg)
.endc
.end
