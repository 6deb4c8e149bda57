# Gain step

The gain step gives the radio a low-gain mode for a strong blocker near the band. gain_low high turns M2 off and hands the fold to a steering pair of pfet_01v8_lvt, Mt (24 um) to the tank and Md (54 um) to vss, with their gates at vss. The input match and M1 are left as they are, so S11 and the noise of M1 hold in both modes. This note gives the budget that chose it, before the block was drawn.

## Switches at 0.6 V

We ran each candidate switch device alone at the operating point of the extracted core (`python3 studies/switch_sweep.py`, studies/switch_sweep.md).

| device, as it would sit | ss_cold | ff_cold | tt |
|---|---|---|---|
| nfet_01v8_lvt on vss, full drive, R_on (kohm um) | 524 | 21 | 63 |
| nfet_01v8_lvt from M2's gate to the mirror, R_on (kohm um) | 923 | 886 | 1697 |
| pfet_01v8 in M2's n-well bias, R_on near vdd (kohm um) | 123 | 25 | 37 |
| pfet_01v8_lvt in a vdd n-well, R_on near vdd (kohm um) | 82 | 22 | 32 |
| pfet_01v8, gate at vss, source at the fold (uA/um) | 0.61 | 6.78 | 3.53 |
| pfet_01v8_lvt L 0.35, gate at vss, source at the fold (uA/um) | 4.63 | 14.81 | 10.17 |
| off pfet_01v8 at the fold (fF/um) | 0.69 | 0.79 | 0.75 |
| off pfet_01v8_lvt at the fold (fF/um) | 0.61 | 0.80 | 0.72 |

Every RF node sits near a rail or near the middle of one. The gate is at about 0.5 V and the fold at vdd less 8 mV, where an nfet has no drive and a pfet half of it. The tank is at vss, where an nfet has full drive but 524 kohm um.

## Candidates

Each candidate was lumped into signoff's decks of the extracted core before the gain step (studies/gain_step_explore.py), and studies/gain_step_budget.md holds its figures at every corner. The hand budgets use the table above.

- **Tank shunt.** The output tank is about 340 ohm at 2.44 GHz with its load, so a 12 dB step needs about 110 ohm across it. nfet_01v8_lvt at 524 kohm um takes 4,800 um for that at ss_cold, and its 2.9 pF off would swamp the tank's own 0.76 pF. Rejected.
- **Input network.** A shunt at the gate is a switch at 0.5 V, where pfet_01v8_lvt has about half its drive. 440 ohm there costs about 3.5 dB of step, needs about 370 um and adds about 0.3 pF, against the 33 fF that the high-gain S21 margin leaves. An attenuator of L dB also raises NF by L dB. Rejected.
- **Current moved from M1 to M2.** Halving M1's reference gives only 2.8 dB of step at tt and takes S11 to -7.5 dB, and M1 expands more beside a blocker (+1.8 dB at -20 dBm). Rejected.
- **Switched well or mirror bias.** Each mirror sits in its device's well, so a well step moves both and the current holds. A mirror ratio step is the current move above. Rejected.
- **Steering at the fold.** M2 is turned off at its gate and a pair takes the fold at a fixed width ratio. The pair's devices share gate, source and well, so the split does not depend on the corner or the signal. The step is the ratio (about 10 dB) plus the loss into Lm, which grows as the pair's conductance falls below M2's. Every switch sits on a DC node (M2's gate, the pair's gate, the mirror pin), and the pair is off in the high-gain mode. Chosen.

Two pairs were budgeted, at tt, ss_cold, ss_hot and ff_cold (studies/gain_step_budget.md).

| pair | high-gain S21 cost at ss_cold | low-gain S11 at ss_cold | step, tt / ss_cold / ss_hot / ff_cold | low-gain supply at tt |
|---|---|---|---|---|
| pfet_01v8, 76/188 um | 2.0 dB | -12.3 dB | 13.1 / 13.3 / 13.5 / 12.3 dB | 0.69 mW |
| pfet_01v8, 56/112 um | 0.8 dB (Lm 3.5 nH) | -6.9 dB | 12.9 / 12.5 / 13.6 / 11.2 dB | 0.57 mW |
| pfet_01v8_lvt L 0.35, 26/54 um | 0.5 dB | -8.7 dB | 14.8 / 12.7 / 14.9 / 13.0 dB | 0.78 mW |

pfet_01v8 at L 0.15 carries a sixth of its tt current at ss_cold, so a pair small enough for the high-gain mode leaves the fold near 1 kohm there and M1's Miller capacitance takes low-gain S11 past -8 dB. pfet_01v8_lvt at L 0.35 carries half its tt current at ss_cold, so 80 um hold both. We drew 24/54 um, one row of 13 fingers of 6 um.

## Blockers in the low-gain mode

An output-side step leaves M1's gate swing as it is, about 230 mV peak to peak beside a -20 dBm blocker at every corner. M1 runs in moderate inversion with its gate held by the mirror, so its mean current rises with the swing (0.51 to 0.83 mA at tt, with the earlier fixed reference currents) and the wanted tone expands. In the high-gain mode the compression of the tank offsets it at tt (+0.02 dB, runs/blocker_tt.md), but in the low-gain mode the tank swing is 11 to 15 dB smaller and nothing offsets it. The pair does relieve the fold at ss_cold, where it carries about the same current as M2 but splits the folded blocker at a fixed ratio, and the expansion there falls from +1.6 dB (high gain) to +1.1 dB. No candidate above met the -20 dBm row at every corner, and the attempts on the drawn core are in doc/failures.md.

## Switching

| node | low gain | high gain | sized for |
|---|---|---|---|
| steer (first inverter's output, pair gates, Cst) | vss | vdd | 40 ns time constant at ss_cold through the 16 um pull-down |
| steer_b (second inverter's output, the pull-up's source) | vdd | vss | 3 kohm at ss_cold through the 40 um pfet, in series with the pull-up |
| M2's gate (Cg2 and M2, about 7 pF) | vdd through the 20 um pull-up from steer_b | the mirror, through the 100 um pass and Rgp (two 2 um segments) | no current in the low-gain mode, and about 22 kohm back to the mirror at tt |

The pass sits in series with Rgp, so that the pull-up holds M2's gate with leakage alone. A first cut put the pass across Rgp, which is about 20 kohm of res_high_po and not the 110 kohm we had assumed, and M2's gate then sat at 0.42 V at ss_cold, with M2 still conducting (doc/failures.md). The pull-up takes its source from steer_b, not from vdd, so that in the high-gain mode its gate sits 0.3 V above its source and it leaks 0.2 nA at fs, 70 C. From vdd it leaked 0.6 uA at ff, 70 C and 1.5 uA at fs, 70 C with 0 V of drive, more than the pass carries with its source at iref_p (0.3 V there), and it cut I2 by 28 % at ff_hot and by 96 % at the crossing fs_hot (doc/failures.md).

Going to low gain takes at most 650 ns (ss_cold), where the first inverter's pull-down is slowest. The return to high gain reads 0.96 to 1.28 us, and at ff_cold and ff_hot the gain is still 0.30 and 0.37 dB short at the end of the 1.5 us record, because Cg2 must come back 0.45 V from vdd through a pass that saturates near 3 uA with 0.45 V of drive. A pfet pass beside it mended the fast corners but not ss_cold (runs/gain_step_attempts.md), and the gap beside the pass has no room for it. The radio should allow more than 1.5 us after gain_low falls at fast corners.
