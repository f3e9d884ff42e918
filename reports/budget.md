# Budget

Measured on this machine (8 cores). Each figure names its run.

## Seconds per two-edge point

Each cell has one ngspice session: the refinement grid at nominal supply (its refined subset is the Liberty grid and the nominal fit grid), the refined grid at 0.90 of nominal, the hold-out grid at three supplies and every leakage state. The step is 1/20 of the neighbour's faster output transition. Model loading was timed once with a deck that only loads the models and the netlist, 10.5 s while other sessions ran.

| cell | two-edge points | leakage points | session | per point, with loading | per point, loading taken off | run |
|---|---|---|---|---|---|---|
| inv_8 | 169 | 2 | 76.4 s | 0.45 s | 0.39 s | `make -j2 simulate`, Liberty grid only, commit 7522257 |
| nand3_2 | 507 | 8 | 137.9 s | 0.27 s | 0.25 s | the same run |
| inv_8 | 433 | 2 | 192.9 s | 0.45 s | 0.42 s | `make -j2 simulate` with fit and hold-out grids, commit 47c03fb |
| nand3_2 | 1299 | 8 | 355.8 s | 0.27 s | 0.27 s | the same run |

inv_8 costs more per point than nand3_2 because its largest load (1.035 pF) gives the longest settling windows. Cross-checks add two sessions a cell, with 9 two-edge points and 1 pin run for inv_8 and 27 and 3 for nand3_2.

## CI by phase

`bash .ci/run` on a fresh clone of 9f5ece4 with an empty HOME, which runs `make check`:

| phase | seconds |
|---|---|
| test (configure, build through ccache, 108 unit tests) | 202 |
| simulate (extraction, two sessions side by side) | 311 |
| refine-check (grids and hold-out list) | 1 |
| holdout-check (fit of four arcs and the hold-out gate) | 46 |
| plots | 3 |
| crosscheck (library, then three sessions a cell, one cell after the other) | 60 |
| signoff (lock, liberty, logic, arcs, reference, rebuilt, five planted faults) | 485 |
| whole run | 1108 |

The faults take most of the sign-off phase. Each builds a patched copy of the project, and the two hold-out entries refit all four arcs from the cached records.

## Projection on 2 cores

The two simulate sessions already run on two cores, so that phase stays near 311 s. The build and the fault builds used eight cores and would take up to four times as long, which puts test near 12 minutes and signoff near 30 minutes at worst. A 2-core CI run should take 45 to 50 minutes at worst, inside the 60-minute budget. This projection was not run on a 2-core machine.
