* Lumped coil with its loss as a series resistor set by Q at 2.44 GHz
.subckt coil a b ind=1n q=8
l1 a mid {ind}
r1 mid b {6.283185307*2.44e9*ind/q}
.ends coil
