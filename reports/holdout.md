Made by `ixsat fit --cells inv_8 nand3_2 a21oi_1 mux2i_1 ebufn_4 fa_1 --records-dir build/run --extract-dir build/extract --out build/model/params.json --records-commit a3a4af2 --report build/reports/holdout.md --supply-report build/reports/supply.md --errors build/reports/holdout_errors.csv`.

An arc enters params.json when every calibrated hold-out figure at the fitted supplies is within 5% or 2 ps (use case 1). The points at 0.95 of nominal are the droop result. The core's own errors and the plain interpolation of the two fitted grids stand beside the calibrated answer; neither is a gate.

| arc | networks | fit rms, bounds | evaluations | fit seconds | core alone within, of all | with the timing-only networks | use case 1 | droop |
|---|---|---|---|---|---|---|---|---|
| inv_8/A-Y | timing only | 1.197 | 602 | 20.9 | 295 of 456 | 295 of 456 | pass | pass |
| nand3_2/A-Y | timing only | 0.846 | 802 | 9.9 | 393 of 456 | 393 of 456 | pass | pass |
| nand3_2/B-Y | timing only | 0.903 | 659 | 5.6 | 363 of 456 | 363 of 456 | pass | pass |
| nand3_2/C-Y | timing only | 1.361 | 601 | 4.6 | 317 of 456 | 317 of 456 | pass | pass |
| a21oi_1/A1-Y | timing only | 0.875 | 776 | 11.8 | 374 of 456 | 374 of 456 | pass | pass |
| a21oi_1/A2-Y | timing only | 1.125 | 1220 | 17.9 | 276 of 456 | 276 of 456 | pass | pass |
| a21oi_1/B1-Y | timing only | 1.055 | 975 | 19.6 | 386 of 456 | 386 of 456 | pass | miss |
| mux2i_1/A0-Y | timing only | 0.596 | 1437 | 10.7 | 426 of 456 | 426 of 456 | pass | pass |
| mux2i_1/A1-Y | timing only | 0.574 | 1123 | 8.8 | 430 of 456 | 430 of 456 | pass | pass |
| mux2i_1/S-Y/positive | timing only | 1.178 | 1840 | 10.8 | 339 of 456 | 339 of 456 | pass | pass |
| mux2i_1/S-Y/negative | joint fit | 1.078 | 1156 | 9.0 | 291 of 456 | 291 of 456 | pass | pass |
| ebufn_4/A-Z | timing only | 1.828 | 1357 | 11.0 | 240 of 456 | 240 of 456 | pass | pass |
| ebufn_4/TE_B-Z/enable | timing only | 2.078 | 1363 | 10.3 | 247 of 456 | 247 of 456 | pass | pass |
| fa_1/A-COUT | timing only | 1.451 | 1377 | 10.7 | 283 of 456 | 283 of 456 | pass | miss |
| fa_1/B-COUT | timing only | 1.390 | 1560 | 13.1 | 280 of 456 | 280 of 456 | pass | pass |
| fa_1/CIN-COUT | timing only | 1.449 | 1353 | 11.1 | 266 of 456 | 266 of 456 | pass | miss |
| fa_1/A-SUM/positive | timing only | 1.243 | 2643 | 23.4 | 304 of 456 | 304 of 456 | pass | miss |
| fa_1/A-SUM/negative | | not fitted: fall internal delay ran away to -1861, outside -1000 to 1e+04 | | | | | miss | miss |
| fa_1/B-SUM/positive | timing only | 1.207 | 3409 | 27.2 | 297 of 456 | 297 of 456 | pass | miss |
| fa_1/B-SUM/negative | | not fitted: rise second delay ran away to -1228, outside -1000 to 1e+04 | | | | | miss | miss |
| fa_1/CIN-SUM/positive | timing only | 1.297 | 1881 | 15.7 | 292 of 456 | 292 of 456 | pass | miss |
| fa_1/CIN-SUM/negative | | not fitted: fall internal delay ran away to -3404, outside -1000 to 1e+04 | | | | | miss | miss |

Worst error per arc, output edge, figure and supply:

| arc | edge | figure | supply | calibrated worst | bounds | at | core worst | bounds | core within | plain interpolation worst | bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8/A-Y | fall | delay | 1.62 V | +0.68% | 0.05 | slew 13.21 ps, load 0.7642 fF | -10.81% | 2.16 | 18 of 36 | +1.88% | 0.36 |
| inv_8/A-Y | fall | transition | 1.62 V | -1.83% | 0.10 | slew 13.21 ps, load 9.741 fF | -19.29% | 3.86 | 21 of 36 | +2.27% | 0.45 |
| inv_8/A-Y | rise | delay | 1.62 V | -0.21% | 0.04 | slew 70.19 ps, load 4.17 fF | -15.19% | 2.71 | 28 of 36 | +2.05% | 0.37 |
| inv_8/A-Y | rise | transition | 1.62 V | +0.63% | 0.06 | slew 40.22 ps, load 4.17 fF | +10.07% | 2.01 | 21 of 36 | +2.09% | 0.42 |
| inv_8/A-Y | fall | delay | 1.71 V (droop) | +34.86% | 0.56 | slew 1500 ps, load 4.17 fF | +26.97% | 3.68 | 34 of 42 | +21.08% | 3.08 |
| inv_8/A-Y | fall | transition | 1.71 V (droop) | +0.85% | 0.17 | slew 1500 ps, load 0.7642 fF | -20.25% | 4.05 | 22 of 42 | +2.74% | 0.53 |
| inv_8/A-Y | rise | delay | 1.71 V (droop) | +0.34% | 0.07 | slew 1500 ps, load 0.7642 fF | -16.13% | 2.59 | 25 of 42 | +3.20% | 0.64 |
| inv_8/A-Y | rise | transition | 1.71 V (droop) | -2.38% | 0.48 | slew 1500 ps, load 0.7642 fF | -22.52% | 4.50 | 28 of 42 | +3.46% | 0.69 |
| inv_8/A-Y | fall | delay | 1.8 V | -0.15% | 0.03 | slew 13.21 ps, load 53.15 fF | +25.28% | 3.69 | 28 of 36 | +1.89% | 0.32 |
| inv_8/A-Y | fall | transition | 1.8 V | +2.61% | 0.07 | slew 13.21 ps, load 0.7642 fF | -13.10% | 2.62 | 22 of 36 | +2.16% | 0.41 |
| inv_8/A-Y | rise | delay | 1.8 V | -0.33% | 0.05 | slew 40.22 ps, load 0.7642 fF | +18.37% | 3.67 | 15 of 36 | +2.28% | 0.34 |
| inv_8/A-Y | rise | transition | 1.8 V | -2.15% | 0.13 | slew 13.21 ps, load 0.7642 fF | -22.54% | 4.51 | 33 of 36 | +2.09% | 0.42 |
| nand3_2/A-Y | fall | delay | 1.62 V | -0.25% | 0.05 | slew 1136 ps, load 0.7077 fF | -12.67% | 2.53 | 19 of 36 | +3.14% | 0.63 |
| nand3_2/A-Y | fall | transition | 1.62 V | +0.49% | 0.10 | slew 1136 ps, load 0.7077 fF | -13.93% | 2.79 | 27 of 36 | +3.99% | 0.80 |
| nand3_2/A-Y | rise | delay | 1.62 V | -0.13% | 0.03 | slew 13.21 ps, load 22.84 fF | -4.67% | 0.93 | 36 of 36 | +3.15% | 0.63 |
| nand3_2/A-Y | rise | transition | 1.62 V | +0.62% | 0.12 | slew 1136 ps, load 0.7077 fF | -5.93% | 1.19 | 35 of 36 | +3.73% | 0.75 |
| nand3_2/A-Y | fall | delay | 1.71 V (droop) | +2.14% | 0.43 | slew 1500 ps, load 0.7077 fF | -4.69% | 0.94 | 42 of 42 | +8.58% | 1.72 |
| nand3_2/A-Y | fall | transition | 1.71 V (droop) | +0.78% | 0.16 | slew 213.7 ps, load 2.841 fF | -13.67% | 2.73 | 34 of 42 | +5.10% | 1.02 |
| nand3_2/A-Y | rise | delay | 1.71 V (droop) | +0.41% | 0.08 | slew 1500 ps, load 0.7077 fF | +3.66% | 0.73 | 42 of 42 | +4.79% | 0.96 |
| nand3_2/A-Y | rise | transition | 1.71 V (droop) | -2.16% | 0.43 | slew 1500 ps, load 0.7077 fF | -15.45% | 3.09 | 37 of 42 | +5.65% | 1.13 |
| nand3_2/A-Y | fall | delay | 1.8 V | -0.50% | 0.10 | slew 1136 ps, load 0.7077 fF | +11.34% | 2.27 | 34 of 36 | +3.14% | 0.63 |
| nand3_2/A-Y | fall | transition | 1.8 V | +0.40% | 0.08 | slew 213.7 ps, load 5.691 fF | +9.56% | 1.91 | 30 of 36 | +4.03% | 0.81 |
| nand3_2/A-Y | rise | delay | 1.8 V | -0.28% | 0.06 | slew 1136 ps, load 0.7077 fF | +7.28% | 1.46 | 24 of 36 | +3.16% | 0.63 |
| nand3_2/A-Y | rise | transition | 1.8 V | +0.41% | 0.08 | slew 1136 ps, load 0.7077 fF | -13.73% | 2.75 | 33 of 36 | +4.06% | 0.81 |
| nand3_2/B-Y | fall | delay | 1.62 V | -0.52% | 0.10 | slew 1136 ps, load 0.7077 fF | -9.74% | 1.95 | 24 of 36 | +3.10% | 0.62 |
| nand3_2/B-Y | fall | transition | 1.62 V | -2.21% | 0.37 | slew 70.19 ps, load 0.7077 fF | -14.25% | 2.38 | 17 of 36 | +3.66% | 0.73 |
| nand3_2/B-Y | rise | delay | 1.62 V | -0.11% | 0.02 | slew 213.7 ps, load 183.7 fF | +2.30% | 0.46 | 36 of 36 | +3.10% | 0.62 |
| nand3_2/B-Y | rise | transition | 1.62 V | +0.52% | 0.10 | slew 213.7 ps, load 0.7077 fF | -6.12% | 1.22 | 33 of 36 | +3.68% | 0.74 |
| nand3_2/B-Y | fall | delay | 1.71 V (droop) | -2.76% | 0.55 | slew 1500 ps, load 0.7077 fF | -6.27% | 1.25 | 34 of 42 | +5.69% | 1.14 |
| nand3_2/B-Y | fall | transition | 1.71 V (droop) | +2.14% | 0.43 | slew 1136 ps, load 0.7077 fF | -15.49% | 3.10 | 19 of 42 | +4.82% | 0.96 |
| nand3_2/B-Y | rise | delay | 1.71 V (droop) | -0.80% | 0.16 | slew 1500 ps, load 0.7077 fF | -4.13% | 0.83 | 42 of 42 | +4.73% | 0.95 |
| nand3_2/B-Y | rise | transition | 1.71 V (droop) | +2.40% | 0.48 | slew 1500 ps, load 0.7077 fF | -4.81% | 0.96 | 42 of 42 | +5.61% | 1.12 |
| nand3_2/B-Y | fall | delay | 1.8 V | -0.96% | 0.19 | slew 1136 ps, load 0.7077 fF | +9.25% | 1.85 | 24 of 36 | +3.09% | 0.62 |
| nand3_2/B-Y | fall | transition | 1.8 V | -1.69% | 0.34 | slew 70.19 ps, load 2.841 fF | +15.09% | 3.02 | 20 of 36 | +3.81% | 0.76 |
| nand3_2/B-Y | rise | delay | 1.8 V | -0.08% | 0.02 | slew 13.21 ps, load 0.7077 fF | -4.10% | 0.82 | 36 of 36 | +3.10% | 0.62 |
| nand3_2/B-Y | rise | transition | 1.8 V | +0.41% | 0.08 | slew 1136 ps, load 0.7077 fF | -2.94% | 0.59 | 36 of 36 | +4.03% | 0.81 |
| nand3_2/C-Y | fall | delay | 1.62 V | -1.02% | 0.20 | slew 1136 ps, load 0.7077 fF | -12.42% | 2.48 | 19 of 36 | +3.13% | 0.63 |
| nand3_2/C-Y | fall | transition | 1.62 V | -3.25% | 0.53 | slew 70.19 ps, load 0.7077 fF | +16.44% | 3.29 | 2 of 36 | +3.49% | 0.70 |
| nand3_2/C-Y | rise | delay | 1.62 V | +0.17% | 0.03 | slew 1136 ps, load 0.7077 fF | -5.03% | 1.01 | 35 of 36 | +3.06% | 0.61 |
| nand3_2/C-Y | rise | transition | 1.62 V | -0.40% | 0.08 | slew 213.7 ps, load 0.7077 fF | +5.70% | 1.14 | 35 of 36 | +3.63% | 0.73 |
| nand3_2/C-Y | fall | delay | 1.71 V (droop) | -2.74% | 0.55 | slew 1136 ps, load 0.7077 fF | -13.27% | 2.65 | 29 of 42 | +4.26% | 0.85 |
| nand3_2/C-Y | fall | transition | 1.71 V (droop) | +2.17% | 0.43 | slew 213.7 ps, load 5.691 fF | -23.28% | 4.66 | 17 of 42 | +4.57% | 0.91 |
| nand3_2/C-Y | rise | delay | 1.71 V (droop) | -0.42% | 0.08 | slew 1500 ps, load 0.7077 fF | -8.90% | 1.78 | 39 of 42 | +4.69% | 0.94 |
| nand3_2/C-Y | rise | transition | 1.71 V (droop) | +1.57% | 0.31 | slew 1500 ps, load 0.7077 fF | +8.30% | 1.66 | 37 of 42 | +5.56% | 1.11 |
| nand3_2/C-Y | fall | delay | 1.8 V | -1.67% | 0.33 | slew 1136 ps, load 0.7077 fF | +15.72% | 3.14 | 22 of 36 | +3.11% | 0.62 |
| nand3_2/C-Y | fall | transition | 1.8 V | -2.68% | 0.53 | slew 70.19 ps, load 2.841 fF | +26.79% | 5.36 | 20 of 36 | +3.54% | 0.71 |
| nand3_2/C-Y | rise | delay | 1.8 V | +0.29% | 0.06 | slew 1136 ps, load 0.7077 fF | -8.78% | 1.76 | 34 of 36 | +3.07% | 0.61 |
| nand3_2/C-Y | rise | transition | 1.8 V | -0.48% | 0.10 | slew 70.19 ps, load 0.7077 fF | +9.32% | 1.86 | 28 of 36 | +3.98% | 0.80 |
| a21oi_1/A1-Y | fall | delay | 1.62 V | -0.11% | 0.02 | slew 40.22 ps, load 3.494 fF | -6.30% | 1.26 | 33 of 36 | +2.62% | 0.52 |
| a21oi_1/A1-Y | fall | transition | 1.62 V | +0.26% | 0.05 | slew 372.9 ps, load 0.6601 fF | +6.24% | 1.25 | 33 of 36 | +2.64% | 0.53 |
| a21oi_1/A1-Y | rise | delay | 1.62 V | -1.03% | 0.21 | slew 40.22 ps, load 0.6601 fF | -8.85% | 1.77 | 20 of 36 | +1.96% | 0.39 |
| a21oi_1/A1-Y | rise | transition | 1.62 V | +1.07% | 0.21 | slew 372.9 ps, load 0.6601 fF | -9.73% | 1.95 | 19 of 36 | +2.09% | 0.42 |
| a21oi_1/A1-Y | fall | delay | 1.71 V (droop) | -0.70% | 0.14 | slew 1500 ps, load 0.6601 fF | +5.75% | 1.15 | 39 of 42 | +3.66% | 0.73 |
| a21oi_1/A1-Y | fall | transition | 1.71 V (droop) | +1.28% | 0.26 | slew 1500 ps, load 0.6601 fF | +7.13% | 1.43 | 39 of 42 | +3.47% | 0.69 |
| a21oi_1/A1-Y | rise | delay | 1.71 V (droop) | +1.14% | 0.23 | slew 13.21 ps, load 56.18 fF | +6.32% | 1.26 | 38 of 42 | +3.85% | 0.77 |
| a21oi_1/A1-Y | rise | transition | 1.71 V (droop) | +2.22% | 0.44 | slew 372.9 ps, load 2.005 fF | +11.25% | 2.25 | 31 of 42 | +4.01% | 0.80 |
| a21oi_1/A1-Y | fall | delay | 1.8 V | +0.17% | 0.03 | slew 70.19 ps, load 0.6601 fF | -6.94% | 1.39 | 32 of 36 | +2.87% | 0.57 |
| a21oi_1/A1-Y | fall | transition | 1.8 V | -0.76% | 0.10 | slew 40.22 ps, load 0.6601 fF | +7.83% | 1.57 | 33 of 36 | +2.54% | 0.51 |
| a21oi_1/A1-Y | rise | delay | 1.8 V | -1.17% | 0.23 | slew 40.22 ps, load 0.6601 fF | +8.60% | 1.72 | 29 of 36 | +1.96% | 0.39 |
| a21oi_1/A1-Y | rise | transition | 1.8 V | +1.58% | 0.32 | slew 372.9 ps, load 2.005 fF | +15.10% | 3.02 | 28 of 36 | +2.17% | 0.43 |
| a21oi_1/A2-Y | fall | delay | 1.62 V | -0.40% | 0.08 | slew 40.22 ps, load 0.6601 fF | -15.36% | 3.07 | 23 of 36 | +2.01% | 0.40 |
| a21oi_1/A2-Y | fall | transition | 1.62 V | +1.30% | 0.26 | slew 213.7 ps, load 3.494 fF | -11.46% | 2.29 | 18 of 36 | +2.27% | 0.45 |
| a21oi_1/A2-Y | rise | delay | 1.62 V | -0.75% | 0.15 | slew 40.22 ps, load 0.6601 fF | -8.84% | 1.77 | 20 of 36 | +1.93% | 0.39 |
| a21oi_1/A2-Y | rise | transition | 1.62 V | -0.94% | 0.19 | slew 213.7 ps, load 2.005 fF | -7.75% | 1.55 | 19 of 36 | +1.97% | 0.39 |
| a21oi_1/A2-Y | fall | delay | 1.71 V (droop) | +0.83% | 0.17 | slew 1500 ps, load 0.6601 fF | -13.29% | 2.66 | 24 of 42 | +3.04% | 0.61 |
| a21oi_1/A2-Y | fall | transition | 1.71 V (droop) | +1.15% | 0.23 | slew 213.7 ps, load 3.494 fF | -13.20% | 2.64 | 16 of 42 | +3.20% | 0.64 |
| a21oi_1/A2-Y | rise | delay | 1.71 V (droop) | +1.13% | 0.23 | slew 13.21 ps, load 56.18 fF | +7.02% | 1.40 | 34 of 42 | +3.82% | 0.76 |
| a21oi_1/A2-Y | rise | transition | 1.71 V (droop) | +2.26% | 0.45 | slew 372.9 ps, load 0.6601 fF | +9.92% | 1.98 | 39 of 42 | +3.96% | 0.79 |
| a21oi_1/A2-Y | fall | delay | 1.8 V | +0.93% | 0.19 | slew 70.19 ps, load 0.6601 fF | -11.60% | 2.32 | 15 of 36 | +2.03% | 0.41 |
| a21oi_1/A2-Y | fall | transition | 1.8 V | -0.95% | 0.19 | slew 70.19 ps, load 3.494 fF | +11.74% | 2.35 | 15 of 36 | +2.32% | 0.46 |
| a21oi_1/A2-Y | rise | delay | 1.8 V | -0.88% | 0.18 | slew 40.22 ps, load 0.6601 fF | +8.51% | 1.70 | 29 of 36 | +1.94% | 0.39 |
| a21oi_1/A2-Y | rise | transition | 1.8 V | +1.27% | 0.25 | slew 372.9 ps, load 0.6601 fF | +14.69% | 2.94 | 24 of 36 | +2.10% | 0.42 |
| a21oi_1/B1-Y | fall | delay | 1.62 V | -0.51% | 0.08 | slew 40.22 ps, load 0.6601 fF | -15.23% | 3.05 | 31 of 36 | +3.11% | 0.62 |
| a21oi_1/B1-Y | fall | transition | 1.62 V | +1.34% | 0.12 | slew 40.22 ps, load 0.6601 fF | -16.61% | 3.32 | 31 of 36 | +6.96% | 0.62 |
| a21oi_1/B1-Y | rise | delay | 1.62 V | +0.40% | 0.08 | slew 213.7 ps, load 0.6601 fF | -5.55% | 1.11 | 32 of 36 | +1.96% | 0.39 |
| a21oi_1/B1-Y | rise | transition | 1.62 V | +0.42% | 0.08 | slew 372.9 ps, load 0.6601 fF | +9.79% | 1.96 | 33 of 36 | +2.12% | 0.42 |
| a21oi_1/B1-Y | fall | delay | 1.71 V (droop) | +7.23% | 1.35 | slew 1500 ps, load 0.6601 fF | -25.13% | 4.70 | 24 of 42 | +14.52% | 2.72 |
| a21oi_1/B1-Y | fall | transition | 1.71 V (droop) | +1.53% | 0.14 | slew 40.22 ps, load 0.6601 fF | -15.90% | 3.18 | 35 of 42 | +3.54% | 0.71 |
| a21oi_1/B1-Y | rise | delay | 1.71 V (droop) | +0.88% | 0.18 | slew 13.21 ps, load 56.18 fF | -3.37% | 0.67 | 42 of 42 | +3.86% | 0.77 |
| a21oi_1/B1-Y | rise | transition | 1.71 V (droop) | -1.49% | 0.30 | slew 1500 ps, load 0.6601 fF | +9.08% | 1.82 | 40 of 42 | +4.09% | 0.82 |
| a21oi_1/B1-Y | fall | delay | 1.8 V | -0.60% | 0.10 | slew 40.22 ps, load 2.005 fF | +17.02% | 3.40 | 18 of 36 | +2.96% | 0.59 |
| a21oi_1/B1-Y | fall | transition | 1.8 V | +2.01% | 0.19 | slew 40.22 ps, load 0.6601 fF | -11.03% | 2.21 | 33 of 36 | +7.08% | 0.65 |
| a21oi_1/B1-Y | rise | delay | 1.8 V | -0.25% | 0.05 | slew 40.22 ps, load 0.6601 fF | +6.89% | 1.38 | 32 of 36 | +1.97% | 0.39 |
| a21oi_1/B1-Y | rise | transition | 1.8 V | -0.71% | 0.14 | slew 213.7 ps, load 0.6601 fF | +7.66% | 1.53 | 35 of 36 | +2.29% | 0.46 |
| mux2i_1/A0-Y | fall | delay | 1.62 V | -0.26% | 0.05 | slew 1136 ps, load 0.6573 fF | -4.56% | 0.91 | 36 of 36 | +2.72% | 0.54 |
| mux2i_1/A0-Y | fall | transition | 1.62 V | +0.51% | 0.10 | slew 1136 ps, load 0.6573 fF | +7.42% | 1.48 | 34 of 36 | +2.63% | 0.53 |
| mux2i_1/A0-Y | rise | delay | 1.62 V | +0.15% | 0.03 | slew 213.7 ps, load 0.6573 fF | -3.52% | 0.70 | 36 of 36 | +1.90% | 0.38 |
| mux2i_1/A0-Y | rise | transition | 1.62 V | -0.90% | 0.18 | slew 372.9 ps, load 0.6573 fF | +9.12% | 1.82 | 34 of 36 | +2.52% | 0.50 |
| mux2i_1/A0-Y | fall | delay | 1.71 V (droop) | -0.62% | 0.12 | slew 1136 ps, load 0.6573 fF | +5.04% | 1.01 | 41 of 42 | +4.10% | 0.82 |
| mux2i_1/A0-Y | fall | transition | 1.71 V (droop) | -0.63% | 0.13 | slew 1500 ps, load 0.6573 fF | +8.42% | 1.68 | 36 of 42 | +3.47% | 0.69 |
| mux2i_1/A0-Y | rise | delay | 1.71 V (droop) | +0.74% | 0.15 | slew 13.21 ps, load 52.24 fF | +4.32% | 0.86 | 42 of 42 | +3.76% | 0.75 |
| mux2i_1/A0-Y | rise | transition | 1.71 V (droop) | +1.14% | 0.23 | slew 1136 ps, load 0.6573 fF | +9.67% | 1.93 | 35 of 42 | +4.30% | 0.86 |
| mux2i_1/A0-Y | fall | delay | 1.8 V | -0.37% | 0.07 | slew 1136 ps, load 0.6573 fF | +6.88% | 1.38 | 33 of 36 | +2.97% | 0.59 |
| mux2i_1/A0-Y | fall | transition | 1.8 V | -1.32% | 0.17 | slew 40.22 ps, load 0.6573 fF | +8.98% | 1.80 | 33 of 36 | +2.52% | 0.50 |
| mux2i_1/A0-Y | rise | delay | 1.8 V | -0.16% | 0.03 | slew 40.22 ps, load 0.6573 fF | +5.92% | 1.18 | 34 of 36 | +1.92% | 0.38 |
| mux2i_1/A0-Y | rise | transition | 1.8 V | -0.81% | 0.16 | slew 372.9 ps, load 1.963 fF | +8.62% | 1.72 | 32 of 36 | +2.52% | 0.50 |
| mux2i_1/A1-Y | fall | delay | 1.62 V | -0.31% | 0.06 | slew 1136 ps, load 0.6573 fF | -5.03% | 1.01 | 34 of 36 | +2.61% | 0.52 |
| mux2i_1/A1-Y | fall | transition | 1.62 V | +0.45% | 0.09 | slew 1136 ps, load 0.6573 fF | +7.69% | 1.54 | 34 of 36 | +2.61% | 0.52 |
| mux2i_1/A1-Y | rise | delay | 1.62 V | +0.11% | 0.02 | slew 372.9 ps, load 1.963 fF | -4.12% | 0.82 | 36 of 36 | +1.89% | 0.38 |
| mux2i_1/A1-Y | rise | transition | 1.62 V | -0.90% | 0.18 | slew 372.9 ps, load 0.6573 fF | +4.29% | 0.86 | 36 of 36 | +2.52% | 0.50 |
| mux2i_1/A1-Y | fall | delay | 1.71 V (droop) | -1.22% | 0.24 | slew 1500 ps, load 0.6573 fF | +5.13% | 1.03 | 41 of 42 | +3.46% | 0.69 |
| mux2i_1/A1-Y | fall | transition | 1.71 V (droop) | +0.81% | 0.16 | slew 1136 ps, load 1.963 fF | +8.80% | 1.76 | 36 of 42 | +3.43% | 0.69 |
| mux2i_1/A1-Y | rise | delay | 1.71 V (droop) | +0.80% | 0.16 | slew 13.21 ps, load 52.24 fF | +4.08% | 0.82 | 42 of 42 | +3.75% | 0.75 |
| mux2i_1/A1-Y | rise | transition | 1.71 V (droop) | +1.64% | 0.33 | slew 1500 ps, load 0.6573 fF | +7.32% | 1.46 | 40 of 42 | +4.30% | 0.86 |
| mux2i_1/A1-Y | fall | delay | 1.8 V | -0.43% | 0.09 | slew 1136 ps, load 0.6573 fF | +6.39% | 1.28 | 33 of 36 | +2.85% | 0.57 |
| mux2i_1/A1-Y | fall | transition | 1.8 V | -1.20% | 0.17 | slew 40.22 ps, load 0.6573 fF | +9.42% | 1.88 | 32 of 36 | +2.49% | 0.50 |
| mux2i_1/A1-Y | rise | delay | 1.8 V | +0.19% | 0.04 | slew 213.7 ps, load 0.6573 fF | +5.46% | 1.09 | 34 of 36 | +1.91% | 0.38 |
| mux2i_1/A1-Y | rise | transition | 1.8 V | -0.90% | 0.18 | slew 372.9 ps, load 1.963 fF | +8.19% | 1.64 | 32 of 36 | +2.52% | 0.50 |
| mux2i_1/S-Y/positive | fall | delay | 1.62 V | -0.74% | 0.15 | slew 1136 ps, load 0.6573 fF | -15.55% | 3.11 | 21 of 36 | +1.81% | 0.36 |
| mux2i_1/S-Y/positive | fall | transition | 1.62 V | +0.58% | 0.09 | slew 213.7 ps, load 0.6573 fF | -6.35% | 1.27 | 34 of 36 | +1.89% | 0.38 |
| mux2i_1/S-Y/positive | rise | delay | 1.62 V | -0.73% | 0.15 | slew 1136 ps, load 0.6573 fF | +16.15% | 3.23 | 13 of 36 | +1.82% | 0.36 |
| mux2i_1/S-Y/positive | rise | transition | 1.62 V | +0.13% | 0.03 | slew 1136 ps, load 0.6573 fF | +2.41% | 0.48 | 36 of 36 | +1.85% | 0.37 |
| mux2i_1/S-Y/positive | fall | delay | 1.71 V (droop) | +1.44% | 0.29 | slew 1500 ps, load 0.6573 fF | +11.16% | 2.23 | 22 of 42 | +2.94% | 0.59 |
| mux2i_1/S-Y/positive | fall | transition | 1.71 V (droop) | -3.27% | 0.48 | slew 70.19 ps, load 0.6573 fF | -3.99% | 0.80 | 42 of 42 | +2.86% | 0.57 |
| mux2i_1/S-Y/positive | rise | delay | 1.71 V (droop) | +1.80% | 0.36 | slew 1500 ps, load 0.6573 fF | -13.56% | 2.71 | 23 of 42 | +3.74% | 0.75 |
| mux2i_1/S-Y/positive | rise | transition | 1.71 V (droop) | -2.61% | 0.52 | slew 1500 ps, load 0.6573 fF | -1.34% | 0.27 | 42 of 42 | +3.66% | 0.73 |
| mux2i_1/S-Y/positive | fall | delay | 1.8 V | -1.11% | 0.22 | slew 1136 ps, load 0.6573 fF | +13.88% | 2.78 | 16 of 36 | +1.93% | 0.39 |
| mux2i_1/S-Y/positive | fall | transition | 1.8 V | +0.48% | 0.10 | slew 1136 ps, load 1.963 fF | +6.84% | 1.37 | 34 of 36 | +1.90% | 0.38 |
| mux2i_1/S-Y/positive | rise | delay | 1.8 V | -1.63% | 0.33 | slew 1136 ps, load 0.6573 fF | +11.59% | 2.32 | 20 of 36 | +1.90% | 0.38 |
| mux2i_1/S-Y/positive | rise | transition | 1.8 V | -0.46% | 0.09 | slew 1136 ps, load 1.963 fF | -2.01% | 0.40 | 36 of 36 | +1.85% | 0.37 |
| mux2i_1/S-Y/negative | fall | delay | 1.62 V | -0.61% | 0.12 | slew 1136 ps, load 0.6573 fF | -11.17% | 2.23 | 27 of 36 | +1.98% | 0.40 |
| mux2i_1/S-Y/negative | fall | transition | 1.62 V | +1.22% | 0.24 | slew 213.7 ps, load 3.391 fF | -13.18% | 2.64 | 18 of 36 | +2.52% | 0.50 |
| mux2i_1/S-Y/negative | rise | delay | 1.62 V | -0.72% | 0.14 | slew 213.7 ps, load 0.6573 fF | -7.68% | 1.54 | 23 of 36 | +1.86% | 0.37 |
| mux2i_1/S-Y/negative | rise | transition | 1.62 V | -0.96% | 0.19 | slew 213.7 ps, load 1.963 fF | -7.42% | 1.48 | 24 of 36 | +2.22% | 0.44 |
| mux2i_1/S-Y/negative | fall | delay | 1.71 V (droop) | +0.64% | 0.13 | slew 213.7 ps, load 10.13 fF | -8.42% | 1.68 | 25 of 42 | +2.95% | 0.59 |
| mux2i_1/S-Y/negative | fall | transition | 1.71 V (droop) | +1.15% | 0.23 | slew 213.7 ps, load 3.391 fF | -15.47% | 3.09 | 19 of 42 | +3.14% | 0.63 |
| mux2i_1/S-Y/negative | rise | delay | 1.71 V (droop) | +1.03% | 0.21 | slew 13.21 ps, load 52.24 fF | +8.67% | 1.73 | 33 of 42 | +3.74% | 0.75 |
| mux2i_1/S-Y/negative | rise | transition | 1.71 V (droop) | +2.27% | 0.45 | slew 372.9 ps, load 0.6573 fF | +9.99% | 2.00 | 38 of 42 | +4.06% | 0.81 |
| mux2i_1/S-Y/negative | fall | delay | 1.8 V | +0.76% | 0.15 | slew 70.19 ps, load 0.6573 fF | +9.30% | 1.86 | 20 of 36 | +1.99% | 0.40 |
| mux2i_1/S-Y/negative | fall | transition | 1.8 V | -1.09% | 0.22 | slew 70.19 ps, load 3.391 fF | +11.17% | 2.23 | 15 of 36 | +2.23% | 0.45 |
| mux2i_1/S-Y/negative | rise | delay | 1.8 V | -0.88% | 0.18 | slew 40.22 ps, load 0.6573 fF | +10.11% | 2.02 | 27 of 36 | +1.87% | 0.37 |
| mux2i_1/S-Y/negative | rise | transition | 1.8 V | +1.39% | 0.28 | slew 372.9 ps, load 0.6573 fF | +14.83% | 2.97 | 22 of 36 | +2.24% | 0.45 |
| ebufn_4/A-Z | fall | delay | 1.62 V | +0.28% | 0.06 | slew 70.19 ps, load 9.624 fF | -11.31% | 2.26 | 14 of 36 | +1.67% | 0.33 |
| ebufn_4/A-Z | fall | transition | 1.62 V | +0.48% | 0.08 | slew 372.9 ps, load 9.624 fF | +5.51% | 0.96 | 36 of 36 | +1.10% | 0.22 |
| ebufn_4/A-Z | rise | delay | 1.62 V | +1.04% | 0.21 | slew 70.19 ps, load 9.624 fF | -19.17% | 3.83 | 14 of 36 | +1.93% | 0.39 |
| ebufn_4/A-Z | rise | transition | 1.62 V | +0.31% | 0.06 | slew 1136 ps, load 30.19 fF | +36.75% | 7.35 | 9 of 36 | +1.55% | 0.31 |
| ebufn_4/A-Z | fall | delay | 1.71 V (droop) | +1.29% | 0.26 | slew 70.19 ps, load 9.624 fF | +9.46% | 1.89 | 28 of 42 | +3.15% | 0.63 |
| ebufn_4/A-Z | fall | transition | 1.71 V (droop) | -1.06% | 0.21 | slew 213.7 ps, load 14.56 fF | +6.17% | 1.04 | 41 of 42 | +2.72% | 0.54 |
| ebufn_4/A-Z | rise | delay | 1.71 V (droop) | +1.48% | 0.30 | slew 1500 ps, load 9.624 fF | +19.20% | 3.84 | 19 of 42 | +3.22% | 0.64 |
| ebufn_4/A-Z | rise | transition | 1.71 V (droop) | -1.60% | 0.32 | slew 1136 ps, load 9.624 fF | +33.39% | 6.34 | 10 of 42 | +3.27% | 0.65 |
| ebufn_4/A-Z | fall | delay | 1.8 V | +0.24% | 0.05 | slew 70.19 ps, load 9.624 fF | +18.72% | 3.74 | 19 of 36 | +1.88% | 0.38 |
| ebufn_4/A-Z | fall | transition | 1.8 V | -0.40% | 0.06 | slew 70.19 ps, load 9.624 fF | +7.27% | 1.21 | 31 of 36 | +1.21% | 0.24 |
| ebufn_4/A-Z | rise | delay | 1.8 V | +0.92% | 0.18 | slew 70.19 ps, load 9.624 fF | +24.37% | 4.87 | 11 of 36 | +1.95% | 0.39 |
| ebufn_4/A-Z | rise | transition | 1.8 V | +0.24% | 0.05 | slew 213.7 ps, load 30.19 fF | +29.89% | 5.22 | 8 of 36 | +1.59% | 0.32 |
| ebufn_4/TE_B-Z/enable | fall | delay | 1.62 V | +0.61% | 0.12 | slew 70.19 ps, load 9.624 fF | -13.60% | 2.72 | 21 of 36 | +2.24% | 0.45 |
| ebufn_4/TE_B-Z/enable | fall | transition | 1.62 V | -0.24% | 0.05 | slew 1136 ps, load 30.19 fF | +9.88% | 1.10 | 31 of 36 | +1.16% | 0.23 |
| ebufn_4/TE_B-Z/enable | rise | delay | 1.62 V | -0.31% | 0.06 | slew 70.19 ps, load 9.624 fF | -14.02% | 2.80 | 6 of 36 | +2.72% | 0.54 |
| ebufn_4/TE_B-Z/enable | rise | transition | 1.62 V | -1.41% | 0.28 | slew 70.19 ps, load 9.624 fF | +32.78% | 6.56 | 5 of 36 | +1.88% | 0.38 |
| ebufn_4/TE_B-Z/enable | fall | delay | 1.71 V (droop) | +1.49% | 0.30 | slew 70.19 ps, load 9.624 fF | +12.21% | 2.44 | 20 of 42 | +3.77% | 0.75 |
| ebufn_4/TE_B-Z/enable | fall | transition | 1.71 V (droop) | -2.14% | 0.43 | slew 372.9 ps, load 30.19 fF | -5.59% | 1.12 | 38 of 42 | +2.55% | 0.51 |
| ebufn_4/TE_B-Z/enable | rise | delay | 1.71 V (droop) | +1.50% | 0.30 | slew 13.21 ps, load 166.6 fF | +22.14% | 4.43 | 21 of 42 | +3.80% | 0.76 |
| ebufn_4/TE_B-Z/enable | rise | transition | 1.71 V (droop) | +1.57% | 0.31 | slew 70.19 ps, load 30.19 fF | +40.46% | 8.09 | 9 of 42 | +3.78% | 0.76 |
| ebufn_4/TE_B-Z/enable | fall | delay | 1.8 V | +0.67% | 0.13 | slew 70.19 ps, load 9.624 fF | +19.28% | 3.86 | 18 of 36 | +2.52% | 0.50 |
| ebufn_4/TE_B-Z/enable | fall | transition | 1.8 V | -1.08% | 0.10 | slew 70.19 ps, load 9.624 fF | +12.15% | 1.45 | 31 of 36 | +1.48% | 0.30 |
| ebufn_4/TE_B-Z/enable | rise | delay | 1.8 V | -0.76% | 0.15 | slew 70.19 ps, load 9.624 fF | +19.41% | 3.88 | 33 of 36 | +2.40% | 0.48 |
| ebufn_4/TE_B-Z/enable | rise | transition | 1.8 V | -0.77% | 0.15 | slew 70.19 ps, load 11.78 fF | +46.41% | 9.28 | 14 of 36 | +2.65% | 0.47 |
| fa_1/A-COUT | fall | delay | 1.62 V | -1.04% | 0.21 | slew 13.21 ps, load 113.8 fF | -15.42% | 3.08 | 3 of 36 | +3.63% | 0.73 |
| fa_1/A-COUT | fall | transition | 1.62 V | -2.22% | 0.44 | slew 213.7 ps, load 31.73 fF | +15.83% | 3.17 | 24 of 36 | +8.69% | 1.74 |
| fa_1/A-COUT | rise | delay | 1.62 V | -0.71% | 0.14 | slew 1136 ps, load 31.73 fF | -14.43% | 2.89 | 19 of 36 | +7.94% | 1.59 |
| fa_1/A-COUT | rise | transition | 1.62 V | +0.88% | 0.18 | slew 213.7 ps, load 0.6881 fF | -6.37% | 1.27 | 35 of 36 | +10.85% | 2.17 |
| fa_1/A-COUT | fall | delay | 1.71 V (droop) | +1.29% | 0.26 | slew 13.21 ps, load 0.6881 fF | -10.39% | 2.08 | 27 of 42 | +5.10% | 1.02 |
| fa_1/A-COUT | fall | transition | 1.71 V (droop) | -5.25% | 1.05 | slew 1136 ps, load 0.6881 fF | -14.43% | 2.89 | 13 of 42 | +9.74% | 1.95 |
| fa_1/A-COUT | rise | delay | 1.71 V (droop) | +0.99% | 0.20 | slew 1500 ps, load 2.467 fF | -9.64% | 1.93 | 31 of 42 | +9.56% | 1.91 |
| fa_1/A-COUT | rise | transition | 1.71 V (droop) | -2.74% | 0.52 | slew 70.19 ps, load 0.6881 fF | -5.08% | 1.02 | 41 of 42 | +12.65% | 2.53 |
| fa_1/A-COUT | fall | delay | 1.8 V | -0.70% | 0.14 | slew 40.22 ps, load 113.8 fF | +13.24% | 2.65 | 19 of 36 | +3.90% | 0.78 |
| fa_1/A-COUT | fall | transition | 1.8 V | -1.51% | 0.30 | slew 372.9 ps, load 31.73 fF | -14.60% | 2.92 | 10 of 36 | +8.85% | 1.77 |
| fa_1/A-COUT | rise | delay | 1.8 V | -1.42% | 0.28 | slew 1136 ps, load 0.6881 fF | +14.58% | 2.92 | 26 of 36 | +7.91% | 1.58 |
| fa_1/A-COUT | rise | transition | 1.8 V | +1.20% | 0.24 | slew 213.7 ps, load 2.467 fF | +7.65% | 1.53 | 35 of 36 | +10.96% | 2.19 |
| fa_1/B-COUT | fall | delay | 1.62 V | -1.07% | 0.21 | slew 13.21 ps, load 113.8 fF | -15.71% | 3.14 | 5 of 36 | +3.82% | 0.76 |
| fa_1/B-COUT | fall | transition | 1.62 V | +2.57% | 0.51 | slew 1136 ps, load 2.467 fF | +14.58% | 2.92 | 23 of 36 | +8.66% | 1.73 |
| fa_1/B-COUT | rise | delay | 1.62 V | -0.86% | 0.17 | slew 1136 ps, load 0.6881 fF | -15.38% | 3.08 | 22 of 36 | +8.02% | 1.60 |
| fa_1/B-COUT | rise | transition | 1.62 V | -1.57% | 0.31 | slew 13.21 ps, load 2.467 fF | -5.56% | 1.11 | 34 of 36 | +10.90% | 2.18 |
| fa_1/B-COUT | fall | delay | 1.71 V (droop) | +1.19% | 0.24 | slew 213.7 ps, load 0.6881 fF | -11.11% | 2.22 | 26 of 42 | +5.27% | 1.05 |
| fa_1/B-COUT | fall | transition | 1.71 V (droop) | -3.93% | 0.79 | slew 1136 ps, load 0.6881 fF | -14.72% | 2.94 | 13 of 42 | +9.69% | 1.94 |
| fa_1/B-COUT | rise | delay | 1.71 V (droop) | +1.00% | 0.20 | slew 1500 ps, load 0.6881 fF | +12.30% | 2.46 | 25 of 42 | +9.68% | 1.94 |
| fa_1/B-COUT | rise | transition | 1.71 V (droop) | -2.06% | 0.39 | slew 70.19 ps, load 0.6881 fF | -3.01% | 0.60 | 42 of 42 | +12.65% | 2.53 |
| fa_1/B-COUT | fall | delay | 1.8 V | -0.78% | 0.16 | slew 13.21 ps, load 113.8 fF | +12.87% | 2.57 | 22 of 36 | +4.11% | 0.82 |
| fa_1/B-COUT | fall | transition | 1.8 V | -1.51% | 0.30 | slew 213.7 ps, load 31.73 fF | -12.81% | 2.56 | 15 of 36 | +8.83% | 1.77 |
| fa_1/B-COUT | rise | delay | 1.8 V | -1.52% | 0.30 | slew 1136 ps, load 0.6881 fF | +14.43% | 2.89 | 18 of 36 | +7.99% | 1.60 |
| fa_1/B-COUT | rise | transition | 1.8 V | +1.36% | 0.24 | slew 213.7 ps, load 0.6881 fF | +5.60% | 1.12 | 35 of 36 | +10.96% | 2.19 |
| fa_1/CIN-COUT | fall | delay | 1.62 V | -1.20% | 0.24 | slew 13.21 ps, load 113.8 fF | -16.06% | 3.21 | 5 of 36 | +3.93% | 0.79 |
| fa_1/CIN-COUT | fall | transition | 1.62 V | -2.38% | 0.48 | slew 70.19 ps, load 31.73 fF | +16.39% | 3.28 | 23 of 36 | +8.67% | 1.73 |
| fa_1/CIN-COUT | rise | delay | 1.62 V | -0.89% | 0.18 | slew 1136 ps, load 31.73 fF | -15.78% | 3.16 | 19 of 36 | +8.04% | 1.61 |
| fa_1/CIN-COUT | rise | transition | 1.62 V | -3.77% | 0.75 | slew 213.7 ps, load 0.6881 fF | -12.18% | 2.44 | 34 of 36 | +10.90% | 2.18 |
| fa_1/CIN-COUT | fall | delay | 1.71 V (droop) | +1.28% | 0.26 | slew 70.19 ps, load 0.6881 fF | -11.56% | 2.31 | 25 of 42 | +5.37% | 1.07 |
| fa_1/CIN-COUT | fall | transition | 1.71 V (droop) | -4.19% | 0.84 | slew 1136 ps, load 0.6881 fF | -14.14% | 2.83 | 13 of 42 | +9.71% | 1.94 |
| fa_1/CIN-COUT | rise | delay | 1.71 V (droop) | +1.09% | 0.22 | slew 1500 ps, load 4.672 fF | +12.56% | 2.51 | 25 of 42 | +9.68% | 1.94 |
| fa_1/CIN-COUT | rise | transition | 1.71 V (droop) | +6.23% | 1.25 | slew 1500 ps, load 2.467 fF | -8.12% | 1.62 | 40 of 42 | +12.68% | 2.54 |
| fa_1/CIN-COUT | fall | delay | 1.8 V | -0.84% | 0.17 | slew 13.21 ps, load 113.8 fF | +13.23% | 2.65 | 19 of 36 | +4.22% | 0.84 |
| fa_1/CIN-COUT | fall | transition | 1.8 V | -1.67% | 0.33 | slew 1136 ps, load 31.73 fF | -14.07% | 2.81 | 11 of 36 | +8.83% | 1.77 |
| fa_1/CIN-COUT | rise | delay | 1.8 V | -1.51% | 0.30 | slew 1136 ps, load 0.6881 fF | +14.37% | 2.87 | 19 of 36 | +8.03% | 1.61 |
| fa_1/CIN-COUT | rise | transition | 1.8 V | +2.37% | 0.47 | slew 1136 ps, load 4.672 fF | +8.25% | 1.65 | 33 of 36 | +10.99% | 2.20 |
| fa_1/A-SUM/positive | fall | delay | 1.62 V | -0.88% | 0.18 | slew 13.21 ps, load 113.8 fF | -12.47% | 2.49 | 5 of 36 | +3.38% | 0.68 |
| fa_1/A-SUM/positive | fall | transition | 1.62 V | -1.66% | 0.33 | slew 13.21 ps, load 31.73 fF | +12.48% | 2.50 | 25 of 36 | +8.43% | 1.69 |
| fa_1/A-SUM/positive | rise | delay | 1.62 V | -0.79% | 0.16 | slew 1136 ps, load 113.8 fF | -12.02% | 2.40 | 20 of 36 | +7.93% | 1.59 |
| fa_1/A-SUM/positive | rise | transition | 1.62 V | +0.92% | 0.18 | slew 213.7 ps, load 0.6881 fF | -7.55% | 1.51 | 34 of 36 | +10.96% | 2.19 |
| fa_1/A-SUM/positive | fall | delay | 1.71 V (droop) | -1.05% | 0.21 | slew 13.21 ps, load 113.8 fF | -9.24% | 1.85 | 24 of 42 | +4.84% | 0.97 |
| fa_1/A-SUM/positive | fall | transition | 1.71 V (droop) | -6.90% | 1.38 | slew 1136 ps, load 0.6881 fF | -13.53% | 2.71 | 17 of 42 | +9.46% | 1.89 |
| fa_1/A-SUM/positive | rise | delay | 1.71 V (droop) | +1.06% | 0.21 | slew 1500 ps, load 2.467 fF | -8.70% | 1.74 | 32 of 42 | +9.56% | 1.91 |
| fa_1/A-SUM/positive | rise | transition | 1.71 V (droop) | -3.66% | 0.73 | slew 372.9 ps, load 0.6881 fF | -4.48% | 0.90 | 42 of 42 | +12.73% | 2.55 |
| fa_1/A-SUM/positive | fall | delay | 1.8 V | -0.62% | 0.12 | slew 1136 ps, load 113.8 fF | +10.50% | 2.10 | 22 of 36 | +3.61% | 0.72 |
| fa_1/A-SUM/positive | fall | transition | 1.8 V | -0.97% | 0.19 | slew 1136 ps, load 31.73 fF | -10.90% | 2.18 | 19 of 36 | +8.54% | 1.71 |
| fa_1/A-SUM/positive | rise | delay | 1.8 V | -1.34% | 0.27 | slew 1136 ps, load 0.6881 fF | +12.84% | 2.57 | 29 of 36 | +7.90% | 1.58 |
| fa_1/A-SUM/positive | rise | transition | 1.8 V | +0.74% | 0.15 | slew 1136 ps, load 31.73 fF | +8.06% | 1.61 | 35 of 36 | +11.00% | 2.20 |
| fa_1/B-SUM/positive | fall | delay | 1.62 V | -0.92% | 0.18 | slew 13.21 ps, load 113.8 fF | -13.03% | 2.61 | 6 of 36 | +3.52% | 0.70 |
| fa_1/B-SUM/positive | fall | transition | 1.62 V | -1.69% | 0.34 | slew 13.21 ps, load 31.73 fF | +12.82% | 2.56 | 25 of 36 | +8.41% | 1.68 |
| fa_1/B-SUM/positive | rise | delay | 1.62 V | -0.88% | 0.18 | slew 1136 ps, load 31.73 fF | -12.08% | 2.42 | 21 of 36 | +7.98% | 1.60 |
| fa_1/B-SUM/positive | rise | transition | 1.62 V | +0.88% | 0.18 | slew 213.7 ps, load 0.6881 fF | -7.96% | 1.59 | 34 of 36 | +10.96% | 2.19 |
| fa_1/B-SUM/positive | fall | delay | 1.71 V (droop) | -0.99% | 0.20 | slew 13.21 ps, load 113.8 fF | -9.78% | 1.96 | 25 of 42 | +4.98% | 1.00 |
| fa_1/B-SUM/positive | fall | transition | 1.71 V (droop) | -6.23% | 1.25 | slew 1500 ps, load 0.6881 fF | -14.35% | 2.87 | 18 of 42 | +9.44% | 1.89 |
| fa_1/B-SUM/positive | rise | delay | 1.71 V (droop) | -1.12% | 0.22 | slew 13.21 ps, load 113.8 fF | -10.01% | 2.00 | 28 of 42 | +9.59% | 1.92 |
| fa_1/B-SUM/positive | rise | transition | 1.71 V (droop) | -4.23% | 0.85 | slew 372.9 ps, load 0.6881 fF | -3.59% | 0.72 | 42 of 42 | +12.73% | 2.55 |
| fa_1/B-SUM/positive | fall | delay | 1.8 V | -0.63% | 0.13 | slew 1136 ps, load 113.8 fF | +10.52% | 2.10 | 21 of 36 | +3.78% | 0.76 |
| fa_1/B-SUM/positive | fall | transition | 1.8 V | -1.06% | 0.21 | slew 372.9 ps, load 31.73 fF | -10.45% | 2.09 | 19 of 36 | +8.56% | 1.71 |
| fa_1/B-SUM/positive | rise | delay | 1.8 V | -1.39% | 0.28 | slew 1136 ps, load 0.6881 fF | +11.63% | 2.33 | 24 of 36 | +7.94% | 1.59 |
| fa_1/B-SUM/positive | rise | transition | 1.8 V | +0.73% | 0.15 | slew 372.9 ps, load 31.73 fF | +6.86% | 1.37 | 34 of 36 | +11.02% | 2.20 |
| fa_1/CIN-SUM/positive | fall | delay | 1.62 V | -0.92% | 0.18 | slew 13.21 ps, load 113.8 fF | -15.63% | 3.13 | 6 of 36 | +3.65% | 0.73 |
| fa_1/CIN-SUM/positive | fall | transition | 1.62 V | +2.79% | 0.56 | slew 1136 ps, load 0.6881 fF | +11.95% | 2.39 | 24 of 36 | +8.41% | 1.68 |
| fa_1/CIN-SUM/positive | rise | delay | 1.62 V | -0.93% | 0.19 | slew 1136 ps, load 31.73 fF | -14.52% | 2.90 | 19 of 36 | +7.99% | 1.60 |
| fa_1/CIN-SUM/positive | rise | transition | 1.62 V | +0.78% | 0.16 | slew 213.7 ps, load 0.6881 fF | -6.21% | 1.24 | 34 of 36 | +10.97% | 2.19 |
| fa_1/CIN-SUM/positive | fall | delay | 1.71 V (droop) | +1.28% | 0.26 | slew 213.7 ps, load 0.6881 fF | -10.86% | 2.17 | 26 of 42 | +5.16% | 1.03 |
| fa_1/CIN-SUM/positive | fall | transition | 1.71 V (droop) | -5.03% | 1.01 | slew 1500 ps, load 0.6881 fF | -13.07% | 2.61 | 22 of 42 | +9.44% | 1.89 |
| fa_1/CIN-SUM/positive | rise | delay | 1.71 V (droop) | +1.08% | 0.22 | slew 1500 ps, load 0.6881 fF | +11.87% | 2.37 | 24 of 42 | +9.62% | 1.92 |
| fa_1/CIN-SUM/positive | rise | transition | 1.71 V (droop) | -2.97% | 0.59 | slew 372.9 ps, load 0.6881 fF | -3.41% | 0.68 | 42 of 42 | +12.75% | 2.55 |
| fa_1/CIN-SUM/positive | fall | delay | 1.8 V | -0.67% | 0.13 | slew 13.21 ps, load 113.8 fF | +13.63% | 2.73 | 22 of 36 | +3.95% | 0.79 |
| fa_1/CIN-SUM/positive | fall | transition | 1.8 V | -1.05% | 0.21 | slew 213.7 ps, load 31.73 fF | -9.48% | 1.90 | 19 of 36 | +8.57% | 1.71 |
| fa_1/CIN-SUM/positive | rise | delay | 1.8 V | -1.46% | 0.29 | slew 1136 ps, load 0.6881 fF | +12.83% | 2.57 | 20 of 36 | +7.97% | 1.59 |
| fa_1/CIN-SUM/positive | rise | transition | 1.8 V | +0.73% | 0.15 | slew 372.9 ps, load 31.73 fF | +7.63% | 1.53 | 34 of 36 | +11.04% | 2.21 |
