# Single-tone level sweep at tt

A sweep written for the tests. The gain falls 0.4 dB by -20 dBm and 1.2 dB by
-15 dBm, so it departs by 1 dB at -16.25 dBm as it compresses.

| Pin (dBm) | output power (dBm) | gain (dB) | gain less gain at -40 dBm (dB) |
|---|---|---|---|
| -40 | -30.60 | 9.40 | +0.00 |
| -35 | -25.60 | 9.40 | +0.00 |
| -30 | -20.61 | 9.39 | -0.01 |
| -25 | -15.70 | 9.30 | -0.10 |
| -20 | -11.00 | 9.00 | -0.40 |
| -15 | -6.80 | 8.20 | -1.20 |
| -10 | -4.00 | 6.00 | -3.40 |

The gain first departs by 1 dB from its value at -40 dBm at -16.2 dBm, where it compresses.
