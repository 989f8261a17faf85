* easel-front amplifier core: floating-body cascode and bias mirror
.subckt lna_core RFG LS DRN VG2 B2 IREF VBN IDET LG VDD VSS

* input device
* 72 x 4.2 um (36 mirror units) at about 10 uA/um keeps Cgs near 0.22 pF, so the
* gate coil stays under 10 nH; it carries about 3.4 mA at tt, not 3.6 mA, because
* its VDS of about 0.75 V (VG2 at 0.87 VDD) is under the diode's 0.77 V
xm1 MID RFG LS VSS sky130_fd_pr__nfet_01v8 w=302.4 l=0.15 nf=72
+ ad=42.336 as=44.688 pd=322.56 ps=340.48

* cascode in its own p-well over deep n-well
* same size as M1, so its drain and source junctions are large enough for the
* body to follow the drain swing when B2 floats
xm2 DRN VG2 MID B2 sky130_fd_pr__nfet_01v8 w=302.4 l=0.15 nf=72
+ ad=42.336 as=44.688 pd=322.56 ps=340.48

* body return
* a few kilohm is open at 2.44 GHz against Cjd2 and Cjs2 but holds B2 at 0 V DC
xrb B2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3.3

* gate feed
* 34 kohm keeps its noise and the mirror's near 0.1 dB of NF. RFG recharges the
* board's 10 pF DC block through it and Rfilt on waking, so it is kept near the
* 32 kohm that the noise allows.
xrfeed VBN RFG VSS sky130_fd_pr__res_high_po w=0.35 l=36

* mirror diode and detector leg, 2 x 4.2 um each
* M1 and the follower sink are 36 units each
* drawn interleaved, the two share their source strips and the diode's drains
* are the outer strips
xmb IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2
+ ad=2.352 as=1.176 pd=17.92 ps=8.96
xmdet IDET VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2
+ ad=1.176 as=1.176 pd=8.96 ps=8.96

* bias filter
* with the VBN decap this keeps the diode's and the reference's noise out of
* the sink and M1; it sits outside the diode's own loop, which stays one pole.
* 3.7 kohm puts the pole near 25 MHz, far under the band, and adds little to
* the wake-up.
xrfilt IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=3

* tank resistor
* about 133 ohm across Ld sets the tank near 115 ohm, for about 17 dB of S21 and a
* low, resistive source for the follower at every frequency
* two bars of the widest standard width, 5.73 um, 265 ohm each at tt
xrt1 DRN VDD VSS sky130_fd_pr__res_high_po w=5.73 l=3.4
xrt2 DRN VDD VSS sky130_fd_pr__res_high_po w=5.73 l=3.4

* low-gain shunt on the tank
* The MIM blocks DC, the resistor sets the low-gain tank and the switch closes
* the path when LG is high.
* about 4 pF, 16 ohm at 2.44 GHz
xclg DRN LGC sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* 22 ohm, with the switch and the MIM, adds about 23.5 mS at DRN and takes the
* tank to about 32 ohm, for S21 near 6 dB
* six 5.73 um bars 1.05 um long, within 0.1 % of one 34 um bar 1 um long
xrlg1 LGC LGS VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrlg2 LGC LGS VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrlg3 LGC LGS VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrlg4 LGC LGS VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrlg5 LGC LGS VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
xrlg6 LGC LGS VSS sky130_fd_pr__res_high_po w=5.73 l=1.05
* its on resistance adds to the 22 ohm, so it is sized with it for the S21 above
* one row of 12 fingers with sources at both ends, so LGS has six strips
xmlg LGS LG_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+ ad=8.4 as=9.8 pd=63.36 ps=73.92

* switch gate at 0.9 of LG
* With LG high, LGS swings about 0.15 V below VSS under a -10 dBm tone, and a gate
* at the full pin level would then see more than 1.95 V. The divider draws 9 uA
* from the pin and settles in about 3 ns.
xrlgate LG LG_GATE VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgpull1 LG_GATE PULL1 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgpull2 PULL1 PULL2 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgpull3 PULL2 PULL3 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgpull4 PULL3 PULL4 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgpull5 PULL4 PULL5 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgpull6 PULL5 PULL6 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgpull7 PULL6 PULL7 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgpull8 PULL7 PULL8 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgpull9 PULL8 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=21

* LGC and clamp body bias, a string from VG2
* LGC follows DRN's whole swing through the MIM, so its DC level places the off
* switch's drain in that swing. 8/15 of VG2 keeps LGS between -0.3 and 1.95 V
* over the clamped swing, and the string falls with VG2 in power-down. 15 bars of
* 22 kohm load VG2 with 330 kohm, or 150 kohm while LG grounds LGC.
xrbody VG2 CLAMP_BODY VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgtap1 CLAMP_BODY TAP1 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgtap2 TAP1 TAP2 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgtap3 TAP2 TAP3 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgtap4 TAP3 TAP4 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgtap5 TAP4 TAP5 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgtap6 TAP5 LGC VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgdc1 LGC RETURN1 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgdc2 RETURN1 RETURN2 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgdc3 RETURN2 RETURN3 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgdc4 RETURN3 RETURN4 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgdc5 RETURN4 RETURN5 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgdc6 RETURN5 RETURN6 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgdc7 RETURN6 RETURN7 VSS sky130_fd_pr__res_high_po w=0.35 l=21
xrlgdc8 RETURN7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=21

* DRN clamps
* Under a -10 dBm tone M1's current rectifies and DRN would swing from 0.5 to
* 3.2 V, beyond the 1.95 V that M2 and the low-gain switch may see. Both clamps
* are lvt in their own p-well over deep n-well. The body rests at 14/15 of VG2
* and follows DRN through the junctions and the crest clamp's gate, so at the
* crest it stands a little above VDD and lowers the threshold. A clamp with its
* body on VSS reached only 2.85 V at 200 um.
* crest: 40 x 5 um, holds DRN near 2.7 V at ss_cold, 1.89 V
xmcrest DRN DRN VDD CLAMP_BODY sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40
+ ad=28 as=29.4 pd=211.2 ps=221.76
* trough: 10 x 5 um, lifts the trough from 0.5 to 0.85 V for the switch
xmtrough VDD VDD DRN CLAMP_BODY sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10
+ ad=7 as=8.4 pd=52.8 ps=63.36
.ends lna_core
