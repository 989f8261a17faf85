* Squaring envelope detector with replica
.subckt env_detector DET IDET TEST_EN VDETP VDETN VDD VSS

* enable and current reference
* Wide so IDET sits only a few mV below the pfet diode
xenable PGATE TEST_EN IDET VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.12 pd=8.56 as=2.24 ps=17.12
* Pulls the mirror gate to VDD in normal mode so no leg conducts
xpullup PGATE TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.28 pd=2.56 as=0.28 ps=2.56

* pfet mirror, 4/0.5 units
* IDET gives 80 to 95 uA, not 100 uA, at the 0.45 to 0.67 V this diode leaves
* it, so the tail reference takes 6 of 10 units to land the tails near 50 uA.
* The 19 units are one row of fingers, drawn B T T P P P P P P T T P P B B T T P P
* from the left. Neighbours share their drain and source strips, except the
* BIAS drain at the left end and the source at the right end.
xpdiode1 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xpdiode2 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xpdiode3 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xpdiode4 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xpdiode5 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xpdiode6 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xpdiode7 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xpdiode8 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xpdiode9 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xpdiode10 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=1.12 ps=8.56
xptail1 NGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xptail2 NGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xptail3 NGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xptail4 NGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xptail5 NGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xptail6 NGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xpbias1 BIAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.12 pd=8.56 as=0.56 ps=4.28
xpbias2 BIAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28
xpbias3 BIAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=0.56 pd=4.28 as=0.56 ps=4.28

* tail mirror
* Long and wide so the tails stay saturated with under 0.3 V across them
xndiode NGATE NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4
+ ad=2.24 pd=17.12 as=2.24 ps=17.12
xtail1 SRC1 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4
+ ad=2.24 pd=17.12 as=2.24 ps=17.12
xtail2 SRC2 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4
+ ad=2.24 pd=17.12 as=2.24 ps=17.12

* gate bias
* A copy of one pair device at about its own current, on 11 kohm, puts the pair
* sources at 0.27 to 0.36 V over the corners
xbdiode BIAS BIAS RBOT VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1
+ ad=0.84 pd=6.56 as=0.84 ps=6.56
xrbot RBOT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=11
xcbias BIAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input coupling
* 50 fF against about 8 fF of gate, with 80 kohm the high-pass is 5 ns
xcin GATE1 DET sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrgate1 BIAS GATE1 VSS sky130_fd_pr__res_high_po w=0.35 l=80
xcdummy GATE2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrgate2 BIAS GATE2 VSS sky130_fd_pr__res_high_po w=0.35 l=80

* squaring pair and replica
* W/L of 6 leaves 0.12 to 0.21 V of overdrive. Near moderate inversion the
* exponential part offsets the compression of the fixed tail, which keeps the
* square-law error under 0.1 dB up to the largest tone.
* Drawn as a cross-coupled quad, two fingers a row sharing the VDD strip.
xsig VDD GATE1 SRC1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1
+ ad=0.42 pd=3.28 as=0.84 ps=6.56
xref1 VDD BIAS SRC1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1
+ ad=0.42 pd=3.28 as=0.84 ps=6.56
xrep VDD GATE2 SRC2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1
+ ad=0.42 pd=3.28 as=0.84 ps=6.56
xref2 VDD BIAS SRC2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1
+ ad=0.42 pd=3.28 as=0.84 ps=6.56
* Holds the common source still at 2.44 GHz so the signal device sees the full
* swing, which doubles the step
xcsrc1 SRC1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsrc2 SRC2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* output filters, 10 ns
xrfilt1 SRC1 VDETP VSS sky130_fd_pr__res_high_po w=0.35 l=33
xcfilt1 VDETP VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrfilt2 SRC2 VDETN VSS sky130_fd_pr__res_high_po w=0.35 l=33
xcfilt2 VDETN VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends env_detector
