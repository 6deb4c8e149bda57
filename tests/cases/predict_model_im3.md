A large-signal table written for the tests of make predict.

| Pin per tone (dBm) | tt | ss_cold |
|---|---|---|
| -50 | -130.00 | -125.00 |
| -45 | -115.00 | -110.00 |
| -40 | -100.00 | -95.00 |
| -35 | -85.00 | -80.00 |
| -30 | -71.50 | -66.00 |
| -25 | -61.50 | - |
