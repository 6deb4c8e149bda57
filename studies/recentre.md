# Re-centring attempts

Run with studies/recentre.py, which edits the decks that signoff wrote for `make corners` or `make crossings` (lna_core extracted and merged) and reruns them in ngspice with their posts. It sets the coils, the bench reference currents and the length of the n-well divider's lower leg, and it can scale the multiplicity of M1, M2 and their reference units, with the extracted wiring capacitance that belongs to each. studies/recentre_coils.py searches the four coils for the least S21 and S11 margin over the five corners and the seven crossings. A scaled netlist stands for a core that was not drawn, so its figures are estimates. Power is the power-up testbench's figure at tt. Margins are to the specification's limits (S21 9 dB at tt and 6 dB elsewhere, S11 -8 dB, IIP3 -18 dBm).

## Near 0.6 mW

| attempt | core | change | power (mW) | S21 tt, least elsewhere (dB) | worst S11 (dB) | IIP3 tt, ss_cold (dBm) | worst NF (dB) | limiting row |
|---|---|---|---|---|---|---|---|---|
| 1 | as built at 378ee9a (M1 54 x 5 um, M2 696 x 1 um) | bench references 19 and 22 uA, n-well lower leg 2 um, coils searched (Lg 7.35, Ls 1.54, Lm 3.62, Lo 5.84 nH) | 0.652 | 8.22, 5.31 (ss_cold) | -7.29 (ff_hot) | -7.64, -15.60 | 4.92 (ss_hot) | S21 at tt, and S21 and S11 at the outer corners |
| 2 | 378ee9a with M1, M2 and both references scaled to 0.7 (not drawn) | bench references 19.5 and 22.7 uA, n-well lower leg 2 um, coils searched (Lg 9.71, Ls 1.64, Lm 4.40, Lo 6.76 nH) | 0.633 | 9.59, 6.48 (ss_cold) | -9.07 (ss_hot) | -7.14, -17.08 | 4.10 (ss_hot) | every row met, but S21 keeps 0.48 dB and IIP3 0.92 dB at ss_cold |
| 3 | drawn, M1 54 x 3.7 um, M2 522 x 1 um, n-well lower leg 2 um (at a3ff42e) | bench references 18.6 and 29.3 uA, coils searched (Lg 9.47, Ls 1.52, Lm 4.35, Lo 6.50 nH) | 0.622 | 9.23, 6.22 (ss_cold) | -8.31 (ss_hot) | -8.44, -16.72 | 4.29 (ss_hot) | S21 at tt keeps 0.23 dB and S11 at ss_hot 0.31 dB |
| 4 | as attempt 3 (at a3ff42e) | bench references 21.4 and 33.7 uA, Lg 9.50, Ls 1.63, Lm 4.38, Lo 6.42 nH (make corners) | 0.691 | 9.60, 6.54 (ss_cold) | -9.20 (ss_hot) | -6.07, -16.60 | 4.15 (ss_hot) | every margin held at the five corners, but beside a -25 dBm blocker at sf_cold the tone gained 1.13 dB (make crossings) |
| kept | drawn, M1 54 x 3.7 um, M2 696 x 1 um, n-well lower leg 0.52 um | bench references 21.4 and 25.3 uA, Lg 9.45, Ls 1.67, Lm 3.71, Lo 5.74 nH (make corners) | 0.709 | 9.56, 6.60 (ss_cold) | -9.36 (ss_hot) | -5.05, -15.87 | 4.39 (ss_hot) | S21 at tt (0.56 dB), which stops a lower power |

Attempt 2 showed that a smaller M1 at the same current density is what buys the gain back, because the gate's capacitance falls while the pad's stays, and the larger Lg keeps the input's Q. The drawn core takes that step with narrower fingers (3.7 um) rather than fewer, so that M1's rows keep their place. Attempt 4 also took M2 down to nine rows. It held every margin at the five corners at 0.691 mW, but the fold starved at sf_cold, so M2 keeps its twelve rows for 18 uW more.

Commands, from the project's root after `make corners` and `make crossings` (attempts 1 and 2 after `make pex_compare` at 378ee9a, whose merged decks are in build/cmp_merged/spec):

    python3 studies/recentre_coils.py NAME 'VARIANT' 40 [CORNERS]
    python3 studies/recentre.py NAME 'VARIANT' sp,noise,twotone,powerup CORNERS JOBS [BASE]

with VARIANT, for example, `{"irefn": 18.6, "irefp": 29.3, "lg": "9.471n", "ls": "1.522n", "lm": "4.354n", "lo": "6.495n"}` for attempt 3, and `{"m1": 0.7, "refn": 0.7, "m2": 0.7, "refp": 0.7, "irefn": 19.5, "irefp": 22.7, "rp2": 2, ...}` for attempt 2.

## IIP3 at sf_cold

sf moves nfet_01v8_lvt 27 mV fast and pfet_01v8 37 mV slow. At 0.57 V and 0 C the PMOS mirror's pin falls to about 10 mV, the bench sink runs in triode and M2 carries too little current for the folded signal, so the fold, not M1, sets the intercept. With M2 three times wider (not drawn, I2 0.48 mA, both tanks detuned) the same corner reads -7.8 dBm at an S21 of -9.9 dB, so M1 alone would hold the row.

| attempt | core | change | I2/I1 | IIP3 sf_cold (dBm) | what else moved |
|---|---|---|---|---|---|
| 1 | 378ee9a | n-well lower leg 2 um, coils searched | 0.34 | -19.79 | IIP3 at tt reads +0.15 dBm |
| 2 | 378ee9a | n-well on vss through its feed, bench iref_n 22 uA | 0.44 | -18.56 | S21 at tt 9.12 dB, under the 9.5 dB aim |
| 3 | 378ee9a | M2 and mirror_p 1.5 times wider (not drawn), n-well on vss | 0.41 | -19.74 | IIP3 at tt falls to -8.31 dBm |
| 4 | nine-row core at a3ff42e | M2 back to 696 fingers (not drawn), coils searched | 0.44 | -20.02 | power 0.709 mW |
| 5 | nine-row core at a3ff42e | bench iref_n 17 uA, coils searched | 0.42 | -20.21 | S21 at tt 8.93 dB |
| 6 | nine-row core at a3ff42e | n-well on vss through its feed | 0.36 | -20.62 | |
| kept | twelve-row core, n-well lower leg 0.52 um | | 0.45 | -20.20 | make crossings |

The row stays missed at sf_cold and is listed in signoff/pending.

## The blocker row at sf_cold

Gain change of the -60 dBm wanted tone beside a -25 dBm blocker at sf_cold, which the row holds within 1 dB.

| core | change | gain change (dB) |
|---|---|---|
| nine-row core at a3ff42e | as drawn (make crossings) | +1.13 |
| nine-row core at a3ff42e | bench iref_n 17 uA, coils searched | +1.20 |
| nine-row core at a3ff42e | n-well on vss through its feed | +1.03 |
| nine-row core at a3ff42e | M2 back to 696 fingers (not drawn), coils searched | +0.81 |
| twelve-row core, n-well lower leg 2 um (at a826f0d) | as drawn (make crossings) | +1.004 |
| the same | bench iref_p 27.5 uA | +0.975 |
| the same | n-well on vss through its feed | +0.918 |
| kept: twelve-row core, n-well lower leg 0.52 um | as drawn (make crossings) | +0.958 |

The n-well on vss through its feed would take the divider out of the body-bias block, so the lower leg was shortened to the rules' limit instead.
