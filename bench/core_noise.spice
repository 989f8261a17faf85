* lna_core noise figure at 2.44 GHz, core alone between its coils and tank
.include ../spice/coil.spice
.include ../spice/lna_core.spice
.include ../spice/lna_bias.spice
.include ../spice/easel_front.spice
.include board.spice

vdd vdd 0 {vdd}
xref iref vdd reference

* source
* Noiseless, so inoise at vsrc holds only the core's own noise and
* F = 1 + inoise^2 / (4 k 290 K 50 ohm) at any corner temperature
vsrc src 0 dc 0 ac 1
rsource src p1 50 noisy=0
xin p1 rfg board_input

* coils and tub junction of the top level, and the bias
xpass ls drn b2 vdd 0 core_passives
xenpin en vdd pin_high
xbias en vg2 vbn vdd 0 lna_bias

* follower gate stand-in
* The follower loads DRN with about 0.21 pF at 2.44 GHz (AC run of sf_buffer at tt)
xcfollow drn 0 sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* detector leg held at VSS, as the off detector holds it in normal mode
xcore rfg ls drn vg2 b2 iref vbn 0 lg vdd 0 lna_core
xlgpin lg pin_low

.control
noise v(drn) vsrc lin 1 2.44e9 2.44e9
setplot noise1
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
