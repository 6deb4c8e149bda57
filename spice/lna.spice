* Folded LNA with its coils, well junctions and pad
.include lna_core.spice
.include coil.spice
.include wells.spice

.subckt lna rf_in rf_out vdd vss iref_n iref_p gain_low
xcore rf_pad rf_out vdd vss iref_n iref_p gain_low src fold tank pw nw tapn tapp lna_core
xwells pw nw vdd vss src fold wells

* DC block and gate coil on the board, the other coils lumped beside the core.
* The values are centred on the extracted core over the five corners in both
* modes, for the least margin on S21, S11 and the gain step.
xblock rf_in board board_cap
xlg board rf_pad coil ind=9.31n q=30
xls src vss coil ind=1.56n q=8
xlm vdd fold coil ind=3.76n q=8
xlo tank vss coil ind=5.51n q=8

* PAD AND ROUTES
* RF pad with its ESD-free landing, and the coil routes
cpad rf_pad vss 80f
cr_src src vss 20f
cr_fold fold vss 30f
cr_tank tank vss 30f
.ends lna
