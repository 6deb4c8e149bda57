# Single-tone level sweep at tt

A sweep written for the tests, which lacks its -10 dBm row, so it cannot show
that the gain stays within 1 dB up to -10 dBm.

| Pin (dBm) | output power (dBm) | gain (dB) | gain less gain at -40 dBm (dB) |
|---|---|---|---|
| -40 | -45.20 | -5.20 | +0.00 |
| -35 | -40.20 | -5.20 | +0.00 |
| -30 | -35.10 | -5.10 | +0.10 |
| -25 | -29.90 | -4.90 | +0.30 |
| -20 | -24.50 | -4.50 | +0.70 |
| -15 | -19.30 | -4.30 | +0.90 |

The gain stays within 1 dB of its value at -40 dBm up to -15 dBm.
