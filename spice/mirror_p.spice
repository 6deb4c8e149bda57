* PMOS reference for M2, in M2's n-well
.subckt mirror_p vdd iref_p feed gate2 nw vss

* 13 units of two 1 um fingers against M2's 696 fingers, 1:27 from 23 uA
xr1 iref_p iref_p vdd nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33 ad=0.77 ps=2.66 pd=6.23
xr2 iref_p iref_p vdd nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33 ad=0.77 ps=2.66 pd=6.23
xr3 iref_p iref_p vdd nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33 ad=0.77 ps=2.66 pd=6.23
xr4 iref_p iref_p vdd nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33 ad=0.77 ps=2.66 pd=6.23
xr5 iref_p iref_p vdd nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33 ad=0.77 ps=2.66 pd=6.23
xr6 iref_p iref_p vdd nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33 ad=0.77 ps=2.66 pd=6.23
xr7 iref_p iref_p vdd nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33 ad=0.77 ps=2.66 pd=6.23
xr8 iref_p iref_p vdd nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33 ad=0.77 ps=2.66 pd=6.23
xr9 iref_p iref_p vdd nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33 ad=0.77 ps=2.66 pd=6.23
xr10 iref_p iref_p vdd nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33 ad=0.77 ps=2.66 pd=6.23
xr11 iref_p iref_p vdd nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33 ad=0.77 ps=2.66 pd=6.23
xr12 iref_p iref_p vdd nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33 ad=0.77 ps=2.66 pd=6.23
xr13 iref_p iref_p vdd nw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.33 ad=0.77 ps=2.66 pd=6.23

* gate feed of M2, through the gain step's pass from iref_p
xrgp1 feed rgp_1 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrgp2 rgp_1 gate2 vss sky130_fd_pr__res_high_po w=0.35 l=2

* M2's gate is AC ground for the common-gate stage. The tank swing reaches it
* through Cgd of the 696 um device, so the bypass is large (four 27.5 um units).
xcg2_1 gate2 vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xcg2_2 gate2 vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xcg2_3 gate2 vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xcg2_4 gate2 vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
.ends mirror_p
