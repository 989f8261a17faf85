* easel-front top level: core, buffer, test blocks and the passives around them

* Ls, the load tank, the cascode-gate divider, the decaps and the tub junction
* The core's own benches use this subcircuit too, so they see the same passives.
.subckt core_passives LS DRN VG2 VBN B2 VDD VSS

* source degeneration
* sets Re(Zin) = gm Ls / Cin near 50 ohm; Cc and the wiring at RFG lower the
* effective fT, so it is larger than M1 alone would need. At 0.6 nH the input
* read 31 ohm once the gate resistance was in; 0.7 nH gives S11 near -14 dB.
xls LS VSS coil l=0.7n q=10

* load tank
* Ld resonates DRN at 2.44 GHz; Rt (about 150 ohm) in parallel sets the tank near
* 130 ohm, for about 17.7 dB of S21 and a low, resistive source for the follower
xld DRN VDD coil l=6.5n q=10
xrt DRN VDD VSS sky130_fd_pr__res_high_po w=10 l=3.3

* cascode gate
* 36 kohm divider at 50 uA puts VG2 near 0.75 VDD; at ss_cold and 1.71 V M1 still
* has 0.35 V above VDSAT and M2 1.2 V
xrg2top VDD VG2 VSS sky130_fd_pr__res_high_po w=0.35 l=8.7
xrg2bot VG2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=28
xcg2 VG2 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* bias decap
xcbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* p-well to deep n-well junction of M2
* Magic does not extract it as a device, so it stands here with the drawn tub's
* area and perimeter. The core's own extraction drops Magic's overlap capacitance
* from B2 to VDD, so the junction is counted once.
xdpw B2 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=194.54 perim=56.98
.ends core_passives

.subckt easel_front VDD VSS RFIN RFOUT IREF TEST_TONE TEST_EN TEST_ENB SEL_IN SEL_OUT
+ VDETP VDETN B2

* blocks
xcore RFIN LS DRN VG2 B2 IREF VBN IDET VDD VSS lna_core
xbuf DRN RFOUT VBN VDD VSS sf_buffer
xsw TEST_TONE RFIN RFOUT DET TEST_EN TEST_ENB SEL_IN SEL_OUT VDD VSS test_switch
xdet DET IDET TEST_EN VDETP VDETN VDD VSS env_detector

* passives around the core
xpass LS DRN VG2 VBN B2 VDD VSS core_passives

* supply decap
xcdd VDD VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire-load estimates between blocks
* LS and VG2 reach only the drawn core and its passives; their wiring is extracted
cw_rfin RFIN VSS 30f
cw_drn DRN VSS 25f
cw_out RFOUT VSS 30f
cw_det DET VSS 10f
.ends easel_front
