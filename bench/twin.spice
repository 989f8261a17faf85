* easel-front floating body against its grounded-body twin, S21 at 2.44 GHz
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

* body tie: open for the floating body, a short to VSS for the twin
.param body_tie=1e12
rtie b2 0 {body_tie}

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
echo "! ports 1 RFIN 2 RFOUT" > sp.head
echo "! sweep lin 991 1e8 1e10" >> sp.head
let Rbase = 50

sp lin 991 1e8 1e10
wrs2p float.s2p
shell sed -i 1rsp.head float.s2p

alterparam body_tie=1e-3
reset
sp lin 991 1e8 1e10
let Rbase = 50
wrs2p ground.s2p
shell sed -i 1rsp.head ground.s2p
.endc
.end
