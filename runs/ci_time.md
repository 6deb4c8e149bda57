# CI wall time

`bash .ci/run` in fresh clones of main with an empty HOME, on this 8-core machine. The run below exited 0, with 202 pytest tests passed, SIGNOFF OPEN for signoff/clinicfold.toml and SIGNOFF PASS for signoff/lna_core.toml. It ran beside a two-core run of the same commit (taskset -c 0,1) that was cut off by a restart of the machine, so it is, if anything, high.

| run | commit | wall time (s) |
|---|---|---|
| `HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run` (six cores) | 7d75b81 | 1206 |

In the six-core run the spec rows took 868 s and the planted faults 293 s. The blocker testbench runs 15 times in make test (the high-gain row and the two low-gain rows at five corners), at about 260 CPU-seconds a run at 2 ps steps (runs/blocker_step.md) and about twice that beside a -10 dBm blocker in the low-gain mode. The mode-change testbench runs 10 times at about 40 CPU-seconds, and the step testbench 5 times at under 2. CI no longer repeats every testbench at tt in make sim.

Before the gain step, at c0d5f8a and e47a034, CI took 934 s on eight cores and 1905 s on two.
