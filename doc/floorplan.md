# lna_core floorplan

The floorplan set the well areas in spice/wells.spice and the wire loads of the schematic before the core was drawn. Sizes came from the kit's Magic device generators (sky130A.tcl, drawn without guard rings). The drawing in layout/lna_core.tcl follows it, and spice/wells.spice now holds the well areas that the script prints.

## Placement

- M1 sits in an isolated p-well over deep n-well on the left, as two rows of 27 fingers of 3.7 um (each row 13.5 x 4.6 um). Each row ends in a group of three fingers. In the upper row the middle finger of each group is a mirror_n unit, and the end fingers beside it are shorted dummies on vss and iref_n. The lower row's end groups are dummies alone, tied to the p-well at its tap ring. The p-well inside its n-well ring is 22.4 x 16.2 um (363 um2, 77 um of perimeter), against 336 um2 planned.
- Cbn (one 30 um unit) sits under M1, with the damping resistor between its bottom plate and the src columns.
- M2 sits in its own n-well above M1, as 12 rows of 58 one-micron fingers (each row 28.5 x 2.0 um). Each source and drain strip is contacted in metal 1 at one end only, the fold at the bottom and the tank at the top, so that neighbouring strips face each other in local interconnect alone. mirror_p's 13 units form a 13th row, with a dummy at each end. The n-well is 31.6 x 31.4 um (992 um2, 126 um of perimeter), against 1088 um2 planned.
- The fold runs in metal 3 from M1's drains to M2's source bus and on in metal 4 to Cfold.
- The res_high_po segments stand in one row across the top of the core, with the nine 25 um segments of Rn2 in a block of their own.
- Cbp and Cg2 are each four 27.5 um units, placed as a 2 x 4 array on the right, with their bottom plates on one vss plate.
- Cdec, Cfold, C1 and C2 sit between the transistors and the MIM array, and Rs stands between C1 and the vss spine.
- The gain step fills three gaps without moving a block, so the core keeps its outline. The steering pair (one row of 13 fingers of 6 um, pfet_01v8_lvt at L 0.35) sits between Cfold, C1 and Cdec in a second n-well on nw (9.9 x 7.4 um, 73 um2, fed from M2's tap ring in metal 1), where the fold, C1's tank plate and Cfold's vss strip reach it. The pass (20 fingers of 5 um) sits under the gate2 strap between iref_p and Rgp's feed, with a p-tap on the vss spine. The first inverter, M2's gate pull-up (in an n-well on vdd, 58 um2) and Cst sit in the corner below Cdec, where the vdd column is carried down and gate2 is taken from the lowest Cg2 unit. The second inverter sits east of them, its 40 um pfet in an n-well of its own on vdd (50 um2), and steer_b reaches the pull-up's sources in metal 3. steer runs in metal 2 up the gap west of Cdec, Cfold and C1.

## MIM units and bottom plates

| capacitor | units | top plate | bottom plate |
|---|---|---|---|
| Cbn | 1 x 30 um | pw | damp (Rdamp to src) |
| Cbp | 4 x 27.5 um | nw | vss |
| Cg2 | 4 x 27.5 um | gate2 | vss |
| Cdec | 1 x 20 um | iref_n | vss |
| Cfold | 1 x 5.28 um | fold | vss |
| C1 | 1 x 13 um | tank | rf_out |
| C2 | 1 x 8 um | rf_out | snub (Rs to vss) |
| Cst | 1 x 19 um | steer | vss |

The DC block at the input is a board capacitor beside the gate coil (spice/coil.spice), so the pad is M1's gate and no MIM plate loads it.

## Wire loads before the drawing

Until the core was drawn, lna_core carried estimated loads: 8 fF on the gate, 23 fF on src (16 fF of Cbn's plate), 20 fF each on fold and tank, 9 fF on rf_out, 10 fF on gate2 and 5 fF each on the wells. The extraction of the drawing (`signoff extract signoff/lna_core.toml lna_core`) replaced them. It found far more on the RF nets, mostly coupling between nets that the estimate had put to ground (doc/failures.md).
