* easel-front model: the Verilog-A blocks of model/easel_front.va in place of the transistors
* Pins as spice/easel_front.spice. The .model cards ef_core, ef_follower, ef_switch and
* ef_detector and the .param lines below come from the model bench's fit for one corner.
.subckt easel_front VDD VSS RFIN RFOUT IREF TEST_TONE TEST_EN TEST_ENB SEL_IN SEL_OUT
+ VDETP VDETN B2 EN LG

* blocks
ncore RFIN DRN LG VDD VSS ef_core
nbuf DRN RFOUT VSS ef_follower
nsw TEST_TONE RFIN RFOUT DET TEST_EN SEL_IN SEL_OUT VDD VSS ef_switch
ndet DET VDETP VDETN TEST_EN VDD VSS ef_detector

* wire-load estimates, as in the transistor top level
cw_rfin RFIN VSS {cw_rfin}
cw_drn DRN VSS {cw_drn}
cw_out RFOUT VSS {cw_out}

* supply and bias, DC only
* The supply current is the core's and the follower's in normal mode, and IREF carries
* the mirror diode's DC resistance. B2 and TEST_ENB have no function in the model.
* Power-down is not modelled either, so the model is always enabled and EN only has
* the 1 Gohm that keeps the node defined.
isupply VDD VSS {i_supply}
riref IREF VSS {r_iref}
rb2 B2 VSS 1g
rtestb TEST_ENB VSS 1g
ren EN VSS 1g
.ends easel_front
