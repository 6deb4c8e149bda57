# Model at the five corners

Model test case in the format of runs/model.md.

| corner | s21_db | nf_db | iip3_dbm |
|---|---|---|---|
| tt | 9.80 | 3.30 | -4.00 |
| ss_cold | 6.50 | 3.90 | -17.00 |
| ss_hot | 8.20 | 4.20 | -5.70 |
| ff_cold | 9.30 | 2.90 | -5.50 |
| ff_hot | 8.30 | 3.50 | -4.60 |
