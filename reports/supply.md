Made by `ixsat fit --cells inv_8 nand3_2 a21oi_1 mux2i_1 ebufn_4 fa_1 --records-dir build/run --extract-dir build/extract --out build/model/params.json --records-commit b1cad2c --report build/reports/holdout.md --supply-report build/reports/supply.md --errors build/reports/holdout_errors.csv`.

An arc answers supply-current questions when every calibrated hold-out figure at the fitted supplies is within its bound: crowbar energy and cycle energy within 10% or 2 fJ, crowbar peak within 10% or 1 uA (use case 2). The points at 0.95 of nominal are the droop result. The core's own errors and the plain interpolation of the records stand beside the calibrated answer; neither is a gate.

| arc | figure | use case 2 | droop |
|---|---|---|---|
| inv_8/A-Y | crowbar_energy | pass | pass |
| inv_8/A-Y | crowbar_peak | miss | miss |
| inv_8/A-Y | cycle_energy | pass | pass |
| nand3_2/A-Y | crowbar_energy | pass | pass |
| nand3_2/A-Y | crowbar_peak | pass | miss |
| nand3_2/A-Y | cycle_energy | pass | pass |
| nand3_2/B-Y | crowbar_energy | pass | pass |
| nand3_2/B-Y | crowbar_peak | pass | pass |
| nand3_2/B-Y | cycle_energy | pass | pass |
| nand3_2/C-Y | crowbar_energy | pass | pass |
| nand3_2/C-Y | crowbar_peak | miss | miss |
| nand3_2/C-Y | cycle_energy | pass | pass |
| a21oi_1/A1-Y | crowbar_energy | pass | pass |
| a21oi_1/A1-Y | crowbar_peak | pass | pass |
| a21oi_1/A1-Y | cycle_energy | pass | pass |
| a21oi_1/A2-Y | crowbar_energy | pass | pass |
| a21oi_1/A2-Y | crowbar_peak | miss | pass |
| a21oi_1/A2-Y | cycle_energy | pass | pass |
| a21oi_1/B1-Y | crowbar_energy | pass | pass |
| a21oi_1/B1-Y | crowbar_peak | pass | pass |
| a21oi_1/B1-Y | cycle_energy | pass | pass |
| mux2i_1/A0-Y | crowbar_energy | pass | pass |
| mux2i_1/A0-Y | crowbar_peak | pass | pass |
| mux2i_1/A0-Y | cycle_energy | pass | pass |
| mux2i_1/A1-Y | crowbar_energy | pass | pass |
| mux2i_1/A1-Y | crowbar_peak | pass | pass |
| mux2i_1/A1-Y | cycle_energy | pass | pass |
| mux2i_1/S-Y/positive | crowbar_energy | pass | pass |
| mux2i_1/S-Y/positive | crowbar_peak | miss | miss |
| mux2i_1/S-Y/positive | cycle_energy | pass | pass |
| mux2i_1/S-Y/negative | crowbar_energy | pass | pass |
| mux2i_1/S-Y/negative | crowbar_peak | miss | miss |
| mux2i_1/S-Y/negative | cycle_energy | pass | pass |
| ebufn_4/A-Z | crowbar_energy | pass | pass |
| ebufn_4/A-Z | crowbar_peak | pass | pass |
| ebufn_4/A-Z | cycle_energy | pass | pass |
| ebufn_4/TE_B-Z/enable | crowbar_energy | miss | miss |
| ebufn_4/TE_B-Z/enable | crowbar_peak | miss | miss |
| ebufn_4/TE_B-Z/enable | cycle_energy | pass | pass |
| fa_1/A-COUT | crowbar_energy | pass | pass |
| fa_1/A-COUT | crowbar_peak | pass | pass |
| fa_1/A-COUT | cycle_energy | pass | pass |
| fa_1/B-COUT | crowbar_energy | pass | pass |
| fa_1/B-COUT | crowbar_peak | pass | miss |
| fa_1/B-COUT | cycle_energy | pass | pass |
| fa_1/CIN-COUT | crowbar_energy | pass | pass |
| fa_1/CIN-COUT | crowbar_peak | pass | pass |
| fa_1/CIN-COUT | cycle_energy | pass | pass |
| fa_1/A-SUM/positive | crowbar_energy | pass | pass |
| fa_1/A-SUM/positive | crowbar_peak | pass | pass |
| fa_1/A-SUM/positive | cycle_energy | pass | pass |
| fa_1/B-SUM/positive | crowbar_energy | pass | pass |
| fa_1/B-SUM/positive | crowbar_peak | pass | pass |
| fa_1/B-SUM/positive | cycle_energy | pass | pass |
| fa_1/CIN-SUM/positive | crowbar_energy | pass | pass |
| fa_1/CIN-SUM/positive | crowbar_peak | pass | pass |
| fa_1/CIN-SUM/positive | cycle_energy | pass | pass |

The networks of an opposed arc are refitted on timing and crowbar together, the crowbar residuals weighted to carry as much of the sum of squares as the timing residuals at the timing fit's end point. The joint fit replaces the timing-only networks only where no calibrated worst error of timing, crowbar energy or cycle energy rises at any supply. The core alone within its bounds, of all hold-out figures at every supply, with the timing-only networks and with the networks kept:

| arc | networks | crowbar energy, timing-only | kept | crowbar peak, timing-only | kept | cycle energy, timing-only | kept |
|---|---|---|---|---|---|---|---|
| inv_8/A-Y | timing only: refused, the worst cycle_energy at 1.71 V rises from 0.105 to 0.126 bounds (crowbar weight 0.219, timing rms 1.204 bounds) | 46 of 216 | 46 of 216 | 7 of 216 | 7 of 216 | 97 of 108 | 97 of 108 |
| nand3_2/A-Y | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.019 to 0.019 bounds (crowbar weight 0.236, timing rms 0.847 bounds) | 141 of 216 | 141 of 216 | 31 of 216 | 31 of 216 | 81 of 108 | 81 of 108 |
| nand3_2/B-Y | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.094 to 0.094 bounds (crowbar weight 0.19, timing rms 0.923 bounds) | 118 of 216 | 118 of 216 | 34 of 216 | 34 of 216 | 75 of 108 | 75 of 108 |
| nand3_2/C-Y | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.174 to 0.188 bounds (crowbar weight 0.233, timing rms 1.378 bounds) | 175 of 216 | 175 of 216 | 38 of 216 | 38 of 216 | 58 of 108 | 58 of 108 |
| a21oi_1/A1-Y | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.013 to 0.014 bounds (crowbar weight 0.468, timing rms 0.876 bounds) | 216 of 216 | 216 of 216 | 92 of 216 | 92 of 216 | 18 of 108 | 18 of 108 |
| a21oi_1/A2-Y | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.008 to 0.009 bounds (crowbar weight 0.338, timing rms 1.143 bounds) | 216 of 216 | 216 of 216 | 45 of 216 | 45 of 216 | 18 of 108 | 18 of 108 |
| a21oi_1/B1-Y | timing only: refused, the worst cycle_energy at 1.62 V rises from 0.030 to 0.030 bounds (crowbar weight 0.32, timing rms 1.058 bounds) | 215 of 216 | 215 of 216 | 35 of 216 | 35 of 216 | 54 of 108 | 54 of 108 |
| mux2i_1/A0-Y | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.015 to 0.015 bounds (crowbar weight 0.173, timing rms 0.571 bounds) | 216 of 216 | 216 of 216 | 51 of 216 | 51 of 216 | 58 of 108 | 58 of 108 |
| mux2i_1/A1-Y | timing only: refused, the worst crowbar_energy at 1.8 V rises from 0.013 to 0.014 bounds (crowbar weight 0.181, timing rms 0.576 bounds) | 216 of 216 | 216 of 216 | 63 of 216 | 63 of 216 | 36 of 108 | 36 of 108 |
| mux2i_1/S-Y/positive | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.022 to 0.022 bounds (crowbar weight 0.305, timing rms 1.177 bounds) | 216 of 216 | 216 of 216 | 15 of 216 | 15 of 216 | 0 of 108 | 0 of 108 |
| mux2i_1/S-Y/negative | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.062 to 0.063 bounds (crowbar weight 0.23, timing rms 1.078 bounds) | 216 of 216 | 216 of 216 | 2 of 216 | 2 of 216 | 0 of 108 | 0 of 108 |
| ebufn_4/A-Z | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.019 to 0.019 bounds (crowbar weight 0.278, timing rms 1.822 bounds) | 0 of 216 | 0 of 216 | 0 of 216 | 0 of 216 | 18 of 108 | 18 of 108 |
| ebufn_4/TE_B-Z/enable | timing only, no opposing network | 0 of 216 | 0 of 216 | 0 of 216 | 0 of 216 | 0 of 108 | 0 of 108 |
| fa_1/A-COUT | timing only: refused, the worst cycle_energy at 1.62 V rises from 0.452 to 0.452 bounds (crowbar weight 0.13, timing rms 1.530 bounds) | 131 of 216 | 131 of 216 | 4 of 216 | 4 of 216 | 0 of 108 | 0 of 108 |
| fa_1/B-COUT | timing only: refused, the worst timing at 1.62 V rises from 0.515 to 0.520 bounds (crowbar weight 0.114, timing rms 1.477 bounds) | 129 of 216 | 129 of 216 | 0 of 216 | 0 of 216 | 0 of 108 | 0 of 108 |
| fa_1/CIN-COUT | timing only: refused, the worst cycle_energy at 1.62 V rises from 0.454 to 0.455 bounds (crowbar weight 0.117, timing rms 1.521 bounds) | 139 of 216 | 139 of 216 | 0 of 216 | 0 of 216 | 0 of 108 | 0 of 108 |
| fa_1/A-SUM/positive | timing only: refused, the worst cycle_energy at 1.71 V rises from 0.090 to 0.091 bounds (crowbar weight 0.129, timing rms 1.239 bounds) | 119 of 216 | 119 of 216 | 4 of 216 | 4 of 216 | 18 of 108 | 18 of 108 |
| fa_1/B-SUM/positive | timing only: refused, the worst cycle_energy at 1.62 V rises from 0.065 to 0.065 bounds (crowbar weight 0.126, timing rms 1.218 bounds) | 129 of 216 | 129 of 216 | 0 of 216 | 0 of 216 | 18 of 108 | 18 of 108 |
| fa_1/CIN-SUM/positive | timing only: refused, the worst cycle_energy at 1.71 V rises from 0.075 to 0.078 bounds (crowbar weight 0.105, timing rms 1.316 bounds) | 126 of 216 | 126 of 216 | 0 of 216 | 0 of 216 | 18 of 108 | 18 of 108 |

Worst error per arc, output edge, figure and supply:

| arc | edge | figure | supply | calibrated worst | bounds | at | core worst | bounds | core within | plain interpolation worst | bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8/A-Y | fall | crowbar_energy | 1.62 V | -4.54% | 0.14 | slew 1136 ps, load 124.2 fF | -92.25% | 3.33 | 11 of 36 | +3.30% | 0.03 |
| inv_8/A-Y | rise | crowbar_energy | 1.62 V | +6.25% | 0.14 | slew 1136 ps, load 677.5 fF | -91.84% | 3.34 | 7 of 36 | +4.75% | 0.03 |
| inv_8/A-Y | fall | crowbar_peak | 1.62 V | -55.30% | 3.01 | slew 1136 ps, load 124.2 fF | -96.33% | 9.63 | 0 of 36 | -12.50% | 0.44 |
| inv_8/A-Y | rise | crowbar_peak | 1.62 V | +8.89% | 0.43 | slew 1136 ps, load 9.741 fF | -95.18% | 9.52 | 1 of 36 | +8.00% | 0.39 |
| inv_8/A-Y | both | cycle_energy | 1.62 V | +0.12% | 0.01 | slew 40.22 ps, load 0.7642 fF | -19.51% | 1.95 | 31 of 36 | +1.09% | 0.11 |
| inv_8/A-Y | fall | crowbar_energy | 1.71 V (droop) | -4.21% | 0.17 | slew 1136 ps, load 124.2 fF | -86.23% | 3.55 | 10 of 36 | +16.09% | 1.07 |
| inv_8/A-Y | rise | crowbar_energy | 1.71 V (droop) | -5.40% | 0.22 | slew 1136 ps, load 124.2 fF | -94.02% | 3.83 | 5 of 36 | +17.08% | 1.04 |
| inv_8/A-Y | fall | crowbar_peak | 1.71 V (droop) | +25.16% | 1.94 | slew 1136 ps, load 53.15 fF | +102.02% | 10.20 | 3 of 36 | +57.18% | 4.40 |
| inv_8/A-Y | rise | crowbar_peak | 1.71 V (droop) | -15.86% | 1.59 | slew 372.9 ps, load 9.741 fF | +106.23% | 10.62 | 1 of 36 | +51.83% | 4.11 |
| inv_8/A-Y | both | cycle_energy | 1.71 V (droop) | +1.05% | 0.11 | slew 1136 ps, load 0.7642 fF | -18.10% | 1.81 | 33 of 36 | +10.52% | 1.05 |
| inv_8/A-Y | fall | crowbar_energy | 1.8 V | +7.03% | 0.03 | slew 13.21 ps, load 53.15 fF | -92.20% | 3.84 | 9 of 36 | +0.48% | 0.05 |
| inv_8/A-Y | rise | crowbar_energy | 1.8 V | -1.07% | 0.04 | slew 13.21 ps, load 0.7642 fF | -94.47% | 4.27 | 4 of 36 | +0.51% | 0.05 |
| inv_8/A-Y | fall | crowbar_peak | 1.8 V | +4.40% | 0.44 | slew 372.9 ps, load 0.7642 fF | -96.43% | 9.64 | 1 of 36 | +4.15% | 0.42 |
| inv_8/A-Y | rise | crowbar_peak | 1.8 V | +6.74% | 0.67 | slew 372.9 ps, load 4.17 fF | +133.66% | 13.37 | 1 of 36 | +6.49% | 0.65 |
| inv_8/A-Y | both | cycle_energy | 1.8 V | +0.20% | 0.02 | slew 13.21 ps, load 0.7642 fF | -16.85% | 1.69 | 33 of 36 | +1.09% | 0.11 |
| nand3_2/A-Y | fall | crowbar_energy | 1.62 V | -1.29% | 0.01 | slew 1136 ps, load 22.84 fF | -41.87% | 0.31 | 36 of 36 | +1.00% | 0.01 |
| nand3_2/A-Y | rise | crowbar_energy | 1.62 V | +2.18% | 0.02 | slew 13.21 ps, load 183.7 fF | -74.01% | 1.18 | 16 of 36 | +1.57% | 0.02 |
| nand3_2/A-Y | fall | crowbar_peak | 1.62 V | -7.23% | 0.20 | slew 13.21 ps, load 45.77 fF | -52.68% | 5.27 | 8 of 36 | -1.87% | 0.19 |
| nand3_2/A-Y | rise | crowbar_peak | 1.62 V | +3.91% | 0.39 | slew 13.21 ps, load 183.7 fF | -98.73% | 9.87 | 3 of 36 | +3.96% | 0.40 |
| nand3_2/A-Y | both | cycle_energy | 1.62 V | -0.24% | 0.02 | slew 13.21 ps, load 2.841 fF | -25.66% | 2.57 | 27 of 36 | +3.13% | 0.31 |
| nand3_2/A-Y | fall | crowbar_energy | 1.71 V (droop) | -6.02% | 0.06 | slew 1136 ps, load 22.84 fF | -40.06% | 0.35 | 36 of 36 | +15.71% | 0.21 |
| nand3_2/A-Y | rise | crowbar_energy | 1.71 V (droop) | -4.93% | 0.09 | slew 372.9 ps, load 2.841 fF | -73.48% | 1.34 | 11 of 36 | +12.56% | 0.22 |
| nand3_2/A-Y | fall | crowbar_peak | 1.71 V (droop) | -17.25% | 0.74 | slew 372.9 ps, load 5.691 fF | -53.62% | 5.36 | 9 of 36 | +47.81% | 0.96 |
| nand3_2/A-Y | rise | crowbar_peak | 1.71 V (droop) | -18.10% | 1.13 | slew 372.9 ps, load 2.841 fF | -98.64% | 9.86 | 2 of 36 | +64.73% | 1.51 |
| nand3_2/A-Y | both | cycle_energy | 1.71 V (droop) | -0.27% | 0.03 | slew 1136 ps, load 5.691 fF | -31.33% | 2.72 | 27 of 36 | +5.92% | 0.50 |
| nand3_2/A-Y | fall | crowbar_energy | 1.8 V | -4.95% | 0.03 | slew 1136 ps, load 183.7 fF | +26.27% | 0.54 | 36 of 36 | +2.38% | 0.05 |
| nand3_2/A-Y | rise | crowbar_energy | 1.8 V | -1.55% | 0.03 | slew 372.9 ps, load 22.84 fF | -76.91% | 1.52 | 6 of 36 | +1.65% | 0.05 |
| nand3_2/A-Y | fall | crowbar_peak | 1.8 V | -7.34% | 0.58 | slew 213.7 ps, load 2.841 fF | +102.80% | 5.88 | 7 of 36 | -5.64% | 0.44 |
| nand3_2/A-Y | rise | crowbar_peak | 1.8 V | -4.49% | 0.45 | slew 213.7 ps, load 0.7077 fF | -98.51% | 9.85 | 2 of 36 | +3.55% | 0.35 |
| nand3_2/A-Y | both | cycle_energy | 1.8 V | -0.25% | 0.03 | slew 13.21 ps, load 2.841 fF | -30.50% | 2.92 | 27 of 36 | +3.13% | 0.31 |
| nand3_2/B-Y | fall | crowbar_energy | 1.62 V | -11.07% | 0.01 | slew 13.21 ps, load 5.691 fF | +130.71% | 1.08 | 32 of 36 | +4.43% | 0.01 |
| nand3_2/B-Y | rise | crowbar_energy | 1.62 V | +8.35% | 0.09 | slew 13.21 ps, load 183.7 fF | -92.01% | 1.13 | 12 of 36 | +8.43% | 0.09 |
| nand3_2/B-Y | fall | crowbar_peak | 1.62 V | -12.09% | 0.28 | slew 13.21 ps, load 45.77 fF | +179.58% | 17.96 | 6 of 36 | -2.60% | 0.26 |
| nand3_2/B-Y | rise | crowbar_peak | 1.62 V | +5.93% | 0.59 | slew 13.21 ps, load 22.84 fF | -98.69% | 9.87 | 6 of 36 | +6.02% | 0.60 |
| nand3_2/B-Y | both | cycle_energy | 1.62 V | -0.79% | 0.08 | slew 13.21 ps, load 0.7077 fF | -36.04% | 3.60 | 25 of 36 | +3.10% | 0.31 |
| nand3_2/B-Y | fall | crowbar_energy | 1.71 V (droop) | +4.42% | 0.03 | slew 372.9 ps, load 5.691 fF | +110.86% | 1.14 | 30 of 36 | +12.01% | 0.12 |
| nand3_2/B-Y | rise | crowbar_energy | 1.71 V (droop) | +7.04% | 0.12 | slew 1136 ps, load 22.84 fF | -91.04% | 1.28 | 10 of 36 | +11.73% | 0.23 |
| nand3_2/B-Y | fall | crowbar_peak | 1.71 V (droop) | -30.44% | 0.41 | slew 1136 ps, load 0.7077 fF | +171.37% | 17.14 | 6 of 36 | +59.09% | 0.79 |
| nand3_2/B-Y | rise | crowbar_peak | 1.71 V (droop) | +5.79% | 0.58 | slew 13.21 ps, load 183.7 fF | -98.56% | 9.86 | 6 of 36 | +57.11% | 1.24 |
| nand3_2/B-Y | both | cycle_energy | 1.71 V (droop) | +1.23% | 0.12 | slew 372.9 ps, load 0.7077 fF | -35.39% | 3.54 | 25 of 36 | +3.70% | 0.37 |
| nand3_2/B-Y | fall | crowbar_energy | 1.8 V | +1.46% | 0.02 | slew 1136 ps, load 0.7077 fF | +89.18% | 1.27 | 27 of 36 | +2.81% | 0.04 |
| nand3_2/B-Y | rise | crowbar_energy | 1.8 V | +6.74% | 0.10 | slew 13.21 ps, load 183.7 fF | -90.15% | 1.44 | 7 of 36 | +6.82% | 0.10 |
| nand3_2/B-Y | fall | crowbar_peak | 1.8 V | -8.02% | 0.52 | slew 13.21 ps, load 22.84 fF | +164.20% | 16.42 | 5 of 36 | -3.55% | 0.36 |
| nand3_2/B-Y | rise | crowbar_peak | 1.8 V | +5.86% | 0.59 | slew 13.21 ps, load 22.84 fF | -98.52% | 9.85 | 5 of 36 | +6.00% | 0.60 |
| nand3_2/B-Y | both | cycle_energy | 1.8 V | -0.92% | 0.09 | slew 13.21 ps, load 0.7077 fF | -34.68% | 3.47 | 25 of 36 | +3.09% | 0.31 |
| nand3_2/C-Y | fall | crowbar_energy | 1.62 V | -12.81% | 0.01 | slew 13.21 ps, load 2.841 fF | +212.32% | 1.67 | 24 of 36 | +4.54% | 0.01 |
| nand3_2/C-Y | rise | crowbar_energy | 1.62 V | -6.76% | 0.02 | slew 70.19 ps, load 183.7 fF | +43.24% | 0.37 | 36 of 36 | -5.42% | 0.02 |
| nand3_2/C-Y | fall | crowbar_peak | 1.62 V | -3.34% | 0.33 | slew 13.21 ps, load 5.691 fF | +265.69% | 26.57 | 6 of 36 | -2.57% | 0.26 |
| nand3_2/C-Y | rise | crowbar_peak | 1.62 V | +10.20% | 1.02 | slew 40.22 ps, load 183.7 fF | -96.00% | 9.60 | 11 of 36 | +10.47% | 1.05 |
| nand3_2/C-Y | both | cycle_energy | 1.62 V | -0.93% | 0.09 | slew 13.21 ps, load 2.841 fF | -36.95% | 3.70 | 21 of 36 | +3.07% | 0.31 |
| nand3_2/C-Y | fall | crowbar_energy | 1.71 V (droop) | +5.38% | 0.04 | slew 213.7 ps, load 0.7077 fF | +187.59% | 1.79 | 22 of 36 | +8.82% | 0.08 |
| nand3_2/C-Y | rise | crowbar_energy | 1.71 V (droop) | +16.05% | 0.17 | slew 1136 ps, load 5.691 fF | +47.22% | 0.42 | 36 of 36 | +17.00% | 0.20 |
| nand3_2/C-Y | fall | crowbar_peak | 1.71 V (droop) | -5.36% | 0.54 | slew 13.21 ps, load 5.691 fF | +255.43% | 25.54 | 1 of 36 | +24.17% | 0.31 |
| nand3_2/C-Y | rise | crowbar_peak | 1.71 V (droop) | +10.39% | 1.00 | slew 70.19 ps, load 183.7 fF | -95.77% | 9.58 | 11 of 36 | +10.78% | 1.04 |
| nand3_2/C-Y | both | cycle_energy | 1.71 V (droop) | +1.33% | 0.13 | slew 1136 ps, load 0.7077 fF | -36.59% | 3.66 | 20 of 36 | +3.35% | 0.34 |
| nand3_2/C-Y | fall | crowbar_energy | 1.8 V | +1.78% | 0.02 | slew 1136 ps, load 2.841 fF | +158.01% | 1.99 | 21 of 36 | +2.57% | 0.03 |
| nand3_2/C-Y | rise | crowbar_energy | 1.8 V | -7.20% | 0.03 | slew 40.22 ps, load 183.7 fF | +44.29% | 0.46 | 36 of 36 | +2.50% | 0.04 |
| nand3_2/C-Y | fall | crowbar_peak | 1.8 V | -8.93% | 0.55 | slew 13.21 ps, load 22.84 fF | +244.43% | 24.44 | 1 of 36 | -5.67% | 0.35 |
| nand3_2/C-Y | rise | crowbar_peak | 1.8 V | +11.09% | 1.11 | slew 70.19 ps, load 183.7 fF | -95.56% | 9.56 | 8 of 36 | +11.51% | 1.15 |
| nand3_2/C-Y | both | cycle_energy | 1.8 V | -1.18% | 0.12 | slew 13.21 ps, load 0.7077 fF | -36.16% | 3.62 | 17 of 36 | +3.06% | 0.31 |
| a21oi_1/A1-Y | fall | crowbar_energy | 1.62 V | -3.76% | 0.00 | slew 40.22 ps, load 56.18 fF | -55.65% | 0.14 | 36 of 36 | -3.34% | 0.00 |
| a21oi_1/A1-Y | rise | crowbar_energy | 1.62 V | +3.34% | 0.01 | slew 13.21 ps, load 56.18 fF | -96.57% | 0.38 | 36 of 36 | +3.79% | 0.02 |
| a21oi_1/A1-Y | fall | crowbar_peak | 1.62 V | -9.05% | 0.78 | slew 13.21 ps, load 56.18 fF | -96.52% | 8.30 | 16 of 36 | -8.98% | 0.77 |
| a21oi_1/A1-Y | rise | crowbar_peak | 1.62 V | +8.49% | 0.85 | slew 40.22 ps, load 56.18 fF | -93.02% | 9.30 | 17 of 36 | +8.73% | 0.87 |
| a21oi_1/A1-Y | both | cycle_energy | 1.62 V | -1.26% | 0.07 | slew 40.22 ps, load 0.6601 fF | -47.20% | 4.61 | 6 of 36 | +1.90% | 0.19 |
| a21oi_1/A1-Y | fall | crowbar_energy | 1.71 V (droop) | +10.65% | 0.07 | slew 1136 ps, load 0.6601 fF | -52.69% | 0.16 | 36 of 36 | +11.29% | 0.07 |
| a21oi_1/A1-Y | rise | crowbar_energy | 1.71 V (droop) | +3.70% | 0.02 | slew 13.21 ps, load 56.18 fF | -95.95% | 0.43 | 36 of 36 | -2.28% | 0.02 |
| a21oi_1/A1-Y | fall | crowbar_peak | 1.71 V (droop) | -7.53% | 0.75 | slew 13.21 ps, load 56.18 fF | -96.60% | 9.66 | 16 of 36 | -7.43% | 0.74 |
| a21oi_1/A1-Y | rise | crowbar_peak | 1.71 V (droop) | +8.07% | 0.81 | slew 40.22 ps, load 56.18 fF | -92.32% | 9.23 | 15 of 36 | +8.40% | 0.84 |
| a21oi_1/A1-Y | both | cycle_energy | 1.71 V (droop) | +2.11% | 0.13 | slew 1136 ps, load 0.6601 fF | -57.98% | 5.07 | 6 of 36 | +2.20% | 0.22 |
| a21oi_1/A1-Y | fall | crowbar_energy | 1.8 V | -3.67% | 0.01 | slew 40.22 ps, load 56.18 fF | -35.71% | 0.32 | 36 of 36 | -3.29% | 0.01 |
| a21oi_1/A1-Y | rise | crowbar_energy | 1.8 V | +3.40% | 0.02 | slew 13.21 ps, load 56.18 fF | -95.43% | 0.47 | 36 of 36 | +3.88% | 0.02 |
| a21oi_1/A1-Y | fall | crowbar_peak | 1.8 V | -4.79% | 0.48 | slew 13.21 ps, load 56.18 fF | -96.51% | 9.65 | 13 of 36 | -4.75% | 0.47 |
| a21oi_1/A1-Y | rise | crowbar_peak | 1.8 V | +7.86% | 0.79 | slew 40.22 ps, load 56.18 fF | -91.59% | 9.16 | 15 of 36 | +8.12% | 0.81 |
| a21oi_1/A1-Y | both | cycle_energy | 1.8 V | -1.38% | 0.10 | slew 13.21 ps, load 0.6601 fF | -57.84% | 5.64 | 6 of 36 | +1.89% | 0.19 |
| a21oi_1/A2-Y | fall | crowbar_energy | 1.62 V | -5.39% | 0.01 | slew 40.22 ps, load 0.6601 fF | +143.99% | 0.53 | 36 of 36 | -3.46% | 0.00 |
| a21oi_1/A2-Y | rise | crowbar_energy | 1.62 V | -4.84% | 0.01 | slew 40.22 ps, load 3.494 fF | +234.67% | 0.75 | 36 of 36 | -2.44% | 0.01 |
| a21oi_1/A2-Y | fall | crowbar_peak | 1.62 V | -9.21% | 0.78 | slew 13.21 ps, load 56.18 fF | -91.65% | 7.79 | 9 of 36 | -9.09% | 0.77 |
| a21oi_1/A2-Y | rise | crowbar_peak | 1.62 V | +15.48% | 0.88 | slew 40.22 ps, load 56.18 fF | +177.67% | 14.86 | 6 of 36 | +15.50% | 0.88 |
| a21oi_1/A2-Y | both | cycle_energy | 1.62 V | -1.59% | 0.11 | slew 40.22 ps, load 0.6601 fF | -55.28% | 4.84 | 6 of 36 | +1.88% | 0.19 |
| a21oi_1/A2-Y | fall | crowbar_energy | 1.71 V (droop) | +7.77% | 0.04 | slew 1136 ps, load 0.6601 fF | +138.98% | 0.64 | 36 of 36 | +9.25% | 0.04 |
| a21oi_1/A2-Y | rise | crowbar_energy | 1.71 V (droop) | +4.59% | 0.02 | slew 1136 ps, load 0.6601 fF | +233.47% | 0.88 | 36 of 36 | +6.10% | 0.02 |
| a21oi_1/A2-Y | fall | crowbar_peak | 1.71 V (droop) | -7.90% | 0.79 | slew 13.21 ps, load 56.18 fF | -91.86% | 9.19 | 8 of 36 | -7.65% | 0.76 |
| a21oi_1/A2-Y | rise | crowbar_peak | 1.71 V (droop) | +15.27% | 0.93 | slew 40.22 ps, load 56.18 fF | +182.36% | 16.81 | 5 of 36 | +15.65% | 0.95 |
| a21oi_1/A2-Y | both | cycle_energy | 1.71 V (droop) | -1.45% | 0.11 | slew 40.22 ps, load 0.6601 fF | -55.31% | 5.45 | 6 of 36 | +2.16% | 0.22 |
| a21oi_1/A2-Y | fall | crowbar_energy | 1.8 V | -4.91% | 0.01 | slew 40.22 ps, load 0.6601 fF | +107.65% | 0.68 | 36 of 36 | -3.36% | 0.01 |
| a21oi_1/A2-Y | rise | crowbar_energy | 1.8 V | -5.48% | 0.01 | slew 40.22 ps, load 10.61 fF | +200.68% | 0.97 | 36 of 36 | -2.09% | 0.01 |
| a21oi_1/A2-Y | fall | crowbar_peak | 1.8 V | -5.12% | 0.51 | slew 13.21 ps, load 56.18 fF | +129.77% | 9.90 | 11 of 36 | -5.04% | 0.50 |
| a21oi_1/A2-Y | rise | crowbar_peak | 1.8 V | +15.53% | 1.01 | slew 40.22 ps, load 56.18 fF | +185.49% | 18.55 | 6 of 36 | +16.04% | 1.04 |
| a21oi_1/A2-Y | both | cycle_energy | 1.8 V | -1.48% | 0.13 | slew 40.22 ps, load 0.6601 fF | -67.16% | 5.90 | 6 of 36 | +1.87% | 0.19 |
| a21oi_1/B1-Y | fall | crowbar_energy | 1.62 V | +1.13% | 0.01 | slew 13.21 ps, load 0.6601 fF | -91.54% | 0.78 | 36 of 36 | +1.18% | 0.01 |
| a21oi_1/B1-Y | rise | crowbar_energy | 1.62 V | -1.23% | 0.01 | slew 372.9 ps, load 0.6601 fF | +118.67% | 0.54 | 36 of 36 | +4.57% | 0.00 |
| a21oi_1/B1-Y | fall | crowbar_peak | 1.62 V | +4.92% | 0.49 | slew 40.22 ps, load 10.61 fF | -99.85% | 9.98 | 4 of 36 | +4.93% | 0.49 |
| a21oi_1/B1-Y | rise | crowbar_peak | 1.62 V | +2.00% | 0.20 | slew 13.21 ps, load 0.6601 fF | +60.82% | 6.08 | 11 of 36 | +3.76% | 0.18 |
| a21oi_1/B1-Y | both | cycle_energy | 1.62 V | -0.42% | 0.03 | slew 13.21 ps, load 2.005 fF | -27.23% | 2.46 | 18 of 36 | +1.91% | 0.19 |
| a21oi_1/B1-Y | fall | crowbar_energy | 1.71 V (droop) | -7.66% | 0.05 | slew 1136 ps, load 56.18 fF | -88.20% | 0.84 | 36 of 36 | +7.77% | 0.09 |
| a21oi_1/B1-Y | rise | crowbar_energy | 1.71 V (droop) | -4.65% | 0.02 | slew 1136 ps, load 18.5 fF | +128.10% | 0.78 | 36 of 36 | +13.23% | 0.08 |
| a21oi_1/B1-Y | fall | crowbar_peak | 1.71 V (droop) | +4.71% | 0.47 | slew 40.22 ps, load 56.18 fF | -99.83% | 9.98 | 2 of 36 | +38.25% | 0.55 |
| a21oi_1/B1-Y | rise | crowbar_peak | 1.71 V (droop) | +36.26% | 0.31 | slew 1136 ps, load 3.494 fF | +58.59% | 5.86 | 9 of 36 | +53.53% | 0.46 |
| a21oi_1/B1-Y | both | cycle_energy | 1.71 V (droop) | -0.37% | 0.03 | slew 13.21 ps, load 2.005 fF | -27.23% | 2.72 | 18 of 36 | +2.42% | 0.24 |
| a21oi_1/B1-Y | fall | crowbar_energy | 1.8 V | -1.10% | 0.01 | slew 372.9 ps, load 10.61 fF | -95.59% | 0.88 | 36 of 36 | +1.88% | 0.01 |
| a21oi_1/B1-Y | rise | crowbar_energy | 1.8 V | -1.59% | 0.01 | slew 372.9 ps, load 0.6601 fF | +111.77% | 1.03 | 35 of 36 | +3.86% | 0.01 |
| a21oi_1/B1-Y | fall | crowbar_peak | 1.8 V | +5.25% | 0.52 | slew 40.22 ps, load 56.18 fF | -99.82% | 9.98 | 2 of 36 | +5.35% | 0.54 |
| a21oi_1/B1-Y | rise | crowbar_peak | 1.8 V | -18.64% | 0.38 | slew 372.9 ps, load 0.6601 fF | +56.27% | 5.63 | 7 of 36 | -3.10% | 0.31 |
| a21oi_1/B1-Y | both | cycle_energy | 1.8 V | -0.42% | 0.04 | slew 13.21 ps, load 2.005 fF | -33.38% | 2.91 | 18 of 36 | +1.91% | 0.19 |
| mux2i_1/A0-Y | fall | crowbar_energy | 1.62 V | -0.89% | 0.01 | slew 40.22 ps, load 0.6573 fF | -99.65% | 0.64 | 36 of 36 | -0.63% | 0.00 |
| mux2i_1/A0-Y | rise | crowbar_energy | 1.62 V | +1.86% | 0.01 | slew 1136 ps, load 0.6573 fF | -84.54% | 0.56 | 36 of 36 | +1.87% | 0.01 |
| mux2i_1/A0-Y | fall | crowbar_peak | 1.62 V | +4.42% | 0.44 | slew 40.22 ps, load 52.24 fF | -98.67% | 9.87 | 6 of 36 | +4.43% | 0.44 |
| mux2i_1/A0-Y | rise | crowbar_peak | 1.62 V | +7.78% | 0.78 | slew 40.22 ps, load 52.24 fF | -95.76% | 9.58 | 11 of 36 | +7.83% | 0.78 |
| mux2i_1/A0-Y | both | cycle_energy | 1.62 V | -0.68% | 0.04 | slew 40.22 ps, load 0.6573 fF | -23.86% | 2.24 | 22 of 36 | +1.83% | 0.18 |
| mux2i_1/A0-Y | fall | crowbar_energy | 1.71 V (droop) | -3.97% | 0.03 | slew 1136 ps, load 52.24 fF | -99.59% | 0.72 | 36 of 36 | +7.54% | 0.08 |
| mux2i_1/A0-Y | rise | crowbar_energy | 1.71 V (droop) | +4.75% | 0.04 | slew 1136 ps, load 10.13 fF | -82.82% | 0.63 | 36 of 36 | +11.14% | 0.10 |
| mux2i_1/A0-Y | fall | crowbar_peak | 1.71 V (droop) | -33.48% | 0.46 | slew 1136 ps, load 1.963 fF | -98.55% | 9.85 | 6 of 36 | +4.64% | 0.46 |
| mux2i_1/A0-Y | rise | crowbar_peak | 1.71 V (droop) | +7.78% | 0.78 | slew 40.22 ps, load 52.24 fF | -95.13% | 9.51 | 11 of 36 | +7.91% | 0.79 |
| mux2i_1/A0-Y | both | cycle_energy | 1.71 V (droop) | +0.89% | 0.05 | slew 372.9 ps, load 0.6573 fF | -29.39% | 2.47 | 21 of 36 | +2.66% | 0.27 |
| mux2i_1/A0-Y | fall | crowbar_energy | 1.8 V | +1.70% | 0.02 | slew 1136 ps, load 17.5 fF | -99.52% | 0.81 | 36 of 36 | +2.38% | 0.02 |
| mux2i_1/A0-Y | rise | crowbar_energy | 1.8 V | +1.47% | 0.01 | slew 1136 ps, load 10.13 fF | -84.64% | 0.70 | 36 of 36 | +2.44% | 0.02 |
| mux2i_1/A0-Y | fall | crowbar_peak | 1.8 V | +5.31% | 0.53 | slew 40.22 ps, load 52.24 fF | -98.43% | 9.84 | 6 of 36 | +5.37% | 0.54 |
| mux2i_1/A0-Y | rise | crowbar_peak | 1.8 V | +7.52% | 0.75 | slew 40.22 ps, load 52.24 fF | -94.71% | 9.47 | 11 of 36 | +7.66% | 0.77 |
| mux2i_1/A0-Y | both | cycle_energy | 1.8 V | -0.56% | 0.05 | slew 13.21 ps, load 1.963 fF | -29.48% | 2.75 | 15 of 36 | +1.84% | 0.18 |
| mux2i_1/A1-Y | fall | crowbar_energy | 1.62 V | -0.47% | 0.00 | slew 1136 ps, load 1.963 fF | -92.32% | 0.49 | 36 of 36 | -0.70% | 0.01 |
| mux2i_1/A1-Y | rise | crowbar_energy | 1.62 V | +1.64% | 0.01 | slew 1136 ps, load 0.6573 fF | -83.85% | 0.50 | 36 of 36 | +1.51% | 0.01 |
| mux2i_1/A1-Y | fall | crowbar_peak | 1.62 V | +6.35% | 0.64 | slew 40.22 ps, load 52.24 fF | -98.75% | 9.87 | 6 of 36 | +6.35% | 0.63 |
| mux2i_1/A1-Y | rise | crowbar_peak | 1.62 V | +7.25% | 0.72 | slew 40.22 ps, load 52.24 fF | -94.62% | 9.46 | 15 of 36 | +7.33% | 0.73 |
| mux2i_1/A1-Y | both | cycle_energy | 1.62 V | -0.61% | 0.05 | slew 13.21 ps, load 1.963 fF | -28.81% | 2.81 | 13 of 36 | +1.82% | 0.18 |
| mux2i_1/A1-Y | fall | crowbar_energy | 1.71 V (droop) | -3.81% | 0.03 | slew 1136 ps, load 52.24 fF | -91.20% | 0.56 | 36 of 36 | +8.68% | 0.09 |
| mux2i_1/A1-Y | rise | crowbar_energy | 1.71 V (droop) | +5.41% | 0.05 | slew 1136 ps, load 10.13 fF | -90.32% | 0.56 | 36 of 36 | +10.51% | 0.10 |
| mux2i_1/A1-Y | fall | crowbar_peak | 1.71 V (droop) | +6.27% | 0.63 | slew 40.22 ps, load 10.13 fF | -98.59% | 9.86 | 6 of 36 | +6.38% | 0.64 |
| mux2i_1/A1-Y | rise | crowbar_peak | 1.71 V (droop) | +7.23% | 0.72 | slew 40.22 ps, load 52.24 fF | -93.89% | 9.39 | 15 of 36 | +7.42% | 0.74 |
| mux2i_1/A1-Y | both | cycle_energy | 1.71 V (droop) | +1.00% | 0.06 | slew 372.9 ps, load 0.6573 fF | -35.24% | 3.10 | 12 of 36 | +2.55% | 0.26 |
| mux2i_1/A1-Y | fall | crowbar_energy | 1.8 V | +1.08% | 0.01 | slew 1136 ps, load 1.963 fF | -90.11% | 0.63 | 36 of 36 | +1.80% | 0.02 |
| mux2i_1/A1-Y | rise | crowbar_energy | 1.8 V | +1.34% | 0.01 | slew 1136 ps, load 17.5 fF | -89.25% | 0.63 | 36 of 36 | +1.95% | 0.02 |
| mux2i_1/A1-Y | fall | crowbar_peak | 1.8 V | +6.28% | 0.63 | slew 40.22 ps, load 10.13 fF | -98.45% | 9.84 | 6 of 36 | +6.30% | 0.63 |
| mux2i_1/A1-Y | rise | crowbar_peak | 1.8 V | +7.35% | 0.73 | slew 40.22 ps, load 52.24 fF | -93.32% | 9.33 | 15 of 36 | +7.57% | 0.76 |
| mux2i_1/A1-Y | both | cycle_energy | 1.8 V | -0.68% | 0.07 | slew 13.21 ps, load 1.963 fF | -35.31% | 3.46 | 11 of 36 | +1.83% | 0.18 |
| mux2i_1/S-Y/positive | fall | crowbar_energy | 1.62 V | +3.35% | 0.02 | slew 213.7 ps, load 3.391 fF | -93.63% | 0.59 | 36 of 36 | +3.45% | 0.02 |
| mux2i_1/S-Y/positive | rise | crowbar_energy | 1.62 V | +2.51% | 0.02 | slew 13.21 ps, load 52.24 fF | -82.31% | 0.73 | 36 of 36 | +2.69% | 0.02 |
| mux2i_1/S-Y/positive | fall | crowbar_peak | 1.62 V | +11.53% | 1.15 | slew 13.21 ps, load 52.24 fF | -94.98% | 9.50 | 3 of 36 | +11.59% | 1.16 |
| mux2i_1/S-Y/positive | rise | crowbar_peak | 1.62 V | +6.48% | 0.65 | slew 13.21 ps, load 17.5 fF | -95.90% | 9.59 | 3 of 36 | +6.46% | 0.65 |
| mux2i_1/S-Y/positive | both | cycle_energy | 1.62 V | -0.28% | 0.03 | slew 40.22 ps, load 0.6573 fF | -78.15% | 7.82 | 0 of 36 | +1.68% | 0.17 |
| mux2i_1/S-Y/positive | fall | crowbar_energy | 1.71 V (droop) | +3.26% | 0.02 | slew 213.7 ps, load 17.5 fF | -92.29% | 0.66 | 36 of 36 | +4.56% | 0.03 |
| mux2i_1/S-Y/positive | rise | crowbar_energy | 1.71 V (droop) | -2.94% | 0.03 | slew 40.22 ps, load 0.6573 fF | -77.87% | 0.77 | 36 of 36 | +3.52% | 0.03 |
| mux2i_1/S-Y/positive | fall | crowbar_peak | 1.71 V (droop) | +10.85% | 1.08 | slew 13.21 ps, load 3.391 fF | -94.61% | 9.46 | 3 of 36 | +10.97% | 1.10 |
| mux2i_1/S-Y/positive | rise | crowbar_peak | 1.71 V (droop) | +7.02% | 0.70 | slew 13.21 ps, load 17.5 fF | -95.19% | 9.52 | 1 of 36 | +7.04% | 0.70 |
| mux2i_1/S-Y/positive | both | cycle_energy | 1.71 V (droop) | +1.71% | 0.17 | slew 1136 ps, load 0.6573 fF | -76.68% | 7.67 | 0 of 36 | +2.21% | 0.22 |
| mux2i_1/S-Y/positive | fall | crowbar_energy | 1.8 V | +1.77% | 0.01 | slew 13.21 ps, load 52.24 fF | -91.00% | 0.74 | 36 of 36 | +1.98% | 0.02 |
| mux2i_1/S-Y/positive | rise | crowbar_energy | 1.8 V | +3.19% | 0.04 | slew 13.21 ps, load 52.24 fF | -73.26% | 0.81 | 36 of 36 | +3.40% | 0.04 |
| mux2i_1/S-Y/positive | fall | crowbar_peak | 1.8 V | +10.30% | 1.03 | slew 13.21 ps, load 0.6573 fF | -94.53% | 9.45 | 4 of 36 | +10.26% | 1.03 |
| mux2i_1/S-Y/positive | rise | crowbar_peak | 1.8 V | +7.75% | 0.77 | slew 13.21 ps, load 17.5 fF | -94.34% | 9.43 | 1 of 36 | +7.72% | 0.77 |
| mux2i_1/S-Y/positive | both | cycle_energy | 1.8 V | -0.30% | 0.03 | slew 40.22 ps, load 0.6573 fF | -75.30% | 7.53 | 0 of 36 | +1.70% | 0.17 |
| mux2i_1/S-Y/negative | fall | crowbar_energy | 1.62 V | -2.32% | 0.01 | slew 40.22 ps, load 52.24 fF | -98.41% | 0.62 | 36 of 36 | -2.18% | 0.01 |
| mux2i_1/S-Y/negative | rise | crowbar_energy | 1.62 V | +11.35% | 0.06 | slew 13.21 ps, load 52.24 fF | -93.29% | 0.56 | 36 of 36 | +11.61% | 0.06 |
| mux2i_1/S-Y/negative | fall | crowbar_peak | 1.62 V | -9.79% | 0.98 | slew 213.7 ps, load 52.24 fF | -97.49% | 9.75 | 0 of 36 | -9.73% | 0.97 |
| mux2i_1/S-Y/negative | rise | crowbar_peak | 1.62 V | +17.84% | 1.61 | slew 40.22 ps, load 52.24 fF | +139.17% | 13.40 | 1 of 36 | +18.10% | 1.63 |
| mux2i_1/S-Y/negative | both | cycle_energy | 1.62 V | -0.66% | 0.07 | slew 40.22 ps, load 0.6573 fF | -80.74% | 8.07 | 0 of 36 | +1.69% | 0.17 |
| mux2i_1/S-Y/negative | fall | crowbar_energy | 1.71 V (droop) | +6.99% | 0.05 | slew 13.21 ps, load 52.24 fF | -98.07% | 0.72 | 36 of 36 | +7.11% | 0.05 |
| mux2i_1/S-Y/negative | rise | crowbar_energy | 1.71 V (droop) | +15.97% | 0.10 | slew 13.21 ps, load 52.24 fF | -92.56% | 0.65 | 36 of 36 | +16.39% | 0.11 |
| mux2i_1/S-Y/negative | fall | crowbar_peak | 1.71 V (droop) | -9.84% | 0.98 | slew 70.19 ps, load 52.24 fF | -97.45% | 9.75 | 0 of 36 | -9.80% | 0.98 |
| mux2i_1/S-Y/negative | rise | crowbar_peak | 1.71 V (droop) | +18.82% | 1.88 | slew 40.22 ps, load 52.24 fF | +122.52% | 12.25 | 1 of 36 | +19.14% | 1.91 |
| mux2i_1/S-Y/negative | both | cycle_energy | 1.71 V (droop) | +2.47% | 0.25 | slew 1136 ps, load 0.6573 fF | -80.55% | 8.06 | 0 of 36 | +2.70% | 0.27 |
| mux2i_1/S-Y/negative | fall | crowbar_energy | 1.8 V | +10.11% | 0.08 | slew 13.21 ps, load 52.24 fF | -96.25% | 0.83 | 36 of 36 | +10.27% | 0.08 |
| mux2i_1/S-Y/negative | rise | crowbar_energy | 1.8 V | +17.30% | 0.13 | slew 13.21 ps, load 52.24 fF | -97.12% | 0.75 | 36 of 36 | +17.60% | 0.14 |
| mux2i_1/S-Y/negative | fall | crowbar_peak | 1.8 V | -13.35% | 1.33 | slew 70.19 ps, load 52.24 fF | -97.28% | 9.73 | 0 of 36 | -13.31% | 1.33 |
| mux2i_1/S-Y/negative | rise | crowbar_peak | 1.8 V | +17.87% | 1.79 | slew 40.22 ps, load 52.24 fF | +115.17% | 11.52 | 0 of 36 | +18.07% | 1.81 |
| mux2i_1/S-Y/negative | both | cycle_energy | 1.8 V | -0.77% | 0.08 | slew 40.22 ps, load 0.6573 fF | -80.33% | 8.03 | 0 of 36 | +1.70% | 0.17 |
| ebufn_4/A-Z | fall | crowbar_energy | 1.62 V | -0.30% | 0.01 | slew 40.22 ps, load 11.78 fF | -96.02% | 3.80 | 0 of 36 | +0.45% | 0.01 |
| ebufn_4/A-Z | rise | crowbar_energy | 1.62 V | +0.73% | 0.02 | slew 70.19 ps, load 50.15 fF | -99.70% | 4.07 | 0 of 36 | +0.73% | 0.02 |
| ebufn_4/A-Z | fall | crowbar_peak | 1.62 V | -1.73% | 0.17 | slew 213.7 ps, load 166.6 fF | -88.98% | 8.90 | 0 of 36 | -1.82% | 0.18 |
| ebufn_4/A-Z | rise | crowbar_peak | 1.62 V | -6.25% | 0.62 | slew 70.19 ps, load 166.6 fF | -99.68% | 9.97 | 0 of 36 | -6.24% | 0.62 |
| ebufn_4/A-Z | both | cycle_energy | 1.62 V | -0.11% | 0.01 | slew 70.19 ps, load 14.56 fF | -46.16% | 4.62 | 6 of 36 | +1.03% | 0.10 |
| ebufn_4/A-Z | fall | crowbar_energy | 1.71 V (droop) | -1.24% | 0.05 | slew 1136 ps, load 30.19 fF | -95.00% | 4.19 | 0 of 36 | +0.99% | 0.04 |
| ebufn_4/A-Z | rise | crowbar_energy | 1.71 V (droop) | +1.14% | 0.03 | slew 70.19 ps, load 50.15 fF | -99.63% | 4.62 | 0 of 36 | +1.15% | 0.04 |
| ebufn_4/A-Z | fall | crowbar_peak | 1.71 V (droop) | -2.70% | 0.27 | slew 213.7 ps, load 166.6 fF | -88.11% | 8.81 | 0 of 36 | -2.60% | 0.26 |
| ebufn_4/A-Z | rise | crowbar_peak | 1.71 V (droop) | -6.18% | 0.62 | slew 70.19 ps, load 166.6 fF | -99.64% | 9.96 | 0 of 36 | -6.17% | 0.62 |
| ebufn_4/A-Z | both | cycle_energy | 1.71 V (droop) | +1.41% | 0.14 | slew 1136 ps, load 9.624 fF | -46.31% | 4.63 | 6 of 36 | +1.73% | 0.17 |
| ebufn_4/A-Z | fall | crowbar_energy | 1.8 V | -0.30% | 0.01 | slew 13.21 ps, load 9.624 fF | -93.88% | 4.53 | 0 of 36 | +0.54% | 0.02 |
| ebufn_4/A-Z | rise | crowbar_energy | 1.8 V | +0.89% | 0.02 | slew 13.21 ps, load 166.6 fF | -99.56% | 5.19 | 0 of 36 | +0.89% | 0.02 |
| ebufn_4/A-Z | fall | crowbar_peak | 1.8 V | -1.74% | 0.17 | slew 213.7 ps, load 166.6 fF | -87.52% | 8.75 | 0 of 36 | -1.71% | 0.17 |
| ebufn_4/A-Z | rise | crowbar_peak | 1.8 V | -5.73% | 0.57 | slew 70.19 ps, load 166.6 fF | -99.60% | 9.96 | 0 of 36 | -5.73% | 0.57 |
| ebufn_4/A-Z | both | cycle_energy | 1.8 V | -0.10% | 0.01 | slew 70.19 ps, load 11.78 fF | -46.53% | 4.65 | 6 of 36 | +1.03% | 0.10 |
| ebufn_4/TE_B-Z/enable | fall | crowbar_energy | 1.62 V | +0.51% | 0.01 | slew 70.19 ps, load 166.6 fF | -100.00% | 2.57 | 0 of 36 | +0.51% | 0.01 |
| ebufn_4/TE_B-Z/enable | rise | crowbar_energy | 1.62 V | +150.30% | 3.77 | slew 13.21 ps, load 166.6 fF | -100.00% | 2.65 | 0 of 36 | +150.30% | 3.77 |
| ebufn_4/TE_B-Z/enable | fall | crowbar_peak | 1.62 V | +6.99% | 0.70 | slew 70.19 ps, load 166.6 fF | -100.00% | 10.00 | 0 of 36 | +6.99% | 0.70 |
| ebufn_4/TE_B-Z/enable | rise | crowbar_peak | 1.62 V | -20.41% | 2.04 | slew 213.7 ps, load 166.6 fF | -100.00% | 10.00 | 0 of 36 | -20.41% | 2.04 |
| ebufn_4/TE_B-Z/enable | both | cycle_energy | 1.62 V | -0.69% | 0.07 | slew 13.21 ps, load 9.624 fF | -71.63% | 7.16 | 0 of 36 | +0.73% | 0.07 |
| ebufn_4/TE_B-Z/enable | fall | crowbar_energy | 1.71 V (droop) | +0.89% | 0.02 | slew 70.19 ps, load 166.6 fF | -100.00% | 2.94 | 0 of 36 | +0.89% | 0.02 |
| ebufn_4/TE_B-Z/enable | rise | crowbar_energy | 1.71 V (droop) | +138.02% | 3.69 | slew 13.21 ps, load 166.6 fF | -100.00% | 2.92 | 0 of 36 | +138.02% | 3.69 |
| ebufn_4/TE_B-Z/enable | fall | crowbar_peak | 1.71 V (droop) | +14.59% | 1.46 | slew 213.7 ps, load 9.624 fF | -100.00% | 10.00 | 0 of 36 | +14.59% | 1.46 |
| ebufn_4/TE_B-Z/enable | rise | crowbar_peak | 1.71 V (droop) | -19.16% | 1.92 | slew 70.19 ps, load 166.6 fF | -100.00% | 10.00 | 0 of 36 | -19.16% | 1.92 |
| ebufn_4/TE_B-Z/enable | both | cycle_energy | 1.71 V (droop) | +0.68% | 0.07 | slew 1136 ps, load 9.624 fF | -71.98% | 7.20 | 0 of 36 | +1.29% | 0.13 |
| ebufn_4/TE_B-Z/enable | fall | crowbar_energy | 1.8 V | +0.40% | 0.01 | slew 70.19 ps, load 166.6 fF | -100.00% | 3.35 | 0 of 36 | +0.40% | 0.01 |
| ebufn_4/TE_B-Z/enable | rise | crowbar_energy | 1.8 V | +114.62% | 3.44 | slew 13.21 ps, load 166.6 fF | -100.00% | 3.34 | 0 of 36 | +114.62% | 3.44 |
| ebufn_4/TE_B-Z/enable | fall | crowbar_peak | 1.8 V | -12.95% | 1.29 | slew 213.7 ps, load 9.624 fF | -100.00% | 10.00 | 0 of 36 | -12.95% | 1.29 |
| ebufn_4/TE_B-Z/enable | rise | crowbar_peak | 1.8 V | -20.60% | 2.06 | slew 70.19 ps, load 166.6 fF | -100.00% | 10.00 | 0 of 36 | -20.60% | 2.06 |
| ebufn_4/TE_B-Z/enable | both | cycle_energy | 1.8 V | -0.43% | 0.04 | slew 13.21 ps, load 9.624 fF | -72.53% | 7.25 | 0 of 36 | +0.73% | 0.07 |
| fa_1/A-COUT | fall | crowbar_energy | 1.62 V | -39.94% | 0.04 | slew 1136 ps, load 113.8 fF | +630.12% | 3.23 | 11 of 36 | -1.34% | 0.01 |
| fa_1/A-COUT | rise | crowbar_energy | 1.62 V | -2.83% | 0.01 | slew 213.7 ps, load 31.73 fF | +49.54% | 0.25 | 36 of 36 | +6.04% | 0.01 |
| fa_1/A-COUT | fall | crowbar_peak | 1.62 V | -37.39% | 0.34 | slew 372.9 ps, load 31.73 fF | +1152.56% | 25.57 | 0 of 36 | +6.18% | 0.19 |
| fa_1/A-COUT | rise | crowbar_peak | 1.62 V | +8.62% | 0.74 | slew 13.21 ps, load 0.6881 fF | +88.09% | 7.55 | 4 of 36 | +8.38% | 0.72 |
| fa_1/A-COUT | both | cycle_energy | 1.62 V | +4.52% | 0.45 | slew 1136 ps, load 31.73 fF | -77.09% | 7.71 | 0 of 36 | +9.12% | 0.91 |
| fa_1/A-COUT | fall | crowbar_energy | 1.71 V (droop) | -27.45% | 0.08 | slew 1136 ps, load 31.73 fF | +704.83% | 4.18 | 6 of 36 | +5.75% | 0.03 |
| fa_1/A-COUT | rise | crowbar_energy | 1.71 V (droop) | -5.10% | 0.01 | slew 213.7 ps, load 31.73 fF | +66.33% | 0.37 | 36 of 36 | +6.76% | 0.01 |
| fa_1/A-COUT | fall | crowbar_peak | 1.71 V (droop) | +16.04% | 0.52 | slew 40.22 ps, load 0.6881 fF | +1091.51% | 29.31 | 0 of 36 | +12.88% | 0.42 |
| fa_1/A-COUT | rise | crowbar_peak | 1.71 V (droop) | +4.37% | 0.43 | slew 13.21 ps, load 0.6881 fF | +75.02% | 7.42 | 0 of 36 | +3.82% | 0.38 |
| fa_1/A-COUT | both | cycle_energy | 1.71 V (droop) | +4.71% | 0.47 | slew 1136 ps, load 31.73 fF | -74.96% | 7.50 | 0 of 36 | +9.47% | 0.95 |
| fa_1/A-COUT | fall | crowbar_energy | 1.8 V | -47.59% | 0.07 | slew 1136 ps, load 113.8 fF | +698.57% | 5.16 | 6 of 36 | +3.32% | 0.01 |
| fa_1/A-COUT | rise | crowbar_energy | 1.8 V | -4.50% | 0.01 | slew 1136 ps, load 113.8 fF | +83.08% | 0.51 | 36 of 36 | +6.08% | 0.01 |
| fa_1/A-COUT | fall | crowbar_peak | 1.8 V | +24.27% | 0.76 | slew 40.22 ps, load 2.467 fF | +981.60% | 33.03 | 0 of 36 | +19.74% | 0.66 |
| fa_1/A-COUT | rise | crowbar_peak | 1.8 V | -2.15% | 0.21 | slew 70.19 ps, load 2.467 fF | +88.21% | 6.90 | 0 of 36 | -3.12% | 0.31 |
| fa_1/A-COUT | both | cycle_energy | 1.8 V | +4.53% | 0.45 | slew 1136 ps, load 31.73 fF | -73.04% | 7.30 | 0 of 36 | +9.12% | 0.91 |
| fa_1/B-COUT | fall | crowbar_energy | 1.62 V | -49.43% | 0.05 | slew 1136 ps, load 113.8 fF | +797.00% | 3.89 | 10 of 36 | +3.43% | 0.01 |
| fa_1/B-COUT | rise | crowbar_energy | 1.62 V | -1.93% | 0.01 | slew 13.21 ps, load 2.467 fF | +23.04% | 0.11 | 36 of 36 | +8.32% | 0.01 |
| fa_1/B-COUT | fall | crowbar_peak | 1.62 V | +22.42% | 0.50 | slew 40.22 ps, load 0.6881 fF | +1310.59% | 29.06 | 0 of 36 | +20.21% | 0.45 |
| fa_1/B-COUT | rise | crowbar_peak | 1.62 V | -7.98% | 0.75 | slew 13.21 ps, load 2.467 fF | +106.67% | 8.72 | 0 of 36 | -8.76% | 0.82 |
| fa_1/B-COUT | both | cycle_energy | 1.62 V | +4.52% | 0.45 | slew 1136 ps, load 31.73 fF | -77.07% | 7.71 | 0 of 36 | +9.12% | 0.91 |
| fa_1/B-COUT | fall | crowbar_energy | 1.71 V (droop) | -71.41% | 0.09 | slew 1136 ps, load 113.8 fF | +849.39% | 4.90 | 6 of 36 | +7.19% | 0.04 |
| fa_1/B-COUT | rise | crowbar_energy | 1.71 V (droop) | -3.16% | 0.02 | slew 13.21 ps, load 4.672 fF | +42.09% | 0.23 | 36 of 36 | +5.45% | 0.02 |
| fa_1/B-COUT | fall | crowbar_peak | 1.71 V (droop) | +17.56% | 0.47 | slew 40.22 ps, load 0.6881 fF | +1238.09% | 33.27 | 0 of 36 | +13.87% | 0.37 |
| fa_1/B-COUT | rise | crowbar_peak | 1.71 V (droop) | +11.65% | 1.02 | slew 40.22 ps, load 2.467 fF | +92.84% | 8.75 | 0 of 36 | -11.04% | 1.09 |
| fa_1/B-COUT | both | cycle_energy | 1.71 V (droop) | +4.73% | 0.47 | slew 1136 ps, load 31.73 fF | -74.93% | 7.49 | 0 of 36 | +9.49% | 0.95 |
| fa_1/B-COUT | fall | crowbar_energy | 1.8 V | -52.48% | 0.08 | slew 1136 ps, load 113.8 fF | +798.41% | 5.95 | 5 of 36 | +3.24% | 0.01 |
| fa_1/B-COUT | rise | crowbar_energy | 1.8 V | +2.54% | 0.01 | slew 40.22 ps, load 16.75 fF | +58.68% | 0.36 | 36 of 36 | +7.69% | 0.02 |
| fa_1/B-COUT | fall | crowbar_peak | 1.8 V | -68.04% | 0.34 | slew 13.21 ps, load 113.8 fF | +1175.01% | 37.37 | 0 of 36 | +8.61% | 0.27 |
| fa_1/B-COUT | rise | crowbar_peak | 1.8 V | -7.16% | 0.49 | slew 40.22 ps, load 16.75 fF | +84.78% | 8.48 | 0 of 36 | -8.46% | 0.58 |
| fa_1/B-COUT | both | cycle_energy | 1.8 V | +4.54% | 0.45 | slew 1136 ps, load 31.73 fF | -73.00% | 7.30 | 0 of 36 | +9.10% | 0.91 |
| fa_1/CIN-COUT | fall | crowbar_energy | 1.62 V | -35.34% | 0.03 | slew 1136 ps, load 113.8 fF | +591.80% | 2.85 | 15 of 36 | +3.74% | 0.01 |
| fa_1/CIN-COUT | rise | crowbar_energy | 1.62 V | -5.65% | 0.01 | slew 213.7 ps, load 31.73 fF | +104.05% | 0.50 | 36 of 36 | +5.38% | 0.01 |
| fa_1/CIN-COUT | fall | crowbar_peak | 1.62 V | -74.71% | 0.25 | slew 13.21 ps, load 113.8 fF | +1149.99% | 28.22 | 0 of 36 | +7.02% | 0.17 |
| fa_1/CIN-COUT | rise | crowbar_peak | 1.62 V | +4.62% | 0.24 | slew 213.7 ps, load 2.467 fF | +126.49% | 12.65 | 0 of 36 | -3.53% | 0.33 |
| fa_1/CIN-COUT | both | cycle_energy | 1.62 V | +4.54% | 0.45 | slew 1136 ps, load 31.73 fF | -80.06% | 8.01 | 0 of 36 | +9.14% | 0.91 |
| fa_1/CIN-COUT | fall | crowbar_energy | 1.71 V (droop) | -27.46% | 0.08 | slew 1136 ps, load 31.73 fF | +658.04% | 3.77 | 10 of 36 | +7.01% | 0.04 |
| fa_1/CIN-COUT | rise | crowbar_energy | 1.71 V (droop) | -7.79% | 0.02 | slew 213.7 ps, load 31.73 fF | +122.39% | 0.66 | 36 of 36 | +6.79% | 0.01 |
| fa_1/CIN-COUT | fall | crowbar_peak | 1.71 V (droop) | +29.10% | 0.46 | slew 1136 ps, load 0.6881 fF | +1114.89% | 33.18 | 0 of 36 | +20.64% | 0.32 |
| fa_1/CIN-COUT | rise | crowbar_peak | 1.71 V (droop) | +7.26% | 0.72 | slew 40.22 ps, load 0.6881 fF | +137.94% | 13.79 | 0 of 36 | +5.83% | 0.58 |
| fa_1/CIN-COUT | both | cycle_energy | 1.71 V (droop) | +4.75% | 0.47 | slew 1136 ps, load 31.73 fF | -77.30% | 7.73 | 0 of 36 | +9.51% | 0.95 |
| fa_1/CIN-COUT | fall | crowbar_energy | 1.8 V | -40.96% | 0.06 | slew 1136 ps, load 113.8 fF | +638.02% | 4.72 | 6 of 36 | +3.42% | 0.01 |
| fa_1/CIN-COUT | rise | crowbar_energy | 1.8 V | -4.70% | 0.01 | slew 213.7 ps, load 31.73 fF | +137.73% | 0.83 | 36 of 36 | +5.49% | 0.01 |
| fa_1/CIN-COUT | fall | crowbar_peak | 1.8 V | +13.21% | 0.43 | slew 13.21 ps, load 4.672 fF | +1078.19% | 37.98 | 0 of 36 | +9.00% | 0.30 |
| fa_1/CIN-COUT | rise | crowbar_peak | 1.8 V | +4.58% | 0.30 | slew 213.7 ps, load 2.467 fF | +123.93% | 12.39 | 0 of 36 | -4.00% | 0.40 |
| fa_1/CIN-COUT | both | cycle_energy | 1.8 V | +4.55% | 0.45 | slew 1136 ps, load 31.73 fF | -75.25% | 7.52 | 0 of 36 | +9.12% | 0.91 |
| fa_1/A-SUM/positive | fall | crowbar_energy | 1.62 V | -43.19% | 0.04 | slew 1136 ps, load 113.8 fF | +678.28% | 3.47 | 6 of 36 | +8.29% | 0.01 |
| fa_1/A-SUM/positive | rise | crowbar_energy | 1.62 V | -1.16% | 0.00 | slew 1136 ps, load 31.73 fF | -30.78% | 0.17 | 36 of 36 | +4.50% | 0.01 |
| fa_1/A-SUM/positive | fall | crowbar_peak | 1.62 V | +22.30% | 0.43 | slew 40.22 ps, load 0.6881 fF | +1057.62% | 20.31 | 0 of 36 | +21.56% | 0.41 |
| fa_1/A-SUM/positive | rise | crowbar_peak | 1.62 V | +1.81% | 0.12 | slew 213.7 ps, load 0.6881 fF | +82.72% | 6.88 | 4 of 36 | -2.39% | 0.17 |
| fa_1/A-SUM/positive | both | cycle_energy | 1.62 V | -0.90% | 0.09 | slew 40.22 ps, load 0.6881 fF | -55.97% | 5.60 | 6 of 36 | +9.08% | 0.91 |
| fa_1/A-SUM/positive | fall | crowbar_energy | 1.71 V (droop) | -82.68% | 0.09 | slew 1136 ps, load 113.8 fF | +766.08% | 4.62 | 5 of 36 | +5.90% | 0.04 |
| fa_1/A-SUM/positive | rise | crowbar_energy | 1.71 V (droop) | -4.92% | 0.01 | slew 40.22 ps, load 16.75 fF | +22.05% | 0.11 | 36 of 36 | +4.60% | 0.01 |
| fa_1/A-SUM/positive | fall | crowbar_peak | 1.71 V (droop) | +20.74% | 0.49 | slew 40.22 ps, load 0.6881 fF | +984.15% | 23.02 | 0 of 36 | +14.37% | 0.34 |
| fa_1/A-SUM/positive | rise | crowbar_peak | 1.71 V (droop) | +3.42% | 0.29 | slew 13.21 ps, load 4.672 fF | +75.70% | 6.88 | 0 of 36 | +4.19% | 0.15 |
| fa_1/A-SUM/positive | both | cycle_energy | 1.71 V (droop) | -0.90% | 0.09 | slew 40.22 ps, load 0.6881 fF | -50.08% | 5.01 | 6 of 36 | +9.43% | 0.94 |
| fa_1/A-SUM/positive | fall | crowbar_energy | 1.8 V | -53.14% | 0.07 | slew 1136 ps, load 113.8 fF | +760.75% | 5.81 | 0 of 36 | +7.91% | 0.01 |
| fa_1/A-SUM/positive | rise | crowbar_energy | 1.8 V | -3.80% | 0.01 | slew 1136 ps, load 113.8 fF | +46.97% | 0.27 | 36 of 36 | +4.09% | 0.01 |
| fa_1/A-SUM/positive | fall | crowbar_peak | 1.8 V | -59.72% | 0.29 | slew 40.22 ps, load 113.8 fF | +914.19% | 25.43 | 0 of 36 | +8.39% | 0.23 |
| fa_1/A-SUM/positive | rise | crowbar_peak | 1.8 V | +3.56% | 0.15 | slew 13.21 ps, load 31.73 fF | +72.38% | 6.97 | 0 of 36 | -1.83% | 0.18 |
| fa_1/A-SUM/positive | both | cycle_energy | 1.8 V | -0.85% | 0.09 | slew 40.22 ps, load 0.6881 fF | -44.87% | 4.49 | 6 of 36 | +9.07% | 0.91 |
| fa_1/B-SUM/positive | fall | crowbar_energy | 1.62 V | -28.89% | 0.03 | slew 1136 ps, load 113.8 fF | +498.36% | 2.49 | 10 of 36 | +7.86% | 0.01 |
| fa_1/B-SUM/positive | rise | crowbar_energy | 1.62 V | -2.29% | 0.00 | slew 1136 ps, load 113.8 fF | +14.08% | 0.06 | 36 of 36 | +4.20% | 0.01 |
| fa_1/B-SUM/positive | fall | crowbar_peak | 1.62 V | -55.15% | 0.18 | slew 13.21 ps, load 113.8 fF | +1014.96% | 19.30 | 0 of 36 | +3.85% | 0.07 |
| fa_1/B-SUM/positive | rise | crowbar_peak | 1.62 V | -16.94% | 0.16 | slew 372.9 ps, load 113.8 fF | +117.03% | 9.54 | 0 of 36 | -2.29% | 0.15 |
| fa_1/B-SUM/positive | both | cycle_energy | 1.62 V | -0.65% | 0.06 | slew 40.22 ps, load 0.6881 fF | -61.47% | 6.15 | 6 of 36 | +9.17% | 0.92 |
| fa_1/B-SUM/positive | fall | crowbar_energy | 1.71 V (droop) | -66.51% | 0.08 | slew 1136 ps, load 113.8 fF | +597.44% | 3.54 | 6 of 36 | +6.70% | 0.04 |
| fa_1/B-SUM/positive | rise | crowbar_energy | 1.71 V (droop) | -10.92% | 0.02 | slew 1136 ps, load 113.8 fF | +45.00% | 0.22 | 36 of 36 | +5.29% | 0.01 |
| fa_1/B-SUM/positive | fall | crowbar_peak | 1.71 V (droop) | +28.90% | 0.46 | slew 1136 ps, load 0.6881 fF | +964.75% | 22.37 | 0 of 36 | +17.73% | 0.28 |
| fa_1/B-SUM/positive | rise | crowbar_peak | 1.71 V (droop) | +3.93% | 0.32 | slew 13.21 ps, load 4.672 fF | +102.59% | 9.73 | 0 of 36 | +4.04% | 0.14 |
| fa_1/B-SUM/positive | both | cycle_energy | 1.71 V (droop) | -0.68% | 0.07 | slew 40.22 ps, load 0.6881 fF | -54.96% | 5.50 | 6 of 36 | +9.54% | 0.95 |
| fa_1/B-SUM/positive | fall | crowbar_energy | 1.8 V | -39.65% | 0.06 | slew 1136 ps, load 113.8 fF | +608.90% | 4.65 | 5 of 36 | +8.09% | 0.01 |
| fa_1/B-SUM/positive | rise | crowbar_energy | 1.8 V | +1.82% | 0.01 | slew 1136 ps, load 31.73 fF | +70.60% | 0.41 | 36 of 36 | +4.07% | 0.01 |
| fa_1/B-SUM/positive | fall | crowbar_peak | 1.8 V | -64.10% | 0.32 | slew 13.21 ps, load 113.8 fF | +909.64% | 25.12 | 0 of 36 | +3.83% | 0.15 |
| fa_1/B-SUM/positive | rise | crowbar_peak | 1.8 V | -1.72% | 0.17 | slew 70.19 ps, load 0.6881 fF | +103.33% | 9.76 | 0 of 36 | -2.89% | 0.29 |
| fa_1/B-SUM/positive | both | cycle_energy | 1.8 V | -0.58% | 0.06 | slew 40.22 ps, load 0.6881 fF | -49.14% | 4.91 | 6 of 36 | +9.16% | 0.92 |
| fa_1/CIN-SUM/positive | fall | crowbar_energy | 1.62 V | -38.93% | 0.04 | slew 1136 ps, load 113.8 fF | +681.35% | 3.39 | 7 of 36 | +8.24% | 0.01 |
| fa_1/CIN-SUM/positive | rise | crowbar_energy | 1.62 V | -3.86% | 0.01 | slew 1136 ps, load 113.8 fF | +59.56% | 0.27 | 36 of 36 | +4.88% | 0.01 |
| fa_1/CIN-SUM/positive | fall | crowbar_peak | 1.62 V | +17.96% | 0.43 | slew 40.22 ps, load 0.6881 fF | +1261.95% | 26.27 | 0 of 36 | +16.85% | 0.41 |
| fa_1/CIN-SUM/positive | rise | crowbar_peak | 1.62 V | +4.01% | 0.21 | slew 213.7 ps, load 2.467 fF | +156.46% | 11.92 | 0 of 36 | -2.86% | 0.19 |
| fa_1/CIN-SUM/positive | both | cycle_energy | 1.62 V | -0.66% | 0.07 | slew 40.22 ps, load 0.6881 fF | -51.95% | 5.20 | 6 of 36 | +9.26% | 0.93 |
| fa_1/CIN-SUM/positive | fall | crowbar_energy | 1.71 V (droop) | -69.28% | 0.09 | slew 1136 ps, load 113.8 fF | +761.44% | 4.52 | 6 of 36 | +7.91% | 0.05 |
| fa_1/CIN-SUM/positive | rise | crowbar_energy | 1.71 V (droop) | -7.51% | 0.01 | slew 1136 ps, load 113.8 fF | +75.95% | 0.42 | 36 of 36 | +5.36% | 0.01 |
| fa_1/CIN-SUM/positive | fall | crowbar_peak | 1.71 V (droop) | +34.19% | 0.87 | slew 40.22 ps, load 0.6881 fF | +1209.32% | 30.64 | 0 of 36 | +26.33% | 0.67 |
| fa_1/CIN-SUM/positive | rise | crowbar_peak | 1.71 V (droop) | +7.77% | 0.30 | slew 213.7 ps, load 16.75 fF | +137.44% | 12.21 | 0 of 36 | -2.78% | 0.22 |
| fa_1/CIN-SUM/positive | both | cycle_energy | 1.71 V (droop) | -0.75% | 0.07 | slew 40.22 ps, load 0.6881 fF | -46.19% | 4.62 | 6 of 36 | +9.67% | 0.97 |
| fa_1/CIN-SUM/positive | fall | crowbar_energy | 1.8 V | -46.19% | 0.07 | slew 1136 ps, load 113.8 fF | +731.90% | 5.69 | 5 of 36 | +8.11% | 0.01 |
| fa_1/CIN-SUM/positive | rise | crowbar_energy | 1.8 V | +2.30% | 0.01 | slew 1136 ps, load 31.73 fF | +97.58% | 0.60 | 36 of 36 | +4.06% | 0.01 |
| fa_1/CIN-SUM/positive | fall | crowbar_peak | 1.8 V | +20.04% | 0.60 | slew 40.22 ps, load 0.6881 fF | +1148.54% | 34.42 | 0 of 36 | +19.20% | 0.58 |
| fa_1/CIN-SUM/positive | rise | crowbar_peak | 1.8 V | +3.10% | 0.24 | slew 213.7 ps, load 0.6881 fF | +131.71% | 12.41 | 0 of 36 | -3.27% | 0.32 |
| fa_1/CIN-SUM/positive | both | cycle_energy | 1.8 V | -0.66% | 0.07 | slew 40.22 ps, load 0.6881 fF | -41.02% | 4.10 | 6 of 36 | +9.24% | 0.92 |

Parked input: the VPWR current with one input at a level and the others at a sensitising state, within 10% or 1 uA, judged at 0.95 of nominal at levels 0.4, 0.5 and 0.6 and at each sweep's peak, and at the fitted supplies halfway between sweep levels around the peak.

| cell | states | supply | worst | bounds | at | within |
|---|---|---|---|---|---|---|
| inv_8 | 1 | 1.8 V | +0.02% | 0.00 | pin A at -, level 0.4405 of 1.8 V | 10 of 10 |
| inv_8 | 1 | 1.71 V | -4.51% | 0.45 | pin A at -, level 0.4430 of 1.71 V | 4 of 4 |
| inv_8 | 1 | 1.62 V | +0.02% | 0.00 | pin A at -, level 0.4415 of 1.62 V | 10 of 10 |
| nand3_2 | 3 | 1.8 V | -0.06% | 0.01 | pin B at A=1 C=1, level 0.4445 of 1.8 V | 30 of 30 |
| nand3_2 | 3 | 1.71 V | -4.46% | 0.36 | pin C at A=1 B=1, level 0.4490 of 1.71 V | 12 of 12 |
| nand3_2 | 3 | 1.62 V | -0.09% | 0.00 | pin C at A=1 B=1, level 0.4445 of 1.62 V | 30 of 30 |
| a21oi_1 | 5 | 1.8 V | -0.28% | 0.02 | pin A2 at A1=1 B1=0, level 0.4375 of 1.8 V | 50 of 50 |
| a21oi_1 | 5 | 1.71 V | -5.68% | 0.21 | pin A2 at A1=1 B1=0, level 0.4390 of 1.71 V | 20 of 20 |
| a21oi_1 | 5 | 1.62 V | -0.42% | 0.01 | pin A2 at A1=1 B1=0, level 0.4395 of 1.62 V | 50 of 50 |
| mux2i_1 | 6 | 1.8 V | -2.93% | 0.29 | pin S at A0=1 A1=0, level 0.4435 of 1.8 V | 60 of 60 |
| mux2i_1 | 6 | 1.71 V | -13.59% | 0.99 | pin S at A0=1 A1=0, level 0.4440 of 1.71 V | 24 of 24 |
| mux2i_1 | 6 | 1.62 V | -4.83% | 0.19 | pin S at A0=1 A1=0, level 0.4455 of 1.62 V | 60 of 60 |
| ebufn_4 | 3 | 1.8 V | -2.64% | 0.26 | pin A at TE_B=0, level 0.4445 of 1.8 V | 30 of 30 |
| ebufn_4 | 3 | 1.71 V | -8.28% | 0.83 | pin A at TE_B=0, level 0.4440 of 1.71 V | 12 of 12 |
| ebufn_4 | 3 | 1.62 V | -3.16% | 0.28 | pin A at TE_B=0, level 0.4465 of 1.62 V | 30 of 30 |
| fa_1 | 12 | 1.8 V | -35.90% | 3.59 | pin B at A=0 CIN=1, level 0.4285 of 1.8 V | 114 of 120 |
| fa_1 | 12 | 1.71 V | -74.81% | 7.48 | pin CIN at A=0 B=1, level 0.4350 of 1.71 V | 36 of 48 |
| fa_1 | 12 | 1.62 V | -17.51% | 0.85 | pin B at A=0 CIN=1, level 0.4375 of 1.62 V | 120 of 120 |
