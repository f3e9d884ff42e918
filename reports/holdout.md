# Hold-out results

Run: `ixsat fit` with the tool of commit cde7abb on the records of `make simulate CELLS="inv_8 nand3_2"` (decks of commit 149addc, whose delays and transitions equal those of the fresh-clone CI run of that commit). The fit ran on one core (`taskset -c 6`), so its seconds are the benchmark of reports/budget.md.

The table was made by `ixsat fit --cells inv_8 nand3_2 --records-dir build/run --out /tmp/bench_params.json --report /tmp/bench_holdout.md`.

An arc enters params.json when every calibrated hold-out figure at the fitted supplies is within 5% or 2 ps (use case 1). The points at 0.95 of nominal are the droop result. The core's own errors and the plain interpolation of the two fitted grids stand beside the calibrated answer; neither is a gate.

| arc | fit rms, bounds | evaluations | fit seconds | core alone within, of all | use case 1 | droop |
|---|---|---|---|---|---|---|
| inv_8/A-Y | 1.103 | 574 | 6.1 | 367 of 432 | pass | pass |
| nand3_2/A-Y | 0.860 | 531 | 4.7 | 369 of 432 | pass | pass |
| nand3_2/B-Y | 0.924 | 724 | 7.1 | 341 of 432 | pass | pass |
| nand3_2/C-Y | 1.329 | 706 | 6.7 | 321 of 432 | pass | pass |

Worst error per arc, output edge, figure and supply:

| arc | edge | figure | supply | calibrated worst | bounds | at | core worst | bounds | core within | plain interpolation worst | bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8/A-Y | fall | delay | 1.62 V | -1.19% | 0.19 | slew 1136 ps, load 0.7642 fF | -11.02% | 2.20 | 30 of 36 | +4.79% | 0.96 |
| inv_8/A-Y | fall | transition | 1.62 V | +0.71% | 0.14 | slew 1136 ps, load 0.7642 fF | -21.63% | 4.33 | 31 of 36 | +5.64% | 1.13 |
| inv_8/A-Y | rise | delay | 1.62 V | -0.15% | 0.03 | slew 13.21 ps, load 53.15 fF | -5.25% | 0.94 | 36 of 36 | +4.77% | 0.95 |
| inv_8/A-Y | rise | transition | 1.62 V | +0.81% | 0.16 | slew 1136 ps, load 0.7642 fF | -11.78% | 2.36 | 31 of 36 | +5.67% | 1.13 |
| inv_8/A-Y | fall | delay | 1.71 V (droop) | +5.39% | 0.47 | slew 1136 ps, load 4.17 fF | +93.49% | 1.52 | 35 of 36 | +8.54% | 1.71 |
| inv_8/A-Y | fall | transition | 1.71 V (droop) | +1.30% | 0.26 | slew 1136 ps, load 0.7642 fF | -17.92% | 3.58 | 31 of 36 | +6.59% | 1.32 |
| inv_8/A-Y | rise | delay | 1.71 V (droop) | +0.45% | 0.09 | slew 1136 ps, load 0.7642 fF | +7.69% | 1.54 | 29 of 36 | +6.43% | 1.29 |
| inv_8/A-Y | rise | transition | 1.71 V (droop) | -1.58% | 0.32 | slew 1136 ps, load 0.7642 fF | -19.53% | 3.91 | 33 of 36 | +7.52% | 1.50 |
| inv_8/A-Y | fall | delay | 1.8 V | -0.72% | 0.05 | slew 1136 ps, load 9.741 fF | +20.10% | 2.93 | 32 of 36 | -7.19% | 1.05 |
| inv_8/A-Y | fall | transition | 1.8 V | +0.69% | 0.14 | slew 1136 ps, load 0.7642 fF | -14.58% | 2.92 | 31 of 36 | +5.80% | 1.16 |
| inv_8/A-Y | rise | delay | 1.8 V | -0.41% | 0.08 | slew 1136 ps, load 4.17 fF | +17.33% | 3.47 | 16 of 36 | +4.77% | 0.95 |
| inv_8/A-Y | rise | transition | 1.8 V | +0.60% | 0.12 | slew 1136 ps, load 0.7642 fF | -23.70% | 4.74 | 32 of 36 | +5.87% | 1.17 |
| nand3_2/A-Y | fall | delay | 1.62 V | -0.23% | 0.05 | slew 1136 ps, load 0.7077 fF | -13.88% | 2.78 | 20 of 36 | +3.14% | 0.63 |
| nand3_2/A-Y | fall | transition | 1.62 V | +0.48% | 0.10 | slew 213.7 ps, load 0.7077 fF | -13.89% | 2.78 | 26 of 36 | +3.99% | 0.80 |
| nand3_2/A-Y | rise | delay | 1.62 V | -0.16% | 0.03 | slew 13.21 ps, load 22.84 fF | -5.51% | 1.10 | 35 of 36 | +3.15% | 0.63 |
| nand3_2/A-Y | rise | transition | 1.62 V | +0.67% | 0.13 | slew 1136 ps, load 0.7077 fF | -6.08% | 1.22 | 35 of 36 | +3.73% | 0.75 |
| nand3_2/A-Y | fall | delay | 1.71 V (droop) | +1.11% | 0.22 | slew 1136 ps, load 0.7077 fF | -4.81% | 0.96 | 36 of 36 | +4.29% | 0.86 |
| nand3_2/A-Y | fall | transition | 1.71 V (droop) | +0.76% | 0.15 | slew 213.7 ps, load 2.841 fF | -10.71% | 2.14 | 29 of 36 | +5.10% | 1.02 |
| nand3_2/A-Y | rise | delay | 1.71 V (droop) | +0.31% | 0.06 | slew 1136 ps, load 0.7077 fF | -4.33% | 0.87 | 36 of 36 | +4.79% | 0.96 |
| nand3_2/A-Y | rise | transition | 1.71 V (droop) | -1.20% | 0.24 | slew 1136 ps, load 0.7077 fF | -11.10% | 2.22 | 34 of 36 | +5.65% | 1.13 |
| nand3_2/A-Y | fall | delay | 1.8 V | -0.51% | 0.10 | slew 1136 ps, load 0.7077 fF | +11.30% | 2.26 | 30 of 36 | +3.14% | 0.63 |
| nand3_2/A-Y | fall | transition | 1.8 V | -0.42% | 0.08 | slew 372.9 ps, load 22.84 fF | +8.87% | 1.77 | 30 of 36 | +4.02% | 0.80 |
| nand3_2/A-Y | rise | delay | 1.8 V | -0.31% | 0.06 | slew 1136 ps, load 0.7077 fF | +7.32% | 1.46 | 25 of 36 | +3.15% | 0.63 |
| nand3_2/A-Y | rise | transition | 1.8 V | +0.41% | 0.08 | slew 372.9 ps, load 0.7077 fF | -13.26% | 2.65 | 33 of 36 | +4.06% | 0.81 |
| nand3_2/B-Y | fall | delay | 1.62 V | -0.49% | 0.10 | slew 1136 ps, load 0.7077 fF | -10.60% | 2.12 | 24 of 36 | +3.10% | 0.62 |
| nand3_2/B-Y | fall | transition | 1.62 V | -2.48% | 0.41 | slew 70.19 ps, load 0.7077 fF | -16.21% | 2.70 | 17 of 36 | +3.66% | 0.73 |
| nand3_2/B-Y | rise | delay | 1.62 V | -0.11% | 0.02 | slew 213.7 ps, load 183.7 fF | +2.46% | 0.49 | 36 of 36 | +3.10% | 0.62 |
| nand3_2/B-Y | rise | transition | 1.62 V | +0.58% | 0.12 | slew 70.19 ps, load 0.7077 fF | -5.50% | 1.10 | 34 of 36 | +3.68% | 0.74 |
| nand3_2/B-Y | fall | delay | 1.71 V (droop) | -2.59% | 0.52 | slew 1136 ps, load 0.7077 fF | -6.76% | 1.35 | 28 of 36 | +4.24% | 0.85 |
| nand3_2/B-Y | fall | transition | 1.71 V (droop) | +2.08% | 0.42 | slew 213.7 ps, load 5.691 fF | +12.03% | 2.41 | 17 of 36 | +4.81% | 0.96 |
| nand3_2/B-Y | rise | delay | 1.71 V (droop) | -0.46% | 0.09 | slew 1136 ps, load 0.7077 fF | -3.23% | 0.65 | 36 of 36 | +4.73% | 0.95 |
| nand3_2/B-Y | rise | transition | 1.71 V (droop) | +1.79% | 0.36 | slew 1136 ps, load 0.7077 fF | -3.46% | 0.69 | 36 of 36 | +5.59% | 1.12 |
| nand3_2/B-Y | fall | delay | 1.8 V | -0.94% | 0.19 | slew 1136 ps, load 0.7077 fF | +9.10% | 1.82 | 23 of 36 | +3.09% | 0.62 |
| nand3_2/B-Y | fall | transition | 1.8 V | -1.90% | 0.38 | slew 70.19 ps, load 2.841 fF | +14.61% | 2.92 | 18 of 36 | +3.78% | 0.76 |
| nand3_2/B-Y | rise | delay | 1.8 V | -0.09% | 0.02 | slew 13.21 ps, load 0.7077 fF | -3.83% | 0.77 | 36 of 36 | +3.10% | 0.62 |
| nand3_2/B-Y | rise | transition | 1.8 V | +0.41% | 0.08 | slew 1136 ps, load 0.7077 fF | -2.80% | 0.56 | 36 of 36 | +4.00% | 0.80 |
| nand3_2/C-Y | fall | delay | 1.62 V | -1.04% | 0.21 | slew 1136 ps, load 0.7077 fF | -11.84% | 2.37 | 21 of 36 | +3.13% | 0.63 |
| nand3_2/C-Y | fall | transition | 1.62 V | -3.27% | 0.53 | slew 70.19 ps, load 0.7077 fF | -16.46% | 3.29 | 2 of 36 | +3.49% | 0.70 |
| nand3_2/C-Y | rise | delay | 1.62 V | -0.14% | 0.03 | slew 213.7 ps, load 183.7 fF | +4.27% | 0.85 | 36 of 36 | +3.06% | 0.61 |
| nand3_2/C-Y | rise | transition | 1.62 V | -0.41% | 0.08 | slew 213.7 ps, load 0.7077 fF | +3.73% | 0.75 | 36 of 36 | +3.63% | 0.73 |
| nand3_2/C-Y | fall | delay | 1.71 V (droop) | -2.89% | 0.58 | slew 1136 ps, load 0.7077 fF | -12.25% | 2.45 | 26 of 36 | +4.25% | 0.85 |
| nand3_2/C-Y | fall | transition | 1.71 V (droop) | +2.16% | 0.43 | slew 213.7 ps, load 5.691 fF | +22.97% | 4.59 | 16 of 36 | +4.56% | 0.91 |
| nand3_2/C-Y | rise | delay | 1.71 V (droop) | -0.26% | 0.05 | slew 40.22 ps, load 0.7077 fF | -4.63% | 0.93 | 36 of 36 | +4.69% | 0.94 |
| nand3_2/C-Y | rise | transition | 1.71 V (droop) | +0.53% | 0.11 | slew 1136 ps, load 0.7077 fF | +4.75% | 0.95 | 36 of 36 | +5.55% | 1.11 |
| nand3_2/C-Y | fall | delay | 1.8 V | -1.67% | 0.33 | slew 1136 ps, load 0.7077 fF | +14.90% | 2.98 | 23 of 36 | +3.10% | 0.62 |
| nand3_2/C-Y | fall | transition | 1.8 V | -2.67% | 0.52 | slew 70.19 ps, load 2.841 fF | +27.23% | 5.45 | 22 of 36 | +3.52% | 0.70 |
| nand3_2/C-Y | rise | delay | 1.8 V | +0.26% | 0.05 | slew 1136 ps, load 0.7077 fF | -6.93% | 1.39 | 35 of 36 | +3.06% | 0.61 |
| nand3_2/C-Y | rise | transition | 1.8 V | -0.48% | 0.10 | slew 70.19 ps, load 0.7077 fF | +7.43% | 1.49 | 32 of 36 | +3.97% | 0.79 |
