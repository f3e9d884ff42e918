Made by `ixsat playback --cells inv_8 nand3_2 --params model/params.json --records-dir build/run --holdout-dir build/holdout --run build/playback --report build/reports/playback.md --commit 697fff0` on commit 697fff0, in `make check` on a fresh clone of that commit under `taskset -c 0,1` (CI's run of that commit).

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
| inv_8/A-Y | fall | 0.105 | 0.322 | 0.423 | 3.856 | pass |
| inv_8/A-Y | rise | 0.050 | 0.307 | 0.303 | 4.507 | pass |
| nand3_2/A-Y | fall | 0.089 | 0.020 | 0.176 | 2.781 | pass |
| nand3_2/A-Y | rise | 0.066 | 0.005 | 0.143 | 2.734 | pass |
| nand3_2/B-Y | fall | 0.075 | 0.022 | 0.538 | 3.034 | pass |
| nand3_2/B-Y | rise | 0.045 | 0.003 | 0.366 | 1.221 | pass |
| nand3_2/C-Y | fall | 0.060 | 0.015 | 0.550 | 5.368 | pass |
| nand3_2/C-Y | rise | 0.047 | 0.010 | 0.182 | 1.868 | pass |

## The playback against the C++ core, delay and transition

| arc | edge | worst | bounds | at | within |
|---|---|---|---|---|---|
| inv_8/A-Y | fall | transition -0.105% (-0.276 ps) | 0.105 | 1.62 V, slew 1136 ps, load 124.2 fF | 216 of 216 |
| inv_8/A-Y | rise | transition +0.050% (+0.104 ps) | 0.050 | 1.71 V, slew 372.9 ps, load 124.2 fF | 216 of 216 |
| nand3_2/A-Y | fall | transition +0.089% (+0.181 ps) | 0.089 | 1.62 V, slew 1136 ps, load 5.691 fF | 216 of 216 |
| nand3_2/A-Y | rise | transition +0.066% (+0.090 ps) | 0.066 | 1.8 V, slew 1136 ps, load 0.7077 fF | 216 of 216 |
| nand3_2/B-Y | fall | transition +0.075% (+0.051 ps) | 0.075 | 1.8 V, slew 213.7 ps, load 2.841 fF | 216 of 216 |
| nand3_2/B-Y | rise | transition +0.045% (+0.136 ps) | 0.045 | 1.71 V, slew 372.9 ps, load 45.77 fF | 216 of 216 |
| nand3_2/C-Y | fall | delay +0.060% (+0.134 ps) | 0.060 | 1.8 V, slew 13.21 ps, load 45.77 fF | 216 of 216 |
| nand3_2/C-Y | rise | transition +0.047% (+0.074 ps) | 0.047 | 1.8 V, slew 213.7 ps, load 22.84 fF | 216 of 216 |

## The playback against the C++ core, crowbar charge

| arc | edge | worst | bounds | at | within |
|---|---|---|---|---|---|
| inv_8/A-Y | fall | crowbar charge +30.136% (+0.161 fC) | 0.322 | 1.62 V, slew 1136 ps, load 124.2 fF | 108 of 108 |
| inv_8/A-Y | rise | crowbar charge -36.752% (-0.154 fC) | 0.307 | 1.62 V, slew 1136 ps, load 677.5 fF | 108 of 108 |
| nand3_2/A-Y | fall | crowbar charge +1.824% (+0.010 fC) | 0.020 | 1.8 V, slew 1136 ps, load 183.7 fF | 108 of 108 |
| nand3_2/A-Y | rise | crowbar charge +0.455% (+0.003 fC) | 0.005 | 1.8 V, slew 372.9 ps, load 22.84 fF | 108 of 108 |
| nand3_2/B-Y | fall | crowbar charge +2.570% (+0.011 fC) | 0.022 | 1.71 V, slew 70.19 ps, load 22.84 fF | 108 of 108 |
| nand3_2/B-Y | rise | crowbar charge -0.845% (-0.002 fC) | 0.003 | 1.62 V, slew 372.9 ps, load 183.7 fF | 108 of 108 |
| nand3_2/C-Y | fall | crowbar charge +1.414% (+0.008 fC) | 0.015 | 1.71 V, slew 70.19 ps, load 22.84 fF | 108 of 108 |
| nand3_2/C-Y | rise | crowbar charge +10.190% (+0.005 fC) | 0.010 | 1.62 V, slew 70.19 ps, load 183.7 fF | 108 of 108 |

## The playback with the residual against the transistor netlist

| arc | edge | worst | bounds | at | within |
|---|---|---|---|---|---|
| inv_8/A-Y | fall | delay +25.982% (+0.847 ps) | 0.423 | 1.71 V, slew 1136 ps, load 0.7642 fF | 216 of 216 |
| inv_8/A-Y | rise | transition -1.517% (-1.931 ps) | 0.303 | 1.71 V, slew 1136 ps, load 0.7642 fF | 216 of 216 |
| nand3_2/A-Y | fall | delay +0.880% (+0.818 ps) | 0.176 | 1.71 V, slew 1136 ps, load 0.7077 fF | 216 of 216 |
| nand3_2/A-Y | rise | transition -0.716% (-1.237 ps) | 0.143 | 1.71 V, slew 1136 ps, load 0.7077 fF | 216 of 216 |
| nand3_2/B-Y | fall | delay -2.689% (-3.551 ps) | 0.538 | 1.71 V, slew 1136 ps, load 0.7077 fF | 216 of 216 |
| nand3_2/B-Y | rise | transition +1.830% (+3.264 ps) | 0.366 | 1.71 V, slew 1136 ps, load 0.7077 fF | 216 of 216 |
| nand3_2/C-Y | fall | delay -2.748% (-3.906 ps) | 0.550 | 1.71 V, slew 1136 ps, load 0.7077 fF | 216 of 216 |
| nand3_2/C-Y | rise | transition +0.910% (+1.669 ps) | 0.182 | 1.71 V, slew 1136 ps, load 0.7077 fF | 216 of 216 |

## The playback alone against the transistor netlist, no gate

| arc | edge | worst | bounds | at | within |
|---|---|---|---|---|---|
| inv_8/A-Y | fall | transition -19.281% (-21.663 ps) | 3.856 | 1.62 V, slew 1136 ps, load 0.7642 fF | 140 of 216 |
| inv_8/A-Y | rise | transition -22.534% (-25.823 ps) | 4.507 | 1.8 V, slew 1136 ps, load 0.7642 fF | 146 of 216 |
| nand3_2/A-Y | fall | transition -13.906% (-23.350 ps) | 2.781 | 1.62 V, slew 1136 ps, load 0.7077 fF | 176 of 216 |
| nand3_2/A-Y | rise | transition -13.670% (-21.680 ps) | 2.734 | 1.8 V, slew 1136 ps, load 0.7077 fF | 198 of 216 |
| nand3_2/B-Y | fall | transition +15.171% (+8.939 ps) | 3.034 | 1.8 V, slew 213.7 ps, load 2.841 fF | 131 of 216 |
| nand3_2/B-Y | rise | transition -6.103% (-14.479 ps) | 1.221 | 1.62 V, slew 1136 ps, load 5.691 fF | 213 of 216 |
| nand3_2/C-Y | fall | transition +26.840% (+10.930 ps) | 5.368 | 1.8 V, slew 213.7 ps, load 0.7077 fF | 106 of 216 |
| nand3_2/C-Y | rise | transition +9.338% (+16.359 ps) | 1.868 | 1.8 V, slew 1136 ps, load 0.7077 fF | 200 of 216 |

## Result

Every arc and edge meets the three gates.

One ngspice session of 864 transients (4 arcs, both output edges of every hold-out point at three supplies) took 24.1 s of wall time.
