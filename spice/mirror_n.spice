* NMOS reference for M1, in M1's p-well
.subckt mirror_n iref_n gate pw vss

* 8 units of M1's 0.5 um finger against its 480 fingers, 1:30 from 25 uA.
* The ratio also sets the current density of M1, and so its fT.
xr1 iref_n iref_n vss pw sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=2 as=0.22 ad=0.15 ps=1.87 pd=0.58
xr2 iref_n iref_n vss pw sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=2 as=0.22 ad=0.15 ps=1.87 pd=0.58
xr3 iref_n iref_n vss pw sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=2 as=0.22 ad=0.15 ps=1.87 pd=0.58
xr4 iref_n iref_n vss pw sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=2 as=0.22 ad=0.15 ps=1.87 pd=0.58
xr5 iref_n iref_n vss pw sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=2 as=0.22 ad=0.15 ps=1.87 pd=0.58
xr6 iref_n iref_n vss pw sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=2 as=0.22 ad=0.15 ps=1.87 pd=0.58
xr7 iref_n iref_n vss pw sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=2 as=0.22 ad=0.15 ps=1.87 pd=0.58
xr8 iref_n iref_n vss pw sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=2 as=0.22 ad=0.15 ps=1.87 pd=0.58

* gate feed, over 100 times the gate node's impedance, so its noise and loss stay small
xrgn iref_n gate vss sky130_fd_pr__res_high_po w=0.35 l=50

* keeps the reference devices' noise off the gate feed
xcdec iref_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends mirror_n
