* easel-front S-parameters in test mode, tester tone source at 0 V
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

* test mode, detector on the output, tone source idle
rtone tone 0 50
xen ten vdd pin_high
xenb tenb pin_low
xselin selin pin_low
xselout selout vdd pin_high
rmeter vdetp vdetn 10meg

* enabled, high gain
xenpin en vdd pin_high
xlgpin lg pin_low

xdut vdd 0 rfin rfout iref tone ten tenb selin selout vdetp vdetn b2 en lg easel_front

.control
sp lin 991 1e8 1e10
echo "! ports 1 RFIN 2 RFOUT" > sp.head
echo "! sweep lin 991 1e8 1e10" >> sp.head
let Rbase = 50
wrs2p sp.s2p
unlet Rbase
shell sed -i 1rsp.head sp.s2p
.endc
.end
