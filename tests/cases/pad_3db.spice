* 3 dB resistive pad, sp and noise references at 290 K
.subckt pad a b
r1 a mid 8.5786
r2 mid 0 141.42
r3 mid b 8.5786
.ends

* sp copy between the two ports
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
xsp in out pad

* noise copy with a noiseless source resistor and load
vsrc src 0 dc 0 ac 1
rs src nin 50 noisy=0
xnoise nin nout pad
rl nout 0 50 noisy=0

* A resistor's temp= is not its absolute temperature in ngspice 45,
* so the whole circuit is run at 290 K instead.
.temp 16.85

.control
set num_threads=1
sp lin 991 1e8 1e10
echo "! ports 1 RFIN 2 RFOUT" > sp.head
echo "! sweep lin 991 1e8 1e10" >> sp.head
let Rbase = 50
wrs2p sp.s2p
unlet Rbase
shell sed -i 1rsp.head sp.s2p

noise v(nout) vsrc lin 1 2.44e9 2.44e9
setplot noise1
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
