* Lumped coil: inductance with the series loss that gives quality factor q at 2.44 GHz
.subckt coil a b l=1n q=10
l1 a loss {l}
r1 loss b {6.283185*2.44e9*l/q}
.ends coil
