A low-gain model table written for the tests of make predict.

| corner | gain_low | s21_db | nf_db | iip3_dbm |
|---|---|---|---|---|
| tt | 1 | -5.2 | 8.0 | -13.0 |
| ss_cold | 1 | -5.6 | 7.0 | -13.1 |
