# Budget

Each figure names its run. The machine has 8 cores, and CI is timed on two of them (`taskset -c 0,1`).

## Seconds per two-edge point

Each cell has one ngspice session of the arc deck. It carries a sweep of the dense grid (every point and every geometric midpoint) for each refinement round, the frozen grid at 0.90 of nominal, the hold-out grid at three supplies, the input edges that leave the output still, every leakage state and the parked-input sweeps. ebufn_4 has a second session of the three-state deck (decks/three_state.sp), with one edge per transient. The sessions below shared the machine with other work, so a point's time includes that sharing and the 10 s or so of model loading.

| cell | side states | two-edge points | input-energy and leakage points | parked sweeps | session | per two-edge point | run |
|---|---|---|---|---|---|---|---|
| inv_8 | 1 | 2537 | 2 | 5 | 696 s | 0.27 s | `make simulate` with the tool of commit 006c08d (decks of commit c48d42d), the four sessions and an ebufn_4 session side by side on cores 2 to 7 |
| nand3_2 | 3 | 3024 | 116 | 15 | 686 s | 0.23 s | the same run |
| a21oi_1 | 5 | 9555 | 99 | 25 | 3408 s | 0.36 s | the same run |
| mux2i_1 | 6 | 5670 | 74 | 30 | 1820 s | 0.32 s | the same run |
| ebufn_4 | 1 | 1881 | 4 | 15 | 659 s | 0.35 s | `make simulate CELLS=ebufn_4` with the tool of commit 7ea8ec9, on cores 2 and 3 |

The same four sessions took 1286 s, 1284 s, 8207 s and 3468 s in `make simulate` with the decks of commit c48d42d while other work shared the machine, and 755 s, 737 s, 3607 s and 2103 s with the earlier decks of commit 17d71ca (no crowbar device currents and no parked sweeps).

ebufn_4's three-state session holds 6906 transients of one edge each: the two output-charge runs, the enables and disables of both output edges in each of the three refinement rounds (the last holds the frozen grid), the enables at 0.90 of nominal on the frozen grid, the enables on the hold-out grid at three supplies and the disables on it at nominal. It took 2048 s (0.30 s a transient) in the run above, after the arc deck's session. Freezing ebufn_4's grid with the three-state groups (`make refine CELLS=ebufn_4` with the tool of commit 7ea8ec9) simulated rounds of 845, 2375 and 4455 points (the arc deck's and the three-state deck's together), about 35 minutes on one core. The hold-out-only session that CI runs for ebufn_4 has the same 108 two-edge points and 290 three-state transients as before.

## Model benchmarks

These are benchmarks, not timed tests.

| figure | goal | measured | run |
|---|---|---|---|
| fit of one arc, processor seconds | 60 s | 7.0 to 19.1 s over the 13 timing groups, the joint fit of timing and crowbar included (inv_8 A to Y the longest, with 704 fit points) | `make all` on commit 2572bd1, build/reports/holdout.md (reports/holdout.md) |
| one calibrated two-edge prediction | 50 us | 24.3 us and 26.8 us, over the 1404 hold-out points of those groups | two runs of `ixsat holdout-check` in the same `make all` |

A prediction costs about 37 us on an idle core (the benchmark of commit cde7abb on inv_8 and nand3_2). The integration is adaptive, so a prediction takes 20 to 40 accepted steps instead of the 1500 fixed ones of commit 1ee5f36, which took 1.3 to 1.7 ms.

## Calculator benchmarks

These are benchmarks, not timed tests. They ran with the tool of commit e9addf6 and the parameters of model/params.json (`make all` on commit 625a542), on an idle machine, timed by `perf stat` over 10 runs (5 for the file).

| figure | goal | measured | run |
|---|---|---|---|
| one question on the command line, wall time | 20 ms | 98 ms for inv_8 A to Y, 68 ms for nand3_2 A to Y, 59 ms for mux2i_1 A0 to Y on one core; 74, 50 and 58 ms on two | `taskset -c 6` (and `6,7`) `ixsat predict --cell CELL --pin PIN --edge fall --slew 50e-12 --load 10e-15 --vdd 1.8` |
| 10,000 questions from a file, wall time | 1 s of one core | 1.47 s | `taskset -c 6 ixsat predict --questions FILE --out FILE`, 10,000 questions drawn over the 11 arcs inside their fitted ranges |

Both miss their goals. Before the first answer of an arc the calculator recomputes the core at every fit point of that arc, both edges, and compares it with the stored core values (CR-5): 704 points for inv_8 A to Y and 286 to 468 for the others, at about 25 us a two-edge prediction, spread over the usable cores. Since the supply figures were added, the core also integrates the crowbar to the end of the input ramp, an arc's entry holds nine tables a supply instead of four (params.json grew from 0.59 to 1.75 MB), and each answer runs the core on both edges for the cycle energy. The rest of a single question is starting the process, reading the kit's Liberty header (0.7 ms), finding the arcs in params.json by their brackets, and parsing and checking the asked arc's entry. With the timing figures alone (tool of commit e1d2f93, while four ngspice sessions shared the machine) one question took 30 to 68 ms and the file 0.76 s. Before issue 13 one question took 0.5 s.

## CI by phase

`bash .ci/run` (which runs `make check`) on a fresh clone of commit 7686fa1, with an empty HOME, under `taskset -c 0,1`. Builds of the tool and short ngspice runs of this work shared the machine meanwhile.

| phase | seconds |
|---|---|
| test (configure, build through ccache, 284 unit tests) | 491 |
| ci-simulate (full sessions of inv_8 and nand3_2, hold-out sessions of inv_8, a21oi_1, mux2i_1 and ebufn_4, two at a time) | 1383 |
| refine-check (the sample's grids and the hold-out list) | 1 |
| ci-holdout-check (refit of the sample, every committed arc on fresh hold-out records) | 41 |
| plots | 13 |
| ci-library (assembly) | 1 |
| crosscheck (three sessions a sample cell) | 103 |
| flowcheck (ABC, Yosys, OpenSTA) | 1 |
| dcalc (ebufn_4 probe in ngspice, OpenSTA's delay calculation) | 22 |
| signoff (lock, liberty, logic, arcs, reference, rebuilt, four planted faults) | 166 |
| whole run | 2222 |

The whole run took 37.0 minutes, inside the 45 minutes of our budget (the specification allows 60). The four planted faults took 151 s of the signoff phase. The sample's two full sessions set the simulate phase (inv_8 1093 s, nand3_2 1072 s); a cell outside the sample adds only its hold-out grid, 108 points for each side state that params.json names, and ebufn_4 adds its three-state hold-out session (290 transients, 95 s). The test phase builds the tool from nothing on two cores.

The playback phase came after this run. `make playback CELLS="inv_8 nand3_2"` with the tool of commit 7aeab2b, on the hold-out records of CI's `make check` of commit cdf038b, took 19.6 s under `taskset -c 6,7` while other ngspice sessions shared the machine (load average 5.1 on 8 cores), 18.5 s of it the one ngspice session of 864 transients (its report, Playback of the compact model in ngspice).

## The whole characterisation

The four sessions above took 60 minutes of wall time side by side, a21oi_1 being the longest. Freezing the grids (`make refine`) took three sweeps for inv_8 and a21oi_1 and two for nand3_2 and mux2i_1. The extraction study (`make study`, three modes, four cells, Liberty grids only) took 18 minutes on cores 2 to 7.
