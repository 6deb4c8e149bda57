* Forward bias of both wells from res_high_po dividers
.subckt body_bias vdd src pw nw tapn tapp vss

* P-WELL
* 19:1 sets the open-circuit p-well at 0.57 V from 0.6 V with 2 uA in the divider.
* M1's source junction clamps it near 0.53 V at typical.
xrn1 vdd tapn vss sky130_fd_pr__res_high_po w=0.35 l=15
xrn2 tapn vss vss sky130_fd_pr__res_high_po w=0.35 l=285

* well feed, also limits the junction current when hot and fast.
* Rbn and Rbp are equal, and the power-up testbench measures one copy of them.
xrbn tapn pw vss sky130_fd_pr__res_high_po w=0.35 l=100

* body follows the degenerated source at RF, bottom plate on src
xcbn pw src sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* N-WELL
* 1:9 sets the open-circuit n-well 0.54 V below the rail, and M2's source junction
* clamps it
xrp1 vdd tapp vss sky130_fd_pr__res_high_po w=0.35 l=288
xrp2 tapp vss vss sky130_fd_pr__res_high_po w=0.35 l=32
xrbp tapp nw vss sky130_fd_pr__res_high_po w=0.35 l=100

* grounds the n-well at RF, so gmb2 adds to gm2. The drain junction of M2 couples
* the tank swing into the well, so the bypass is large (four 27.5 um units).
xcbp1 nw vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xcbp2 nw vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xcbp3 nw vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xcbp4 nw vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
.ends body_bias
