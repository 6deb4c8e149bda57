A low-gain level sweep written for the tests of make predict. IM3 follows its
3:1 line through -45 dBm up to -25 dBm, rises 0.5 dB above it at -20 dBm and
2.5 dB above it at -15 dBm, so it leaves the line by 1 dB at -18.75 dBm, above
the high-gain case's -28.75 dBm.

| Pin per tone (dBm) | fundamental out (dBm) | larger IM3 out (dBm) | IIP3 (dBm) |
|---|---|---|---|
| -50 | -55.00 | -145.00 | -5.00 |
| -45 | -50.00 | -130.00 | -5.00 |
| -40 | -45.00 | -115.00 | -5.00 |
| -35 | -40.00 | -100.00 | -5.00 |
| -30 | -35.00 | -85.00 | -5.00 |
| -25 | -30.00 | -70.00 | -5.00 |
| -20 | -25.00 | -54.50 | -5.25 |
| -15 | -20.00 | -37.50 | -6.25 |

| from (dBm) | to (dBm) | fundamental slope | IM3 slope |
|---|---|---|---|
| -50 | -45 | 1.000 | 3.000 |
