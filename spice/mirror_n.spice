* NMOS reference for M1, in M1's p-well
.subckt mirror_n iref_n gate pw vss

* two units of M1's 5 um finger against its 54 fingers, 1:27 from 30 uA.
* The ratio also sets the current density of M1, and so its fT.
xr1 iref_n iref_n vss pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xr2 iref_n iref_n vss pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* gate feed, over 100 times the gate node's impedance, so its noise and loss stay small
xrgn iref_n gate vss sky130_fd_pr__res_high_po w=0.35 l=50

* keeps the reference devices' noise off the gate feed
xcdec iref_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends mirror_n
