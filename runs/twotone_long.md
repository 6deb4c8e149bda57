# Long two-tone runs

The long run keeps the tones on for 4 us (five of the slowest bias time constants) before the 50 ns window, at the bench's own 0.5 ps steps. The CI bench settles for 100 ns. Both are on the schematic.

| corner | CI bench IIP3 (dBm) | long run IIP3 (dBm) | difference (dB) |
|---|---|---|---|
| tt | -3.18 | -3.16 | 0.02 |
| ss_cold | -14.26 | -14.37 | 0.11 |

- The long runs come from `signoff sim signoff/clinicfold.toml twotone --corner CORNER -j 1 --at settle=4u`, which is the command that `make longtone` runs, and the CI bench figures from `signoff run signoff/clinicfold.toml` (runs/signoff_table.md).
- The tt run was made before the bench kept only v(rf_out), and that change does not alter the numerics. Its first try at ss_cold was killed by the kernel for memory, which led to that change.
- Windows along the tt run read -3.89 dBm from 20 ns, -3.17 dBm from 100 ns and between -3.03 and -3.16 dBm from 200 ns to 4 us, so the bench's settling went from 20 ns to 100 ns.
