# CI wall time

`bash .ci/run` in fresh clones of main with an empty HOME, on this 8-core machine. The two runs of each commit below ran at the same time, each pinned with taskset to its own cores, so the six-core run stands in for the whole machine and is, if anything, high. Each exited 0, with SIGNOFF OPEN for signoff/clinicfold.toml and SIGNOFF PASS for signoff/lna_core.toml; at 3c5e842 pytest passed 202 tests, at b63f160 239, at 17cc5b7 283 and at e957fc6 284.

| run | commit | wall time (s) | spec rows (s) | planted faults (s) |
|---|---|---|---|---|
| `HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run` (six cores) | 3c5e842 | 1305 | 964 | 299 |
| `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (two cores) | 3c5e842 | 3087 | 2702 | 333 |
| `HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run` (six cores) | b63f160 | 1252 | 901 | 294 |
| `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (two cores) | b63f160 | 2962 | 2587 | 311 |
| `HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run` (six cores) | 17cc5b7 | 1417 | 985 | 304 |
| `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (two cores) | 17cc5b7 | 3288 | 2836 | 319 |
| `HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run` (six cores) | e957fc6 | 1832 | 1265 | 385 |
| `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (two cores) | e957fc6 | 4313 | 3773 | 357 |
| `HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run` (six cores, beside the two-core run of e957fc6) | c6b084d | 1716 | 1190 | 332 |
| `HOME=$(mktemp -d) bash .ci/run` (all eight cores, nothing else running) | e957fc6 | 1385 | 894 | 361 |
| `HOME=$(mktemp -d) nice -n 10 bash .ci/run` (all eight cores, beside a two-core run of a08601f) | 49726cc | 1968 | 1380 | 410 |

At 3c5e842 the two-core run used 96 CPU-minutes, the six-core one 99; the CPU time of the runs at b63f160 was not taken. At b63f160 the model bench sweeps the steering pair too, and the two-core run stayed within 50 minutes. The blocker testbench runs 15 times in make test (the high-gain row and the two low-gain rows at five corners), at about 260 CPU-seconds a run at 2 ps steps (runs/blocker_step.md) and about twice that beside a -10 dBm blocker in the low-gain mode. The mode-change testbench runs 10 times at about 40 CPU-seconds, and the step testbench 5 times at under 2. CI no longer repeats every testbench at tt in make sim. At 17cc5b7 the two-tone testbench also runs in the low-gain mode at five corners for the low-gain IIP3 row (about 90 CPU-seconds a run), the mode_power testbench at five corners (about 5 each), and pytest runs make sim once in a copy with a broken deck (about 120 CPU-seconds).

At 7d75b81, before M2's gate pull-up moved onto the second inverter, the six-core run took 1206 s. Before the gain step, at c0d5f8a and e47a034, CI took 934 s on eight cores and 1905 s on two.

The runs of e957fc6 and c6b084d were made on a later day than the rest, when the machine ran slower: c6b084d took 1425 s on six cores in the session that landed it and 1716 s beside the two-core run of e957fc6. Against that baseline, e957fc6 (the current into iref_n rising as T^1.4, and the typical S21 row at nine points) used 137 against 129 CPU-minutes. Most of the difference is the transients at the hot corners, where the fold now carries more current (the ff_hot blocker run took 346 s against 301 s, the unchanged ss_cold one 343 against 330 s). Side by side with the two-core run, the six-core run passed 30 minutes by 32 s. Alone on the machine, as CI runs at a landing, it took 1385 s. At 49726cc, niced beside a two-core run of a08601f, the plain run took 1968 s, over 30 minutes by 168 s, and exited 0 with SIGNOFF OPEN for clinicfold (only items of signoff/pending) and SIGNOFF PASS for lna_core.

## Command wall times

Run one after another in a fresh clone of 555353e on this 8-core machine, with no other simulation running: `make pex` took 71 s (layout, extraction, merge, then make sim), `make sim` 60 s with the extraction built, and `make corners` 755 s. At that commit make corners did not yet run the mode_power testbench, which takes about 25 CPU-seconds at the five corners.

With the typical S21 row run at nine points of supply and temperature, `make corners` took 917 s in the working tree of main before the commit that brought that row, with no other simulation running (the second of two runs that session, with the reference law kept; the first, with a law that was left out, took 955 s).
