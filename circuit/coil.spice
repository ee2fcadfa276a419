* lumped coil, Q of 10 at 2.44 GHz, outside the drawn core
.subckt coil a b l=2n
l1 a mid {l}
r1 mid b {6.2832*2.44e9*l/10}
.ends coil
