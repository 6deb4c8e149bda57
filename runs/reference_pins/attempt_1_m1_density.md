# Reference pins, attempt 1: M1 at lower density

Run with `signoff sim signoff/clinicfold.toml sp powerup --corner tt,ss_cold,ss_hot,ff_hot --samples 0` on a copy of the project at commit 776311a (the floorplanned schematic, before the drawn junctions entered it) with the one change below. The baseline at that commit gave iref_n 0.046 V below vdd and iref_p 0.012 V at ss_cold, and 0.088 V at ss_hot.

M1 widened from 54 to 81 fingers of 5 um with three mirror units in place of two, so the ratio stays 27 and the density falls to two thirds.

| corner | vdd less v(iref_n) (V) | v(iref_p) (V) | S21 (dB) |
|---|---|---|---|
| tt | 0.121 | 0.110 | 6.87 |
| ss_cold | 0.059 | 0.012 | 3.52 |
| ss_hot | 0.075 | 0.088 |  |

The NMOS pin gains 13 mV at ss_cold, a quarter of what it needs, while the larger Cgs costs S21 before the match is retuned. The PMOS pin does not move.

Neither pin comes 0.1 V inside its rail at ss_cold.
