# Hold-out errors of the compact model

Made on commit d3cc53b by `make holdout-check`, whose fit step reads the ngspice records of that commit's sessions (C-only extraction, tt, one session per cell). The fresh-clone CI run of commit 9f5ece4 simulated and fitted again and gave the same table. The plots of the same errors are drawn by `make plots` into build/reports and are not committed.

| arc | fit residual, rms in bounds | hold-out figures within 5% or 2 ps | verdict |
|---|---|---|---|
| inv_8/A-Y | 1.47 | 333 of 432 | left out, listed in signoff/pending |
| nand3_2/A-Y | 1.17 | 331 of 432 | left out, listed in signoff/pending |
| nand3_2/B-Y | 1.52 | 317 of 432 | left out, listed in signoff/pending |
| nand3_2/C-Y | 2.43 | 235 of 432 | left out, listed in signoff/pending |

Worst error per arc, output edge, figure and supply:

| arc | output edge | figure | supply | worst error | bounds | model | ngspice | at | verdict |
|---|---|---|---|---|---|---|---|---|---|
| inv_8/A-Y | fall | delay | 1.62 V | -41.35% | 6.50 | 18.43 ps | 31.43 ps | slew 1136 ps, load 0.7642 fF | miss |
| inv_8/A-Y | fall | transition | 1.62 V | -16.10% | 3.22 | 94.26 ps | 112.35 ps | slew 1136 ps, load 0.7642 fF | miss |
| inv_8/A-Y | rise | delay | 1.62 V | +5.55% | 1.11 | 840.30 ps | 796.10 ps | slew 13.21 ps, load 677.5 fF | miss |
| inv_8/A-Y | rise | transition | 1.62 V | -19.84% | 3.97 | 113.82 ps | 141.99 ps | slew 1136 ps, load 0.7642 fF | miss |
| inv_8/A-Y | fall | delay | 1.71 V | -10.03% | 2.01 | 272.39 ps | 302.76 ps | slew 13.21 ps, load 677.5 fF | miss |
| inv_8/A-Y | fall | transition | 1.71 V | -14.82% | 2.96 | 88.82 ps | 104.27 ps | slew 1136 ps, load 0.7642 fF | miss |
| inv_8/A-Y | rise | delay | 1.71 V | +11.01% | 2.20 | 258.21 ps | 232.61 ps | slew 1136 ps, load 0.7642 fF | miss |
| inv_8/A-Y | rise | transition | 1.71 V | -20.80% | 4.16 | 100.85 ps | 127.32 ps | slew 1136 ps, load 0.7642 fF | miss |
| inv_8/A-Y | fall | delay | 1.8 V | +90.03% | 6.03 | 25.47 ps | 13.40 ps | slew 1136 ps, load 9.741 fF | miss |
| inv_8/A-Y | fall | transition | 1.8 V | -13.57% | 2.71 | 84.93 ps | 98.26 ps | slew 1136 ps, load 0.7642 fF | miss |
| inv_8/A-Y | rise | delay | 1.8 V | +18.62% | 3.72 | 245.75 ps | 207.18 ps | slew 1136 ps, load 0.7642 fF | miss |
| inv_8/A-Y | rise | transition | 1.8 V | -19.39% | 3.88 | 92.37 ps | 114.59 ps | slew 1136 ps, load 0.7642 fF | miss |
| nand3_2/A-Y | fall | delay | 1.62 V | -33.67% | 6.73 | 88.84 ps | 133.93 ps | slew 1136 ps, load 0.7077 fF | miss |
| nand3_2/A-Y | fall | transition | 1.62 V | -16.41% | 2.63 | 26.79 ps | 32.05 ps | slew 13.21 ps, load 0.7077 fF | miss |
| nand3_2/A-Y | rise | delay | 1.62 V | +3.80% | 0.76 | 902.94 ps | 869.90 ps | slew 13.21 ps, load 183.7 fF | pass |
| nand3_2/A-Y | rise | transition | 1.62 V | -14.74% | 2.95 | 159.02 ps | 186.51 ps | slew 1136 ps, load 0.7077 fF | miss |
| nand3_2/A-Y | fall | delay | 1.71 V | -14.59% | 2.92 | 79.41 ps | 92.97 ps | slew 1136 ps, load 0.7077 fF | miss |
| nand3_2/A-Y | fall | transition | 1.71 V | +12.34% | 2.47 | 63.51 ps | 56.53 ps | slew 213.7 ps, load 0.7077 fF | miss |
| nand3_2/A-Y | rise | delay | 1.71 V | +4.26% | 0.85 | 307.83 ps | 295.24 ps | slew 1136 ps, load 0.7077 fF | pass |
| nand3_2/A-Y | rise | transition | 1.71 V | -11.63% | 2.33 | 152.68 ps | 172.76 ps | slew 1136 ps, load 0.7077 fF | miss |
| nand3_2/A-Y | fall | delay | 1.8 V | +17.90% | 3.58 | 73.04 ps | 61.95 ps | slew 1136 ps, load 0.7077 fF | miss |
| nand3_2/A-Y | fall | transition | 1.8 V | +11.20% | 2.24 | 61.13 ps | 54.97 ps | slew 213.7 ps, load 0.7077 fF | miss |
| nand3_2/A-Y | rise | delay | 1.8 V | +9.15% | 1.83 | 282.46 ps | 258.77 ps | slew 1136 ps, load 0.7077 fF | miss |
| nand3_2/A-Y | rise | transition | 1.8 V | -6.74% | 1.35 | 147.90 ps | 158.60 ps | slew 1136 ps, load 0.7077 fF | miss |
| nand3_2/B-Y | fall | delay | 1.62 V | -31.64% | 6.33 | 123.98 ps | 181.38 ps | slew 1136 ps, load 0.7077 fF | miss |
| nand3_2/B-Y | fall | transition | 1.62 V | +24.17% | 4.83 | 84.64 ps | 68.17 ps | slew 372.9 ps, load 0.7077 fF | miss |
| nand3_2/B-Y | rise | delay | 1.62 V | -8.01% | 1.60 | 379.91 ps | 412.98 ps | slew 1136 ps, load 0.7077 fF | miss |
| nand3_2/B-Y | rise | transition | 1.62 V | +7.90% | 1.58 | 66.40 ps | 61.54 ps | slew 213.7 ps, load 0.7077 fF | miss |
| nand3_2/B-Y | fall | delay | 1.71 V | -17.18% | 3.44 | 107.40 ps | 129.69 ps | slew 1136 ps, load 0.7077 fF | miss |
| nand3_2/B-Y | fall | transition | 1.71 V | +22.48% | 4.50 | 355.25 ps | 290.04 ps | slew 1136 ps, load 22.84 fF | miss |
| nand3_2/B-Y | rise | delay | 1.71 V | -4.62% | 0.92 | 344.10 ps | 360.78 ps | slew 1136 ps, load 0.7077 fF | pass |
| nand3_2/B-Y | rise | transition | 1.71 V | +6.31% | 1.26 | 65.13 ps | 61.26 ps | slew 213.7 ps, load 0.7077 fF | miss |
| nand3_2/B-Y | fall | delay | 1.8 V | +18.01% | 3.60 | 391.60 ps | 331.84 ps | slew 1136 ps, load 22.84 fF | miss |
| nand3_2/B-Y | fall | transition | 1.8 V | +20.78% | 4.16 | 342.38 ps | 283.47 ps | slew 1136 ps, load 22.84 fF | miss |
| nand3_2/B-Y | rise | delay | 1.8 V | +3.17% | 0.63 | 716.64 ps | 694.60 ps | slew 1136 ps, load 45.77 fF | pass |
| nand3_2/B-Y | rise | transition | 1.8 V | +4.62% | 0.92 | 63.60 ps | 60.79 ps | slew 213.7 ps, load 0.7077 fF | pass |
| nand3_2/C-Y | fall | delay | 1.62 V | -33.58% | 6.72 | 126.82 ps | 190.95 ps | slew 1136 ps, load 0.7077 fF | miss |
| nand3_2/C-Y | fall | transition | 1.62 V | +45.78% | 9.16 | 82.01 ps | 56.25 ps | slew 372.9 ps, load 0.7077 fF | miss |
| nand3_2/C-Y | rise | delay | 1.62 V | -11.49% | 2.30 | 401.71 ps | 453.84 ps | slew 1136 ps, load 0.7077 fF | miss |
| nand3_2/C-Y | rise | transition | 1.62 V | +12.48% | 2.50 | 101.47 ps | 90.21 ps | slew 372.9 ps, load 0.7077 fF | miss |
| nand3_2/C-Y | fall | delay | 1.71 V | +25.66% | 5.13 | 605.99 ps | 482.25 ps | slew 1136 ps, load 45.77 fF | miss |
| nand3_2/C-Y | fall | transition | 1.71 V | +40.56% | 8.11 | 95.83 ps | 68.17 ps | slew 372.9 ps, load 2.841 fF | miss |
| nand3_2/C-Y | rise | delay | 1.71 V | -9.18% | 1.84 | 363.76 ps | 400.53 ps | slew 1136 ps, load 0.7077 fF | miss |
| nand3_2/C-Y | rise | transition | 1.71 V | +9.81% | 1.96 | 98.77 ps | 89.95 ps | slew 372.9 ps, load 0.7077 fF | miss |
| nand3_2/C-Y | fall | delay | 1.8 V | +32.72% | 6.54 | 564.50 ps | 425.33 ps | slew 1136 ps, load 45.77 fF | miss |
| nand3_2/C-Y | fall | transition | 1.8 V | +36.71% | 7.34 | 92.67 ps | 67.78 ps | slew 372.9 ps, load 2.841 fF | miss |
| nand3_2/C-Y | rise | delay | 1.8 V | -6.64% | 1.33 | 332.78 ps | 356.46 ps | slew 1136 ps, load 0.7077 fF | miss |
| nand3_2/C-Y | rise | transition | 1.8 V | +7.13% | 1.43 | 95.60 ps | 89.23 ps | slew 372.9 ps, load 0.7077 fF | miss |
