Generated from signoff sim signoff/clinicfold.toml blocker --corner tt,ss_cold, lna_core extracted, identical fingers merged (make pex): --at blocker=-25,-15,-10 --at settle=100n for the first column, make blocker for the bench's own settle, and --at blocker=-25,-15 --at settle=1u with --at blocker=-10 --at settle=1u for the 1 us column. make blocker_settle repeats all three. The bench settles for 550ns, the shortest of 50 ns steps that lies within 0.1 dB of 1 us at -25 and -15 dBm. Gain change in dB.

| corner | blocker (dBm) | settle 100 ns | bench | settle 1 us | bench less 1 us |
|---|---|---|---|---|---|
| tt | -25 | -0.1063 | -0.1274 | -0.1091 | -0.0183 |
| tt | -15 | -1.6394 | -0.4968 | -0.4556 | -0.0412 |
| tt | -10 | -4.8824 | -4.5751 | -4.9568 | +0.3817 |
| ss_cold | -25 | 0.7582 | 0.7264 | 0.7157 | +0.0107 |
| ss_cold | -15 | 1.9112 | 2.4959 | 2.5922 | -0.0963 |
| ss_cold | -10 | -7.2894 | -1.9797 | -1.9356 | -0.0441 |

- At -10 dBm, which the 0.1 dB rule leaves out, the tt bench reads 0.38 dB less compression than 1 us. Windows of 50 ns taken along that 1 us run (clinicfold.spectrum.tone_amplitudes on its two raw files) come within 0.1 dB of its end from 800 ns on, so the top level of runs/blocker_tt.md is not settled to 0.1 dB.
- Along the 1 us runs at -15 dBm the gain change relaxes with time constants of about 130 ns at tt and 300 ns at ss_cold.
