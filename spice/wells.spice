* Junctions of the two biased wells, outside the drawn cell
.subckt wells pw nw vdd vss src fold

* p-well of M1 and mirror_n over the deep n-well, as drawn (22.4 x 16.2 um)
xdpw pw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=362.88 perim=77.2

* n-wells on nw over the substrate, as drawn: M2 and mirror_p (31.6 x 31.4 um)
* and the gain step's steering pair (9.9 x 7.4 um), as one junction
xdnw vss nw sky130_fd_pr__model__parasitic__diode_pd2nw area=1064.76 perim=160.4

* VERTICAL BIPOLARS
* The forward-biased n+ sources of M1 emit into the p-well and the deep n-well
* collects (30 um2 of source, 15 units of 2 um2). The p+ sources of M2 emit
* into the n-well and the substrate collects (101 um2, nine units of 11.6 um2),
* and the steering pair's sources add one more (12 um2).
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
xqp10 vss nw fold sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends wells
