* Test-mode tone injection and detector input select
.subckt test_switch TONE RFG RFOUT DET TEST_EN TEST_ENB SEL_IN SEL_OUT VDD VSS

* tone injection
* Ron of 40 to 100 ohm is small against the 1.6 kohm of Cc at 2.44 GHz
xseries TONE TEST_EN FAR VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 pd=10.58 as=2.9 ps=21.16
* Wide because in normal mode its Ron in series with Cc shows up at RFG as a noisy
* parallel resistance, kept at 80 kohm or more
xshunt FAR TEST_ENB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 pd=42.32 as=7.25 ps=52.9
* 40 fF coupler, larger degrades the amplifier noise
xcouple RFG FAR sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* tone tap
* Both legs are built from one 50 fF unit so the ratio holds over the cap corner
xtop TAP TONE sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=3
* 150 fF over 350 fF plus about 15 fF of switch and detector load gives 0.41
xbottom TAP VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
xtapdc TAP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50

* detector select
* Small to keep the normal-mode load on RFOUT near 2 fF. Ron of 0.3 to 0.6 kohm is
* small against the detector input.
xselin DET SEL_IN TAP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58
xselout DET SEL_OUT RFOUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 pd=4.58 as=0.58 ps=4.58

.ends test_switch
