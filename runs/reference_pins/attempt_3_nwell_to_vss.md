# Reference pins, attempt 3: n-well feed returned to vss

Run with `signoff sim signoff/clinicfold.toml sp powerup --corner tt,ss_cold,ss_hot,ff_hot --samples 0` on a copy of the project at commit 776311a (the floorplanned schematic, before the drawn junctions entered it) with the one change below. The baseline at that commit gave iref_n 0.046 V below vdd and iref_p 0.012 V at ss_cold, and 0.088 V at ss_hot.

The upper leg of the n-well divider removed, so the feed pulls the n-well toward vss and M2 runs with its whole source voltage as forward bias.

| corner | vdd less v(iref_n) (V) | v(iref_p) (V) | S21 (dB) |
|---|---|---|---|
| tt | 0.103 | 0.137 | 9.81 |
| ss_cold | 0.046 | 0.019 | 7.96 |
| ss_hot | 0.061 | 0.101 |  |

The PMOS pin gains 7 mV at ss_cold and reaches 0.101 V at ss_hot, and S21 at ss_cold rises by 1.4 dB. The n-well then sits at 18 mV at tt, below the tank's swing. The NMOS pin does not move.

Neither pin comes 0.1 V inside its rail at ss_cold.
