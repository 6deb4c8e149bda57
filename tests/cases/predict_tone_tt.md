# Single-tone level sweep at tt

A sweep written for the tests of make predict. The gain stays within 1 dB up
to -10 dBm.

| Pin (dBm) | output power (dBm) | gain (dB) | gain less gain at -40 dBm (dB) |
|---|---|---|---|
| -40 | -30.60 | 9.40 | +0.00 |
| -35 | -25.60 | 9.40 | +0.00 |
| -30 | -20.60 | 9.40 | +0.00 |
| -25 | -15.62 | 9.38 | -0.02 |
| -20 | -10.65 | 9.35 | -0.05 |
| -15 | -5.80 | 9.20 | -0.20 |
| -10 | -1.20 | 8.80 | -0.60 |

The gain stays within 1 dB of its value at -40 dBm up to -10 dBm.
