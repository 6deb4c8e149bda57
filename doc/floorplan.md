# lna_core floorplan

The floorplan sets the well areas in spice/wells.spice and the wire loads in spice/lna_core.spice until the core is drawn. Sizes come from the kit's Magic device generators (sky130A.tcl, drawn without guard rings), and the loads use 0.2 fF/um for routes of metal 1 to 3 and, for MIM units, 12.4 aF/um2 and 41 aF/um of edge from the met3 bottom plate to substrate.

## Placement

- M1 sits in an isolated p-well over deep n-well at the lower left, beside the rf_pad and src ports. It is drawn as two rows of 27 fingers (each row 13.5 x 5.9 um). mirror_n's two units sit at the row ends with a dummy finger outside each, so the second row carries dummies only at its ends. The p-well with its tap ring is about 21 x 16 um (336 um2, 74 um of perimeter).
- M2 sits in its own n-well above M1, as 12 rows of 58 one-micron fingers (each row 28.5 x 2.0 um). mirror_p's 13 units form a 13th row, with a dummy at each end. The n-well with its tap ring is about 32 x 34 um (1088 um2, 132 um of perimeter).
- The fold bus runs between the two wells, from M1's drains to M2's sources and to the fold port.
- Cbn (one 30 um unit) sits beside M1 between src and the p-well tap. Cdec (one 20 um unit) sits beside mirror_n.
- Cbp and Cg2 are each four 27.5 um units, placed as a 2 x 4 array on the right, with their bottom plates on vss.
- C1 (13 um), C2 (3.65 um) and Cfold (5.28 um) sit between M2's drains and the tank and rf_out ports.
- The res_high_po dividers, feeds and gate resistors are straight segments of 0.35 um width in series, about 890 um in all, in one block between the wells and the MIM array.

## MIM units and bottom plates

| capacitor | units | top plate | bottom plate | load of the bottom plate |
|---|---|---|---|---|
| Cbn | 1 x 30 um | pw | src | 16 fF on src |
| Cbp | 4 x 27.5 um | nw | vss | none |
| Cg2 | 4 x 27.5 um | gate2 | vss | none |
| Cdec | 1 x 20 um | iref_n | vss | none |
| Cfold | 1 x 5.28 um | fold | vss | none |
| C1 | 1 x 13 um | tank | rf_out | 4 fF on rf_out |
| C2 | 1 x 3.65 um | rf_out | vss | none |

The DC block at the input is a board capacitor beside the gate coil (spice/coil.spice), so the pad is M1's gate and no MIM plate loads it.

## Wire loads

| net | route | plates | total in lna_core.spice |
|---|---|---|---|
| rf_pad (gate) | 8 fF | | 8 fF |
| src | 7 fF | Cbn 16 fF | 23 fF |
| fold | 20 fF | | 20 fF |
| tank | 20 fF | | 20 fF |
| rf_out | 5 fF | C1 4 fF | 9 fF |
| gate2 | 10 fF | | 10 fF |
| pw, nw | 5 fF each | | 5 fF each |
