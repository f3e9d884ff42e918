Made by `ixsat playback --cells inv_8 nand3_2 --params model/params.json --records-dir /work/ci1/main/build/run --holdout-dir build/holdout --run build/playback --report build/reports/playback.md --commit 7aeab2b --records-run make check on a fresh clone of commit cdf038b (CI's run of that commit), whose model/params.json is the one played back` on commit 7aeab2b.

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
| inv_8/A-Y | fall | 0.087 | 0.146 | 0.398 | 3.848 | pass |
| inv_8/A-Y | rise | 0.049 | 0.085 | 0.279 | 4.544 | pass |
| nand3_2/A-Y | fall | 0.157 | 0.009 | 0.259 | 2.849 | pass |
| nand3_2/A-Y | rise | 0.072 | 0.009 | 0.291 | 2.606 | pass |
| nand3_2/B-Y | fall | 0.087 | 0.009 | 0.404 | 2.978 | pass |
| nand3_2/B-Y | rise | 0.047 | 0.013 | 0.371 | 1.114 | pass |
| nand3_2/C-Y | fall | 0.056 | 0.007 | 0.580 | 5.360 | pass |
| nand3_2/C-Y | rise | 0.047 | 0.014 | 0.075 | 1.348 | pass |

## The playback against the C++ core, delay and transition

| arc | edge | worst | bounds | at | within |
|---|---|---|---|---|---|
| inv_8/A-Y | fall | transition +0.087% (+0.051 ps) | 0.087 | 1.8 V, slew 372.9 ps, load 9.741 fF | 216 of 216 |
| inv_8/A-Y | rise | transition +0.049% (+0.103 ps) | 0.049 | 1.71 V, slew 372.9 ps, load 124.2 fF | 216 of 216 |
| nand3_2/A-Y | fall | transition +0.157% (+0.184 ps) | 0.157 | 1.62 V, slew 372.9 ps, load 5.691 fF | 216 of 216 |
| nand3_2/A-Y | rise | transition +0.072% (+0.099 ps) | 0.072 | 1.8 V, slew 1136 ps, load 0.7077 fF | 216 of 216 |
| nand3_2/B-Y | fall | transition +0.087% (+0.133 ps) | 0.087 | 1.62 V, slew 1136 ps, load 2.841 fF | 216 of 216 |
| nand3_2/B-Y | rise | transition +0.048% (+0.023 ps) | 0.047 | 1.71 V, slew 70.19 ps, load 2.841 fF | 216 of 216 |
| nand3_2/C-Y | fall | transition +0.057% (+0.028 ps) | 0.056 | 1.62 V, slew 213.7 ps, load 0.7077 fF | 216 of 216 |
| nand3_2/C-Y | rise | transition +0.047% (+0.203 ps) | 0.047 | 1.62 V, slew 1136 ps, load 45.77 fF | 216 of 216 |

## The playback against the C++ core, crowbar charge

| arc | edge | worst | bounds | at | within |
|---|---|---|---|---|---|
| inv_8/A-Y | fall | crowbar charge +3.515% (+0.073 fC) | 0.146 | 1.8 V, slew 372.9 ps, load 4.17 fF | 108 of 108 |
| inv_8/A-Y | rise | crowbar charge +15.005% (+0.042 fC) | 0.085 | 1.62 V, slew 1136 ps, load 677.5 fF | 108 of 108 |
| nand3_2/A-Y | fall | crowbar charge +0.364% (+0.004 fC) | 0.009 | 1.8 V, slew 372.9 ps, load 0.7077 fF | 108 of 108 |
| nand3_2/A-Y | rise | crowbar charge -1.562% (-0.004 fC) | 0.009 | 1.62 V, slew 1136 ps, load 183.7 fF | 108 of 108 |
| nand3_2/B-Y | fall | crowbar charge +0.185% (+0.005 fC) | 0.009 | 1.8 V, slew 1136 ps, load 22.84 fF | 108 of 108 |
| nand3_2/B-Y | rise | crowbar charge +1.005% (+0.007 fC) | 0.013 | 1.8 V, slew 1136 ps, load 183.7 fF | 108 of 108 |
| nand3_2/C-Y | fall | crowbar charge -5.773% (-0.003 fC) | 0.007 | 1.8 V, slew 40.22 ps, load 183.7 fF | 108 of 108 |
| nand3_2/C-Y | rise | crowbar charge -9.110% (-0.007 fC) | 0.014 | 1.8 V, slew 70.19 ps, load 183.7 fF | 108 of 108 |

## The playback with the residual against the transistor netlist

| arc | edge | worst | bounds | at | within |
|---|---|---|---|---|---|
| inv_8/A-Y | fall | delay +24.448% (+0.797 ps) | 0.398 | 1.71 V, slew 1136 ps, load 0.7642 fF | 216 of 216 |
| inv_8/A-Y | rise | transition -1.393% (-1.773 ps) | 0.279 | 1.71 V, slew 1136 ps, load 0.7642 fF | 216 of 216 |
| nand3_2/A-Y | fall | delay +1.293% (+1.202 ps) | 0.259 | 1.71 V, slew 1136 ps, load 0.7077 fF | 216 of 216 |
| nand3_2/A-Y | rise | transition -1.453% (-2.510 ps) | 0.291 | 1.71 V, slew 1136 ps, load 0.7077 fF | 216 of 216 |
| nand3_2/B-Y | fall | transition +2.019% (+1.493 ps) | 0.404 | 1.71 V, slew 213.7 ps, load 5.691 fF | 216 of 216 |
| nand3_2/B-Y | rise | transition +1.856% (+3.311 ps) | 0.371 | 1.71 V, slew 1136 ps, load 0.7077 fF | 216 of 216 |
| nand3_2/C-Y | fall | delay -2.902% (-4.126 ps) | 0.580 | 1.71 V, slew 1136 ps, load 0.7077 fF | 216 of 216 |
| nand3_2/C-Y | rise | transition -0.377% (-0.159 ps) | 0.075 | 1.8 V, slew 70.19 ps, load 0.7077 fF | 216 of 216 |

## The playback alone against the transistor netlist, no gate

| arc | edge | worst | bounds | at | within |
|---|---|---|---|---|---|
| inv_8/A-Y | fall | transition -19.240% (-21.617 ps) | 3.848 | 1.62 V, slew 1136 ps, load 0.7642 fF | 140 of 216 |
| inv_8/A-Y | rise | transition -22.718% (-26.033 ps) | 4.544 | 1.8 V, slew 1136 ps, load 0.7642 fF | 147 of 216 |
| nand3_2/A-Y | fall | delay -14.244% (-19.076 ps) | 2.849 | 1.62 V, slew 1136 ps, load 0.7077 fF | 172 of 216 |
| nand3_2/A-Y | rise | transition -13.029% (-20.663 ps) | 2.606 | 1.8 V, slew 1136 ps, load 0.7077 fF | 196 of 216 |
| nand3_2/B-Y | fall | transition +14.891% (+8.774 ps) | 2.978 | 1.8 V, slew 213.7 ps, load 2.841 fF | 121 of 216 |
| nand3_2/B-Y | rise | delay -5.572% (-20.105 ps) | 1.114 | 1.71 V, slew 1136 ps, load 0.7077 fF | 214 of 216 |
| nand3_2/C-Y | fall | transition +26.799% (+10.914 ps) | 5.360 | 1.8 V, slew 213.7 ps, load 0.7077 fF | 108 of 216 |
| nand3_2/C-Y | rise | delay -6.738% (-24.020 ps) | 1.348 | 1.8 V, slew 1136 ps, load 0.7077 fF | 214 of 216 |

## Result

Every arc and edge meets the three gates.

The transistor netlist's figures are the hold-out records of make check on a fresh clone of commit cdf038b (CI's run of that commit), whose model/params.json is the one played back.

One ngspice session of 864 transients (4 arcs, both output edges of every hold-out point at three supplies) took 18.5 s of wall time.
