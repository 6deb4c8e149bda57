A level sweep with the model's column, written for the tests of make predict.
The model's IM3 lies on the sweep's up to -35 dBm, 1 dB below it at -30 dBm
and 4 dB below it at -25 dBm, so it lies 2 dB from it at -28.33 dBm.

| Pin per tone (dBm) | fundamental out (dBm) | larger IM3 out (dBm) | IIP3 (dBm) | model IM3 out (dBm) | model less sweep (dB) |
|---|---|---|---|---|---|
| -50 | -40.00 | -130.00 | -5.00 | -130.00 | +0.00 |
| -45 | -35.00 | -115.00 | -5.00 | -115.00 | +0.00 |
| -40 | -30.00 | -100.00 | -5.00 | -100.00 | +0.00 |
| -35 | -25.00 | -85.00 | -5.00 | -85.00 | +0.00 |
| -30 | -20.00 | -70.50 | -4.75 | -71.50 | -1.00 |
| -25 | -15.00 | -57.50 | -3.75 | -61.50 | -4.00 |

| from (dBm) | to (dBm) | fundamental slope | IM3 slope |
|---|---|---|---|
| -50 | -45 | 1.000 | 3.000 |
