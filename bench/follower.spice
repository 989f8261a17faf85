* sf_buffer gain at 2.44 GHz from the load tank into the 50 ohm port
.include ../spice/coil.spice
.include ../spice/sf_buffer.spice
.include board.spice

vdd vdd 0 {vdd}

* The reference has a supply of its own, so i(vdd) is the follower's current alone
vref vref 0 {vdd}
xref iref vref reference

* sink bias
* A copy of the core's mirror diode, bias filter and VBN decap on the board's reference
xmb iref iref 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2
+ ad=2.352 as=1.176 pd=17.92 ps=8.96
xrfilt iref vbn 0 sky130_fd_pr__res_high_po w=0.35 l=3
xcbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* load tank at DRN: Ld as in core_passives, and Rt's two bars as in lna_core
xld in vdd coil l=5.6n q=10
xrt1 in vdd 0 sky130_fd_pr__res_high_po w=5.73 l=3.4
xrt2 in vdd 0 sky130_fd_pr__res_high_po w=5.73 l=3.4

* cascode drain
* M2 drives the tank as a current source with the core's output capacitance (about
* 133 fF, model bench fit at tt) and the 25 fF wiring estimate at DRN
idrain in 0 dc 0 ac 1m
cdrain in 0 158f

* 50 ohm port, with the 30 fF wiring estimate at RFOUT and the off select switch
rport out 0 50
cwire out 0 32f
iprobe 0 out dc 0 ac 0

xdut in out vbn vdd 0 sf_buffer

.control
op
let current = -i(vdd) * 1e3
echo "current_ma = $&current"

* gain at the carrier
ac lin 1 2.44e9 2.44e9
let gain_db = db(v(out) / v(in))
echo "gain_db = $&gain_db"

* output impedance, drive off and a unit current into OUT
* The port's own 50 ohm is taken out, so zout is the block and the RFOUT wiring.
* At 0.1 GHz the amplifier is unilateral and the whole circuit's mu is 1 / |S22|.
alter idrain acmag = 0
alter iprobe acmag = 1
ac lin 1 2.44e9 2.44e9
let zout = 1 / (1 / v(out) - 1 / 50)
let rout_ohm = real(zout)
echo "rout_ohm = $&rout_ohm"
ac lin 1 1e8 1e8
let zlow = 1 / (1 / v(out) - 1 / 50)
let s22_100mhz_db = db((zlow - 50) / (zlow + 50))
echo "s22_100mhz_db = $&s22_100mhz_db"
.endc
.end
