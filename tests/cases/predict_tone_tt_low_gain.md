# Single-tone level sweep at tt, low-gain mode

A sweep written for the tests of make predict. The gain grows 0.5 dB by -25
dBm and 1.5 dB by -20 dBm, so it departs by 1 dB at -22.5 dBm as it expands.

| Pin (dBm) | output power (dBm) | gain (dB) | gain less gain at -40 dBm (dB) |
|---|---|---|---|
| -40 | -45.20 | -5.20 | +0.00 |
| -35 | -40.20 | -5.20 | +0.00 |
| -30 | -35.10 | -5.10 | +0.10 |
| -25 | -29.70 | -4.70 | +0.50 |
| -20 | -23.70 | -3.70 | +1.50 |
| -15 | -17.50 | -2.50 | +2.70 |
| -10 | -12.00 | -2.00 | +3.20 |

The gain first departs by 1 dB from its value at -40 dBm at -22.5 dBm, where it expands.
