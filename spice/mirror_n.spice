* NMOS reference for M1, in M1's p-well
.subckt mirror_n iref_n gate pw vss

* two units of M1's 3.7 um finger against its 54 fingers, 1:27 from 20.6 uA at tt.
* The ratio also sets the current density of M1, and so its fT.
xr1 iref_n iref_n vss pw sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.2 nf=1 as=0.5365 ad=1.48 ps=3.99 pd=11.012
xr2 iref_n iref_n vss pw sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.2 nf=1 as=0.5365 ad=1.48 ps=3.99 pd=11.012

* DUMMIES
* The end fingers of M1's rows are shorted dummies, which LVS drops. Row A's
* share the units' diffusion, so two sit on vss with their junctions forward
* biased by the p-well, and stay here for that current. Row B's six are tied to
* the p-well, so their junctions carry no bias.
xd1 iref_n iref_n iref_n pw sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.2 nf=1 as=0.999 ad=0.999 ps=7.467 pd=7.467
xd2 iref_n iref_n iref_n pw sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.2 nf=1 as=0.999 ad=0.999 ps=7.467 pd=7.467
xd3 vss vss vss pw sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.2 nf=1 as=1.1736 ad=1.1736 ps=8.727 pd=8.727
xd4 vss vss vss pw sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.2 nf=1 as=1.1736 ad=1.1736 ps=8.727 pd=8.727
xd5 pw pw pw pw sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.2 nf=1 as=1.1736 ad=1.1736 ps=8.727 pd=8.727
xd6 pw pw pw pw sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.2 nf=1 as=1.1736 ad=1.1736 ps=8.727 pd=8.727
xd7 pw pw pw pw sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.2 nf=1 as=1.1736 ad=1.1736 ps=8.727 pd=8.727
xd8 pw pw pw pw sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.2 nf=1 as=1.1736 ad=1.1736 ps=8.727 pd=8.727
xd9 pw pw pw pw sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.2 nf=1 as=1.1736 ad=1.1736 ps=8.727 pd=8.727
xd10 pw pw pw pw sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.2 nf=1 as=1.1736 ad=1.1736 ps=8.727 pd=8.727

* gate feed, over 100 times the gate node's impedance, so its noise and loss stay small
xrgn1 iref_n rgn_1 vss sky130_fd_pr__res_high_po w=0.35 l=12.5
xrgn2 rgn_1 rgn_2 vss sky130_fd_pr__res_high_po w=0.35 l=12.5
xrgn3 rgn_2 rgn_3 vss sky130_fd_pr__res_high_po w=0.35 l=12.5
xrgn4 rgn_3 gate vss sky130_fd_pr__res_high_po w=0.35 l=12.5

* keeps the reference devices' noise off the gate feed
xcdec iref_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends mirror_n
