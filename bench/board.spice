* easel-front evaluation board: ports, gate coil, reference and tester drive

* RF input: board DC block and the off-chip gate coil
.subckt board_input PORT RFIN
cdc PORT GATE 10p
xlg GATE RFIN coil l=8.4n q=30
.ends board_input

* 100 uA bench reference
* A 1 Mohm output resistance and the cable's 20 pF, so the mirror sees a real
* source and not an ideal one
.subckt reference IREF VDD
iref VDD IREF 100u
rout VDD IREF 1meg
ccable IREF 0 20p
.ends reference

* reference that the radio switches with EN
* ON is the enable's drive, 0 to vdd. The output resistance returns to a rail that
* follows ON, so a reference that is off sources nothing.
.subckt reference_switched IREF VDD ON
biref VDD IREF i = 100u * min(max(v(ON) / v(VDD), 0), 1)
erail RAIL 0 ON 0 1
rout RAIL IREF 1meg
ccable IREF 0 20p
.ends reference_switched

* control pin driven through the tester's or the radio's 1 kohm; DRIVE carries the edges
.subckt pin_driven PIN DRIVE
rdrive DRIVE PIN 1k
.ends pin_driven

* static control pin through the tester's 1 kohm driver
.subckt pin_low PIN
rdrive PIN 0 1k
.ends pin_low
.subckt pin_high PIN VDD
rdrive PIN VDD 1k
.ends pin_high

* tester tone: 50 ohm source, 0 V DC, amplitude and on/off set by ENV (volts = peak EMF)
.subckt tester_tone TONE ENV
btone EMF 0 v = v(ENV) * sin(6.283185307e0 * 2.44e9 * time)
rsource EMF TONE 50
.ends tester_tone

* RF input of the IP in its QFN: board DC block and the gate coil, retuned
* The 1 nH RFIN bond wire sits in series with the coil, and the VSS downbonds add to the
* source inductance, so 7.0 nH centres S11 in the band at tt (package bench, extracted).
.subckt board_input_package PORT RFIN
cdc PORT GATE 10p
xlg GATE RFIN coil l=7.0n q=30
.ends board_input_package
