* easel-front amplifier core: floating-body cascode and bias mirror
.subckt lna_core RFG LS DRN VG2 B2 IREF VBN IDET VDD VSS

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
* 40 kohm keeps its noise and the mirror's under 0.1 dB of NF
xrfeed VBN RFG VSS sky130_fd_pr__res_high_po w=0.35 l=42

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
* the sink and M1; it sits outside the diode's own loop, which stays one pole
xrfilt IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=9.8
.ends lna_core
