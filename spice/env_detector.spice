* Squaring envelope detector with replica
.subckt env_detector DET IDET TEST_EN VDETP VDETN VDD VSS

* enable and current reference
* Wide so IDET sits only a few mV below the pfet diode
xenable PGATE TEST_EN IDET VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16
* Pulls the mirror gate to VDD in normal mode so no leg conducts
xpullup PGATE TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 pd=2.58 as=0.29 ps=2.58
* IDET gives 80 to 95 uA, not 100 uA, at the 0.45 to 0.67 V this diode leaves
* it, so the tail reference takes 6 of 10 units to land the tails near 50 uA
xpdiode PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 m=10
+ ad=1.16 pd=8.58 as=1.16 ps=8.58
xptail NGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 m=6
+ ad=1.16 pd=8.58 as=1.16 ps=8.58
xpbias BIAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 m=3
+ ad=1.16 pd=8.58 as=1.16 ps=8.58

* tail mirror
* Long and wide so the tails stay saturated with under 0.3 V across them
xndiode NGATE NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4
+ ad=2.32 pd=17.16 as=3.48 ps=25.74
xtail1 SRC1 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4
+ ad=2.32 pd=17.16 as=3.48 ps=25.74
xtail2 SRC2 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4
+ ad=2.32 pd=17.16 as=3.48 ps=25.74

* gate bias
* A copy of one pair device at about its own current, on 11 kohm, puts the pair
* sources at 0.27 to 0.36 V over the corners
xbdiode BIAS BIAS RBOT VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1
+ ad=0.87 pd=6.58 as=0.87 ps=6.58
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
xsig VDD GATE1 SRC1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1
+ ad=0.87 pd=6.58 as=0.87 ps=6.58
xref1 VDD BIAS SRC1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1
+ ad=0.87 pd=6.58 as=0.87 ps=6.58
xrep VDD GATE2 SRC2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1
+ ad=0.87 pd=6.58 as=0.87 ps=6.58
xref2 VDD BIAS SRC2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1
+ ad=0.87 pd=6.58 as=0.87 ps=6.58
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
