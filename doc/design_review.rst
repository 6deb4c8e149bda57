Design review
=============

The plan was read by reviewers who had no part in it, each working concrete
cases through it by hand. The table keeps each fault they showed, how it was
fixed and what covers it now. "Pending" means that its part is not built yet
and that the item is listed in ``signoff/pending``. Cases from R37 on came from
running the IP from a fresh clone as a user would.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At -35 dBm per tone the folded envelope peak (0.36 mA) exceeded I2 (0.30 mA), so M2 cut off and the bench was not in the cubic region.
     - Serious
     - I2 kept close to I1, tones at -45 dBm, and recorded level sweeps at tt and ss_cold.
     - ``twotone`` at every corner; ``make linearity`` on the extracted core at the five corners, each on one 3:1 line from -60 dBm until it leaves it by 1 dB (at -23.0 dBm per tone at tt and -34.7 dBm at ss_cold, runs/linearity_*.md).
   * - R2
     - The p-well junction to the deep n-well hangs on src through Cbn and resonates with Ls below 10 GHz, where Re(Zin) turns negative.
     - Serious
     - The kit's pw2dn and pd2nw diodes with the planned well areas sit in wells.spice, on the core's pw and nw pins.
     - ``rollett_k`` and ``rollett_delta`` at every corner on the extracted core, and K to 20 GHz in studies/wideband_k.md.
   * - R3
     - Cgs of M1 is device charge, not a netlist capacitor, and the fold's distortion was left out of the model, which moves predicted IIP3 past the 2 dB row.
     - Serious
     - Each device's terminal charges (Cgs, Cgd and their derivatives) and junctions come from block runs of rf_pair, M2 is swept from its source, and the fold tank with its loss is part of the network functions that AC runs of the whole extracted amplifier give.
     - ``model_iip3`` at every corner (the model bench's own two-tone run), runs/model.md, tests/test_model.py.
   * - R4
     - The typical gain budget omitted coil loss and ro and came to 8.6 to 9.2 dB against 9 dB.
     - Serious
     - Tanks tuned after the device capacitances were known, then recentred on the extracted core at five corners and three crossings. Typical S21 is 9.82 dB extracted.
     - ``s21_typ`` and ``function_typ`` at tt, ``s21`` at every corner.
   * - R5
     - Ideal bench references with shunts drive the mirror pins past the rails, and every row still passes.
     - Serious
     - Bench references are kit transistors in weak inversion with 0.1 V compliance, and the project's rows hold both pins 0.1 V inside the rails. DC sweeps before sizing are in studies/device_sweep.md.
     - ``iref_n_headroom`` and ``iref_p_level`` at every corner. Both miss at ss_cold and ss_hot and are marked out of reach (R20).
   * - R6
     - The forward body bias runs past the range over which the kit's MOS models are qualified.
     - Serious
     - No fix keeps the technique inside that range. The p-well runs near 0.55 V and the n-well 0.53 V below M2's source at tt (runs/operating_point.md), and doc/datasheet.md states every such use at each corner.
     - doc/datasheet.md (``make datasheet``). The junction cross-check with the kit's diodes is in runs/junction_check.md.
   * - R7
     - Four leaf cells leave the single drawn core with no cell, and listing lna_core hides M1 from the model.
     - Serious
     - The four blocks stay one file each and make up lna_core.spice, which LVS matches with the drawing. signoff/clinicfold.toml lists lna_core with its layout, and the decks include lna.spice.
     - ``signoff run``. lna_core is listed with its layout in both configurations, and clinicfold.toml judges every row on its extraction. rf_pair stays listed as a schematic cell, and the model bench sweeps it while its network and two-tone runs use the extracted core.
   * - R8
     - The stretch rows do not close in the budget.
     - Minor
     - Stated. SFDR needs IIP3 of at least NF - 18 dBm at every corner.
     - ``sfdr_stretch``, from the model. It is missed at ss_cold (60.0 dB, runs/model.md), where IIP3 is -17 dBm.
   * - R9
     - A fine-step power-up run took 58 times the two-tone bench.
     - Minor
     - Coarse steps through the ramp, breakpoints every 5 ps only from the tone on, tone at five times the slowest bias time constant (5 us).
     - ``powerup``, 6 s at one corner on this machine.
   * - R10
     - The output tank had 71 fF of slack against M2's drain capacitance.
     - Minor
     - Lo (6.9 nH) and the tap (C1 and C2) were sized after M2's drain capacitance was known.
     - ``s21`` and ``s11`` at every corner.
   * - R11
     - Signed drops across the two well feeds cancel in body_ua.
     - Minor
     - Magnitudes are summed.
     - ``body_current`` at ff_hot.
   * - R12
     - A decade sweep puts one point in the band.
     - Minor
     - A linear sweep on a 0.5 MHz grid holds 2.400, 2.440 and 2.4835 GHz.
     - ``s11`` and ``s21``.
   * - B1
     - The forward-biased sources form vertical bipolars (n+ source, p-well, deep n-well and p+ source, n-well, substrate) whose collector current body_ua does not count.
     - Minor here
     - The kit's npn_05v5 (20 units of 2 um2 for M1's 41 um2 of source) and pnp_05v5 (nine units of 11.6 um2 for M2's 101 um2) sit in wells.spice, and the power-up bench adds their collector currents to the feed currents, so each counts with its emitter current.
     - ``body_current`` at ff_hot (0.46 uA of the 10 uA at ff_hot come from the bipolars, schematic).
   * - B2
     - A signed model error passes however low the model reads.
     - Serious
     - iip3_error_db is the magnitude of model minus two-tone IIP3, tested with the model 3 dB high and 3 dB low.
     - ``model_iip3``, tests/test_model.py.
   * - R13
     - IM3 steps up by 22 dB between -42 and -40 dBm per tone at tt.
     - Serious
     - Found: M2's drain (the tank, near 9 mV) swings above its own n-well (near 65 mV) on the envelope peaks, where the kit's pfet_01v8 model changes sharply. Shown by a linear M2 (step gone), a linear M1 (step kept) and M2 alone driven at its drain against two n-well levels. With the drawn drain junction in the schematic the step no longer appears, and the sweeps follow one 3:1 line from -60 to -35 dBm.
     - ``make linearity`` at tt on the extracted core (runs/linearity_tt.md, no step from -60 to -30 dBm) and at ss_cold on the schematic (runs/linearity_ss_cold.md), studies/m2_drain_twotone.md, doc/failures.md.
   * - R14
     - The two-tone window is not in steady state.
     - Serious
     - The drift of the bias nodes was a truncation error that halves with the time step. The bench now sets tight Newton tolerances, steps at 1 ps and settles for 100 ns, because a window from 20 ns read 0.7 dB low against a 4 us run at tt. One 4 us run at tt and at ss_cold with the same steps on the extracted core checks it.
     - runs/twotone_long.md, doc/failures.md.
   * - R15
     - The drawn p-well makes K fall below 1 through Ls and the well junction.
     - Serious
     - 5 um fingers at L = 0.2 um halve the well (363 um2 drawn), and about 100 ohm in series with Cbn damps the resonance (K 6.2 at tt with the drawn junctions). Extracted, M2's fold-tank coupling gave a negative output from 5 to 8 GHz: M2's strips are contacted at one end only, and Rs under C2 makes the output lossy above the band. K was checked to 20 GHz once on the extracted core.
     - ``rollett_k`` at every corner on the extracted core, studies/wideband_k.md, doc/failures.md.
   * - R16
     - MIM bottom plates take the gain and match margins.
     - Serious
     - The DC block moved off-chip beside the gate coil, every plate not on vss is placed and counted, and the coils were recentred on the extracted core at five corners and three crossings.
     - ``s21_typ``, ``s21`` and ``s11`` on the extracted core, doc/floorplan.md.
   * - R17
     - The kit's MIM generator clamps at 30 um.
     - Minor
     - Cbp and Cg2 are four 27.5 um units each, in the schematic as drawn. No unit is above 30 um.
     - ``lvs`` in signoff/lna_core.toml.
   * - R18
     - The power-up bench probes inner nets, which a flat extraction renames.
     - Minor
     - tapn and tapp are ports of lna_core, and the bench probes ports and the nets of lna.spice only.
     - ``body_current`` at ff_hot.
   * - R19
     - The circuit fault goes quiet once the core is drawn.
     - Minor
     - The circuit faults patch spice/lna.spice (Ls entered as 12.9 nH, caught by s11), spice/rf_pair.spice, which the model sweeps (M2's perimeters without the gate edges in the schematic alone, caught by model_iip3, and M2 lengthened to 0.18 um in the schematic alone, which signoff's netlist check refuses and which stays a listed miss), and spice/wells.spice (the deep n-well on vss, not caught and listed as a miss).
     - ``faults`` in signoff/clinicfold.toml.
   * - R20
     - The reference pins leave their margin at the slow corners.
     - Minor
     - Three attempts recorded (lower M1 density, p-well divider open to vdd, n-well feed to vss), none inside 0.1 V at ss_cold. The rows stay listed as out of reach.
     - ``iref_n_headroom`` and ``iref_p_level``, doc/failures.md.
   * - R21
     - At ss_cold the PMOS mirror's pin sat 13 mV above vss and I2/I1 fell to 0.46, so S21 and IIP3 there held only because the bench sink still conducted in triode.
     - Serious
     - The n-well divider's lower leg is one 0.52 um segment, so the well sits near 10 mV at the cold corners and M2 gains about a fifth. M1 takes 3.7 um fingers, and the bench references 21.4 and 25.3 uA, which sets I2 above I1 at tt (0.63 against 0.51 mA). At ss_cold I2/I1 is 0.84, with S21 6.60 dB and IIP3 -15.87 dBm. The bench references stay kit transistors with their own compliance, and the pin still sits 19 mV above vss there.
     - The power-up testbench prints I1, I2 and I2/I1 at every corner and crossing (runs/corners.md, runs/crossings.md).
   * - R22
     - At sf_cold I2/I1 fell to 0.22 and IIP3 to -21.28 dBm, and at fs_cold S11 reached -7.54 dB.
     - Serious
     - sf and fs join the crossings at 0.57 V and 0 C with high passives and at 0.63 V and 70 C with low passives, and every testbench runs there. The coils were searched over the five corners and seven crossings, which mends S11 at fs_cold (-8.36 dB). The blocker row at sf_cold holds at 0.96 dB with M2's twelve rows and the 0.52 um n-well leg. IIP3 at sf_cold stays missed at -20.20 dBm after six recorded attempts, because slow, cold pfet_01v8 leaves M2 too little current, and it is listed in signoff/pending.
     - ``make crossings``, runs/crossings.md, studies/recentre.md, doc/failures.md.
   * - R23
     - The core took 0.917 mW against a headline of about 0.6 mW.
     - Serious
     - Three recorded attempts near 0.6 mW (0.652, 0.633 and 0.622 mW) each lost a margin, and a nine-row M2 at 0.691 mW held every margin at the five corners but not the blocker row at sf_cold. The kept point takes 0.709 mW with 0.56 dB of S21 margin at tt, the row that stops a lower power. The README's first paragraph gives IIP3 at that power.
     - ``power`` at tt, studies/recentre.md, runs/power_sweep.md.
   * - R24
     - One extracted two-tone run took about 11 minutes and CI 56 minutes, because Magic extracts M2 as 696 one-finger devices.
     - Serious
     - The benches simulate the project's own netlist, merged by scripts/pex.py from signoff's extraction and named by the ``extracted`` key (21 instances against 790). The four benches at five corners take 247 CPU-seconds against 8,744, and every figure agrees with the flat netlist to the printed digit. M2 was not redrawn with wider fingers (doc/failures.md).
     - runs/pex_compare.md (``make pex_compare``), runs/ci_time.md (CI on 8 cores and pinned to 2).
   * - R25
     - ``make sim`` stopped in a fresh clone until ``make layout`` had run, and ``make lvs`` and ``make pex`` did not exist.
     - Serious
     - Every target that simulates depends on the merged netlist, which draws and extracts the core. ``make lvs`` runs DRC and LVS through signoff, ``make pex`` the extraction and every testbench at tt.
     - ``.ci/run`` runs ``make sim`` in its clean clone before ``make test``.
   * - R26
     - ``make predict`` accepted any level and printed an IM3 above the fundamental at +20 dBm.
     - Minor
     - It refuses a level above the one where that corner's extracted level sweep leaves its 3:1 line through -45 dBm by 1 dB, and the README gives the range.
     - tests/test_model.py (PIN=+20 and a written sweep), tests/test_linearity.py, runs/linearity_*.md.
   * - R27
     - The wells' capacitance was counted twice, and 300 um of n+ and 722 um of p+ forward-biased gate edge carried no current.
     - Minor
     - Magic's copies of the well junctions are left out of the merged netlist and the kit diodes of wells.spice stay. The gate edges stay without current, as the kit's MOS cards give them, and their upper bound as kit diodes is stated with the body current: 11.95 uA at ff_hot, with the gain after power-up at ss_cold falling to 5.77 dB, on the core at 378ee9a, and 12.59 uA and 5.91 dB on the re-centred core.
     - ``body_current`` and ``s21``, runs/gate_edges.md (``make gate_edges``), doc/failures.md.
   * - R28
     - Records lagged the drawn core, and the README ran to 3,350 words with no verdict and an unlabelled layout picture.
     - Minor
     - runs/corners.md, the level sweeps at the five corners and the long two-tone runs at tt and ss_cold are rerun on the extracted core. The README keeps the design, its tables and the verdict, the model went to doc/model.md, and the layout picture labels the blocks with a scale bar.
     - ``make corners``, ``make linearity``, ``make longtone``, ``make layout_png``.
   * - R29
     - The model read IIP3 0.06 to 1.48 dB above the two-tone testbench at every corner.
     - Minor
     - The block sweeps held each RF device as one wide instance, and the kit scales the corner shift of the threshold with each instance's width. The model now sweeps single fingers, and the error is at most 0.05 dB except 0.47 dB at ff_hot, where the vertical PNP on fold is not modelled.
     - ``model_iip3`` at every corner, doc/model.md, doc/failures.md.
   * - R30
     - Beside a blocker at 2.40 GHz the wanted tone lost 0.61 dB at -20 dBm and 2.33 dB at -15 dBm at tt, and gained 1.28 dB at -20 dBm at ss_cold.
     - Serious
     - A blocker testbench drives a -60 dBm wanted tone at 2.44 GHz and a CW blocker through the same 50 ohm source, reads the wanted tone over a coherent window after 550 ns, against the same transient without the blocker, and a row of our own holds the change within 1 dB beside -25 dBm at every corner. Those hand figures were read before the bias had settled (doc/failures.md). The re-centred core with the gain step drawn gains 0.11 dB at tt and 0.74 dB at ss_cold there. The gain step is its own mode, with its own blocker rows (R31).
     - ``blocker_gain_change`` at every corner, runs/blocker_tt.md and runs/blocker_ss_cold.md (``make blocker``), runs/blocker_settle.md.
   * - R31
     - No listed mechanism met the low-gain rows: a tank shunt or fold steering leaves M1's swing as it is, an input attenuator of L dB raises NF by L, and switched degeneration loses S11.
     - Serious
     - Each candidate was budgeted per corner before it was drawn (doc/gain_step.md, studies/gain_step_budget.md), and steering at the fold was chosen. It holds the step, S11, K, NF, power and body current in the low-gain mode at every corner. M1's gate still swings about 230 mV beside a -20 dBm blocker, its mean current rises with the swing, and the wanted tone expands by more than 1 dB, so the -20 dBm row misses after three recorded attempts and the -10 dBm row is a missed stretch. The pair does relieve the fold at ss_cold.
     - ``gain_step``, ``s11_low_gain``, ``rollett_k_low_gain``, ``rollett_delta_low_gain``, ``nf_low_gain``, ``power_low_gain``, ``body_current_low_gain`` and ``blocker_low_gain`` at every corner (pending), ``blocker_low_gain_stretch``, doc/failures.md.
   * - R32
     - A 0.6 V switch cannot sit on an RF node: R_on times width is hundreds of kohm um for an nfet and about 100 kohm um for a pfet at ss, 0 C, at about 0.6 fF/um off.
     - Serious
     - Every switch sits on a DC node. The first inverter drives the pair's gate, the pull-up holds M2's gate at vdd from the second inverter's output, which is at vss in the high-gain mode so that the pull-up does not leak, and the pass opens M2's gate feed. The pair itself is on the fold and the tank, but it is off in the high-gain mode and its 78 um of pfet_01v8_lvt at L 0.35 add about 60 fF to the fold. Block runs of every device at the corners give R_on and C_off (studies/switch_sweep.md). With the coils searched again, the high-gain rows keep their limits, at 0.40 dB of S21 margin at tt and 0.38 dB at ss_cold against 0.56 and 0.60 dB before.
     - The high-gain rows at every corner with the gain step drawn and extracted, studies/switch_sweep.md, doc/gain_step.md.
   * - R33
     - The mode-change and low-gain transients threatened the CI budget.
     - Minor
     - The mode-change testbench runs once for each direction from that mode's operating point, reads the wanted tone alone at default tolerances and 10 ps steps, and costs about 40 CPU-seconds a run. The settings were checked once against reltol 1e-6 and 1 ps steps, within 2.3 ns of settling (runs/mode_change_check.md, on the schematic). The low-gain blocker rows reuse the blocker testbench, which now steps at 2 ps after a check against 1 ps (runs/blocker_step.md), and CI no longer repeats every testbench at tt in make sim before make test.
     - ``mode_change_to_low``, ``mode_change_to_high``, runs/ci_time.md.
   * - R34
     - The re-centring budget came out about 0.6 dB short at tt at 0.6 mW.
     - Minor
     - The smaller gate was the place to look. Attempt 2 scaled M1 and M2 to 0.7 at the same density and reached 9.59 dB at 0.633 mW, and the drawn core takes M1 to 3.7 um fingers for 9.56 dB at 0.709 mW. The pad and routes stay as estimated, and no EM run of them was made.
     - studies/recentre.md, ``s21_typ``.
   * - R35
     - Merged fingers with m alone draw one finger's mismatch.
     - Minor
     - Every merged instance carries mult equal to its m, in the netlist of the benches and in the model's finger sweeps. Over the 20 samples the merged netlist's sigma of S21 is 0.18 dB against 0.19 dB flat.
     - ``s21_mismatch``, runs/pex_compare.md.
   * - R36
     - The blocker figures came from hand runs, and after re-centring a -25 dBm blocker was expected to fold about 0.6 mA against 0.44 mA of I2.
     - Serious
     - The blocker testbench is recorded from -35 to -5 dBm at tt and ss_cold in both modes. On the re-centred core the folded peak at -25 dBm is about 0.55 mA against 0.63 mA of I2 at tt, while at ss_cold it is about 0.44 mA against 0.30 mA, so M2 cuts off on the peaks there and the tone expands, inside the 1 dB row. The gain step puts the steering pair on the fold and the tank, and the model sweeps both of its devices, with M2, in both modes.
     - ``blocker_gain_change``, ``blocker_low_gain``, ``model_iip3``, runs/blocker_ss_cold.md, runs/model_low_gain_check.md, doc/failures.md.
   * - R37
     - Run from a fresh clone, ``make sim`` ran every testbench at tt and exited 2, because listed rows of the low-gain mode miss there, so a user could not tell a good run from a broken one.
     - Minor
     - ``make sim`` runs what the specification names, S-parameters, NF and the two-tone testbench, at tt in both modes, and exits with the status of ``signoff sim``. The low-gain two-tone runs under our own row ``iip3_low_gain``, so each mode is judged on its own rows. After a clean run it prints signoff/pending.
     - tests/test_sim.py (a deck broken by a patch in a copy makes ``make sim`` fail), ``make sim`` in a fresh clone (README, Usage).
   * - R38
     - ``make predict PIN=-30 BW=2e6``, the specification's own example, was refused at four corners. The model was cubic, while at -30 dBm per tone M2 already cuts off on the peaks of the folded envelope and the two-tone IM3 lies 2 dB below the cubic line at tt.
     - Serious
     - A large-signal solution of the same network by harmonic balance, over tables of each device's current, charges and junctions that span the swing, with the wells and M2's gate free to move. ``make predict`` reads its IM3 and answers up to the lower of the level where it leaves the two-tone sweep by 2 dB and the level where the single-tone gain moves by 1 dB.
     - runs/model_im3.md, runs/model_im3_low_gain.md, the model column of runs/linearity_*.md, runs/tone_*.md, tests/test_model.py (PIN=-30 answered at five corners in both modes from the records).
   * - R39
     - In the low-gain mode the steering pair runs at full gate drive, so supply power is 0.84 mW against 0.74 mW at tt and 1.40 against 1.09 mW at ff_hot.
     - Serious
     - Our own row ``mode_power_ratio`` holds the ratio within 10 % at every corner and misses (0.941 to 1.306). A mirror bias from a copy of mirror_p's unit, lumped in the extracted core, holds 0.916 to 1.075 with 6.75 um pair fingers at 0.05 dB of high-gain S21, and is not drawn. It left the -20 dBm blocker row missed (fourth attempt).
     - ``mode_power_ratio`` (signoff/pending), runs/mode_power.md, runs/gain_step_attempts.md, doc/failures.md.
   * - R40
     - Neither README nor the datasheet told an integrator that rf_pad carries no ESD protection, or how little compliance the reference pins leave at ss_cold (48 mV and 19 mV).
     - Minor
     - Both state it, and the datasheet tables each pin's level and compliance at the five corners from ``make corners``.
     - README (Integration), doc/datasheet.md (Integration), tests/test_datasheet.py.
   * - R41
     - The README had grown to 1,991 words and buried the results under study notes.
     - Minor
     - The README opens with the IP, its block diagram and its results, and the studies moved to studies/ with their records.
     - ``wc -w README.md``.
   * - R42
     - S21 at typical fell to 8.27 dB at 0.57 V and 70 C, because M1's gm falls with temperature at a fixed current.
     - Minor
     - The current into iref_n rises as T^1.4. S21 at typical holds 9.07 dB or more.
     - ``s21_typ``, runs/corners.md.
   * - R43
     - The datasheet did not name the reference sources, the gain_low driver or the well-diode setting behind its figures.
     - Minor
     - Each is stated where a user looks.
     - doc/datasheet.md (Integration, Mode change).
