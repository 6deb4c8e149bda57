# Reference pins, attempt 2: p-well divider opened to vdd

Run with `signoff sim signoff/clinicfold.toml sp powerup --corner tt,ss_cold,ss_hot,ff_hot --samples 0` on a copy of the project at commit 776311a (the floorplanned schematic, before the drawn junctions entered it) with the one change below. The baseline at that commit gave iref_n 0.046 V below vdd and iref_p 0.012 V at ss_cold, and 0.088 V at ss_hot.

The lower leg of the p-well divider removed, so the feed pulls the p-well toward vdd and the junctions alone clamp it.

| corner | vdd less v(iref_n) (V) | v(iref_p) (V) | S21 (dB) |
|---|---|---|---|
| tt | 0.107 | 0.110 | 9.85 |
| ss_cold | 0.051 | 0.012 | 6.77 |
| ss_hot | 0.062 | 0.088 |  |

The NMOS pin gains 5 mV at ss_cold, and the body current at ff_hot rises to 2.8 uA. The PMOS pin does not move.

Neither pin comes 0.1 V inside its rail at ss_cold.
