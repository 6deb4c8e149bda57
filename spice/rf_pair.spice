* Common-source M1 in the isolated p-well folded into common-gate M2 in its own n-well
.subckt rf_pair gate src fold gate2 tank pw nw vss

* 3.7 um fingers at L = 0.2 run at 2.5 uA/um (tt), the density of the 5 um
* fingers that came before, so fT and gm/Id hold. At 0.5 mA the narrower gate
* carries a quarter less capacitance, and the larger Lg that it takes holds S21
* at 9.5 dB with a third less current. 54 fingers. Junction areas and perimeters
* (gate edges included) follow the drawing's extraction, since the
* forward-biased sources set the body current.
xm1 fold gate src pw sky130_fd_pr__nfet_01v8_lvt w=199.8 l=0.2 nf=54
+ as=30.044 ad=30.044 ps=223.44 pd=223.44

* 1 um fingers at minimum L give the most current for pfet_01v8. 696 um carry
* I2 near 0.63 mA at 0.9 uA/um (vsg = 0.47 V with the n-well 0.55 V below the
* source, tt), and the width holds I2 where pfet_01v8 is slow and cold. Nine
* rows saved 18 uW, but the fold starved further at sf, 0 C (IIP3 -20.9 against
* -20.3 dBm, and 1.13 against 1.00 dB of expansion beside a -25 dBm blocker).
xm2 tank gate2 fold nw sky130_fd_pr__pfet_01v8 w=696 l=0.15 nf=696
+ as=118.32 ad=114.84 ps=956.64 pd=925.68

* steadies the fold tank against the spread of M2's gate charge
xcfold fold vss sky130_fd_pr__cap_mim_m3_1 w=5.28 l=5.28
.ends rf_pair
