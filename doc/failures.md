# Design failures

Each entry gives what failed, its cause and the fix. Figures name the run that made them.

## Kit well diodes break the operating point

The p-well solved at 0.12 V where its divider and feed set 0.44 V, and the node's currents did not sum to zero (2 uA entered through Rbn and no device took it). Removing the p-well junction from wells.spice restored 0.444 V, and the solution moved with the solver (KLU 0.07 V, sparse 0.12 V).

- Cause: the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` and `..._pd2nw` take area in um2 for their junction data (0.38 fF/um2 gives 163 fF for the planned 352 um2 well, as measured at 1 GHz) but carry `rs = 900e-12`, which ngspice divides by that area. The series conductance of about 4e11 S leaves the well node with no significant digits.
- Fix: every testbench sets `rs = 0` on the two diode models with `altermod` before its first analysis. A few picoohms in series carry no physics, and the junction capacitance and current are unchanged. Found by hand runs of the operating point at tt, 0.6 V, 27 C.

## Bench reference sources lost compliance

The first bench sources (pfet_01v8_lvt and nfet_01v8_lvt, W = 50 um, L = 0.5 um) gave 19.8 uA in place of 30 uA into iref_n at 0.48 V, since drain-induced lowering at L = 0.5 um left them short of saturation with 0.12 V across.

- Fix: W = 400 um and L = 2 um, which hold 25 uA at 0.1 V across. The NMOS side is now set to 35.5 uA, so that about 29 uA reaches iref_n at tt in the power-up testbench (29.4 uA, `signoff run signoff/clinicfold.toml`).

## First cut short of the typical gain

The first cut (M1 302 um, I1 0.46 mA, p-well 0.45 V, coils from the budget) gave S21 of -1.8 dB at tt. Three changes brought it to 9.15 dB (`signoff sim signoff/clinicfold.toml sp --corner tt`):

- The n-well and M2's gate were not at RF ground. With 1.8 pF and 3.2 pF, the n-well swung 0.77 V and gate2 0.31 V for 2 V on the fold (AC runs by hand at tt, 1 V of source EMF), because M2's drain junction and Cgd couple the tank into both. Cbp and Cg2 are now 6 pF each.
- M1 ran at 2.1 uA/um with fT near 5.7 GHz. The p-well divider now opens at 0.57 V (clamped near 0.53 V), and M1 is 240 um with a 1:30 mirror, so it runs at 3.1 uA/um with fT near 7.6 GHz.
- The coils and the MIM tap were tuned together on the schematic at tt for S21 at 2.44 GHz with S11 below -9.5 dB over the band.

The first cut lands away from the budget point: I1 is 0.76 mA and I2 0.63 mA against 0.70 mA and 0.55 mA, the supply power is 0.86 mW against 0.78 mW (the limit is 1.2 mW), and S21 is 9.15 dB against the budget's 10.5 dB. The Q of 8 of the fold and output coils costs most of the gain. With ideal coils the same circuit gives 13.4 dB, so the margin on the 9 dB row is only 0.15 dB.

## Floorplan parasitics in the first cut

The first cut planned 352 um2 of p-well where 480 fingers of 0.5 um draw about 700 um2, and a 5 pF Cin whose bottom plate put about 48 fF on the gate. With these in the schematic S21 fell to 7.4 dB at tt (`signoff sim signoff/clinicfold.toml sp --corner tt`).

- M1 moved to 5 um fingers, which carry the same current density as 0.5 um fingers at half the drawn area per um, so the p-well is 363 um2 as drawn. At L = 0.25 um they cost 0.7 GHz of fT against the 0.5 um fingers (6.96 against 7.65 GHz at 3.1 uA/um), while at L = 0.2 um they give 8.1 GHz and gm/Id of 18, so M1 is 54 fingers of 5 um at L = 0.2 um. Hand sweeps of one device at tt and ss_cold chose the finger (ngspice on the kit's models, not recorded in runs/).
- The DC block moved off-chip beside the gate coil, which frees 2,500 um2 of MIM and its plate on the gate, and Cadd went to zero in the match.
- The coils and the tap were recentred on all five corners and the three crossings at once, for the least margin over S21 and S11.

## Reference pins leave the rails at slow corners

At ss_cold, iref_n sits 0.048 V below vdd and iref_p 0.014 V above vss (`signoff run signoff/clinicfold.toml`, runs/signoff_table.md), against the project's own 0.1 V rows. The kit devices at slow and cold need more gate drive than the rail leaves. With its gate at 0.11 V, pfet_01v8 carries 0.064 uA/um at ss_cold against 0.9 uA/um at tt, and nfet_01v8_lvt at the same gate voltage carries about half its typical density. Three attempts were run on the schematic of the floorplanned circuit (`signoff sim signoff/clinicfold.toml sp powerup --corner tt,ss_cold,ss_hot,ff_hot --samples 0` on a copy of the project with each change, recorded in runs/reference_pins/):

1. M1 at lower density, 81 fingers with three mirror units (ratio kept at 27). The iref_n headroom at ss_cold rose from 0.046 to 0.059 V, and S21 at tt fell to 6.9 dB before retuning because Ctot grew by half.
2. The p-well divider opened to vdd (lower leg removed). The headroom at ss_cold rose to 0.051 V, with 2.8 uA of body current at ff_hot.
3. The n-well feed returned to vss (upper leg removed). iref_p rose from 0.012 to 0.019 V at ss_cold and from 0.088 to 0.101 V at ss_hot, and S21 at ss_cold rose by 1.4 dB. The n-well then sits at 18 mV at tt, below the tank's swing, which moves the IM3 onset of the next note far below the testbench level.

No change of density or well bias inside the rail brings either pin 0.1 V inside the rails at ss_cold. M1 would need about four times and M2 about fourteen times less current density (studies/device_sweep.md), so both rows stay listed as out of reach. Part of attempt 3 was kept: the n-well divider's lower leg is now 16 um in place of 32 um, which adds 0.2 dB of S21 at ss_cold.

## IM3 steps up when the tank swing reaches the n-well

With the floorplanned circuit the level sweep at tt rose 20 dB in IM3 between -42 and -41 dBm per tone and settled on a second line near -16.5 dBm (`make linearity` before the drawn junctions entered the schematic). At ss_cold, where the gain is 3 dB lower, it stayed on one 3:1 line up to -38 dBm.

- Cause: M2's drain, the tank, swings above its own n-well. The tank sits near 9 mV (I2 through Lo's loss) and the n-well near 65 mV, so the drain is reverse biased against its body by only about 55 mV. Above -41.5 dBm per tone the envelope peaks cross zero drain-to-body bias, and the kit's BSIM4 model of pfet_01v8 changes sharply there.
- Shown by block runs: with M2 replaced by a linear source of its own gm, gmb and gds the step vanishes (IIP3 -5.4 dBm flat from -50 to -35 dBm), while a linear M1 keeps it. M2 alone with two tones on its drain (studies/m2_drain_twotone.md, `PYTHONPATH=. python3 studies/m2_drain_twotone.py`) shows IM3 jumping 33 dB between 30 and 35 mV per tone, where the drain peak passes the n-well at 65.6 mV, with or without the drain junction in the model, and no jump up to 50 mV per tone with the n-well at 120 mV. Removing GIDL (agidl = 0) or the drain junction capacitances does not move it, so the change lies in the intrinsic model.
- Why holding the p-well at its DC value removed it: it cut the gain by 1.7 dB, so the tank peak stayed below the n-well at -40 dBm.
- Raising the n-well to 0.096 V moved the step at tt above -38 dBm, but IIP3 at ss_cold fell to -18.8 dBm and S21 at ss_cold to 6.17 dB, both rows of the specification, so the circuit was not changed for it.
- The drawn drain junction removes it. Magic counts the gate edges into M2's drain perimeter (926 um against 202 um before), and with that junction on the drain the block run stays smooth through the crossing (last column of studies/m2_drain_twotone.md). With the drawn junctions in the schematic, the sweeps at tt and ss_cold follow one 3:1 line from -60 to -35 dBm (runs/linearity_tt.md, runs/linearity_ss_cold.md). The sweep is rerun whenever M2, its junctions or the n-well bias change, because the step returns if the junction model on the drain does.

## The two-tone window depends on the time step

At tt the IM3 at -45 dBm lies 80 dB below the tones, and the two-tone bench read IIP3 -6.8 dBm with 2 ps steps, -5.7 dBm with 1 ps, -5.1 dBm with 0.5 ps and -4.8 dBm with 0.25 ps (hand runs of the bench deck at tt with each maximum step). Forcing the steps with breakpoints every 0.5 ps made it worse, because ngspice restarts its integration at each breakpoint, which left a floor near -146 dBm of IM3. A 4 us run with 10 ps steps before the window showed the n-well falling 21 mV and IIP3 moving to -17.8 dBm. With 4 ps steps the well fell 9 mV, and over 250 ns it fell 2.4, 1.2, 0.6 and 0.3 mV at 4, 2, 1 and 0.5 ps, so the drift is a truncation error that halves with the step and no bias shift of the circuit.

- Fix: the bench takes steps of at most 0.5 ps from the start, with no breakpoints, and the long run that checks it does the same for 4 us (runs/twotone_long.md).

The long run at tt then read IIP3 -3.16 dBm against -3.90 dBm from the bench, 0.74 dB apart. Windows taken along the long run read -3.89 dBm from 20 ns, -3.17 dBm from 100 ns, between -3.03 and -3.16 dBm from 200 ns to 4 us, so the bench's 20 ns had not let a fast transient of the tones die out.

- Fix: the bench settles for 100 ns before its window.

The step dependence came with the default Newton tolerances, and the bench now tightens them (CI ran past its two hours).

## The drawn junctions load the p-well

The first extraction of the drawn core put the p-well at 0.49 V against 0.55 V on the schematic, and iref_n 0.09 V below vdd at tt. Magic counts the gate edges into each finger's perimeter (5.29 um for a 5 um finger), so M1's source perimeter came to 296 um against 26 um in the schematic, and the shorted dummies at the row ends add 25 um2 and 185 um of n+ on vss inside the forward-biased p-well.

- Fix: rf_pair.spice, mirror_n.spice and mirror_p.spice carry the extracted areas and perimeters, and mirror_n lists the dummies, which LVS drops. The p-well divider now opens near 0.95 vdd with about 5 uA in it and the feed Rbn is 10 um long, so the p-well sits at 0.546 V at tt and the body current at ff_hot is 10 uA.

## The damped source network

With the drawn junctions the schematic fell to K = -0.8 at 9.8 GHz, where Ls resonates with the p-well junction through Cbn and |S11| passes 1. A resistor of about 100 ohm (res_high_po, 5.73 um wide) in series with Cbn took K back to 6.2 at tt and cost no gain, since the p-well still follows src within 3% at 2.44 GHz.

## Wire loads inside the drawn cell

The floorplan's wire loads were ideal capacitors inside lna_core, and lvs refuses a schematic that holds ideal elements. They left lna_core once the core was drawn, and the extraction now carries the wiring.

## First drawn core failed four layout rules

The first passes of `make layout` failed Magic's full rules or the kit's KLayout deck (`signoff run` with `--only drc,lvs` on a copy of signoff/lna_core.toml that names build/layout/lna_core.gds) in four places:

- Via 1 on the 0.23 um source and drain strips of the generators (via.5a). A cut must be overhung on two opposite sides, and the strip is narrower than the 0.26 um via tile. Fix: metal 1 is widened to 0.32 um under each via.
- Cfold stood 0.96 um from Cdec's capm, and capm.11 asks 1.34 um to unrelated metal 3. Fix: Cfold moved up by 0.6 um.
- A via 4 on a Cbp top plate overlapped the contact inside the MIM cell, which Magic refuses between cells. Fix: the via lands on a metal 4 tab above the top unit.
- The shared vss plate of Cg2 and Cbp started 0.08 um inside the units' own plates and left a notch that the KLayout deck read as 0.5 um between bottom plates (capm.2b, 1.2 um). Fix: the shared plate covers the units' edges.

## Rdamp at l = 0.5 um fails Magic's full rules

Drawn as the schematic gives it (sky130_fd_pr__res_high_po_5p73, w = 5.73 um, l = 0.5 um), Rdamp fails P+ poly.1a in Magic's full rules (`signoff run signoff/lna_core.toml --only drc,lvs`). Magic reads a body of length l as l - 0.16 um of xhrpoly and applies the 0.35 um width rule in both directions, so the kit's own generator fails at its minimum length. The KLayout deck passes it.

- Fix: Rdamp is 0.52 um long in the schematic and the drawing, which adds about 1 ohm.

## The extracted core is unstable

Extracted (`signoff run signoff/lna_core.toml`), the amplifier shows K between -2.4 and -1.7 from 5 to 7 GHz at tt, ss_cold and ff_hot, with |S22| up to 1.013, and S21 of 9.06, 1.86 and 11.66 dB. Hand runs of the extracted sp deck at tt, each with one change, show two causes:

- Magic extracts M2 as 696 one-finger devices. Each carries the model's body resistance network (rbodymod = 1, 50 ohm per branch), so in parallel the body of M2 sees about 0.07 ohm, where the schematic's single device with nf = 696 sees 50 ohm. The extracted deck with M2 put back as one device gives K = 2.07 and S21 = 7.2 dB, which the schematic with the extracted wiring capacitances reproduces (K = 2.1, S21 = 7.2 dB). The small-signal parameters of one finger times 696 equal those of the single device at the operating point, so the difference lies in the body network alone.
- The fold and tank couple through 149 fF in the drawing, of which 108 fF are the generator's own source and drain contacts. On the first extraction (176 fF, before the straps were moved apart) with the damping resistor added, removing that coupling from the deck raised K from -2.7 to 1.36.

Neither the wells' own resistance under the fingers nor the ring taps are extracted, so which body network is nearer the silicon is not known here, and the core must be stable with the extracted one. At tt, without retuning the coils, two thirds and one half of M2's fingers in the present extraction gave K = -1.04 and -0.25. On the first extraction with the damping resistor, 100 ohm between gate2 and its bypass gave K = 1.15 at 5.6 dB of S21, and 500 ohm across the tank gave K = 1.74 at 5.4 dB.

The mechanism: above the fold's resonance the fold is capacitive, so a drain swing coupled onto M2's source through the fold-tank capacitance comes back from M2 as a negative conductance at the drain, about -gm2 Cft / (Cft + Cfold). With the body of every finger grounded, gm2 + gmb2 is large enough to take the output past |S22| = 1 from 5 to 7 GHz. Away from that, both ports are nearly lossless reactances at 10 GHz (|S11| = 0.999, |S22| near 1), so K stays low there even with the coupling gone (K = 1.49 at 10.7 GHz in a deck with the coupling removed).

Hand runs of the extracted sp deck (the deck that `signoff sim signoff/lna_core.toml sp` writes, edited by hand from a158592 on and not kept; tt unless named, coils of the schematic):

1. Contacts at the strip ends. The generator put metal 1 along every source and drain strip of M2. Drawn with the metal 1 contact at one end of each strip (viasrc -1, viadrn +1: fold at the bottom, tank at the top), adjacent strips face each other only in local interconnect. The fold-tank coupling fell from 149 to 78.5 fF (0.155 to 0.071 fF a finger, Magic on one row). K = -0.01 at 10 GHz, S21 9.43 dB. Kept.
2. A 20 ohm res_generic_po between M2's gates and Cg2. K = 1.64 at 10 GHz at tt, but S21 fell 0.6 dB at tt and 0.7 dB at ss_cold, and ss_cold could no longer reach 6 dB with the coils retuned (5.66 dB at best). Dropped.
3. Rs in series with C2, C2 enlarged to 8 um. A resistor of 50 to 100 ohm under C2's bottom plate makes the output lossy far above the band (C2 is several hundred ohm at 2.44 GHz) and cost under 0.1 dB in band in these runs. K rose to between 2.1 and 2.6 at all five corners, with its minimum moved into the band (2.5 to 2.9 GHz). Kept: Rs is res_generic_po 1 x 1.65 um (about 80 ohm).

- Fix: items 1 and 3, with the coils recentred on the extracted core over the five corners and the three crossings (Lg 7.36 nH, Ls 1.29 nH, Lm 3.96 nH, Lo 5.29 nH). signoff/clinicfold.toml now lists lna_core with its layout, so every row is judged extracted.

## Zero-area dummies in the extraction draw body current

Extracted, the p-well sat 31 mV lower than on the schematic at ss_cold (0.519 against 0.550 V), and S21 there was 3 dB lower. The p-well fed 1.9 uA against 0.33 uA. Splitting the p-well's loads in the extracted deck (a hand edit of the sp deck at ss_cold, not kept) found 0.39 uA in each of six shorted dummies and nearly nothing in M1. Magic gives the whole n+ area of a net's shared diffusion to one device (as = 17.4 um2 on one vss dummy) and writes as = 0 and ps = 0 on the others. The kit's BSIM4 cards (perMod = 1) take the gate edge off a perimeter that was given, and with ps = 0 a device at vbs = 0.52 V then carries 265 nA against 2 nA for the same device with its own area (one device, ss, 0 C).

- Fix: row B's six end dummies share no diffusion with a mirror unit, so their strips and gates are tied to the p-well at its tap ring. Their junctions carry no bias, which also takes about 19 um2 of forward-biased n+ off the body current. Row A keeps its two vss dummies beside the mirror units, and one of them still extracts with ps = 0.


## The channels alone miss the intercept

The first model held only the drain currents of M1 and M2 as nonlinear, with their second and third derivatives from the block sweeps and the network of the extracted amplifier. It read IIP3 -6.3 dBm at tt against -4.1 dBm from the two-tone bench, 2.2 dB off, and -5.6 dBm on the schematic core against -0.3 dBm (hand runs of the model's decks on the netlists of `signoff sim signoff/clinicfold.toml twotone --corner tt`, with and without `--schematic`).

- Cause: M2's gate and drain charges and its source junction, which the n-well biases forward by about 0.53 V, carry IM3 currents of the same size as the channels, and they partly cancel. Taking one element out at a time at tt moves the intercept from -4.1 dBm to between -3.6 and -7.7 dBm. A schematic two-tone run with M2's junction areas set to zero read -1.5 dBm against -0.3 dBm.
- Fix: the block sweeps also record each device's terminal charges, its junction currents and its junction capacitances, and the model carries every one of them as a nonlinear current or charge at its terminals. It then reads -4.11 dBm at tt and lies within 1.4 dB of the two-tone bench at every corner (runs/model.md against runs/signoff_table.md).

## The planted model fault ran out of time in CI

In the CI run of a fresh clone at bfc35ee (`bash .ci/run`, 8,297 s, exit 2), the fault m2_length_schematic_only ended in an error: signoff had not finished its run after 60 minutes. The spec group and the other faults behaved as listed.

- Cause: signoff gives each fault run 60 minutes at patience 1. This fault reruns the model bench at the five corners, and the bench's own two-tone transient on the extracted core takes about 45 minutes on one core. With the fit, the extraction and a loaded machine, that is more than the hour.
- Fix: `patience = 3` in signoff/clinicfold.toml, which triples every time-out. No row and no limit changed. That the fault is caught rests on a hand fit at tt (model IIP3 -9.2 dBm against -4.1 dBm from the two-tone) until a CI run finishes it.

That fix was not enough (next note).

## CI ran past its two hours

The CI run of a fresh clone at 3f1387a did not finish within its 7,200 s. In the run of bfc35ee the spec group alone took 4,656 s, and the fault m2_length_schematic_only, which signoff runs two corners at a time, had reached four of its five corners after an hour.

- Cause: the two-tone transient of the extracted core. Magic extracts M2 as 696 one-finger devices, and the bench took 300,000 steps of 0.5 ps with two Newton iterations each, about 44 minutes a corner with the machine full. The IM3 at rf_out is under a microvolt, and the default Newton tolerances (reltol 1e-3, vntol 1 uV) stop short of it. The small steps only hid that. At those tolerances the n-well drifts in proportion to the step (The two-tone window depends on the time step), and the IIP3 moved by up to 0.18 dB between 0.5 and 2 ps.
- Fix: the bench sets reltol 1e-6 and vntol 1e-10 and takes steps of at most 3 ps. That costs about 165,000 iterations, against 600,000 before, and at 3 ps the IIP3 lies within 0.09 dB of 0.5 ps steps at the same tolerances at every corner.

The figures are IIP3 in dBm from hand runs of the bench deck as `signoff sim` wrote it, extracted, with the .options and .tran lines changed and signoff's .spiceinit. For speed the hand runs merge M2's identical fingers into instances with m=. At the defaults and 0.5 ps they give the CI figures of bfc35ee to the fourth decimal, and the last column is the drawn netlist in the CI run of 8853b55.

| corner | defaults, 0.5 ps | defaults, 2 ps | tight, 0.5 ps | tight, 2 ps | tight, 3 ps | tight, 4 ps | tight, 3 ps, CI |
|---|---|---|---|---|---|---|---|
| tt | -4.12 | -4.09 | -4.16 | -4.19 | -4.14 | -4.14 | -4.17 |
| ss_cold | -17.03 | -16.89 | -17.09 | -17.10 | -17.15 | -17.32 | -17.16 |
| ss_hot | -5.74 | -5.60 | -5.81 | -5.85 | -5.86 | -5.97 | -5.88 |
| ff_cold | -5.53 | -5.35 | -5.57 | -5.52 | -5.48 | -5.50 | -5.48 |
| ff_hot | -4.60 | -4.75 | -4.53 | -4.49 | -4.45 | -4.36 | -4.49 |

- The IIP3 margin at ss_cold is 0.84 dB (it was 0.97 dB), and the model's error at ss_hot is 1.48 dB (it was 1.35 dB). No row changed state.
- Hand runs of a deck that signoff wrote need its .spiceinit (HSPICE compatibility, one thread), which signoff passes through SPICE_USERINIT_DIR. Without it the four outer corners read 0.3 to 0.5 dB lower, and the first version of this table was made that way.
- `patience = 2` replaces 3, and the benches' own time-outs go back to signoff's default. The CI run of 8853b55 took 3,332 s, with 1,465 s for the spec group and 1,831 s for the faults.

## The faster two-tone bench has an IM3 floor

`make linearity JOBS="-j 6"` with the bench of 8853b55 (extracted, run at 97f4f68) read IIP3 -4.17 dBm at -45 dBm per tone, but IM3 only fell to -142.6 dBm at -60 dBm, where the earlier bench read -161.9 dBm. IIP3 there read -13.8 dBm, and the IM3 slope from -60 to -50 dBm was 1.14. The same `make linearity` run at ss_cold read -17.16 dBm at -45 dBm and -18.77 dBm at -60 dBm, where the floor lifts IM3 by about 3 dB above its 3:1 line. Neither sweep was kept as a record, so runs/linearity_tt.md and runs/linearity_ss_cold.md stay the earlier sweeps.

- Cause: ngspice's `linearize` puts the output on a 1 ps grid by linear interpolation. With 3 ps steps that grid falls between the simulator's points, and the local truncation control shortens a step now and then, so the interpolation error changes pattern along the run and spreads over the spectrum, near 92 dB below the tones. With 0.5 ps steps every other output point lay on a simulator point.
- Shown by hand runs of the deck at -60 dBm on the merged netlist at tt: 3 ps steps read IM3 -142.9 dBm, 2.5 ps steps on a 2.5 ps grid -148.3 dBm, and 2 ps steps on the 1 ps grid -161.9 dBm, with no step shortened. 0.5 ps at the default tolerances read -161.9 dBm. At -45 dBm the 2 ps run shortened about 2,300 steps, up to the end of the window, and still read within 0.05 dB of 0.5 ps.
- First fix, 2 ps steps: on the merged netlist (`signoff sim signoff/clinicfold.toml twotone --corner tt,ss_cold --at pin=-60,-45`, at 7dec429) IM3 at tt fell to -161.85 dBm at -60 dBm. The level sweep at the five corners then showed an error near -147 dBm that moved from level to level (IIP3 -4.97 dBm at -55 dBm and -4.28 dBm at -50 dBm, against -4.03 dBm at -45 dBm, at tt).
- Fix: the bench takes steps of at most 1 ps, the grid that linearize interpolates onto. At tt (`signoff sim signoff/clinicfold.toml twotone --corner tt --at pin=-55,-50 --at step=1p,2p`, at 5b5984e with the step made a parameter) IM3 reads -147.12 and -132.13 dBm at -55 and -50 dBm with 1 ps, on the 3:1 line through -45 dBm within 0.05 dB, against -145.29 and -131.67 dBm with 2 ps. One run takes about 40 s of one core.

## The wells were counted twice

Magic extracts each well's junction as a fixed capacitor (46.5 fF from the p-well to vdd, which is the deep n-well, and 412.8 fF from the n-well to vss), and spice/wells.spice adds the kit's pw2dn and pd2nw diodes with the whole drawn areas, so every extracted run carried both.

- Fix: scripts/pex.py leaves Magic's two capacitors out of the netlist that the benches simulate (`--drop pw:vdd --drop nw:vss` in make pex). The kit diodes stay, because they carry the junctions' forward current and a capacitance that follows the bias.
- Effect (`signoff sim signoff/clinicfold.toml sp noise` at the five corners on the merged netlist with and without the two capacitors, at 7dec429): S21 moves by -0.05 to +0.01 dB, worst S11 by up to +0.09 dB (-8.57 dB at ss_hot), and NF by under 0.01 dB.

## Gate edges as kit diodes stop the power-up transient

The kit's MOS cards leave the gate-edge saturation current (JSWGS) unset, so 300 um of n+ gate edge on src and vss in the p-well and 722 um of p+ gate edge on fold and vdd in the n-well carry no forward current. We tried to add them to the power-up testbench as the kit's pw2nd_05v5 and pd2nw_05v5 diodes with the edge length as the perimeter (hand edits of the deck that `signoff sim` wrote at tt, run with its .spiceinit).

- The n-well edges ran, and at tt moved the n-well from 63.2 to 87.2 mV and the body current from 2.45 to 2.78 uA. The 30 um on vss in the p-well ran too (2.86 uA with the n-well edges).
- With the 270 um on src, from the p-well to src or to vss, every run stopped at about 212 ns of the supply ramp with "timestep too small". Gear integration, an area of 1 or 100 um2 in place of 0.001 um2, the kit's lvt variant of the diode and altermod of rs, cj, cjsw, ik and tt did not change that. A small deck showed that altermod leaves those diodes' capacitance unchanged, so the altermod attempts tell nothing.
- Started from the operating point at full supply instead of the ramp, the power-up testbench runs with all four diodes on their own nets. `make gate_edges` (runs/gate_edges.md) records it against the testbench as it stands, started the same way: the body current at ff_hot rises from 9.44 to 11.95 uA, and the gain after power-up at ss_cold falls from 6.55 to 5.77 dB, under the 6 dB of the S21 row.
- The gate edges stay out of the signed-off netlist, because the kit's MOS cards give them no current and the field-sidewall diode is an upper bound. The bound is stated beside the body current in the README, and the S21 margin at ss_cold does not cover it.

## The flat extraction was too slow to change

Magic extracts a kit generator's device as one instance a finger, so the extracted core held 790 BSIM4 devices, 696 of them M2's. One two-tone run took about 11 minutes in CI.

- Choice: the benches simulate the project's own netlist, written by scripts/pex.py from signoff's extraction and named by the `extracted` key of signoff/clinicfold.toml. Identical fingers on the same nets, in the same orientation and with the same junction areas, become one instance with m = N, so M2 is four instances and the core 21. M2 was not redrawn as fewer and wider fingers, because that would change the drawn device (its gate resistance and junctions) and the coil centring of the extracted core, and even 8 um fingers would still extract as 87 devices.
- The merge is exact for the simulator. In runs/pex_compare.md (`make pex_compare`, with the 1 ps two-tone testbench) every figure of the four benches agrees to the printed digit at the five corners, IIP3 included, and the four benches took 247 CPU-seconds against 8,744. With the earlier 2 ps steps IIP3 differed by up to 0.033 dB (tt).
- Mismatch: fingers under one m share one draw, and the kit scales each device's mismatch by 1/sqrt(l w mult), so every merged instance carries mult = N. With m alone a group of 336 fingers would draw one finger's spread, 18 times its own. Over the 20 fixed-seed samples at tt the merged netlist gives S21 from 9.456 to 10.111 dB with a sigma of 0.181 dB, and the flat one from 9.452 to 10.206 dB with 0.194 dB. signoff/clinicfold.toml judges the mismatch row on the merged netlist, and signoff/lna_core.toml still simulates signoff's flat extraction at three corners.

## The model swept a wider device than the core holds

The model read IIP3 above the two-tone bench at every corner, by 1.42 dB at ss_hot and 1.16 dB at ff_cold but 0.04 dB at tt (`signoff sim signoff/clinicfold.toml model --corner C --samples 0 -j 1` at 7dec429). In the ss_hot two-tone deck, with the DC point held within 1 nV, a linear copy of everything in wells.spice moved the bench 0.13 dB away from the model and linear vss dummies moved it by 0.02 dB, so neither is the cause there.

- Cause: the kit scales each instance's corner shift of the threshold (delvto of nfet_01v8_lvt and pfet_01v8) with that instance's own w. The block sweeps held rf_pair as one device of w = nf x finger, while Magic extracts one-finger devices. At the ss_hot operating point the schematic M2 carried 0.684 mA against 0.625 mA for the extracted fingers, and M1 0.617 against 0.597 mA. At tt the shift is zero.
- Fix: the model sweeps rf_pair with every multi-finger device written as m = nf fingers of its share of w, areas and perimeters (with mult = m), which gives the extracted fingers' currents to six digits. The error is now 0.04, 0.03, 0.05, 0.02 and 0.42 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot (same command at 33742c4).
- The rest at ff_hot is the vertical PNP from fold into the n-well. A linear copy of it in the ff_hot two-tone deck moved the bench from -4.40 to -4.04 dBm against the model's -3.98 dBm, and the NPN moved it by under 0.01 dB. The PNP is not in the model yet.
- The model's NF fell with the fingers (3.07 to 2.98 dB at tt, 4.20 to 3.97 dB at ss_hot) and now lies 0.28 and 0.23 dB under the noise bench (3.26 and 4.20 dB).

## The planted model fault went quiet on the merged netlist

With the benches on the project's own netlist (the `extracted` key), signoff checks at every run that the netlist is an extraction of the schematic. The fault m2_length_schematic_only lengthens M2 to 0.18 um in rf_pair's schematic alone, so signoff refused every bench with "build/pex/lna_core.spice is not an extraction of this cell" and model_iip3 gave no value, which its fault check does not count as a catch (`signoff run signoff/clinicfold.toml`, before the fix).

- The slip is still stopped, by signoff's netlist check, but no row fails. The fault stays as a listed miss in signoff/pending.
- A second fault of the same kind, m2_perimeter_schematic_only, enters M2's source and drain perimeters in the schematic without the 696 um of gate edge, which the netlist check does not compare. The model's sweeps then read IIP3 -20.14 dBm at tt against -4.04 dBm from the two-tone testbench (`signoff sim signoff/clinicfold.toml model --corner tt,ss_hot,ff_hot` on a patched copy), and model_iip3 fails at tt.

## The fold starved at the skewed corners

The crossings sf_cold and fs_cold (0.57 V, 0 C, high passives) missed two rows on the core at 378ee9a: IIP3 read -21.25 dBm at sf_cold with I2/I1 at 0.22, and S11 -7.51 dB at fs_cold (`signoff sim scripts/crossings.toml sp noise powerup twotone`, seven crossings).

- Cause at sf: pfet_01v8 slow and cold cannot carry the PMOS reference's current with vdd across it, so the mirror's pin falls to 9 mV, the bench sink runs in triode and M2 is left at 0.18 mA against 0.80 mA in M1. The fold then expands, and its third-order products swamp M1's. The same starving sets the expansion beside a blocker at ss_cold.
- Cause at fs: the NMOS mirror's pin sits 38 mV below vdd, so I1 falls to 0.45 mA, M1's fT falls with it, and the real part that Ls sets at the gate drops.
- Fix for fs: the four coils were searched over the five corners and the seven crossings together (studies/recentre_coils.py), which holds S11 at -8.36 dB at fs_cold on the re-centred core.
- Fix, in part, for sf: the n-well divider's lower leg was cut from 16 um to one 0.52 um segment, so the well sits near 10 mV instead of 34 mV at the cold corners and M2 gains about a fifth of current there. M2 keeps its twelve rows. With nine rows the tone gained 1.13 dB beside a -25 dBm blocker at sf_cold, with twelve rows and a 2 um lower leg 1.004 dB, and with the 0.52 um leg 0.96 dB, inside the row (studies/recentre.md, "The blocker row at sf_cold").
- IIP3 at sf_cold stays missed at -20.20 dBm (make crossings). Six recorded attempts (studies/recentre.md, "IIP3 at sf_cold") reached -18.56 dBm at best, and only with S21 at tt under its 9.5 dB aim. The row is listed in signoff/pending.

## The re-centred power stops at 0.71 mW

The main figure is meant at about 0.6 mW, and the core took 0.917 mW. Three attempts near 0.6 mW were run, each with every row at the five corners and the blocker row in view (studies/recentre.md, "Near 0.6 mW").

- Attempt 1, the core as built with both bench references scaled down to 0.652 mW and the coils searched again, kept 8.22 dB of S21 at tt and 5.31 dB at ss_cold. The gain falls about 0.66 dB for each 10% of current, because the Q 8 coils waste a fixed share of it.
- Attempt 2 scaled M1, M2 and both references to 0.7 at the same current density in the merged netlist, with larger Lg, Lm and Lo. At 0.633 mW every row was met, but S21 kept 0.48 dB at ss_cold and IIP3 0.92 dB, against the 0.5 and 1 dB aims. The smaller gate is what gave the gain back, since the pad's 80 fF does not shrink.
- Attempt 3 drew M1 as 54 fingers of 3.7 um and M2 as nine rows, with its bench references scaled to 0.622 mW. S21 kept 0.23 dB at tt and S11 0.31 dB at ss_hot.
- The same drawn core at 0.691 mW held every margin at the five corners, but its fold starved at sf_cold beside a blocker (the entry above).
- Kept: M1 as 54 fingers of 3.7 um, M2 as twelve rows, the 0.52 um n-well leg and the coils searched again, at 0.709 mW. Its least margins are 0.56 dB of S21 at tt, 0.60 dB at ss_cold and 1.36 dB of S11 at ss_hot, IIP3 keeps 2.13 dB at ss_cold and the blocker row 0.37 dB at ss_cold. S21 at tt is the row that stops a lower power.

## IIP3 at typical rides on a cancellation

While the bench references were searched on the core at 378ee9a, IIP3 at tt moved far more than the gain did: -4.65 dBm at 35.5 uA into iref_n, -3.46 dBm at 33 uA and -0.72 dBm at 30 uA, while S21 moved 0.5 dB. Making M2 1.5 times wider took it to -8.31 dBm (studies/recentre.md). M1's compression and the fold's expansion cancel near the typical point, so the intercept at tt is not a margin to count on. The binding corner is ss_cold, where the fold dominates, and the re-centring was judged there.

## The starved fold expands beside a blocker at ss_cold

On the re-centred core the wanted tone gains 0.63 dB beside a -25 dBm blocker at ss_cold (`make corners`), against 0.10 dB at tt. The blocker reaches the load at -17.7 dBm there, which is a folded peak of about 0.44 mA in the tank (half its power goes into Lo's loss), while I2 is 0.30 mA. M2 cuts off on the blocker's peaks, and the wanted tone expands. At tt the folded peak is about 0.55 mA against 0.63 mA of I2. The row holds at every corner, with 0.37 dB to spare at ss_cold.

## The blocker bench read the gain before the bias settled

The first blocker testbench settled for 100 ns, as the two-tone bench does. On the core at 378ee9a, at -15 dBm, it read a gain change of -1.64 dB at tt and +1.91 dB at ss_cold, against -0.46 and +2.59 dB after 1 us (`make blocker_settle` at that core). Windows of 50 ns taken along the 1 us runs show the gain change still moving at 100 ns, with time constants of about 130 ns at tt and 300 ns at ss_cold.

- Cause: the blocker moves the operating point, and the wanted tone's gain follows it while the bias networks settle. Which network sets the time constants was not traced. At -45 dBm per tone the two-tone bench reads IIP3 within 0.04 dB of a 4 us run (runs/twotone_long.md), so its 100 ns were no guide here.
- Fix: the blocker bench settles for 550 ns, the shortest of 50 ns steps whose gain change lies within 0.1 dB of the 1 us run at tt and ss_cold, -25 and -15 dBm. At -10 dBm the tt bench still reads 0.38 dB less compression than 1 us, so the top level of the tt sweep (runs/blocker_tt.md) is known to about 0.4 dB. On the re-centred core the 550 ns bench lies within 0.1 dB of 1 us at -25 and -15 dBm at both corners, and 0.41 dB off at -10 dBm at tt (runs/blocker_settle.md).

## The gain step's pull-up fought Rgp

The first cut put the pass across Rgp, on the reasoning that Rgp was about 110 kohm. Rgp is two 10 um segments of res_high_po, about 320 ohm a square, so it is about 20 kohm. In the low-gain mode it then carried about 15 uA from M2's held gate into the mirror, the 20 um pull-up dropped 150 mV, and M2's gate sat at 0.42 V at ss_cold (fold 0.565 V) and 19 mV below the fold at tt. M2 conducted beside the pair, which also hid how high the fold's impedance is at ss_cold.

- Found by the operating point of the low-gain testbenches on the extracted core (`signoff sim signoff/clinicfold.toml sp --at gain_low=1`, M2's gate printed by hand).
- Fix: the pass sits in series with Rgp, between iref_p and a feed net, so no current flows into the held gate. The return to the high-gain mode goes through about 37 kohm at tt, a 220 ns time constant.
- With M2 truly off, low-gain S11 at ss_cold moved from -8.61 to -7.67 dB. The coils were searched again over both modes at the five corners (Lg 9.31, Ls 1.56, Lm 3.76, Lo 5.51 nH). A pair 7/6 and 8/6 as wide gave no more margin in the same search, so the drawn 78 um stays.

## The gain step costs 0.2 dB of S21 margin

The steering pair adds about 60 fF to the fold and 20 fF to the tank when off. Before the coils were searched again the high-gain S21 fell from 6.60 to 5.95 dB at ss_cold. After the search every row holds in both modes, but the least S21 margin is 0.40 dB at tt and 0.38 dB at ss_cold, against 0.56 and 0.60 dB on the core without the gain step. The search trades S21 at tt and ss_cold against low-gain S11 at ss_cold and the step at ff_hot, and all four end within 0.1 dB of their 0.5 dB aims.

## The low-gain mode expands beside a -20 dBm blocker

In the low-gain mode the wanted tone gains 1.16 dB (ss_cold) to 2.47 dB (ff_cold) beside a -20 dBm blocker, against 1 dB (`signoff run signoff/clinicfold.toml`, extracted).

- Cause: the step is taken after M1, so M1's gate still swings about 230 mV peak to peak. M1 runs in moderate inversion with its gate held by the mirror, so its mean current rises with the swing (0.51 to 0.83 mA at tt) and so does its gain for the small tone. In the high-gain mode the tank's own compression cancels most of it at tt (+0.11 dB beside -25 dBm), but the low-gain tank swings 11 to 15 dB less. The budget saw the same in every candidate (studies/gain_step_budget.md).
- Attempts, each at the five corners on the extracted core (runs/gain_step_attempts.md):
  - 1, the drawn pair (24/54 um of pfet_01v8_lvt): 1.15 to 2.51 dB.
  - 2, M1's reference doubled in the low-gain mode, lumped into the testbench: 0.35 to 2.01 dB, and about 0.2 mW more.
  - 3, the steering pair twice as wide, lumped in the extracted netlist: 1.37 to 1.86 dB, worse at ss_cold.
  - 4, the pair biased from a copy of mirror_p's unit current, with 6.75 um fingers, lumped in the extracted netlist at tt, ss_cold and ff_cold: +2.12, +0.88 and +3.33 dB, so ss_cold meets the row and ff_cold gets worse (runs/gain_step_attempts.md).
- The row stays in signoff/pending. A step at the input would relieve M1, but R31 and R32 show why no 0.6 V switch can sit at the gate.

## The return to high gain takes longer than 1 us

After gain_low falls the testbench reads 0.96 to 1.28 us to within 0.5 dB, against our own 1 us row (`make corners`, extracted). Going to low gain takes at most 650 ns (ss_cold). The testbench takes the final gain from the last 100 ns of its 1.5 us record, and at ff_cold and ff_hot that gain is still 0.30 and 0.37 dB below the high-gain S21 of the step testbench (runs/corners.md), so the true time at the fast corners is longer than the reading. Before the pull-up's leakage was mended (below) the reading was 0.94 to 1.29 us and ff_hot was 1.29 dB short. The reader should also check that the final gain has settled, which it does not yet.

- Cause: Cg2 and M2's gate (about 7 pF) must come back 0.45 V from vdd to the mirror's level. The pass in M2's gate feed has only 0.45 V of drive above iref_p, so it saturates near 3 uA while the gate is far from its level. Near the end the gain settles with the feed's RC, and at ss_cold also with the weak edge that the inverters pass at 0.57 V.
- Attempts (runs/gain_step_attempts.md):
  - 1, the pass in series with the 20 kohm Rgp: 1.14 to 1.31 us (a `signoff run` of that netlist).
  - 2, Rgp cut to two 2 um segments, about 5 kohm: 0.94 to 1.29 us (drawn, with the pull-up on vdd).
  - 3, a 10 um pfet_01v8_lvt pass beside the nfet, gated by a second inverter, lumped in the extracted netlist: 0.21 to 1.07 us, and 1.03 us at ss_cold with a three-inverter buffer. 20 um in the n-well bias gave 0.16 to 1.05 us, 40 um on vdd 0.16 to 1.07 us.
- The pfet pass mends the fast corners but not ss_cold, where the final approach goes through the pass's 9 kohm, Rgp and the bench sink in triode. It is not drawn, because the gap beside the pass has no room for it and its inverter. The row stays in signoff/pending.

## M2's gate pull-up leaked the high-gain mode away at hot corners

`make crossings` on the core with the gain step read a high-gain S21 of -5.45 dB at fs_hot (fs, 0.63 V, 70 C, low passives), with I2 at 0.038 mA against 0.83 mA on the core before the gain step. At the corner ff_hot I2 had fallen from 0.90 to 0.65 mA and S21 from 7.92 to 7.67 dB, with every row still met (runs/corners.md at 7d75b81).

- Cause: the pull-up, 20 um of pfet_01v8_lvt from vdd to M2's gate, is off with 0 V of gate drive in the high-gain mode. Alone at Vds 0.3 V it leaked 0.57 uA at ff, 70 C and 1.46 uA at fs, 70 C. The pass that ties M2's gate to the mirror has its source at iref_p, 0.30 V at those corners, so it has 0.33 V of drive and 0.3 V of back bias, and carries only 17 to 170 nA at 5 mV. The leakage won: at fs_hot M2's gate sat at 0.62 V against iref_p at 0.31 V (operating point of the power-up testbench, printed by hand).
- Fix: the pull-up's source moved from vdd to steer_b, the output of a second inverter (40 um pfet_01v8_lvt, 4 um nfet_01v8_lvt), which is at vss in the high-gain mode. The pull-up then has its gate 0.3 V above its source and leaks 0.2 nA at fs, 70 C, and M2's gate sits within 0.2 mV of iref_p at fs_hot. The pfet in series slowed the switch to low gain at ss_cold from 674 to 1030 ns, so the first inverter's pull-down was doubled to 16 um: 650 ns, drawn.
- Extracted at the five corners (`make corners`): ff_hot I2 0.90 mA, S21 7.92 dB and step 10.88 dB; the other corners moved by under 0.05 dB. At fs_hot S21 is back to 7.12 dB (runs/crossings.md).


## The steering pair's schematic had no junctions

Swept for the model, the steering pair moved the high-gain model's IIP3 at tt from -5.50 to -5.89 dBm against -5.59 dBm from the two-tone testbench, although the pair is off in that mode (`signoff sim signoff/clinicfold.toml model --corner tt --at transient=0`).

- Cause: spice/gain_step.spice gave Mt and Md no as, ad, ps or pd, so the kit's cards took zero junction areas, while the extracted pair carries its drawn diffusions and the benches simulate those. Alone, Mt's drain junction charge on the tank moved the model's IIP3 by 0.38 dB.
- Fix: both devices carry the drawn areas and perimeters (summed from the flat extraction by net), as rf_pair's devices already did. The model then reads -5.55 dBm at tt, and within 0.05 dB of the two-tone testbench at the five corners (runs/model.md). The extracted netlist does not change, and `make lvs` still matches.

## The steering pair at full drive misses the power ratio

Our own row mode_power_ratio holds the low-gain supply power within 10 % of the high-gain one. The drawn pair runs at full gate drive and reads 0.941 (ss_hot) to 1.306 (ff_cold) (`make corners`, runs/mode_power.md). The lumped variants below were run at c6b084d, before the current into iref_n followed temperature, when it read 0.934 to 1.314.

- Cause: the pair's current follows its gate drive, which grows faster over the corners than I2. A mirror fixes that only partly. At full drive the 78 um pair carries 0.51 mA at ss_hot against I2 of 0.58 mA, so there the mirror must release the gate to vss, while at ff_hot it must cut the current by a quarter within a few percent. At 0.57 to 0.63 V the gate sits 20 to 80 mV above vss, so the sink is in triode. A 20 um diode of nfet_01v8_lvt on vss needs 0.37 to 0.47 V of gate for 0.4 to 1.6 uA, so the copy of the mirror_p unit has 0.10 to 0.26 V across it against the unit's 0.34 to 0.55 V, and in the schematic it carries 50 % (ss_cold) to 86 % (ff_hot) of the unit's current (`signoff sim --schematic`, currents printed by hand). Both errors favour ff_hot.
- Lumped in the extracted core (studies/mirror_explore.py), no variant meets both ends with the drawn pair. ss_hot reads 0.875 to 0.902, and each variant that reaches 0.9 there passes 1.1 at ff_hot. Wider fingers give the pair drive to spare and cost about 0.066 dB of high-gain S21 at ss_cold per um. 13 fingers of 6.75 um with a 130 um sink hold 0.916 to 1.075 and lose 0.050 dB, with every other row still met (runs/mode_power.md).
- A pfet on nw with its source at vdd and no junction areas took 5.5 % off the high-gain power at ss_cold through the n-well feed, while 0.1 um2 areas left it within 0.1 %. The lumped devices carry estimated areas.
- Not drawn. The row stays in signoff/pending until the pair and its bias are drawn.

## S21 at typical fell below 9 dB hot and at the low rail

The specification holds S21 at typical process to 9 dB over 0.57 to 0.63 V and 0 to 70 C. With both bench references fixed (21.4 and 25.3 uA set), it read 8.27 dB at 0.57 V and 70 C, 8.73 dB at 0.60 V and 70 C and 8.87 dB at 0.57 V and 27 C (`signoff sim signoff/clinicfold.toml sp --corner tt`, nine points, at c6b084d).

- Cause: at a fixed current M1 in moderate inversion loses gm as it warms. In the schematic at tt and 0.6 V, gm1 fell from 9.51 to 8.36 mS between 0 and 70 C (operating points printed by hand with `--schematic`). At 0.57 V the pins also sit nearer the rails (iref_p 0.096 V above vss at 27 C against 0.133 V at 0.60 V, from the same sp runs), so the bench sink delivers less.
- Attempt 1: both references proportional to absolute temperature, equal to the old currents at 0 C, so that the cold corners keep their figures. S21 at typical read 9.07 to 10.14 dB, but the low-gain power ratio at ss_hot fell from 0.934 to 0.857, under the 0.9 that it met (`make corners`). The steering pair at full drive does not follow I2. Left out.
- Attempt 2: the current into iref_n alone proportional to absolute temperature, iref_p fixed. S21 read 8.92 dB at 0.57 V and 70 C (`signoff sim signoff/clinicfold.toml sp mode_power --corner tt,ss_hot,ff_hot`, with the law as parameters in a copy of benches/refs.spice). gm1 then stays within 3 % from 0 to 70 C, but S21 still falls about 0.3 dB hot.
- Attempt 3, kept: the current into iref_n rises as T^1.4 from its old value at 0 C, and iref_p stays fixed. With the same runs as attempt 2, this law gave 9.15 dB at 0.57 V and 70 C with the power ratio at ss_hot at 0.941. iref_n as T^1.2 gave 9.04 dB, and iref_p as T^0.3 added 0.07 dB but took the ratio to 0.914 to 0.916. At a fixed iref_p M2's pin rises hot, so its sink delivers more and gm2 already rises 4 to 5 % from 0 to 70 C.
- Result (`make corners`, runs/corners.md): S21 at typical is 9.07 to 10.15 dB at the nine points, least at 0.57 V and 0 C, where the currents are the old ones. Every row that held at a corner still holds. The iref_n pin sits 0.101 V below vdd at tt (our own 0.1 V row) against 0.107 V, and 0.051 V at ss_hot against 0.061 V, where that row already missed. Supply power at tt is 0.741 mW against 0.710 mW.
