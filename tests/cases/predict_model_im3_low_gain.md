A low-gain large-signal table written for the tests of make predict.

| Pin per tone (dBm) | tt |
|---|---|
| -50 | -145.00 |
| -45 | -130.00 |
| -40 | -115.00 |
| -35 | -100.50 |
| -30 | -86.00 |
| -25 | -71.50 |
| -20 | -55.00 |
| -15 | -38.00 |
| -10 | - |
