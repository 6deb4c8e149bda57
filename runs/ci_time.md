# CI wall time

`bash .ci/run` in fresh clones of fd0a71f with an empty HOME, on this 8-core machine with no other run beside it. Both exited 0, with 144 pytest tests passed, SIGNOFF OPEN for signoff/clinicfold.toml and SIGNOFF PASS for signoff/lna_core.toml.

| run | wall time (s) |
|---|---|
| `HOME=$(mktemp -d) bash .ci/run` | 327 |
| `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (two cores) | 585 |
