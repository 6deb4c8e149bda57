A model table written for the tests of make predict.

| corner | s21_db | nf_db | iip3_dbm |
|---|---|---|---|
| tt | 9.8 | 3.1 | -4.1 |
| ss_cold | 6.6 | 3.8 | -17.0 |
