A level sweep written for the tests of make predict. IM3 follows its 3:1 line
through -45 dBm up to -35 dBm, falls 0.5 dB below it at -30 dBm and 2.5 dB
below it at -25 dBm, so it leaves the line by 1 dB at -28.75 dBm.

| Pin per tone (dBm) | fundamental out (dBm) | larger IM3 out (dBm) | IIP3 (dBm) |
|---|---|---|---|
| -50 | -40.00 | -130.00 | -5.00 |
| -45 | -35.00 | -115.00 | -5.00 |
| -40 | -30.00 | -100.00 | -5.00 |
| -35 | -25.00 | -85.00 | -5.00 |
| -30 | -20.00 | -70.50 | -4.75 |
| -25 | -15.00 | -57.50 | -3.75 |

| from (dBm) | to (dBm) | fundamental slope | IM3 slope |
|---|---|---|---|
| -50 | -45 | 1.000 | 3.000 |
