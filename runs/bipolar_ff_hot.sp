vertical bipolars of the forward-biased sources at ff_hot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 70
ve e 0 0.62
vb b 0 0.11
vc c 0 0
xq1 c b e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 c b e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 c b e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 c b e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5 c b e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq6 c b e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq7 c b e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8 c b e sky130_fd_pr__pnp_05v5_W3p40L3p40
xq9 c b e sky130_fd_pr__pnp_05v5_W3p40L3p40
vnc nc 0 0.63
vnb nb 0 0.477
vne ne 0 0
xn1 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn2 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn3 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn4 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn5 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn6 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn7 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn8 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn9 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn10 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn11 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn12 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn13 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn14 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn15 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn16 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn17 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn18 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn19 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn20 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn21 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn22 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn23 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn24 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn25 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn26 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn27 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn28 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn29 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn30 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn31 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn32 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn33 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn34 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xn35 nc nb ne 0 sky130_fd_pr__npn_05v5_W1p00L1p00
.control
op
print -i(ve)
print i(vb)
print i(vc)
print i(vnc)
print i(vnb)
print i(vne)
.endc
.end
