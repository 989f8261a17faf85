* lna_bias alone: VG2 and VBN with EN asserted and with EN low
.include ../spice/lna_bias.spice
.include board.spice

* the references have a supply of their own, so i(vddon) is the leaf's own current
vref vref 0 {vdd}
vddon vddon 0 {vdd}
vddoff vddoff 0 {vdd}

* enabled
* VBN is fed as in the core, from the reference through a copy of the mirror diode and Rfilt
xonpin enon vddon pin_high
xrefon irefon vref reference
xmbon irefon irefon 0 0 sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2
+ ad=2.352 as=1.176 pd=17.92 ps=8.96
xrfilton irefon vbnon 0 sky130_fd_pr__res_high_po w=0.35 l=3
xon enon vg2on vbnon vddon 0 lna_bias

* powered down with the reference left on
* The diode is left out, so all 100 uA flows through Rfilt into the pull-down.
xoffpin enoff pin_low
xrefoff irefoff vref reference
xrfiltoff irefoff vbnoff 0 sky130_fd_pr__res_high_po w=0.35 l=3
xoff enoff vg2off vbnoff vddoff 0 lna_bias

.control
set num_threads=1
op
let idd_on = -1e6 * i(vddon)
let vg2_off = 1e3 * v(vg2off)
let vbn_off = 1e3 * v(vbnoff)
echo "vg2_on_v = $&v(vg2on)"
echo "vbn_on_v = $&v(vbnon)"
echo "idd_on_ua = $&idd_on"
echo "vg2_off_mv = $&vg2_off"
echo "vbn_off_mv = $&vbn_off"
.endc
.end
