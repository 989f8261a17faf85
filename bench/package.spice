* easel-front in its QFN, S-parameters from 0.1 to 10 GHz, normal mode
.include ../spice/coil.spice
.include ../spice/lna_core.spice
.include ../spice/lna_bias.spice
.include ../spice/sf_buffer.spice
.include ../spice/test_switch.spice
.include ../spice/env_detector.spice
.include ../spice/easel_front.spice
.include board.spice

* supply pin with the board's decap, bond wire to the die
vdd vdd 0 {vdd}
cboard vdd 0 100n
lvdd vdd vdd_bond 1n
rvdd vdd_bond vdd_die 0.1

* exposed pad: downbonds from the die's VSS to the board ground
lvss vss_die 0 0.2n

* RF input pin and its bond wire
lrfin rfin rfin_bond 1n
rrfin rfin_bond rfin_die 0.1

* reference on the board
xref iref vdd reference

* ports
* RFOUT stays on the die in front of the mixer, so port 2 returns to the die's VSS
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
xin p1 rfin board_input_package
vp2 rfout vss_die dc 0 ac 0 portnum 2 z0 50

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

xdut vdd_die vss_die rfin_die rfout iref tone ten tenb selin selout vdetp vdetn b2 en lg
+ easel_front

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
