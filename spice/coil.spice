* Lumped coil with its loss as a series resistor set by Q at 2.44 GHz
.subckt coil a b ind=1n q=8
l1 a mid {ind}
r1 mid b {6.283185307*2.44e9*ind/q}
.ends coil

* Board capacitor (10 pF C0G 0402) with its series inductance and loss at 2.44 GHz
.subckt board_cap a b
c1 a mid 10p
l1 mid esl 0.4n
r1 esl b 0.25
.ends board_cap
