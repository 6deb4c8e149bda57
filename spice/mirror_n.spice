* NMOS reference for M1, in M1's p-well
.subckt mirror_n iref_n gate pw vss

* two units of M1's 5 um finger against its 54 fingers, 1:27 from 30 uA.
* The ratio also sets the current density of M1, and so its fT.
xr1 iref_n iref_n vss pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 as=0.725 ad=2 ps=5.29 pd=14.6
xr2 iref_n iref_n vss pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 as=0.725 ad=2 ps=5.29 pd=14.6

* DUMMIES
* The end fingers of M1's rows are shorted dummies, which LVS drops. Row A's
* share the units' diffusion, so two sit on vss with their junctions forward
* biased by the p-well, and stay here for that current. Row B's six are tied to
* the p-well, so their junctions carry no bias.
xd1 iref_n iref_n iref_n pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 as=1.35 ad=1.35 ps=9.9 pd=9.9
xd2 iref_n iref_n iref_n pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 as=1.35 ad=1.35 ps=9.9 pd=9.9
xd3 vss vss vss pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 as=1.586 ad=1.586 ps=11.57 pd=11.57
xd4 vss vss vss pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 as=1.586 ad=1.586 ps=11.57 pd=11.57
xd5 pw pw pw pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 as=1.586 ad=1.586 ps=11.57 pd=11.57
xd6 pw pw pw pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 as=1.586 ad=1.586 ps=11.57 pd=11.57
xd7 pw pw pw pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 as=1.586 ad=1.586 ps=11.57 pd=11.57
xd8 pw pw pw pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 as=1.586 ad=1.586 ps=11.57 pd=11.57
xd9 pw pw pw pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 as=1.586 ad=1.586 ps=11.57 pd=11.57
xd10 pw pw pw pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 as=1.586 ad=1.586 ps=11.57 pd=11.57

* gate feed, over 100 times the gate node's impedance, so its noise and loss stay small
xrgn1 iref_n rgn_1 vss sky130_fd_pr__res_high_po w=0.35 l=12.5
xrgn2 rgn_1 rgn_2 vss sky130_fd_pr__res_high_po w=0.35 l=12.5
xrgn3 rgn_2 rgn_3 vss sky130_fd_pr__res_high_po w=0.35 l=12.5
xrgn4 rgn_3 gate vss sky130_fd_pr__res_high_po w=0.35 l=12.5

* keeps the reference devices' noise off the gate feed
xcdec iref_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends mirror_n
