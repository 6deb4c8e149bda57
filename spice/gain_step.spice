* Gain step: a control buffer and a steering pair that folds most of M1's current to vss
.subckt gain_step gain_low vdd vss fold tank gate2 iref_p feed nw

* In the low-gain mode M2 is turned off and a pair of pfet_01v8_lvt takes the
* fold at a fixed ratio, Mt to the tank and Md to vss. Both see one gate, one
* source and one well, so their currents divide by width whatever the corner
* and the signal, and the step follows the ratio and the fold's lower
* conductance. Every switch sits on a DC node: M2's gate, the pair's gate and
* M2's gate feed. The pair is off in the high-gain mode with its gate at vdd.

* CONTROL BUFFER
* Two inverters, no static current. The first, from the pin to steer, which is
* high in the high-gain mode, carries Cst, the pair's gates and the switches'
* gates, about 1.1 pF. Its pull-down is 16 um, because nfet_01v8_lvt has 524
* kohm um at 0.57 V, slow and cold, a 40 ns time constant, and the switch to
* low gain at ss, 0 C waits on it. pfet_01v8_lvt needs L 0.35 and has 82 kohm
* um there, so 4 um is ample. About 45 fF on the pin, gate area and overlaps
* by hand. The second, from steer to steer_b, is the pull-up's supply: 40 um
* of pfet_01v8_lvt, 3 kohm at ss, 0 C, in series with the pull-up, and a 4 um
* pull-down that only holds steer_b.
xbn steer gain_low vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4
xbp steer gain_low vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xcn steer_b steer vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xcp steer_b steer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8

* M2'S GATE
* In the low-gain mode the pull-up holds M2's gate at vdd, and the pass, in
* series with Rgp (two 2 um res_high_po segments, about 5 kohm), lets no
* current from it into the mirror. The pull-up's source is steer_b, not vdd:
* in the high-gain mode steer_b is at vss, so the pull-up sees its gate 0.3 V
* above its source, the gate2 side, and leaks 0.2 nA at fs, 70 C. From vdd,
* with 0 V of gate drive, it leaked 0.6 uA at ff, 70 C and 1.5 uA at fs, 70 C,
* more than the pass passes with its source at iref_p (0.3 V there) and 0.33 V
* of drive, and it lifted M2's gate to cut I2 by 28 % at ff_hot and by 96 % at
* fs_hot. Back in the high-gain mode Cg2 returns from vdd to the mirror's
* level through the pass's 17 kohm at tt (1700 kohm um at 0.47 V of drive) and
* Rgp.
xup gate2 steer steer_b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4
xpass iref_p steer feed vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20

* STEERING PAIR
* In M2's n-well bias, gate at vss when on. pfet_01v8_lvt at L 0.35 carries
* 4.6 uA/um at ss, 0 C against 10 uA/um at tt, where pfet_01v8 at L 0.15 falls
* from 3.5 to 0.6, so 78 um keeps the fold's conductance near 2 mS at ss, 0 C
* and low-gain S11 near -9 dB there. Width ratio 78/24 sets about 10 dB of the
* step, and the fold tank's loss the rest. Off, the pair adds about 80 fF to
* the fold and 20 fF to the tank. Drawn as one row of 13 fingers of 6 um.
* Junction areas and perimeters follow the drawing's extraction, because the
* model sweeps this schematic and the tank swings across Mt's drain junction.
xmt tank steer fold nw sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4
+ as=4.35 ad=3.48 ps=31.45 pd=25.16
xmd vss steer fold nw sky130_fd_pr__pfet_01v8_lvt w=54 l=0.35 nf=9
+ as=7.83 ad=8.7 ps=56.61 pd=62.9

* the pair's gate is AC ground for the common-gate pair, three times its 0.23 pF
xcst steer vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19
.ends gain_step
