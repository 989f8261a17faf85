* easel-front bias: cascode-gate divider, bias decaps, power-down switches, supply decap
.subckt lna_bias EN VG2 VBN VDD VSS

* enable inverter
* ENB only drives two small gates, so minimum devices do; it draws no static current
xinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.28 pd=2.56 as=0.28 ps=2.56
xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.28 pd=2.56 as=0.28 ps=2.56

* cascode gate divider, opened at the top in power-down
* VG2 sits near 0.87 VDD, so that under a -10 dBm tone MID rides high enough to
* hold M2's VDS under 1.95 V against the clamped crest of DRN (1.76 V at ss_cold,
* 1.89 V). The top leg with the switch's 0.8 kohm is about 2.6 kohm.
xpd VDDG ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ ad=0.56 pd=4.56 as=1.12 ps=9.12
xrg2top VDDG VG2 VSS sky130_fd_pr__res_high_po w=0.35 l=2
xrg2bot VG2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=28

* bias decaps
* VG2 is M2's gate at RF; VBN keeps the reference's noise out of M1 and the sink
xcg2 VG2 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VBN pull-down in power-down
* Turns off M1 (through RB), the follower's sink and the detector leg. 2 um holds VBN
* near 50 mV even with a reference left on, whose current then flows through Rfilt.
xpdn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.56 pd=4.56 as=0.56 ps=4.56

* supply decap
* The MIM alone rings with the 1 nH VDD bond wire at 2.25 GHz. The MOS array below it
* moves that resonance to about 0.6 GHz, and the bars in front of the array damp it.
* about 5 pF, which holds VDD at 2.44 GHz, where the bars isolate the array
xcdd VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* two rows of 28 fingers, 27 by 4 um, about 48 pF in inversion with VDD on the gate
* 4 um keeps the channel's own series resistance near 1 ohm, which the models leave out,
* small beside the bars. Wide fingers keep the device count, and the benches' time, down.
xcmos VSS GD VSS VSS sky130_fd_pr__nfet_01v8 w=1512 l=4 nf=56
+ ad=219.24 pd=1582.24 as=219.24 ps=1582.24
* damping, twenty 5.73 um bars of 132 ohm in parallel, about 6.6 ohm
* near sqrt(L / C) of the bond wires and the array, the best damping at ff_cold
xrdamp1 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp2 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp3 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp4 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp5 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp6 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp7 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp8 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp9 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp10 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp11 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp12 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp13 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp14 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp15 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp16 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp17 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp18 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp19 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrdamp20 VDD GD VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
.ends lna_bias
