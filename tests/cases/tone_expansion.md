# Single-tone level sweep at ss_cold

A sweep written for the tests. The gain grows 0.8 dB by -20 dBm and 1.2 dB by
-15 dBm, so it departs by 1 dB at -17.5 dBm as it expands, and it compresses
beyond that.

| Pin (dBm) | output power (dBm) | gain (dB) | gain less gain at -40 dBm (dB) |
|---|---|---|---|
| -40 | -33.70 | 6.30 | +0.00 |
| -35 | -28.69 | 6.31 | +0.01 |
| -30 | -23.65 | 6.35 | +0.05 |
| -25 | -18.40 | 6.60 | +0.30 |
| -20 | -12.90 | 7.10 | +0.80 |
| -15 | -7.50 | 7.50 | +1.20 |
| -10 | -5.20 | 4.80 | -1.50 |

The gain first departs by 1 dB from its value at -40 dBm at -17.5 dBm, where it expands.
