Made by `ixsat playback --cells inv_8 nand3_2 --params model/params.json --records-dir build/run --holdout-dir build/holdout --run build/playback --report build/reports/playback.md --commit 3432b9e` on commit 3432b9e, in `make check` on a fresh clone of that commit under `taskset -c 0,1` (CI's run of that commit).

# Playback of the compact model in ngspice

Each arc and output edge of model/params.json runs in ngspice as a subcircuit of behavioural elements (decks/playback.sp), driven by the kit's driver waveform at every hold-out point of the arc at nominal, 0.90 and 0.95 of nominal. Each column gives the worst figure over those points, its difference, its ratio to the bound, its point and how many figures lie within the bound.

| gate | bound |
|---|---|
| the playback against the C++ core, delay and transition | 1% or 0.5 ps |
| the playback against the C++ core, crowbar charge | 2% or 0.5 fC |
| the playback plus the stored residual, interpolated as the calculator does, against the transistor netlist | 5% or 2 ps |

The playback alone against the transistor netlist is the core's own error and no gate.

## Worst figure per arc and edge, in bounds

| arc | edge | against the C++ core, delay and transition | against the C++ core, crowbar charge | with the residual against the transistor netlist | alone against the transistor netlist, no gate | gates |
|---|---|---|---|---|---|---|
| inv_8/A-Y | fall | 0.105 | 0.311 | 0.553 | 4.038 | pass |
| inv_8/A-Y | rise | 0.050 | 0.316 | 0.475 | 4.507 | pass |
| nand3_2/A-Y | fall | 0.102 | 0.011 | 0.424 | 2.781 | pass |
| nand3_2/A-Y | rise | 0.066 | 0.004 | 0.427 | 3.086 | pass |
| nand3_2/B-Y | fall | 0.075 | 0.022 | 0.553 | 3.092 | pass |
| nand3_2/B-Y | rise | 0.045 | 0.003 | 0.484 | 1.221 | pass |
| nand3_2/C-Y | fall | 0.060 | 0.015 | 0.550 | 5.368 | pass |
| nand3_2/C-Y | rise | 0.047 | 0.010 | 0.317 | 1.868 | pass |

## The playback against the C++ core, delay and transition

| arc | edge | worst | bounds | at | within |
|---|---|---|---|---|---|
| inv_8/A-Y | fall | transition -0.105% (-0.276 ps) | 0.105 | 1.62 V, slew 1136 ps, load 124.2 fF | 228 of 228 |
| inv_8/A-Y | rise | transition +0.050% (+0.104 ps) | 0.050 | 1.71 V, slew 372.9 ps, load 124.2 fF | 228 of 228 |
| nand3_2/A-Y | fall | transition +0.102% (+0.167 ps) | 0.102 | 1.71 V, slew 1500 ps, load 0.7077 fF | 228 of 228 |
| nand3_2/A-Y | rise | transition +0.066% (+0.090 ps) | 0.066 | 1.8 V, slew 1136 ps, load 0.7077 fF | 228 of 228 |
| nand3_2/B-Y | fall | transition +0.075% (+0.051 ps) | 0.075 | 1.8 V, slew 213.7 ps, load 2.841 fF | 228 of 228 |
| nand3_2/B-Y | rise | transition +0.045% (+0.136 ps) | 0.045 | 1.71 V, slew 372.9 ps, load 45.77 fF | 228 of 228 |
| nand3_2/C-Y | fall | delay +0.060% (+0.134 ps) | 0.060 | 1.8 V, slew 13.21 ps, load 45.77 fF | 228 of 228 |
| nand3_2/C-Y | rise | transition +0.047% (+0.074 ps) | 0.047 | 1.8 V, slew 213.7 ps, load 22.84 fF | 228 of 228 |

## The playback against the C++ core, crowbar charge

| arc | edge | worst | bounds | at | within |
|---|---|---|---|---|---|
| inv_8/A-Y | fall | crowbar charge +77.919% (+0.156 fC) | 0.311 | 1.62 V, slew 1136 ps, load 124.2 fF | 114 of 114 |
| inv_8/A-Y | rise | crowbar charge -123.444% (-0.158 fC) | 0.316 | 1.62 V, slew 1136 ps, load 677.5 fF | 114 of 114 |
| nand3_2/A-Y | fall | crowbar charge +4.528% (+0.005 fC) | 0.011 | 1.8 V, slew 1136 ps, load 183.7 fF | 114 of 114 |
| nand3_2/A-Y | rise | crowbar charge +0.634% (+0.002 fC) | 0.004 | 1.8 V, slew 213.7 ps, load 45.77 fF | 114 of 114 |
| nand3_2/B-Y | fall | crowbar charge -2.570% (-0.011 fC) | 0.022 | 1.71 V, slew 70.19 ps, load 22.84 fF | 114 of 114 |
| nand3_2/B-Y | rise | crowbar charge +0.845% (+0.002 fC) | 0.003 | 1.62 V, slew 372.9 ps, load 183.7 fF | 114 of 114 |
| nand3_2/C-Y | fall | crowbar charge -1.414% (-0.008 fC) | 0.015 | 1.71 V, slew 70.19 ps, load 22.84 fF | 114 of 114 |
| nand3_2/C-Y | rise | crowbar charge -10.190% (-0.005 fC) | 0.010 | 1.62 V, slew 70.19 ps, load 183.7 fF | 114 of 114 |

## The playback with the residual against the transistor netlist

| arc | edge | worst | bounds | at | within |
|---|---|---|---|---|---|
| inv_8/A-Y | fall | delay +34.647% (+1.105 ps) | 0.553 | 1.71 V, slew 1500 ps, load 4.17 fF | 228 of 228 |
| inv_8/A-Y | rise | transition -2.375% (-3.617 ps) | 0.475 | 1.71 V, slew 1500 ps, load 0.7642 fF | 228 of 228 |
| nand3_2/A-Y | fall | delay +2.121% (+1.763 ps) | 0.424 | 1.71 V, slew 1500 ps, load 0.7077 fF | 228 of 228 |
| nand3_2/A-Y | rise | transition -2.136% (-4.406 ps) | 0.427 | 1.71 V, slew 1500 ps, load 0.7077 fF | 228 of 228 |
| nand3_2/B-Y | fall | delay -2.764% (-3.507 ps) | 0.553 | 1.71 V, slew 1500 ps, load 0.7077 fF | 228 of 228 |
| nand3_2/B-Y | rise | transition +2.421% (+5.164 ps) | 0.484 | 1.71 V, slew 1500 ps, load 0.7077 fF | 228 of 228 |
| nand3_2/C-Y | fall | delay -2.748% (-3.906 ps) | 0.550 | 1.71 V, slew 1136 ps, load 0.7077 fF | 228 of 228 |
| nand3_2/C-Y | rise | transition +1.585% (+3.477 ps) | 0.317 | 1.71 V, slew 1500 ps, load 0.7077 fF | 228 of 228 |

## The playback alone against the transistor netlist, no gate

| arc | edge | worst | bounds | at | within |
|---|---|---|---|---|---|
| inv_8/A-Y | fall | transition -20.192% (-25.894 ps) | 4.038 | 1.71 V, slew 1500 ps, load 0.7642 fF | 145 of 228 |
| inv_8/A-Y | rise | transition -22.534% (-25.823 ps) | 4.507 | 1.8 V, slew 1136 ps, load 0.7642 fF | 150 of 228 |
| nand3_2/A-Y | fall | transition -13.906% (-23.350 ps) | 2.781 | 1.62 V, slew 1136 ps, load 0.7077 fF | 185 of 228 |
| nand3_2/A-Y | rise | transition -15.429% (-31.829 ps) | 3.086 | 1.71 V, slew 1500 ps, load 0.7077 fF | 207 of 228 |
| nand3_2/B-Y | fall | transition -15.461% (-26.651 ps) | 3.092 | 1.71 V, slew 1500 ps, load 0.7077 fF | 138 of 228 |
| nand3_2/B-Y | rise | transition -6.103% (-14.479 ps) | 1.221 | 1.62 V, slew 1136 ps, load 5.691 fF | 225 of 228 |
| nand3_2/C-Y | fall | transition +26.840% (+10.930 ps) | 5.368 | 1.8 V, slew 213.7 ps, load 0.7077 fF | 109 of 228 |
| nand3_2/C-Y | rise | transition +9.338% (+16.359 ps) | 1.868 | 1.8 V, slew 1136 ps, load 0.7077 fF | 208 of 228 |

## Result

Every arc and edge meets the three gates.

One ngspice session of 912 transients (4 arcs, both output edges of every hold-out point at three supplies) took 16.9 s of wall time.
