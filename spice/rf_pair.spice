* Common-source M1 in the isolated p-well folded into common-gate M2 in its own n-well
.subckt rf_pair gate src fold gate2 tank pw nw vss

* 5 um fingers at L = 0.2 give fT near 8 GHz and gm/Id of 18 at 2.6 uA/um with
* the p-well near 0.54 V (tt), above 0.5 um fingers at L = 0.25, at half their
* drawn area per um, so the p-well and its junction on src stay small.
* 54 fingers. Junction areas and perimeters (gate edges included) follow the
* drawing's extraction, since the forward-biased sources set the body current.
xm1 fold gate src pw sky130_fd_pr__nfet_01v8_lvt w=270 l=0.2 nf=54
+ as=40.6 ad=40.6 ps=296.24 pd=296.24

* 1 um fingers at minimum L give the most current for pfet_01v8 (0.9 uA/um at
* vsg = 0.48 V with the n-well 0.53 V below the source, tt), so I2 near 0.6 mA
* takes 696 um
xm2 tank gate2 fold nw sky130_fd_pr__pfet_01v8 w=696 l=0.15 nf=696
+ as=118.32 ad=114.84 ps=956.64 pd=925.68

* steadies the fold tank against the spread of M2's gate charge
xcfold fold vss sky130_fd_pr__cap_mim_m3_1 w=5.28 l=5.28
.ends rf_pair
