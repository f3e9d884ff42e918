# Budget

Each figure names its run. The machine has 8 cores, and CI is timed on two of them (`taskset -c 0,1`).

## Seconds per two-edge point

Each cell has one ngspice session of the arc deck. It carries a sweep of the dense grid (every point and every geometric midpoint) for each refinement round, the frozen grid at 0.90 of nominal, the hold-out grid at three supplies, the input edges that leave the output still, every leakage state and the parked-input sweeps. fa_1 refines on its slowest sequences in `make refine` alone, so its session carries the frozen grid, the 0.90 grid and the hold-out grid of all 12 input sequences, each transient serving both outputs where the pin moves both. ebufn_4 has a second session of the three-state deck (decks/three_state.sp), with one edge per transient. A point's time below includes the sharing of the machine and the 10 s or so of model loading.

| cell | side states | two-edge records | input-energy and leakage records | parked sweeps | session | per two-edge record | run |
|---|---|---|---|---|---|---|---|
| inv_8 | 1 | 2543 | 2 | 5 | 885 s | 0.35 s | `make -j6 simulate` of the six cells with the decks and hold-out list of commit da0593d, six sessions side by side on 8 cores |
| nand3_2 | 3 | 3042 | 116 | 15 | 897 s | 0.29 s | the same run |
| mux2i_1 | 6 | 5706 | 74 | 30 | 2661 s | 0.47 s | the same run |
| ebufn_4 | 1 | 1887 | 4 | 15 | 781 s | 0.41 s | the same run |
| a21oi_1 | 5 | 9585 | 99 | 25 | 5340 s | 0.56 s | the same run |
| fa_1 | 18 (12 sequences) | 7092 from 4728 transients | 8 | 60 | 5576 s | 1.18 s a transient | the same run |

ebufn_4's three-state session holds 6918 records of one edge each (3774 enables, 3142 disables and the two output-charge runs) and took 2088 s (0.30 s a transient) in the same run, after its arc session. The whole run took 5581 s.

fa_1's cost was measured before its session was planned: a probe of 24 transients (every sequence at the fastest and the slowest kit slew, one load) took 362 s beside five other sessions, the slow slews setting most of it. Its grid was frozen by `make refine CELLS=fa_1` on the slowest sequence of each output and sense, three of the 12 (A at B = 0 and CIN = 1, B at A = 0 and CIN = 1, A at B = 0 and CIN = 0), in sweeps of 882, 845, 1785 and 2565 points, the rounds after the first only next to the last splits; it took 65 minutes on one core beside other sessions and ended at 10 slews by 14 loads. In the run above its session took 5576 s, 93 minutes, within the two hours of one core that the plan gives.

## Model benchmarks

These are benchmarks, not timed tests.

| figure | goal | measured | run |
|---|---|---|---|
| fit of one arc, processor seconds | 60 s | 4.6 to 27.2 s over the 19 fitted timing groups, the joint fit of timing and crowbar included (fa_1 B to SUM positive the longest) | `make all` on commit a3a4af2, reports/holdout.md |
| one calibrated two-edge prediction | 50 us | 26.3 us over the 2166 hold-out points of those groups | `ixsat holdout-check` in the same `make all` |

A prediction costs about 37 us on an idle core (the benchmark of commit cde7abb on inv_8 and nand3_2). The integration is adaptive, so a prediction takes 20 to 40 accepted steps instead of the 1500 fixed ones of commit 1ee5f36, which took 1.3 to 1.7 ms.

## Calculator benchmarks

These are benchmarks, not timed tests. They ran with the tool of commit b7aa997 on core 6 (`taskset -c 6`), timed by `perf stat` over 20 runs of one question and 5 runs of the file, in two passes. Three ngspice sessions and other work shared the machine meanwhile (load average 5.0 to 5.6 on 8 cores), so each figure is the range of the two passes. The same passes timed the tool of commit cdbf3b3, the last before this work. Two earlier passes on core 7 are not used, because another process shared that core and the wall time came to twice the processor time.

The calculator checks an asked arc's stored core values on a sample of its fit points only where params.json carries the digest of the binary's own core. The committed model/params.json (`make all` on commit 2572bd1) was written before the fit wrote that digest, so it is checked at every fit point. The figures with the digest use a params.json written by `ixsat fit --cells inv_8 nand3_2 a21oi_1 mux2i_1 ebufn_4` of commit b7aa997 on the records then in the main work tree's build folder. Those are not the records of model/params.json, but the grids are the same (704 fit points for inv_8 A to Y).

| figure | goal | params.json | measured, commit b7aa997 | measured, commit cdbf3b3 |
|---|---|---|---|---|
| one question on the command line, wall time | 20 ms | with this core's digest | 11.4 to 13.4 ms for inv_8 A to Y, 8.5 to 11.3 ms for nand3_2 A to Y, 8.7 to 11.0 ms for mux2i_1 A0 to Y | |
| the same | 20 ms | model/params.json, no digest | 46.4 to 46.5 ms, 21.3 to 23.4 ms, 18.0 to 21.9 ms | 50.1 to 69.8 ms, 31.0 to 45.1 ms, 32.6 to 43.3 ms |
| 10,000 questions from a file, wall time | 1 s of one core | with this core's digest | 0.50 to 0.52 s | |
| the same | 1 s of one core | model/params.json, no digest | 0.61 to 0.70 s | 0.72 to 0.93 s |
| 10,000 questions asking delay and transition alone | | with this core's digest | 0.26 to 0.31 s | |

The question was `ixsat predict --params P --cell CELL --pin PIN --edge fall --slew 50e-12 --load 10e-15 --vdd 1.8`, and the file was `ixsat predict --params P --questions Q --out A`, where Q holds the questions of `ixsat questions --params model/params.json --count 10000 --seed 25` without their first line, 769 or 770 on each of the 13 arcs. The last row adds `--figures delay transition`.

Both goals are met with a params.json that carries the digest. `make all` on commit a3a4af2 wrote model/params.json with it, for the six cells. With that file and the tool of commit a3a4af2 on core 6 of an otherwise quiet machine (load average 0.6), one question took 13.0 ms on inv_8 A to Y, 11.5 ms on nand3_2 A to Y and 11.3 ms on mux2i_1 A0 to Y (the mean of 20 runs each, timed by `date` around the loop), and 10,000 questions from a file (`ixsat questions --params model/params.json --count 10000 --seed 25`) 0.69 and 0.73 s in two runs (`/usr/bin/time`). The same measure on commit d766ac8's params.json and tool gave 0.45 and 0.46 s; the difference was not looked into.

Where a question's time goes, from `perf record` of 20 questions on inv_8 A to Y with the digest (commit b7aa997), as shares of the process. The times of the old ways in this list come from scratch probes during the work, which timed one step both ways on this machine and were not kept.

- Starting the process takes about 18%, mostly the dynamic loader's relocation of libcrypto and libc. libstdc++ is linked into the binary, because its relocation took about 4 ms a question.
- Parsing inv_8's entry of 231 kB takes 14%. nlohmann's parser took 4 to 7.5 ms for it, mostly in strtod, and our own reader with std::from_chars takes about 1.4 ms.
- The sample check, 18 fit points with both edges of each, takes 9%. Without the digest the check covers all 704 points, which is the difference between the two rows of one question.
- Starting OpenSSL for the digest and the entry's checksum takes 8%. Its configuration file is no longer read, which took 0.7 ms.
- Mapping params.json and finding the entries by their brackets takes 2%. A copy of the 2 MB file into fresh memory cost about 3 ms of page faults on this machine, and a scan byte by byte 1.5 ms.
- The checksum, reading the entry's tables and freeing them at the end take 2 to 3% each. The answer itself, two runs of the core, is under 1%.

In the file of 10,000 questions the core's integration takes 55% of the time (its own code 32%, log, exp and pow 23%). Each question runs the core on its own edge and, for the cycle energy, on the other edge. A question that asks delay and transition alone needs one run, stopped at its last crossing, which is the last row above. Checking each answer against the range of its records takes 5%, because it scans every stored value of the figure, and printing the answers 9%.

## CI by phase

`bash .ci/run` (which runs `make check`) on a fresh clone of commit 3432b9e, with an empty HOME, under `taskset -c 0,1`. Little else ran on the machine meanwhile (a crosscheck and the playback of a scratch clone on cores 4 and 5 for three minutes during its test phase).

| phase | seconds |
|---|---|
| test (configure, build from nothing with an empty ccache, 419 unit tests) | 409 |
| ci-simulate (inv_8's full session, hold-out sessions of all six cells, two at a time, fa_1's first) | 983 |
| refine-check (the sample's grid and the hold-out list) | 0 |
| ci-holdout-check (refit of inv_8, every committed arc on fresh hold-out records) | 19 |
| playback (inv_8 and nand3_2, 912 behavioural transients) | 18 |
| plots | 2 |
| ci-library (assembly) | 0 |
| crosscheck (inv_8) | 21 |
| flowcheck (ABC, Yosys, OpenSTA) | 0 |
| dcalc (ebufn_4 probe in ngspice, OpenSTA's delay calculation) | 13 |
| enablecheck (ebufn_4's enable against a hand deck) | 12 |
| pathcheck (the six-cell path on both edges at two slews, ngspice and OpenSTA) | 49 |
| yosysmap | 1 |
| signoff (lock, liberty, logic, arcs, reference, rebuilt, five planted faults) | 113 |
| whole run | 1640 |

The whole run took 27.3 minutes, inside the 45 minutes of our budget (the specification allows 60). The five planted faults took 102 s of the signoff phase. The hold-out points at 0.95 of nominal now reach 1.5 ns, 36 points more over the six cells. In the simulate phase, fa_1's hold-out session took 2112 records in 887 s on one core. Beside it ran inv_8's full session (683 s) and the other hold-out sessions (inv_8 36 s, nand3_2 62 s, a21oi_1 46 s, mux2i_1 142 s, ebufn_4 38 s and its three-state session 53 s). The fresh clone of commit 9607bb1 just before it ran the same phases as far as its hold-out check (test 375 s, ci-simulate 986 s) and failed there (Design review, IX-92).

Two earlier runs set this plan. The project's CI ran the fresh clone of commit 369c12a for 3016 s and failed at its hold-out check, with nand3_2's full session in CI and fa_1's hold-out session over all its sequences. A fresh clone of commit 8f106c5 under `taskset -c 0,1` passed every phase through yosysmap (test 345 s, ci-simulate 886 s with nand3_2 hold-out only and fa_1 at 8 sequences), and then its signoff phase simulated nand3_2's full session in the copy of a planted fault, because that fault's hold-out entry named nand3_2; it was stopped after 45 minutes in all, and the entry now refits inv_8 alone (Design review, IX-85).

## The whole characterisation

The run of the table above took 93 minutes of wall time for its six sessions side by side (fa_1 the longest, 5576 s; a21oi_1 5340 s); `make all` on commit a3a4af2 then refitted the six cells, wrote the library and ran its hold-out check in 76 s. Freezing the grids (`make refine`) took three sweeps for inv_8 and a21oi_1, two for nand3_2 and mux2i_1, and four for fa_1 (its kit grid and three rounds, above). The extraction study (`make study`, three modes, four cells, Liberty grids only) took 18 minutes on cores 2 to 7.
