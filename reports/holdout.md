Made by `ixsat fit --cells inv_8 nand3_2 a21oi_1 mux2i_1 ebufn_4 --records-dir build/run --extract-dir build/extract --out build/model/params.json --records-commit 2572bd1 --report build/reports/holdout.md --supply-report build/reports/supply.md --errors build/reports/holdout_errors.csv`.

An arc enters params.json when every calibrated hold-out figure at the fitted supplies is within 5% or 2 ps (use case 1). The points at 0.95 of nominal are the droop result. The core's own errors and the plain interpolation of the two fitted grids stand beside the calibrated answer; neither is a gate.

| arc | networks | fit rms, bounds | evaluations | fit seconds | core alone within, of all | with the timing-only networks | use case 1 | droop |
|---|---|---|---|---|---|---|---|---|
| inv_8/A-Y | timing only | 1.193 | 672 | 19.1 | 287 of 432 | 287 of 432 | pass | pass |
| nand3_2/A-Y | timing only | 0.870 | 694 | 7.0 | 368 of 432 | 368 of 432 | pass | pass |
| nand3_2/B-Y | timing only | 0.954 | 871 | 8.8 | 335 of 432 | 335 of 432 | pass | pass |
| nand3_2/C-Y | timing only | 1.299 | 647 | 7.9 | 322 of 432 | 322 of 432 | pass | pass |
| a21oi_1/A1-Y | timing only | 0.871 | 849 | 17.6 | 344 of 432 | 344 of 432 | pass | pass |
| a21oi_1/A2-Y | timing only | 1.170 | 919 | 16.4 | 265 of 432 | 265 of 432 | pass | pass |
| a21oi_1/B1-Y | timing only | 1.045 | 647 | 13.6 | 371 of 432 | 371 of 432 | pass | pass |
| mux2i_1/A0-Y | timing only | 0.570 | 1079 | 8.9 | 409 of 432 | 409 of 432 | pass | pass |
| mux2i_1/A1-Y | timing only | 0.576 | 987 | 8.5 | 408 of 432 | 408 of 432 | pass | pass |
| mux2i_1/S-Y/positive | timing only | 1.208 | 1738 | 10.0 | 326 of 432 | 326 of 432 | pass | pass |
| mux2i_1/S-Y/negative | timing only | 1.135 | 1257 | 10.5 | 267 of 432 | 267 of 432 | pass | pass |
| ebufn_4/A-Z | timing only | 1.837 | 1291 | 15.7 | 226 of 432 | 226 of 432 | pass | pass |
| ebufn_4/TE_B-Z/enable | timing only | 2.078 | 1363 | 9.6 | 239 of 432 | 239 of 432 | pass | pass |

Worst error per arc, output edge, figure and supply:

| arc | edge | figure | supply | calibrated worst | bounds | at | core worst | bounds | core within | plain interpolation worst | bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8/A-Y | fall | delay | 1.62 V | +0.67% | 0.05 | slew 13.21 ps, load 0.7642 fF | -10.73% | 2.15 | 18 of 36 | +1.88% | 0.36 |
| inv_8/A-Y | fall | transition | 1.62 V | -1.83% | 0.10 | slew 13.21 ps, load 9.741 fF | -19.26% | 3.85 | 21 of 36 | +2.27% | 0.45 |
| inv_8/A-Y | rise | delay | 1.62 V | -0.21% | 0.04 | slew 70.19 ps, load 4.17 fF | -14.63% | 2.61 | 28 of 36 | +2.05% | 0.37 |
| inv_8/A-Y | rise | transition | 1.62 V | +0.63% | 0.06 | slew 40.22 ps, load 4.17 fF | +9.58% | 1.92 | 22 of 36 | +2.09% | 0.42 |
| inv_8/A-Y | fall | delay | 1.71 V (droop) | +24.61% | 0.40 | slew 1136 ps, load 0.7642 fF | +137.53% | 2.24 | 30 of 36 | +23.95% | 2.08 |
| inv_8/A-Y | fall | transition | 1.71 V (droop) | +0.59% | 0.12 | slew 1136 ps, load 0.7642 fF | -16.13% | 3.23 | 21 of 36 | +2.74% | 0.53 |
| inv_8/A-Y | rise | delay | 1.71 V (droop) | -0.20% | 0.04 | slew 70.19 ps, load 9.741 fF | -15.55% | 2.49 | 24 of 36 | +3.20% | 0.64 |
| inv_8/A-Y | rise | transition | 1.71 V (droop) | -1.40% | 0.28 | slew 1136 ps, load 0.7642 fF | -16.93% | 3.39 | 25 of 36 | +3.46% | 0.69 |
| inv_8/A-Y | fall | delay | 1.8 V | -0.15% | 0.03 | slew 13.21 ps, load 53.15 fF | +25.66% | 3.75 | 28 of 36 | +1.89% | 0.32 |
| inv_8/A-Y | fall | transition | 1.8 V | +2.61% | 0.07 | slew 13.21 ps, load 0.7642 fF | -13.05% | 2.61 | 22 of 36 | +2.16% | 0.41 |
| inv_8/A-Y | rise | delay | 1.8 V | -0.33% | 0.05 | slew 40.22 ps, load 0.7642 fF | +18.26% | 3.65 | 15 of 36 | +2.28% | 0.34 |
| inv_8/A-Y | rise | transition | 1.8 V | -2.12% | 0.13 | slew 13.21 ps, load 0.7642 fF | -22.73% | 4.55 | 33 of 36 | +2.09% | 0.42 |
| nand3_2/A-Y | fall | delay | 1.62 V | +0.24% | 0.05 | slew 70.19 ps, load 2.841 fF | -14.23% | 2.85 | 20 of 36 | +3.14% | 0.63 |
| nand3_2/A-Y | fall | transition | 1.62 V | +0.48% | 0.10 | slew 213.7 ps, load 0.7077 fF | -12.97% | 2.59 | 26 of 36 | +3.99% | 0.80 |
| nand3_2/A-Y | rise | delay | 1.62 V | -0.15% | 0.03 | slew 13.21 ps, load 22.84 fF | -6.11% | 1.22 | 35 of 36 | +3.15% | 0.63 |
| nand3_2/A-Y | rise | transition | 1.62 V | +0.72% | 0.14 | slew 1136 ps, load 0.7077 fF | -6.05% | 1.21 | 35 of 36 | +3.73% | 0.75 |
| nand3_2/A-Y | fall | delay | 1.71 V (droop) | +1.31% | 0.26 | slew 1136 ps, load 0.7077 fF | -4.81% | 0.96 | 36 of 36 | +4.29% | 0.86 |
| nand3_2/A-Y | fall | transition | 1.71 V (droop) | +0.73% | 0.15 | slew 213.7 ps, load 2.841 fF | -9.53% | 1.91 | 28 of 36 | +5.10% | 1.02 |
| nand3_2/A-Y | rise | delay | 1.71 V (droop) | +0.45% | 0.09 | slew 1136 ps, load 0.7077 fF | -4.11% | 0.82 | 36 of 36 | +4.79% | 0.96 |
| nand3_2/A-Y | rise | transition | 1.71 V (droop) | -1.46% | 0.29 | slew 1136 ps, load 0.7077 fF | -11.28% | 2.26 | 34 of 36 | +5.65% | 1.13 |
| nand3_2/A-Y | fall | delay | 1.8 V | -0.49% | 0.10 | slew 1136 ps, load 0.7077 fF | +11.41% | 2.28 | 31 of 36 | +3.14% | 0.63 |
| nand3_2/A-Y | fall | transition | 1.8 V | +0.39% | 0.08 | slew 213.7 ps, load 5.691 fF | +9.23% | 1.85 | 31 of 36 | +4.03% | 0.81 |
| nand3_2/A-Y | rise | delay | 1.8 V | -0.32% | 0.06 | slew 1136 ps, load 0.7077 fF | +7.76% | 1.55 | 23 of 36 | +3.16% | 0.63 |
| nand3_2/A-Y | rise | transition | 1.8 V | +0.45% | 0.09 | slew 372.9 ps, load 0.7077 fF | -13.09% | 2.62 | 33 of 36 | +4.06% | 0.81 |
| nand3_2/B-Y | fall | delay | 1.62 V | -0.55% | 0.11 | slew 1136 ps, load 0.7077 fF | -9.46% | 1.89 | 22 of 36 | +3.10% | 0.62 |
| nand3_2/B-Y | fall | transition | 1.62 V | -2.35% | 0.39 | slew 70.19 ps, load 0.7077 fF | -15.06% | 2.51 | 14 of 36 | +3.66% | 0.73 |
| nand3_2/B-Y | rise | delay | 1.62 V | +0.16% | 0.03 | slew 1136 ps, load 0.7077 fF | -4.84% | 0.97 | 36 of 36 | +3.10% | 0.62 |
| nand3_2/B-Y | rise | transition | 1.62 V | +0.65% | 0.13 | slew 70.19 ps, load 0.7077 fF | +3.00% | 0.60 | 36 of 36 | +3.68% | 0.74 |
| nand3_2/B-Y | fall | delay | 1.71 V (droop) | -1.98% | 0.40 | slew 1136 ps, load 0.7077 fF | -7.80% | 1.56 | 29 of 36 | +4.24% | 0.85 |
| nand3_2/B-Y | fall | transition | 1.71 V (droop) | +1.96% | 0.39 | slew 213.7 ps, load 5.691 fF | +12.86% | 2.57 | 16 of 36 | +4.82% | 0.96 |
| nand3_2/B-Y | rise | delay | 1.71 V (droop) | -0.39% | 0.08 | slew 1136 ps, load 0.7077 fF | -5.56% | 1.11 | 35 of 36 | +4.73% | 0.95 |
| nand3_2/B-Y | rise | transition | 1.71 V (droop) | +1.83% | 0.37 | slew 1136 ps, load 0.7077 fF | +3.67% | 0.73 | 36 of 36 | +5.61% | 1.12 |
| nand3_2/B-Y | fall | delay | 1.8 V | -0.97% | 0.19 | slew 1136 ps, load 0.7077 fF | +8.91% | 1.78 | 22 of 36 | +3.09% | 0.62 |
| nand3_2/B-Y | fall | transition | 1.8 V | -1.81% | 0.36 | slew 70.19 ps, load 2.841 fF | +14.88% | 2.98 | 18 of 36 | +3.81% | 0.76 |
| nand3_2/B-Y | rise | delay | 1.8 V | +0.11% | 0.02 | slew 1136 ps, load 0.7077 fF | -5.12% | 1.02 | 35 of 36 | +3.10% | 0.62 |
| nand3_2/B-Y | rise | transition | 1.8 V | +0.48% | 0.10 | slew 1136 ps, load 0.7077 fF | -3.99% | 0.80 | 36 of 36 | +4.03% | 0.81 |
| nand3_2/C-Y | fall | delay | 1.62 V | -1.02% | 0.20 | slew 1136 ps, load 0.7077 fF | -11.86% | 2.37 | 21 of 36 | +3.13% | 0.63 |
| nand3_2/C-Y | fall | transition | 1.62 V | -3.33% | 0.54 | slew 70.19 ps, load 0.7077 fF | -17.09% | 3.42 | 2 of 36 | +3.49% | 0.70 |
| nand3_2/C-Y | rise | delay | 1.62 V | -0.15% | 0.03 | slew 213.7 ps, load 183.7 fF | +2.97% | 0.59 | 36 of 36 | +3.06% | 0.61 |
| nand3_2/C-Y | rise | transition | 1.62 V | +0.26% | 0.05 | slew 1136 ps, load 0.7077 fF | -5.38% | 1.08 | 35 of 36 | +3.63% | 0.73 |
| nand3_2/C-Y | fall | delay | 1.71 V (droop) | -2.90% | 0.58 | slew 1136 ps, load 0.7077 fF | +11.34% | 2.27 | 26 of 36 | +4.26% | 0.85 |
| nand3_2/C-Y | fall | transition | 1.71 V (droop) | +2.60% | 0.52 | slew 1136 ps, load 0.7077 fF | +21.68% | 4.34 | 16 of 36 | +4.57% | 0.91 |
| nand3_2/C-Y | rise | delay | 1.71 V (droop) | +0.19% | 0.04 | slew 1136 ps, load 0.7077 fF | -3.79% | 0.76 | 36 of 36 | +4.69% | 0.94 |
| nand3_2/C-Y | rise | transition | 1.71 V (droop) | +0.35% | 0.07 | slew 70.19 ps, load 2.841 fF | -3.60% | 0.72 | 36 of 36 | +5.56% | 1.11 |
| nand3_2/C-Y | fall | delay | 1.8 V | -1.58% | 0.32 | slew 1136 ps, load 0.7077 fF | +15.80% | 3.16 | 23 of 36 | +3.11% | 0.62 |
| nand3_2/C-Y | fall | transition | 1.8 V | -2.68% | 0.53 | slew 70.19 ps, load 2.841 fF | +26.76% | 5.35 | 20 of 36 | +3.54% | 0.71 |
| nand3_2/C-Y | rise | delay | 1.8 V | +0.19% | 0.04 | slew 1136 ps, load 0.7077 fF | -6.73% | 1.35 | 35 of 36 | +3.07% | 0.61 |
| nand3_2/C-Y | rise | transition | 1.8 V | -0.42% | 0.08 | slew 70.19 ps, load 0.7077 fF | +3.77% | 0.75 | 36 of 36 | +3.98% | 0.80 |
| a21oi_1/A1-Y | fall | delay | 1.62 V | -0.12% | 0.02 | slew 40.22 ps, load 3.494 fF | -6.80% | 1.36 | 30 of 36 | +2.62% | 0.52 |
| a21oi_1/A1-Y | fall | transition | 1.62 V | +0.27% | 0.05 | slew 213.7 ps, load 3.494 fF | +5.95% | 1.19 | 33 of 36 | +2.64% | 0.53 |
| a21oi_1/A1-Y | rise | delay | 1.62 V | -1.08% | 0.22 | slew 13.21 ps, load 0.6601 fF | -7.95% | 1.59 | 18 of 36 | +1.96% | 0.39 |
| a21oi_1/A1-Y | rise | transition | 1.62 V | +0.86% | 0.17 | slew 372.9 ps, load 0.6601 fF | -8.53% | 1.71 | 8 of 36 | +2.09% | 0.42 |
| a21oi_1/A1-Y | fall | delay | 1.71 V (droop) | +0.43% | 0.09 | slew 13.21 ps, load 56.18 fF | -5.54% | 1.11 | 32 of 36 | +3.36% | 0.67 |
| a21oi_1/A1-Y | fall | transition | 1.71 V (droop) | +0.89% | 0.18 | slew 1136 ps, load 0.6601 fF | +6.83% | 1.37 | 34 of 36 | +3.47% | 0.69 |
| a21oi_1/A1-Y | rise | delay | 1.71 V (droop) | +1.13% | 0.23 | slew 13.21 ps, load 56.18 fF | +5.83% | 1.17 | 34 of 36 | +3.85% | 0.77 |
| a21oi_1/A1-Y | rise | transition | 1.71 V (droop) | +2.19% | 0.44 | slew 372.9 ps, load 2.005 fF | +11.63% | 2.33 | 30 of 36 | +4.01% | 0.80 |
| a21oi_1/A1-Y | fall | delay | 1.8 V | +0.18% | 0.04 | slew 70.19 ps, load 0.6601 fF | -7.13% | 1.43 | 32 of 36 | +2.87% | 0.57 |
| a21oi_1/A1-Y | fall | transition | 1.8 V | -0.82% | 0.11 | slew 40.22 ps, load 0.6601 fF | +7.53% | 1.51 | 34 of 36 | +2.54% | 0.51 |
| a21oi_1/A1-Y | rise | delay | 1.8 V | -1.22% | 0.24 | slew 13.21 ps, load 0.6601 fF | +8.88% | 1.78 | 32 of 36 | +1.96% | 0.39 |
| a21oi_1/A1-Y | rise | transition | 1.8 V | +1.36% | 0.27 | slew 372.9 ps, load 2.005 fF | +15.34% | 3.07 | 27 of 36 | +2.16% | 0.43 |
| a21oi_1/A2-Y | fall | delay | 1.62 V | -0.42% | 0.08 | slew 40.22 ps, load 0.6601 fF | -15.18% | 3.04 | 20 of 36 | +2.01% | 0.40 |
| a21oi_1/A2-Y | fall | transition | 1.62 V | +1.61% | 0.32 | slew 213.7 ps, load 3.494 fF | -12.64% | 2.53 | 19 of 36 | +2.27% | 0.45 |
| a21oi_1/A2-Y | rise | delay | 1.62 V | -0.80% | 0.16 | slew 40.22 ps, load 0.6601 fF | -9.53% | 1.91 | 23 of 36 | +1.93% | 0.39 |
| a21oi_1/A2-Y | rise | transition | 1.62 V | -1.01% | 0.20 | slew 213.7 ps, load 2.005 fF | -8.93% | 1.79 | 24 of 36 | +1.98% | 0.40 |
| a21oi_1/A2-Y | fall | delay | 1.71 V (droop) | +0.73% | 0.15 | slew 13.21 ps, load 56.18 fF | -13.28% | 2.66 | 17 of 36 | +2.99% | 0.60 |
| a21oi_1/A2-Y | fall | transition | 1.71 V (droop) | +1.29% | 0.26 | slew 213.7 ps, load 3.494 fF | -10.17% | 2.03 | 15 of 36 | +3.20% | 0.64 |
| a21oi_1/A2-Y | rise | delay | 1.71 V (droop) | +1.16% | 0.23 | slew 13.21 ps, load 56.18 fF | +5.83% | 1.17 | 34 of 36 | +3.82% | 0.76 |
| a21oi_1/A2-Y | rise | transition | 1.71 V (droop) | +2.54% | 0.51 | slew 372.9 ps, load 0.6601 fF | +9.16% | 1.83 | 30 of 36 | +3.96% | 0.79 |
| a21oi_1/A2-Y | fall | delay | 1.8 V | +0.79% | 0.16 | slew 70.19 ps, load 0.6601 fF | -11.79% | 2.36 | 15 of 36 | +2.03% | 0.41 |
| a21oi_1/A2-Y | fall | transition | 1.8 V | -1.06% | 0.21 | slew 70.19 ps, load 3.494 fF | +11.98% | 2.40 | 15 of 36 | +2.32% | 0.46 |
| a21oi_1/A2-Y | rise | delay | 1.8 V | -0.92% | 0.18 | slew 40.22 ps, load 0.6601 fF | +8.67% | 1.73 | 30 of 36 | +1.94% | 0.39 |
| a21oi_1/A2-Y | rise | transition | 1.8 V | +1.43% | 0.29 | slew 372.9 ps, load 0.6601 fF | +13.96% | 2.79 | 23 of 36 | +2.10% | 0.42 |
| a21oi_1/B1-Y | fall | delay | 1.62 V | -0.51% | 0.08 | slew 40.22 ps, load 0.6601 fF | -14.73% | 2.95 | 33 of 36 | +3.11% | 0.62 |
| a21oi_1/B1-Y | fall | transition | 1.62 V | +1.35% | 0.12 | slew 40.22 ps, load 0.6601 fF | -16.61% | 3.32 | 30 of 36 | +6.96% | 0.62 |
| a21oi_1/B1-Y | rise | delay | 1.62 V | +0.39% | 0.08 | slew 213.7 ps, load 0.6601 fF | -5.87% | 1.17 | 31 of 36 | +1.96% | 0.39 |
| a21oi_1/B1-Y | rise | transition | 1.62 V | +0.52% | 0.10 | slew 372.9 ps, load 0.6601 fF | +9.60% | 1.92 | 33 of 36 | +2.12% | 0.42 |
| a21oi_1/B1-Y | fall | delay | 1.71 V (droop) | +4.01% | 0.80 | slew 1136 ps, load 0.6601 fF | +9.34% | 1.87 | 24 of 36 | +7.21% | 1.44 |
| a21oi_1/B1-Y | fall | transition | 1.71 V (droop) | +1.56% | 0.14 | slew 40.22 ps, load 0.6601 fF | -14.04% | 2.81 | 32 of 36 | +3.54% | 0.71 |
| a21oi_1/B1-Y | rise | delay | 1.71 V (droop) | +0.88% | 0.18 | slew 13.21 ps, load 56.18 fF | -4.18% | 0.84 | 36 of 36 | +3.86% | 0.77 |
| a21oi_1/B1-Y | rise | transition | 1.71 V (droop) | -0.97% | 0.19 | slew 1136 ps, load 0.6601 fF | +8.96% | 1.79 | 35 of 36 | +4.09% | 0.82 |
| a21oi_1/B1-Y | fall | delay | 1.8 V | -0.63% | 0.10 | slew 40.22 ps, load 2.005 fF | +16.81% | 3.36 | 17 of 36 | +2.96% | 0.59 |
| a21oi_1/B1-Y | fall | transition | 1.8 V | +2.05% | 0.19 | slew 40.22 ps, load 0.6601 fF | -10.81% | 2.16 | 33 of 36 | +7.08% | 0.65 |
| a21oi_1/B1-Y | rise | delay | 1.8 V | -0.28% | 0.06 | slew 40.22 ps, load 0.6601 fF | +6.86% | 1.37 | 32 of 36 | +1.97% | 0.39 |
| a21oi_1/B1-Y | rise | transition | 1.8 V | -0.77% | 0.15 | slew 213.7 ps, load 0.6601 fF | +7.57% | 1.51 | 35 of 36 | +2.29% | 0.46 |
| mux2i_1/A0-Y | fall | delay | 1.62 V | -0.23% | 0.05 | slew 1136 ps, load 0.6573 fF | -4.54% | 0.91 | 36 of 36 | +2.72% | 0.54 |
| mux2i_1/A0-Y | fall | transition | 1.62 V | +0.47% | 0.09 | slew 1136 ps, load 0.6573 fF | +6.81% | 1.36 | 32 of 36 | +2.63% | 0.53 |
| mux2i_1/A0-Y | rise | delay | 1.62 V | +0.14% | 0.03 | slew 213.7 ps, load 0.6573 fF | -4.29% | 0.86 | 36 of 36 | +1.90% | 0.38 |
| mux2i_1/A0-Y | rise | transition | 1.62 V | -0.84% | 0.17 | slew 372.9 ps, load 0.6573 fF | +5.53% | 1.11 | 35 of 36 | +2.52% | 0.50 |
| mux2i_1/A0-Y | fall | delay | 1.71 V (droop) | -1.11% | 0.22 | slew 1136 ps, load 0.6573 fF | -4.82% | 0.96 | 36 of 36 | +3.46% | 0.69 |
| mux2i_1/A0-Y | fall | transition | 1.71 V (droop) | +0.67% | 0.13 | slew 1136 ps, load 3.391 fF | +8.08% | 1.62 | 33 of 36 | +3.47% | 0.69 |
| mux2i_1/A0-Y | rise | delay | 1.71 V (droop) | +0.79% | 0.16 | slew 13.21 ps, load 52.24 fF | +3.97% | 0.79 | 36 of 36 | +3.76% | 0.75 |
| mux2i_1/A0-Y | rise | transition | 1.71 V (droop) | +1.34% | 0.27 | slew 1136 ps, load 0.6573 fF | +7.53% | 1.51 | 33 of 36 | +4.30% | 0.86 |
| mux2i_1/A0-Y | fall | delay | 1.8 V | -0.37% | 0.07 | slew 1136 ps, load 0.6573 fF | +6.96% | 1.39 | 33 of 36 | +2.97% | 0.59 |
| mux2i_1/A0-Y | fall | transition | 1.8 V | -1.29% | 0.16 | slew 40.22 ps, load 0.6573 fF | +8.88% | 1.78 | 33 of 36 | +2.52% | 0.50 |
| mux2i_1/A0-Y | rise | delay | 1.8 V | -0.15% | 0.03 | slew 40.22 ps, load 0.6573 fF | +5.65% | 1.13 | 34 of 36 | +1.92% | 0.38 |
| mux2i_1/A0-Y | rise | transition | 1.8 V | -0.77% | 0.15 | slew 372.9 ps, load 1.963 fF | +7.59% | 1.52 | 32 of 36 | +2.52% | 0.50 |
| mux2i_1/A1-Y | fall | delay | 1.62 V | -0.30% | 0.06 | slew 1136 ps, load 0.6573 fF | -4.89% | 0.98 | 36 of 36 | +2.61% | 0.52 |
| mux2i_1/A1-Y | fall | transition | 1.62 V | +0.46% | 0.09 | slew 1136 ps, load 0.6573 fF | +7.44% | 1.49 | 32 of 36 | +2.61% | 0.52 |
| mux2i_1/A1-Y | rise | delay | 1.62 V | +0.11% | 0.02 | slew 372.9 ps, load 1.963 fF | -4.12% | 0.82 | 36 of 36 | +1.89% | 0.38 |
| mux2i_1/A1-Y | rise | transition | 1.62 V | -0.91% | 0.18 | slew 372.9 ps, load 0.6573 fF | +5.19% | 1.04 | 35 of 36 | +2.52% | 0.50 |
| mux2i_1/A1-Y | fall | delay | 1.71 V (droop) | -1.11% | 0.22 | slew 1136 ps, load 0.6573 fF | +4.64% | 0.93 | 36 of 36 | +3.35% | 0.67 |
| mux2i_1/A1-Y | fall | transition | 1.71 V (droop) | +0.70% | 0.14 | slew 1136 ps, load 1.963 fF | +8.52% | 1.70 | 33 of 36 | +3.43% | 0.69 |
| mux2i_1/A1-Y | rise | delay | 1.71 V (droop) | +0.79% | 0.16 | slew 13.21 ps, load 52.24 fF | +3.87% | 0.77 | 36 of 36 | +3.75% | 0.75 |
| mux2i_1/A1-Y | rise | transition | 1.71 V (droop) | +1.41% | 0.28 | slew 1136 ps, load 0.6573 fF | +7.89% | 1.58 | 34 of 36 | +4.30% | 0.86 |
| mux2i_1/A1-Y | fall | delay | 1.8 V | -0.41% | 0.08 | slew 1136 ps, load 0.6573 fF | +6.58% | 1.32 | 33 of 36 | +2.85% | 0.57 |
| mux2i_1/A1-Y | fall | transition | 1.8 V | -1.09% | 0.15 | slew 40.22 ps, load 0.6573 fF | +9.11% | 1.82 | 31 of 36 | +2.49% | 0.50 |
| mux2i_1/A1-Y | rise | delay | 1.8 V | +0.18% | 0.04 | slew 213.7 ps, load 0.6573 fF | +5.50% | 1.10 | 34 of 36 | +1.91% | 0.38 |
| mux2i_1/A1-Y | rise | transition | 1.8 V | -0.91% | 0.18 | slew 372.9 ps, load 1.963 fF | +8.49% | 1.70 | 32 of 36 | +2.52% | 0.50 |
| mux2i_1/S-Y/positive | fall | delay | 1.62 V | -0.74% | 0.15 | slew 1136 ps, load 0.6573 fF | -16.08% | 3.22 | 20 of 36 | +1.81% | 0.36 |
| mux2i_1/S-Y/positive | fall | transition | 1.62 V | +0.55% | 0.09 | slew 213.7 ps, load 0.6573 fF | -6.82% | 1.36 | 34 of 36 | +1.89% | 0.38 |
| mux2i_1/S-Y/positive | rise | delay | 1.62 V | -0.72% | 0.14 | slew 1136 ps, load 0.6573 fF | -16.60% | 3.32 | 13 of 36 | +1.82% | 0.36 |
| mux2i_1/S-Y/positive | rise | transition | 1.62 V | +0.13% | 0.03 | slew 1136 ps, load 0.6573 fF | +2.78% | 0.56 | 36 of 36 | +1.85% | 0.37 |
| mux2i_1/S-Y/positive | fall | delay | 1.71 V (droop) | +0.78% | 0.16 | slew 40.22 ps, load 3.391 fF | -10.74% | 2.15 | 22 of 36 | +2.94% | 0.59 |
| mux2i_1/S-Y/positive | fall | transition | 1.71 V (droop) | -3.04% | 0.45 | slew 70.19 ps, load 0.6573 fF | -4.92% | 0.98 | 36 of 36 | +2.86% | 0.57 |
| mux2i_1/S-Y/positive | rise | delay | 1.71 V (droop) | +0.34% | 0.07 | slew 40.22 ps, load 0.6573 fF | -13.87% | 2.77 | 20 of 36 | +3.74% | 0.75 |
| mux2i_1/S-Y/positive | rise | transition | 1.71 V (droop) | -2.10% | 0.42 | slew 1136 ps, load 0.6573 fF | +0.74% | 0.15 | 36 of 36 | +3.66% | 0.73 |
| mux2i_1/S-Y/positive | fall | delay | 1.8 V | -1.13% | 0.23 | slew 1136 ps, load 0.6573 fF | +14.38% | 2.88 | 18 of 36 | +1.93% | 0.39 |
| mux2i_1/S-Y/positive | fall | transition | 1.8 V | +0.74% | 0.15 | slew 1136 ps, load 1.963 fF | +7.12% | 1.42 | 35 of 36 | +1.90% | 0.38 |
| mux2i_1/S-Y/positive | rise | delay | 1.8 V | -1.63% | 0.33 | slew 1136 ps, load 0.6573 fF | +12.36% | 2.47 | 20 of 36 | +1.90% | 0.38 |
| mux2i_1/S-Y/positive | rise | transition | 1.8 V | -0.35% | 0.07 | slew 1136 ps, load 3.391 fF | +3.02% | 0.60 | 36 of 36 | +1.85% | 0.37 |
| mux2i_1/S-Y/negative | fall | delay | 1.62 V | -0.57% | 0.11 | slew 1136 ps, load 0.6573 fF | -13.74% | 2.75 | 23 of 36 | +1.98% | 0.40 |
| mux2i_1/S-Y/negative | fall | transition | 1.62 V | +1.72% | 0.34 | slew 213.7 ps, load 3.391 fF | -14.81% | 2.96 | 17 of 36 | +2.52% | 0.50 |
| mux2i_1/S-Y/negative | rise | delay | 1.62 V | -0.77% | 0.15 | slew 213.7 ps, load 0.6573 fF | -7.53% | 1.51 | 23 of 36 | +1.86% | 0.37 |
| mux2i_1/S-Y/negative | rise | transition | 1.62 V | -0.95% | 0.19 | slew 213.7 ps, load 1.963 fF | -7.30% | 1.46 | 24 of 36 | +2.22% | 0.44 |
| mux2i_1/S-Y/negative | fall | delay | 1.71 V (droop) | +0.71% | 0.14 | slew 213.7 ps, load 10.13 fF | -11.53% | 2.31 | 18 of 36 | +2.86% | 0.57 |
| mux2i_1/S-Y/negative | fall | transition | 1.71 V (droop) | +1.36% | 0.27 | slew 213.7 ps, load 3.391 fF | -12.29% | 2.46 | 15 of 36 | +3.14% | 0.63 |
| mux2i_1/S-Y/negative | rise | delay | 1.71 V (droop) | +0.99% | 0.20 | slew 13.21 ps, load 52.24 fF | +7.95% | 1.59 | 32 of 36 | +3.74% | 0.75 |
| mux2i_1/S-Y/negative | rise | transition | 1.71 V (droop) | +2.20% | 0.44 | slew 372.9 ps, load 0.6573 fF | +9.90% | 1.98 | 32 of 36 | +4.06% | 0.81 |
| mux2i_1/S-Y/negative | fall | delay | 1.8 V | +0.50% | 0.10 | slew 70.19 ps, load 0.6573 fF | -10.46% | 2.09 | 15 of 36 | +1.99% | 0.40 |
| mux2i_1/S-Y/negative | fall | transition | 1.8 V | -1.30% | 0.26 | slew 70.19 ps, load 3.391 fF | +11.13% | 2.23 | 14 of 36 | +2.23% | 0.45 |
| mux2i_1/S-Y/negative | rise | delay | 1.8 V | -0.88% | 0.18 | slew 40.22 ps, load 0.6573 fF | +10.48% | 2.10 | 30 of 36 | +1.87% | 0.37 |
| mux2i_1/S-Y/negative | rise | transition | 1.8 V | +1.32% | 0.26 | slew 372.9 ps, load 0.6573 fF | +14.55% | 2.91 | 24 of 36 | +2.24% | 0.45 |
| ebufn_4/A-Z | fall | delay | 1.62 V | +0.28% | 0.06 | slew 70.19 ps, load 9.624 fF | -11.67% | 2.33 | 13 of 36 | +1.67% | 0.33 |
| ebufn_4/A-Z | fall | transition | 1.62 V | +0.49% | 0.08 | slew 372.9 ps, load 9.624 fF | +6.00% | 1.05 | 34 of 36 | +1.10% | 0.22 |
| ebufn_4/A-Z | rise | delay | 1.62 V | +1.03% | 0.21 | slew 70.19 ps, load 9.624 fF | -18.81% | 3.76 | 13 of 36 | +1.93% | 0.39 |
| ebufn_4/A-Z | rise | transition | 1.62 V | +0.31% | 0.06 | slew 1136 ps, load 30.19 fF | +37.12% | 7.42 | 9 of 36 | +1.55% | 0.31 |
| ebufn_4/A-Z | fall | delay | 1.71 V (droop) | +1.34% | 0.27 | slew 70.19 ps, load 9.624 fF | +9.74% | 1.95 | 27 of 36 | +3.15% | 0.63 |
| ebufn_4/A-Z | fall | transition | 1.71 V (droop) | -0.88% | 0.18 | slew 1136 ps, load 50.15 fF | +6.19% | 1.04 | 35 of 36 | +2.72% | 0.54 |
| ebufn_4/A-Z | rise | delay | 1.71 V (droop) | +1.30% | 0.26 | slew 70.19 ps, load 9.624 fF | +19.46% | 3.89 | 18 of 36 | +3.22% | 0.64 |
| ebufn_4/A-Z | rise | transition | 1.71 V (droop) | -1.74% | 0.35 | slew 1136 ps, load 9.624 fF | +33.45% | 6.35 | 8 of 36 | +3.27% | 0.65 |
| ebufn_4/A-Z | fall | delay | 1.8 V | +0.24% | 0.05 | slew 70.19 ps, load 9.624 fF | +19.16% | 3.83 | 19 of 36 | +1.88% | 0.38 |
| ebufn_4/A-Z | fall | transition | 1.8 V | -0.48% | 0.07 | slew 70.19 ps, load 9.624 fF | +6.26% | 1.25 | 31 of 36 | +1.21% | 0.24 |
| ebufn_4/A-Z | rise | delay | 1.8 V | +0.92% | 0.18 | slew 70.19 ps, load 9.624 fF | +24.39% | 4.88 | 11 of 36 | +1.95% | 0.39 |
| ebufn_4/A-Z | rise | transition | 1.8 V | +0.24% | 0.05 | slew 213.7 ps, load 30.19 fF | +30.10% | 5.26 | 8 of 36 | +1.59% | 0.32 |
| ebufn_4/TE_B-Z/enable | fall | delay | 1.62 V | +0.61% | 0.12 | slew 70.19 ps, load 9.624 fF | -13.60% | 2.72 | 21 of 36 | +2.24% | 0.45 |
| ebufn_4/TE_B-Z/enable | fall | transition | 1.62 V | -0.24% | 0.05 | slew 1136 ps, load 30.19 fF | +9.88% | 1.10 | 31 of 36 | +1.16% | 0.23 |
| ebufn_4/TE_B-Z/enable | rise | delay | 1.62 V | -0.31% | 0.06 | slew 70.19 ps, load 9.624 fF | -14.02% | 2.80 | 6 of 36 | +2.72% | 0.54 |
| ebufn_4/TE_B-Z/enable | rise | transition | 1.62 V | -1.41% | 0.28 | slew 70.19 ps, load 9.624 fF | +32.78% | 6.56 | 5 of 36 | +1.88% | 0.38 |
| ebufn_4/TE_B-Z/enable | fall | delay | 1.71 V (droop) | +1.49% | 0.30 | slew 70.19 ps, load 9.624 fF | +9.78% | 1.96 | 20 of 36 | +3.77% | 0.75 |
| ebufn_4/TE_B-Z/enable | fall | transition | 1.71 V (droop) | -2.14% | 0.43 | slew 372.9 ps, load 30.19 fF | -5.59% | 1.12 | 33 of 36 | +2.55% | 0.51 |
| ebufn_4/TE_B-Z/enable | rise | delay | 1.71 V (droop) | +1.50% | 0.30 | slew 13.21 ps, load 166.6 fF | +14.90% | 2.98 | 18 of 36 | +3.80% | 0.76 |
| ebufn_4/TE_B-Z/enable | rise | transition | 1.71 V (droop) | +1.57% | 0.31 | slew 70.19 ps, load 30.19 fF | +40.46% | 8.09 | 9 of 36 | +3.78% | 0.76 |
| ebufn_4/TE_B-Z/enable | fall | delay | 1.8 V | +0.67% | 0.13 | slew 70.19 ps, load 9.624 fF | +19.28% | 3.86 | 18 of 36 | +2.52% | 0.50 |
| ebufn_4/TE_B-Z/enable | fall | transition | 1.8 V | -1.08% | 0.10 | slew 70.19 ps, load 9.624 fF | +12.15% | 1.45 | 31 of 36 | +1.48% | 0.30 |
| ebufn_4/TE_B-Z/enable | rise | delay | 1.8 V | -0.76% | 0.15 | slew 70.19 ps, load 9.624 fF | +19.41% | 3.88 | 33 of 36 | +2.40% | 0.48 |
| ebufn_4/TE_B-Z/enable | rise | transition | 1.8 V | -0.77% | 0.15 | slew 70.19 ps, load 11.78 fF | +46.41% | 9.28 | 14 of 36 | +2.65% | 0.47 |
