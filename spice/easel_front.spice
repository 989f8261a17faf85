* easel-front top level: core, buffer, test blocks and the passives around them

* Ls, Ld and the tub junction: what stays outside the drawn leaves
* The core's own benches use this subcircuit too, so they see the same passives.
.subckt core_passives LS DRN B2 VDD VSS

* source degeneration
* sets Re(Zin) = gm Ls / Cin near 50 ohm; Cc and the wiring at RFG lower the
* effective fT, so it is larger than M1 alone would need. At 0.6 nH the input
* read 31 ohm once the gate resistance was in; 0.7 nH gives S11 near -14 dB.
xls LS VSS coil l=0.7n q=10

* load coil
* resonates DRN near the band with the core's output and clamps, Rt, the off
* low-gain shunt and the follower's gate. The extracted tank peaks at 2.29 GHz,
* and S21 at 2.44 GHz is 0.2 dB under that peak.
xld DRN VDD coil l=5.6n q=10

* p-well to deep n-well junction of M2
* Magic does not extract it as a device, so it stands here with the drawn tub's
* area and perimeter. The core's own extraction drops Magic's overlap capacitance
* from B2 to VDD, so the junction is counted once.
xdpw B2 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=194.54 perim=56.98
.ends core_passives

.subckt easel_front VDD VSS RFIN RFOUT IREF TEST_TONE TEST_EN TEST_ENB SEL_IN SEL_OUT
+ VDETP VDETN B2 EN LG

* blocks
xcore RFIN LS DRN VG2 B2 IREF VBN IDET LG VDD VSS lna_core
xbias EN VG2 VBN VDD VSS lna_bias
xbuf DRN RFOUT VBN VDD VSS sf_buffer
xsw TEST_TONE RFIN RFOUT DET TEST_EN TEST_ENB SEL_IN SEL_OUT VDD VSS test_switch
xdet DET IDET TEST_EN VDETP VDETN VDD VSS env_detector

* coils and tub junction
xpass LS DRN B2 VDD VSS core_passives

* wire-load estimates between blocks
* LS reaches only the drawn core and its coil, and VG2 and VBN are bias nets on large decaps
cw_rfin RFIN VSS 30f
cw_drn DRN VSS 25f
cw_out RFOUT VSS 30f
cw_det DET VSS 10f
.ends easel_front
