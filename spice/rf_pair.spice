* Common-source M1 in the isolated p-well folded into common-gate M2 in its own n-well
.subckt rf_pair gate src fold gate2 tank pw nw vss

* 0.5 um fingers at L = 0.25 give the most current at vgs = 0.5 V with the p-well
* forward biased. At 3.1 uA/um (p-well near 0.53 V, tt) fT is about 7.6 GHz, and
* 240 um carries I1 near 0.75 mA.
xm1 fold gate src pw sky130_fd_pr__nfet_01v8_lvt w=240 l=0.25 nf=480
+ as=34.9 ad=34.8 ps=140.8 pd=139.2

* 1 um fingers at minimum L give the most current for pfet_01v8 (0.9 uA/um at
* vsg = 0.48 V with the n-well 0.53 V below the source, tt), so I2 near 0.6 mA
* takes 696 um
xm2 tank gate2 fold nw sky130_fd_pr__pfet_01v8 w=696 l=0.15 nf=696
+ as=101.2 ad=100.9 ps=204.4 pd=201.8

* trims Ctot against Lg and Ls for the input match
xcadd gate src sky130_fd_pr__cap_mim_m3_1 w=3.68 l=3.68

* steadies the fold tank against the spread of M2's gate charge
xcfold fold vss sky130_fd_pr__cap_mim_m3_1 w=5.28 l=5.28
.ends rf_pair
