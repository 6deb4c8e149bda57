* Drawn core of the folded LNA: RF pair, both mirrors, body bias and every MIM capacitor
.include rf_pair.spice
.include mirror_n.spice
.include mirror_p.spice
.include body_bias.spice

.subckt lna_core rf_pad rf_out vdd vss iref_n iref_p src fold tank pw nw
xpair gate src fold gate2 tank pw nw vss rf_pair
xmirn iref_n gate pw vss mirror_n
xmirp vdd iref_p gate2 nw vss mirror_p
xbias vdd src pw nw vss body_bias

* DC block at the pad
xcin rf_pad gate sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* OUTPUT TAP
* C1 and C2 reflect the 50 ohm load up to the output tank's own loss
xc1 tank rf_out sky130_fd_pr__cap_mim_m3_1 w=13.75 l=13.75
xc2 rf_out vss sky130_fd_pr__cap_mim_m3_1 w=16.28 l=16.28

* WIRE LOADS
* estimates for the undrawn core, 0.2 fF/um of metal 1 to 2
cw_gate gate vss 15f
cw_src src vss 10f
cw_fold fold vss 20f
cw_tank tank vss 20f
cw_gate2 gate2 vss 10f
cw_pw pw vss 5f
cw_nw nw vss 5f
.ends lna_core
