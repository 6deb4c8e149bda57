A low-gain level sweep with the model's column, written for the tests of make
predict. The model's IM3 stays within 2 dB of the sweep's up to -15 dBm, and
has no solution above it.

| Pin per tone (dBm) | fundamental out (dBm) | larger IM3 out (dBm) | IIP3 (dBm) | model IM3 out (dBm) | model less sweep (dB) |
|---|---|---|---|---|---|
| -50 | -55.00 | -145.00 | -5.00 | -145.00 | +0.00 |
| -45 | -50.00 | -130.00 | -5.00 | -130.00 | +0.00 |
| -40 | -45.00 | -115.00 | -5.00 | -115.00 | +0.00 |
| -35 | -40.00 | -100.00 | -5.00 | -100.50 | -0.50 |
| -30 | -35.00 | -85.00 | -5.00 | -86.00 | -1.00 |
| -25 | -30.00 | -70.00 | -5.00 | -71.50 | -1.50 |
| -20 | -25.00 | -54.50 | -5.25 | -55.00 | -0.50 |
| -15 | -20.00 | -37.50 | -6.25 | -38.00 | -0.50 |
| -10 | -16.00 | -30.00 | -6.00 | - | - |

| from (dBm) | to (dBm) | fundamental slope | IM3 slope |
|---|---|---|---|
| -50 | -45 | 1.000 | 3.000 |
