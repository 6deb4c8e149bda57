# Model IIP3 over the reference scale

Model test case in the format of runs/power_sweep_model.md.

| scale | power_mw | iip3_dbm |
|---|---|---|
| 0.55 | 0.50 | -9.0 |
| 1 | 0.92 | -4.1 |
| 1.3 | 1.19 | -2.5 |
