* Junctions of the two biased wells, outside the drawn cell
.subckt wells pw nw vdd vss

* p-well of M1 and mirror_n over the deep n-well, planned 16 x 22 um
xdpw pw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=352 perim=76

* n-well of M2 and mirror_p over the substrate, planned 18 x 50 um
xdnw vss nw sky130_fd_pr__model__parasitic__diode_pd2nw area=900 perim=136
.ends wells
