* easel-front output buffer: source follower into the 50 ohm port
.subckt sf_buffer IN OUT VBN VDD VSS

* follower
* 64 x 4.2 um, a little smaller than the sink, keeps the output resistance
* well under the 50 ohm port while its gate loads the tank only lightly
xmf VDD IN SRC VSS sky130_fd_pr__nfet_01v8 w=268.8 l=0.15 nf=64
+ ad=38.976 as=40.194 pd=287.36 ps=296.34

* sink, 36 mirror units
* 4.0 mA at tt (its VDS is 0.9 V); 32 units read 0.9 dB less IIP3 for 0.7 mW less
xms SRC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=302.4 l=0.15 nf=72
+ ad=43.848 as=45.066 pd=323.28 ps=332.26

* output coupling
* 20 pF keeps mu at 0.1 GHz near 1.25, where the amplifier is unilateral
* and mu is 1/|S22|
xcout SRC OUT sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends sf_buffer
