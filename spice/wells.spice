* Junctions of the two biased wells, outside the drawn cell
.subckt wells pw nw vdd vss src fold

* p-well of M1 and mirror_n over the deep n-well, as drawn (22.4 x 16.2 um)
xdpw pw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=362.88 perim=77.2

* n-well of M2 and mirror_p over the substrate, as drawn (31.6 x 31.4 um)
xdnw vss nw sky130_fd_pr__model__parasitic__diode_pd2nw area=992.24 perim=126

* VERTICAL BIPOLARS
* The forward-biased n+ sources of M1 emit into the p-well and the deep n-well
* collects (30 um2 of source, 15 units of 2 um2). The p+ sources of M2 emit
* into the n-well and the substrate collects (101 um2, nine units of 11.6 um2).
xqn1 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqn2 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqn3 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqn4 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqn5 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqn6 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqn7 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqn8 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqn9 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqn10 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqn11 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqn12 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqn13 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqn14 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00
xqn15 vdd pw src vss sky130_fd_pr__npn_05v5_W1p00L2p00

xqp1 vss nw fold sky130_fd_pr__pnp_05v5_W3p40L3p40
xqp2 vss nw fold sky130_fd_pr__pnp_05v5_W3p40L3p40
xqp3 vss nw fold sky130_fd_pr__pnp_05v5_W3p40L3p40
xqp4 vss nw fold sky130_fd_pr__pnp_05v5_W3p40L3p40
xqp5 vss nw fold sky130_fd_pr__pnp_05v5_W3p40L3p40
xqp6 vss nw fold sky130_fd_pr__pnp_05v5_W3p40L3p40
xqp7 vss nw fold sky130_fd_pr__pnp_05v5_W3p40L3p40
xqp8 vss nw fold sky130_fd_pr__pnp_05v5_W3p40L3p40
xqp9 vss nw fold sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends wells
