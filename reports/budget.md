# Budget

Measured on this machine (8 cores) at commit 7522257.

## Seconds per two-edge point

From the ngspice sessions of `make -j2 simulate` (both cells side by side, C-only extraction, step 1/20 of the neighbour's faster output transition). Model loading was timed with a deck that only loads the models and the netlist and quits, 10.5 s while other sessions ran on the machine.

| cell | two-edge points | leakage points | session | per point, with loading | per point, loading taken off |
|---|---|---|---|---|---|
| inv_8 | 169 | 2 | 76.4 s | 0.45 s | 0.39 s |
| nand3_2 | 507 | 8 | 137.9 s | 0.27 s | 0.25 s |

inv_8 costs more per point than nand3_2 because its largest load (1.035 pF) gives the longest settling windows. Cross-checks add two sessions a cell, with 9 two-edge points and 1 pin run for inv_8 and 27 and 3 for nand3_2.

## CI by phase

`bash .ci/run` on a fresh clone of 7522257 with an empty HOME, which runs `make check`:

| phase | seconds |
|---|---|
| test (configure, build, 78 unit tests) | 110 |
| simulate (extraction, two sessions side by side) | 142 |
| refine-check | 0 |
| crosscheck (two sessions a cell, one cell after the other) | 64 |
| signoff (liberty, logic, arcs, reference) | 7 |
| whole run | 323 |

## Projection on 2 cores

The two simulate sessions already run on two cores, so that phase stays near 142 s. The build used eight cores and would take up to four times as long (about 440 s), and crosscheck and signoff are short. A 2-core CI run should take about 11 minutes, inside the 60-minute budget. This projection was not run on a 2-core machine.
