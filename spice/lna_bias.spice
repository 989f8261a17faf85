* easel-front bias: cascode-gate divider, bias decaps, power-down switches, supply decap
.subckt lna_bias EN VG2 VBN VDD VSS

* enable inverter
* ENB only drives two small gates, so minimum devices do; it draws no static current
xinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.28 pd=2.56 as=0.28 ps=2.56
xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.28 pd=2.56 as=0.28 ps=2.56

* cascode gate divider, opened at the top in power-down
* 35 kohm at 50 uA puts VG2 near 0.75 VDD; at ss_cold and 1.71 V M1 still has
* 0.35 V above VDSAT and M2 1.2 V. The switch's 0.8 kohm is taken out of the top leg.
xpd VDDG ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ ad=0.56 pd=4.56 as=1.12 ps=9.12
xrg2top VDDG VG2 VSS sky130_fd_pr__res_high_po w=0.35 l=7.8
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
xcdd VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends lna_bias
