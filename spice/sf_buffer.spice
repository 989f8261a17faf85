* easel-front output buffer: source follower into the 50 ohm port
.subckt sf_buffer IN OUT VBN VDD VSS

* follower
* 64 x 4.2 um, a little smaller than the sink, keeps the output resistance
* well under the 50 ohm port while its gate loads the tank only lightly.
* Two rows of 32 with the drains at both ends of a row: 34 VDD strips and
* 32 SRC strips of 0.28 um, so the output node has the smaller junction.
xmf VDD IN SRC VSS sky130_fd_pr__nfet_01v8 w=268.8 l=0.15 nf=64
+ ad=39.984 as=37.632 pd=304.64 ps=286.72

* sink, 36 mirror units
* 4.0 mA at tt (its VDS is 0.9 V); 32 units read 0.9 dB less IIP3 for 0.7 mW less.
* Two rows of 36 with the sources at both ends: 36 SRC strips, 38 VSS strips.
xms SRC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=302.4 l=0.15 nf=72
+ ad=42.336 as=44.688 pd=322.56 ps=340.48

* output coupling
* At 0.1 GHz the amplifier is unilateral and mu is 1/|S22|; 20 pF holds it
* at 1.19 at tt and 1.11 at ff_cold (follower bench, schematic)
xcout SRC OUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends sf_buffer
