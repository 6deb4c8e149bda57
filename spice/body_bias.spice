* Forward bias of both wells from res_high_po dividers
.subckt body_bias vdd src pw nw tapn tapp vss

* Every resistor is written as the straight segments that are drawn, because
* each segment adds its end resistance.

* P-WELL
* The divider opens near 0.95 vdd with about 5 uA in it. The forward-biased
* sources and the vss dummies in the p-well draw about 1 uA at typical, so the
* feed is short and the well sits near 0.545 V.
xrn11 vdd rn1_1 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrn12 rn1_1 tapn vss sky130_fd_pr__res_high_po w=0.35 l=2
xrn21 tapn rn2_1 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrn22 rn2_1 rn2_2 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrn23 rn2_2 rn2_3 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrn24 rn2_3 rn2_4 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrn25 rn2_4 rn2_5 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrn26 rn2_5 rn2_6 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrn27 rn2_6 rn2_7 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrn28 rn2_7 rn2_8 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrn29 rn2_8 vss vss sky130_fd_pr__res_high_po w=0.35 l=25

* well feed, also limits the junction current when hot and fast
xrbn1 tapn rbn_1 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrbn2 rbn_1 pw vss sky130_fd_pr__res_high_po w=0.35 l=5

* body follows the degenerated source at RF, bottom plate on the damping side
xcbn pw damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* About 100 ohm in series with Cbn damps Ls against the p-well junction, which
* otherwise turns the source capacitive from 8 GHz and takes |S11| past 1.
xrdamp damp src vss sky130_fd_pr__res_high_po w=5.73 l=0.52

* N-WELL
* The lower leg is one 0.52 um segment, the shortest that Magic's rules take at
* 0.35 um width, so the open-circuit n-well sits within a few mV of vss and
* M2's source junction alone lifts it (about 45 mV at typical). At the slow,
* cold corners that current is small, so the well stays near 10 mV against 34 mV
* with a 1:18 divider. M2 gains a fifth of its current at ss_cold, and the fold
* at sf, 0 C holds beside a -25 dBm blocker.
xrp11 vdd rp1_1 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp12 rp1_1 rp1_2 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp13 rp1_2 rp1_3 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp14 rp1_3 rp1_4 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp15 rp1_4 rp1_5 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp16 rp1_5 rp1_6 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp17 rp1_6 rp1_7 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp18 rp1_7 rp1_8 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp19 rp1_8 rp1_9 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp110 rp1_9 rp1_10 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp111 rp1_10 rp1_11 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp112 rp1_11 rp1_12 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp113 rp1_12 rp1_13 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp114 rp1_13 rp1_14 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp115 rp1_14 rp1_15 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp116 rp1_15 rp1_16 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp117 rp1_16 rp1_17 vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp118 rp1_17 tapp vss sky130_fd_pr__res_high_po w=0.35 l=16
xrp21 tapp vss vss sky130_fd_pr__res_high_po w=0.35 l=0.52
xrbp1 tapp rbp_1 vss sky130_fd_pr__res_high_po w=0.35 l=12.5
xrbp2 rbp_1 rbp_2 vss sky130_fd_pr__res_high_po w=0.35 l=12.5
xrbp3 rbp_2 rbp_3 vss sky130_fd_pr__res_high_po w=0.35 l=12.5
xrbp4 rbp_3 nw vss sky130_fd_pr__res_high_po w=0.35 l=12.5

* grounds the n-well at RF, so gmb2 adds to gm2. The drain junction of M2 couples
* the tank swing into the well, so the bypass is large (four 27.5 um units).
xcbp1 nw vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xcbp2 nw vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xcbp3 nw vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xcbp4 nw vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
.ends body_bias
