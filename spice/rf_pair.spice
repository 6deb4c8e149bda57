* Common-source M1 in the isolated p-well folded into common-gate M2 in its own n-well
.subckt rf_pair gate src fold gate2 tank pw nw vss

* 5 um fingers at L = 0.2 give fT near 8 GHz and gm/Id of 18 at 2.6 uA/um with
* the p-well near 0.53 V (tt), above 0.5 um fingers at L = 0.25, at half their
* drawn area per um, so the p-well and its junction on src stay small.
* 54 fingers, 28 source strips of 0.29 um.
xm1 fold gate src pw sky130_fd_pr__nfet_01v8_lvt w=270 l=0.2 nf=54
+ as=40.6 ad=39.15 ps=26.24 pd=15.66

* 1 um fingers at minimum L give the most current for pfet_01v8 (0.9 uA/um at
* vsg = 0.48 V with the n-well 0.53 V below the source, tt), so I2 near 0.6 mA
* takes 696 um
xm2 tank gate2 fold nw sky130_fd_pr__pfet_01v8 w=696 l=0.15 nf=696
+ as=101.2 ad=100.9 ps=204.4 pd=201.8

* steadies the fold tank against the spread of M2's gate charge
xcfold fold vss sky130_fd_pr__cap_mim_m3_1 w=5.28 l=5.28
.ends rf_pair
