# CI wall time

`bash .ci/run` in fresh clones with an empty HOME, on this 8-core machine with no other run beside it. Each exited 0, with 166 pytest tests passed, SIGNOFF OPEN for signoff/clinicfold.toml and SIGNOFF PASS for signoff/lna_core.toml. The blocker testbench (about 300 CPU-seconds a run, in make sim at tt and at five corners in make test) takes most of the time.

| run | commit | wall time (s) |
|---|---|---|
| `HOME=$(mktemp -d) bash .ci/run` | c0d5f8a | 934 |
| `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (two cores) | e47a034 | 1905 |

e47a034 differs from c0d5f8a only in this record and in two wall times of the README. The two-core run shared its cores at its start with the remains of an earlier two-core run that had been stopped, so its figure is, if anything, high.
