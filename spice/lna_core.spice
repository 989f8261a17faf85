* easel-front amplifier core: floating-body cascode and bias mirror
.subckt lna_core RFG LS DRN VG2 B2 IREF VBN IDET LG VDD VSS

* input device
* 72 x 4.2 um (36 mirror units) at about 10 uA/um keeps Cgs near 0.22 pF, so the
* gate coil stays under 10 nH; it carries 3.0 mA at tt, not 3.6 mA, because
* its VDS of 0.55 V is well under the diode's 0.77 V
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
* about 150 ohm across Ld sets the tank near 130 ohm, for about 17 dB of S21 and a
* low, resistive source for the follower at every frequency
* drawn as two bars of the widest standard width, 5.73 um; at 3.99 um long they
* come within 0.2 % of one 10 um bar 3.3 um long
xrt1 DRN VDD VSS sky130_fd_pr__res_high_po w=5.73 l=3.99
xrt2 DRN VDD VSS sky130_fd_pr__res_high_po w=5.73 l=3.99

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
xmlg LGS LG VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12
+ ad=8.4 as=9.8 pd=63.36 ps=73.92
* DC return of the MIM's far side, so that no charge is stored there with the
* switch off
xrlgdc LGC VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
.ends lna_core
