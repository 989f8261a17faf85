* Test-mode tone injection and detector input select
.subckt test_switch TONE RFG RFOUT DET TEST_EN TEST_ENB SEL_IN SEL_OUT VDD VSS

* tone injection
* Ron of 40 to 100 ohm is small against the 1.6 kohm of Cc at 2.44 GHz
* The series switch and the shunt are one row of 5 um fingers, FAR TONE FAR VSS FAR
* ... VSS FAR, and share the FAR strip between them.
xseries TONE TEST_EN FAR VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.4 pd=10.56 as=2.1 ps=15.84
* Wide because in normal mode its Ron in series with Cc shows up at RFG as a noisy
* parallel resistance, kept at 80 kohm or more
xshunt FAR TEST_ENB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
+ ad=6.3 pd=47.52 as=5.6 ps=42.24
* 40 fF coupler, larger degrades the amplifier noise
* Its bottom plate is on FAR, so the plate's substrate capacitance lands on the
* shunted node and not on RFG.
xcouple RFG FAR sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* tone tap, three 50 fF units over four
* Both legs are built from one unit so the ratio holds over the cap corner, and
* every unit is its own instance so that each gets its own mismatch draw.
* 150 fF into 200 fF plus about 15 fF of switch and detector load gives 0.41.
xtop1 TAP TONE sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtop2 TAP TONE sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtop3 TAP TONE sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xbottom1 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xbottom2 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xbottom3 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xbottom4 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* tap DC return
* About 52 kohm, which puts the tap's corner with its 350 fF near 8 MHz, far below
* the tone. Drawn as two 25 um bars in series beside the tap array.
xtapdc1 TAP TAPDC VSS sky130_fd_pr__res_high_po w=0.35 l=25
xtapdc2 TAPDC VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25

* detector select
* Small to keep the normal-mode load on RFOUT near 2 fF. Ron of 0.3 to 0.6 kohm is
* small against the detector input. The two share their DET strip.
xselin DET SEL_IN TAP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.28 pd=2.28 as=0.56 ps=4.56
xselout DET SEL_OUT RFOUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.28 pd=2.28 as=0.56 ps=4.56

.ends test_switch
