Made by `ixsat fit --cells inv_8 nand3_2 a21oi_1 mux2i_1 ebufn_4 fa_1 --records-dir build/run --extract-dir build/extract --out build/model/params.json --records-commit a3a4af2 --report build/reports/holdout.md --supply-report build/reports/supply.md --errors build/reports/holdout_errors.csv`.

An arc answers supply-current questions when every calibrated hold-out figure at the fitted supplies is within its bound: crowbar energy and cycle energy within 10% or 2 fJ, crowbar peak within 10% or 1 uA (use case 2). The points at 0.95 of nominal are the droop result. The core's own errors and the plain interpolation of the records stand beside the calibrated answer; neither is a gate.

| arc | figure | use case 2 | droop |
|---|---|---|---|
| inv_8/A-Y | crowbar_energy | pass | pass |
| inv_8/A-Y | crowbar_peak | miss | miss |
| inv_8/A-Y | cycle_energy | pass | pass |
| nand3_2/A-Y | crowbar_energy | pass | pass |
| nand3_2/A-Y | crowbar_peak | pass | pass |
| nand3_2/A-Y | cycle_energy | pass | pass |
| nand3_2/B-Y | crowbar_energy | pass | pass |
| nand3_2/B-Y | crowbar_peak | pass | pass |
| nand3_2/B-Y | cycle_energy | pass | pass |
| nand3_2/C-Y | crowbar_energy | pass | pass |
| nand3_2/C-Y | crowbar_peak | pass | pass |
| nand3_2/C-Y | cycle_energy | pass | pass |
| a21oi_1/A1-Y | crowbar_energy | pass | pass |
| a21oi_1/A1-Y | crowbar_peak | pass | pass |
| a21oi_1/A1-Y | cycle_energy | pass | pass |
| a21oi_1/A2-Y | crowbar_energy | pass | pass |
| a21oi_1/A2-Y | crowbar_peak | pass | pass |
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
| ebufn_4/A-Z | crowbar_peak | miss | miss |
| ebufn_4/A-Z | cycle_energy | pass | pass |
| ebufn_4/TE_B-Z/enable | crowbar_energy | pass | pass |
| ebufn_4/TE_B-Z/enable | crowbar_peak | miss | miss |
| ebufn_4/TE_B-Z/enable | cycle_energy | pass | pass |
| fa_1/A-COUT | crowbar_energy | pass | pass |
| fa_1/A-COUT | crowbar_peak | pass | pass |
| fa_1/A-COUT | cycle_energy | pass | pass |
| fa_1/B-COUT | crowbar_energy | pass | pass |
| fa_1/B-COUT | crowbar_peak | pass | pass |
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
| inv_8/A-Y | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.220 to 0.294 bounds (crowbar weight 0.219, timing rms 1.272 bounds) | 46 of 228 | 46 of 228 | 78 of 228 | 78 of 228 | 97 of 114 | 97 of 114 |
| nand3_2/A-Y | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.005 to 0.005 bounds (crowbar weight 0.549, timing rms 0.882 bounds) | 151 of 228 | 151 of 228 | 132 of 228 | 132 of 228 | 57 of 114 | 57 of 114 |
| nand3_2/B-Y | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.068 to 0.069 bounds (crowbar weight 1.09, timing rms 0.905 bounds) | 152 of 228 | 152 of 228 | 194 of 228 | 194 of 228 | 38 of 114 | 38 of 114 |
| nand3_2/C-Y | timing only: refused, the worst timing at 1.62 V rises from 0.530 to 0.532 bounds (crowbar weight 1.75, timing rms 1.361 bounds) | 175 of 228 | 175 of 228 | 206 of 228 | 206 of 228 | 34 of 114 | 34 of 114 |
| a21oi_1/A1-Y | timing only: refused, the worst cycle_energy at 1.8 V rises from 0.086 to 0.086 bounds (crowbar weight 3.05, timing rms 0.878 bounds) | 228 of 228 | 228 of 228 | 223 of 228 | 223 of 228 | 19 of 114 | 19 of 114 |
| a21oi_1/A2-Y | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.008 to 0.008 bounds (crowbar weight 2.48, timing rms 1.129 bounds) | 224 of 228 | 224 of 228 | 225 of 228 | 225 of 228 | 19 of 114 | 19 of 114 |
| a21oi_1/B1-Y | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.024 to 0.035 bounds (crowbar weight 0.896, timing rms 1.121 bounds) | 205 of 228 | 205 of 228 | 140 of 228 | 140 of 228 | 32 of 114 | 32 of 114 |
| mux2i_1/A0-Y | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.013 to 0.014 bounds (crowbar weight 0.857, timing rms 0.595 bounds) | 228 of 228 | 228 of 228 | 171 of 228 | 171 of 228 | 27 of 114 | 27 of 114 |
| mux2i_1/A1-Y | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.004 to 0.004 bounds (crowbar weight 1.43, timing rms 0.575 bounds) | 228 of 228 | 228 of 228 | 220 of 228 | 220 of 228 | 19 of 114 | 19 of 114 |
| mux2i_1/S-Y/positive | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.026 to 0.026 bounds (crowbar weight 0.275, timing rms 1.178 bounds) | 149 of 228 | 149 of 228 | 19 of 228 | 19 of 228 | 0 of 114 | 0 of 114 |
| mux2i_1/S-Y/negative | joint fit | 173 of 228 | 173 of 228 | 0 of 228 | 0 of 228 | 0 of 114 | 0 of 114 |
| ebufn_4/A-Z | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.132 to 0.132 bounds (crowbar weight 0.461, timing rms 1.828 bounds) | 0 of 228 | 0 of 228 | 26 of 228 | 26 of 228 | 19 of 114 | 19 of 114 |
| ebufn_4/TE_B-Z/enable | timing only, no opposing network | 0 of 228 | 0 of 228 | 0 of 228 | 0 of 228 | 0 of 114 | 0 of 114 |
| fa_1/A-COUT | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.098 to 0.108 bounds (crowbar weight 0.555, timing rms 1.487 bounds) | 137 of 228 | 137 of 228 | 133 of 228 | 133 of 228 | 0 of 114 | 0 of 114 |
| fa_1/B-COUT | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.105 to 0.116 bounds (crowbar weight 0.603, timing rms 1.452 bounds) | 135 of 228 | 135 of 228 | 155 of 228 | 155 of 228 | 0 of 114 | 0 of 114 |
| fa_1/CIN-COUT | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.105 to 0.118 bounds (crowbar weight 0.736, timing rms 1.498 bounds) | 146 of 228 | 146 of 228 | 160 of 228 | 160 of 228 | 0 of 114 | 0 of 114 |
| fa_1/A-SUM/positive | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.108 to 0.120 bounds (crowbar weight 0.519, timing rms 1.244 bounds) | 125 of 228 | 125 of 228 | 159 of 228 | 159 of 228 | 19 of 114 | 19 of 114 |
| fa_1/B-SUM/positive | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.114 to 0.131 bounds (crowbar weight 0.657, timing rms 1.229 bounds) | 135 of 228 | 135 of 228 | 173 of 228 | 173 of 228 | 19 of 114 | 19 of 114 |
| fa_1/CIN-SUM/positive | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.123 to 0.138 bounds (crowbar weight 0.503, timing rms 1.332 bounds) | 132 of 228 | 132 of 228 | 139 of 228 | 139 of 228 | 19 of 114 | 19 of 114 |

Worst error per arc, output edge, figure and supply:

| arc | edge | figure | supply | calibrated worst | bounds | at | core worst | bounds | core within | plain interpolation worst | bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8/A-Y | fall | crowbar_energy | 1.62 V | -4.57% | 0.12 | slew 1136 ps, load 124.2 fF | +102.54% | 3.64 | 11 of 36 | -3.30% | 0.03 |
| inv_8/A-Y | rise | crowbar_energy | 1.62 V | +6.95% | 0.16 | slew 1136 ps, load 677.5 fF | +103.77% | 3.63 | 7 of 36 | -4.75% | 0.03 |
| inv_8/A-Y | fall | crowbar_peak | 1.62 V | -200.30% | 3.00 | slew 1136 ps, load 124.2 fF | +134.98% | 8.30 | 19 of 36 | +4.33% | 0.04 |
| inv_8/A-Y | rise | crowbar_peak | 1.62 V | +88.46% | 0.17 | slew 1136 ps, load 677.5 fF | +141.28% | 8.81 | 19 of 36 | +14.32% | 0.06 |
| inv_8/A-Y | both | cycle_energy | 1.62 V | +0.12% | 0.01 | slew 13.21 ps, load 0.7642 fF | -21.62% | 2.16 | 30 of 36 | +1.09% | 0.11 |
| inv_8/A-Y | fall | crowbar_energy | 1.71 V (droop) | +27.49% | 0.20 | slew 1500 ps, load 0.7642 fF | +297.29% | 4.42 | 10 of 42 | +203.35% | 1.45 |
| inv_8/A-Y | rise | crowbar_energy | 1.71 V (droop) | -11.86% | 0.22 | slew 1500 ps, load 124.2 fF | +6385.84% | 4.68 | 5 of 42 | +173.02% | 1.40 |
| inv_8/A-Y | fall | crowbar_peak | 1.71 V (droop) | -587.44% | 1.44 | slew 70.19 ps, load 4.17 fF | +188.32% | 14.30 | 13 of 42 | +41.40% | 3.14 |
| inv_8/A-Y | rise | crowbar_peak | 1.71 V (droop) | -7383.41% | 2.16 | slew 70.19 ps, load 0.7642 fF | +244.92% | 16.98 | 13 of 42 | +50.90% | 3.53 |
| inv_8/A-Y | both | cycle_energy | 1.71 V (droop) | +1.43% | 0.14 | slew 1500 ps, load 0.7642 fF | -20.39% | 2.04 | 36 of 42 | +12.03% | 1.20 |
| inv_8/A-Y | fall | crowbar_energy | 1.8 V | -7.29% | 0.03 | slew 13.21 ps, load 53.15 fF | +1093.98% | 5.28 | 9 of 36 | +1.75% | 0.05 |
| inv_8/A-Y | rise | crowbar_energy | 1.8 V | -3.60% | 0.04 | slew 13.21 ps, load 53.15 fF | +318.11% | 5.78 | 4 of 36 | +1.73% | 0.05 |
| inv_8/A-Y | fall | crowbar_peak | 1.8 V | -281.05% | 0.53 | slew 40.22 ps, load 0.7642 fF | +182.67% | 18.27 | 5 of 36 | +11.48% | 0.17 |
| inv_8/A-Y | rise | crowbar_peak | 1.8 V | -144844412.61% | 1.31 | slew 13.21 ps, load 4.17 fF | +249.23% | 24.92 | 9 of 36 | +9.85% | 0.20 |
| inv_8/A-Y | both | cycle_energy | 1.8 V | +0.18% | 0.02 | slew 13.21 ps, load 0.7642 fF | -19.26% | 1.93 | 31 of 36 | +1.09% | 0.11 |
| nand3_2/A-Y | fall | crowbar_energy | 1.62 V | -0.57% | 0.00 | slew 1136 ps, load 5.691 fF | +93.66% | 0.62 | 36 of 36 | +1.73% | 0.01 |
| nand3_2/A-Y | rise | crowbar_energy | 1.62 V | -0.81% | 0.01 | slew 70.19 ps, load 183.7 fF | +89.94% | 1.32 | 21 of 36 | +0.90% | 0.01 |
| nand3_2/A-Y | fall | crowbar_peak | 1.62 V | -28.93% | 0.04 | slew 372.9 ps, load 5.691 fF | +295.08% | 3.01 | 28 of 36 | +3.73% | 0.01 |
| nand3_2/A-Y | rise | crowbar_peak | 1.62 V | +230.29% | 0.31 | slew 13.21 ps, load 183.7 fF | +676.60% | 2.95 | 22 of 36 | +230.29% | 0.31 |
| nand3_2/A-Y | both | cycle_energy | 1.62 V | -0.09% | 0.01 | slew 13.21 ps, load 2.841 fF | -38.55% | 3.02 | 18 of 36 | +3.13% | 0.31 |
| nand3_2/A-Y | fall | crowbar_energy | 1.71 V (droop) | -6.89% | 0.04 | slew 1136 ps, load 22.84 fF | +905.96% | 1.12 | 39 of 42 | +215.58% | 0.27 |
| nand3_2/A-Y | rise | crowbar_energy | 1.71 V (droop) | -2.14% | 0.03 | slew 1136 ps, load 22.84 fF | +192.87% | 1.86 | 13 of 42 | +28.56% | 0.28 |
| nand3_2/A-Y | fall | crowbar_peak | 1.71 V (droop) | -3380.11% | 0.25 | slew 70.19 ps, load 0.7077 fF | +153.40% | 4.83 | 26 of 42 | +21.60% | 0.68 |
| nand3_2/A-Y | rise | crowbar_peak | 1.71 V (droop) | -1060.43% | 0.49 | slew 213.7 ps, load 0.7077 fF | +149.74% | 4.46 | 19 of 42 | +25.49% | 0.76 |
| nand3_2/A-Y | both | cycle_energy | 1.71 V (droop) | -0.31% | 0.03 | slew 1136 ps, load 5.691 fF | -38.56% | 3.35 | 21 of 42 | +6.57% | 0.60 |
| nand3_2/A-Y | fall | crowbar_energy | 1.8 V | -5.94% | 0.02 | slew 1136 ps, load 183.7 fF | +663.77% | 1.32 | 32 of 36 | +25.24% | 0.05 |
| nand3_2/A-Y | rise | crowbar_energy | 1.8 V | -1.18% | 0.02 | slew 1136 ps, load 22.84 fF | +299.61% | 2.12 | 10 of 36 | +6.96% | 0.05 |
| nand3_2/A-Y | fall | crowbar_peak | 1.8 V | -1294.47% | 0.14 | slew 70.19 ps, load 5.691 fF | +102.80% | 5.88 | 22 of 36 | +5.54% | 0.04 |
| nand3_2/A-Y | rise | crowbar_peak | 1.8 V | +1241.75% | 0.50 | slew 372.9 ps, load 2.841 fF | +906.29% | 6.00 | 15 of 36 | +1218.66% | 0.49 |
| nand3_2/A-Y | both | cycle_energy | 1.8 V | -0.14% | 0.01 | slew 1136 ps, load 0.7077 fF | -38.55% | 3.69 | 18 of 36 | +3.13% | 0.31 |
| nand3_2/B-Y | fall | crowbar_energy | 1.62 V | +11.07% | 0.01 | slew 13.21 ps, load 5.691 fF | -146.76% | 1.14 | 32 of 36 | -4.43% | 0.01 |
| nand3_2/B-Y | rise | crowbar_energy | 1.62 V | +2.41% | 0.02 | slew 40.22 ps, load 183.7 fF | +75.84% | 0.97 | 36 of 36 | +2.25% | 0.02 |
| nand3_2/B-Y | fall | crowbar_peak | 1.62 V | +3.73% | 0.01 | slew 1136 ps, load 2.841 fF | -100.00% | 0.22 | 36 of 36 | +3.45% | 0.01 |
| nand3_2/B-Y | rise | crowbar_peak | 1.62 V | +286.97% | 0.47 | slew 70.19 ps, load 183.7 fF | -100.00% | 2.10 | 27 of 36 | +286.97% | 0.47 |
| nand3_2/B-Y | both | cycle_energy | 1.62 V | -0.43% | 0.04 | slew 213.7 ps, load 2.841 fF | -65.63% | 6.29 | 12 of 36 | +3.10% | 0.31 |
| nand3_2/B-Y | fall | crowbar_energy | 1.71 V (droop) | -9.62% | 0.07 | slew 1500 ps, load 5.691 fF | -195.63% | 1.31 | 31 of 42 | +29.94% | 0.20 |
| nand3_2/B-Y | rise | crowbar_energy | 1.71 V (droop) | +4.10% | 0.07 | slew 1500 ps, load 45.77 fF | +73.94% | 1.10 | 17 of 42 | +20.28% | 0.25 |
| nand3_2/B-Y | fall | crowbar_peak | 1.71 V (droop) | -648.56% | 0.64 | slew 372.9 ps, load 0.7077 fF | +53.99% | 0.71 | 42 of 42 | +62.61% | 0.82 |
| nand3_2/B-Y | rise | crowbar_peak | 1.71 V (droop) | -24.42% | 0.57 | slew 1500 ps, load 0.7077 fF | -100.00% | 2.49 | 30 of 42 | +57.84% | 0.81 |
| nand3_2/B-Y | both | cycle_energy | 1.71 V (droop) | -0.49% | 0.05 | slew 1500 ps, load 2.841 fF | -66.36% | 6.64 | 14 of 42 | +4.63% | 0.46 |
| nand3_2/B-Y | fall | crowbar_energy | 1.8 V | +3.85% | 0.02 | slew 1136 ps, load 0.7077 fF | -209.67% | 1.20 | 27 of 36 | +7.49% | 0.04 |
| nand3_2/B-Y | rise | crowbar_energy | 1.8 V | +2.29% | 0.02 | slew 1136 ps, load 0.7077 fF | +82.78% | 1.23 | 9 of 36 | +4.22% | 0.05 |
| nand3_2/B-Y | fall | crowbar_peak | 1.8 V | -175.97% | 0.14 | slew 213.7 ps, load 0.7077 fF | +86.43% | 2.56 | 32 of 36 | +7.52% | 0.03 |
| nand3_2/B-Y | rise | crowbar_peak | 1.8 V | +277.48% | 0.62 | slew 70.19 ps, load 183.7 fF | -100.00% | 2.88 | 27 of 36 | +277.48% | 0.62 |
| nand3_2/B-Y | both | cycle_energy | 1.8 V | -0.50% | 0.05 | slew 40.22 ps, load 0.7077 fF | -63.44% | 6.34 | 12 of 36 | +3.09% | 0.31 |
| nand3_2/C-Y | fall | crowbar_energy | 1.62 V | +12.81% | 0.01 | slew 13.21 ps, load 2.841 fF | -224.81% | 1.70 | 24 of 36 | -4.54% | 0.01 |
| nand3_2/C-Y | rise | crowbar_energy | 1.62 V | +6.76% | 0.02 | slew 70.19 ps, load 183.7 fF | -81.50% | 0.55 | 36 of 36 | +5.42% | 0.02 |
| nand3_2/C-Y | fall | crowbar_peak | 1.62 V | +4.94% | 0.01 | slew 1136 ps, load 2.841 fF | -100.00% | 0.11 | 36 of 36 | +4.68% | 0.01 |
| nand3_2/C-Y | rise | crowbar_peak | 1.62 V | +3.71% | 0.01 | slew 1136 ps, load 22.84 fF | -100.00% | 0.66 | 36 of 36 | +3.71% | 0.01 |
| nand3_2/C-Y | both | cycle_energy | 1.62 V | -0.78% | 0.08 | slew 213.7 ps, load 2.841 fF | -69.51% | 6.95 | 11 of 36 | +3.07% | 0.31 |
| nand3_2/C-Y | fall | crowbar_energy | 1.71 V (droop) | -9.75% | 0.07 | slew 1500 ps, load 5.691 fF | -257.24% | 1.91 | 23 of 42 | +20.46% | 0.15 |
| nand3_2/C-Y | rise | crowbar_energy | 1.71 V (droop) | +20.63% | 0.10 | slew 1500 ps, load 22.84 fF | -524.63% | 1.17 | 39 of 42 | +112.53% | 0.25 |
| nand3_2/C-Y | fall | crowbar_peak | 1.71 V (droop) | -1718.14% | 0.74 | slew 372.9 ps, load 0.7077 fF | +100.68% | 0.77 | 42 of 42 | +91.43% | 0.70 |
| nand3_2/C-Y | rise | crowbar_peak | 1.71 V (droop) | -20.70% | 0.55 | slew 1500 ps, load 0.7077 fF | -92.48% | 2.45 | 34 of 42 | +30.40% | 0.80 |
| nand3_2/C-Y | both | cycle_energy | 1.71 V (droop) | -0.78% | 0.08 | slew 213.7 ps, load 2.841 fF | -70.93% | 7.09 | 12 of 42 | +3.58% | 0.36 |
| nand3_2/C-Y | fall | crowbar_energy | 1.8 V | +3.02% | 0.02 | slew 1136 ps, load 0.7077 fF | -255.82% | 1.83 | 21 of 36 | +4.94% | 0.04 |
| nand3_2/C-Y | rise | crowbar_energy | 1.8 V | +7.22% | 0.03 | slew 40.22 ps, load 183.7 fF | -2262.19% | 1.42 | 32 of 36 | +71.65% | 0.04 |
| nand3_2/C-Y | fall | crowbar_peak | 1.8 V | -420.43% | 0.11 | slew 213.7 ps, load 2.841 fF | +159.06% | 3.01 | 30 of 36 | +2.04% | 0.04 |
| nand3_2/C-Y | rise | crowbar_peak | 1.8 V | +12.00% | 0.05 | slew 213.7 ps, load 0.7077 fF | -58.46% | 2.80 | 28 of 36 | +12.00% | 0.05 |
| nand3_2/C-Y | both | cycle_energy | 1.8 V | -0.95% | 0.10 | slew 40.22 ps, load 0.7077 fF | -68.42% | 6.84 | 11 of 36 | +3.06% | 0.31 |
| a21oi_1/A1-Y | fall | crowbar_energy | 1.62 V | +3.76% | 0.00 | slew 40.22 ps, load 56.18 fF | +76.34% | 0.13 | 36 of 36 | +3.34% | 0.00 |
| a21oi_1/A1-Y | rise | crowbar_energy | 1.62 V | +1.00% | 0.01 | slew 1136 ps, load 2.005 fF | +96.50% | 0.37 | 36 of 36 | +1.02% | 0.01 |
| a21oi_1/A1-Y | fall | crowbar_peak | 1.62 V | +7.33% | 0.00 | slew 372.9 ps, load 0.6601 fF | -100.00% | 0.31 | 36 of 36 | +7.33% | 0.00 |
| a21oi_1/A1-Y | rise | crowbar_peak | 1.62 V | +575.09% | 0.15 | slew 13.21 ps, load 0.6601 fF | -100.00% | 0.11 | 36 of 36 | +575.09% | 0.15 |
| a21oi_1/A1-Y | both | cycle_energy | 1.62 V | -1.27% | 0.07 | slew 40.22 ps, load 0.6601 fF | -76.89% | 5.54 | 6 of 36 | +1.90% | 0.19 |
| a21oi_1/A1-Y | fall | crowbar_energy | 1.71 V (droop) | +20.22% | 0.05 | slew 1500 ps, load 3.494 fF | -118.53% | 0.27 | 42 of 42 | +47.11% | 0.11 |
| a21oi_1/A1-Y | rise | crowbar_energy | 1.71 V (droop) | -1.59% | 0.01 | slew 1500 ps, load 0.6601 fF | +95.86% | 0.42 | 42 of 42 | +8.68% | 0.08 |
| a21oi_1/A1-Y | fall | crowbar_peak | 1.71 V (droop) | -21.03% | 0.24 | slew 1500 ps, load 0.6601 fF | -100.00% | 1.15 | 40 of 42 | +28.38% | 0.33 |
| a21oi_1/A1-Y | rise | crowbar_peak | 1.71 V (droop) | -1086.99% | 0.35 | slew 1136 ps, load 0.6601 fF | -100.00% | 0.11 | 42 of 42 | +596.08% | 0.49 |
| a21oi_1/A1-Y | both | cycle_energy | 1.71 V (droop) | +0.90% | 0.06 | slew 1500 ps, load 0.6601 fF | -104.18% | 6.63 | 7 of 42 | +2.22% | 0.22 |
| a21oi_1/A1-Y | fall | crowbar_energy | 1.8 V | +3.67% | 0.01 | slew 40.22 ps, load 56.18 fF | -287.20% | 0.36 | 36 of 36 | +1.21% | 0.01 |
| a21oi_1/A1-Y | rise | crowbar_energy | 1.8 V | +2.24% | 0.02 | slew 1136 ps, load 2.005 fF | +95.33% | 0.46 | 36 of 36 | +2.38% | 0.02 |
| a21oi_1/A1-Y | fall | crowbar_peak | 1.8 V | +10.96% | 0.02 | slew 213.7 ps, load 0.6601 fF | -59.81% | 1.29 | 33 of 36 | +10.96% | 0.02 |
| a21oi_1/A1-Y | rise | crowbar_peak | 1.8 V | +384.73% | 0.15 | slew 40.22 ps, load 0.6601 fF | +131.26% | 0.66 | 36 of 36 | +384.73% | 0.15 |
| a21oi_1/A1-Y | both | cycle_energy | 1.8 V | -1.14% | 0.09 | slew 13.21 ps, load 0.6601 fF | -101.87% | 7.46 | 6 of 36 | +1.89% | 0.19 |
| a21oi_1/A2-Y | fall | crowbar_energy | 1.62 V | +5.39% | 0.01 | slew 40.22 ps, load 0.6601 fF | -159.86% | 0.55 | 36 of 36 | +3.46% | 0.00 |
| a21oi_1/A2-Y | rise | crowbar_energy | 1.62 V | +4.85% | 0.01 | slew 40.22 ps, load 3.494 fF | -237.96% | 0.75 | 36 of 36 | +2.62% | 0.01 |
| a21oi_1/A2-Y | fall | crowbar_peak | 1.62 V | +9.26% | 0.00 | slew 372.9 ps, load 0.6601 fF | -100.00% | 0.10 | 36 of 36 | +9.26% | 0.00 |
| a21oi_1/A2-Y | rise | crowbar_peak | 1.62 V | +97052968.10% | 0.14 | slew 13.21 ps, load 0.6601 fF | -100.00% | 0.06 | 36 of 36 | +97052968.10% | 0.14 |
| a21oi_1/A2-Y | both | cycle_energy | 1.62 V | -1.27% | 0.09 | slew 40.22 ps, load 0.6601 fF | -100.26% | 6.58 | 6 of 36 | +1.88% | 0.19 |
| a21oi_1/A2-Y | fall | crowbar_energy | 1.71 V (droop) | +27.42% | 0.09 | slew 1500 ps, load 0.6601 fF | -252.24% | 0.80 | 42 of 42 | +25.29% | 0.08 |
| a21oi_1/A2-Y | rise | crowbar_energy | 1.71 V (droop) | +23.35% | 0.08 | slew 1500 ps, load 2.005 fF | -302.83% | 0.95 | 42 of 42 | +21.64% | 0.07 |
| a21oi_1/A2-Y | fall | crowbar_peak | 1.71 V (droop) | +57.94% | 0.34 | slew 1500 ps, load 0.6601 fF | -100.00% | 0.59 | 42 of 42 | +57.94% | 0.34 |
| a21oi_1/A2-Y | rise | crowbar_peak | 1.71 V (droop) | +124.55% | 0.36 | slew 1500 ps, load 0.6601 fF | -100.00% | 0.29 | 42 of 42 | +124.55% | 0.36 |
| a21oi_1/A2-Y | both | cycle_energy | 1.71 V (droop) | +2.45% | 0.18 | slew 1500 ps, load 0.6601 fF | -103.08% | 7.75 | 7 of 42 | +2.17% | 0.22 |
| a21oi_1/A2-Y | fall | crowbar_energy | 1.8 V | +4.91% | 0.01 | slew 40.22 ps, load 0.6601 fF | -364.86% | 1.03 | 35 of 36 | +3.36% | 0.01 |
| a21oi_1/A2-Y | rise | crowbar_energy | 1.8 V | +6.28% | 0.02 | slew 1136 ps, load 2.005 fF | -359.53% | 1.14 | 33 of 36 | +6.40% | 0.02 |
| a21oi_1/A2-Y | fall | crowbar_peak | 1.8 V | +7.71% | 0.02 | slew 372.9 ps, load 0.6601 fF | -100.00% | 1.30 | 33 of 36 | +7.71% | 0.02 |
| a21oi_1/A2-Y | rise | crowbar_peak | 1.8 V | +89666750.09% | 0.15 | slew 40.22 ps, load 0.6601 fF | -100.00% | 0.76 | 36 of 36 | +89666750.09% | 0.15 |
| a21oi_1/A2-Y | both | cycle_energy | 1.8 V | -1.20% | 0.10 | slew 40.22 ps, load 0.6601 fF | -104.28% | 8.95 | 6 of 36 | +1.87% | 0.19 |
| a21oi_1/B1-Y | fall | crowbar_energy | 1.62 V | -1.27% | 0.01 | slew 40.22 ps, load 3.494 fF | +158.44% | 1.19 | 33 of 36 | -1.29% | 0.01 |
| a21oi_1/B1-Y | rise | crowbar_energy | 1.62 V | -1.30% | 0.00 | slew 372.9 ps, load 10.61 fF | -83.24% | 0.28 | 36 of 36 | -4.57% | 0.00 |
| a21oi_1/B1-Y | fall | crowbar_peak | 1.62 V | -9.24% | 0.19 | slew 40.22 ps, load 2.005 fF | +429.47% | 2.22 | 21 of 36 | -8.31% | 0.17 |
| a21oi_1/B1-Y | rise | crowbar_peak | 1.62 V | -2143.98% | 0.08 | slew 213.7 ps, load 0.6601 fF | +565.94% | 2.09 | 32 of 36 | +14.24% | 0.01 |
| a21oi_1/B1-Y | both | cycle_energy | 1.62 V | -0.64% | 0.03 | slew 40.22 ps, load 0.6601 fF | -32.67% | 2.86 | 11 of 36 | +1.91% | 0.19 |
| a21oi_1/B1-Y | fall | crowbar_energy | 1.71 V (droop) | +4.46% | 0.02 | slew 1500 ps, load 0.6601 fF | +313.81% | 1.71 | 31 of 42 | +23.83% | 0.13 |
| a21oi_1/B1-Y | rise | crowbar_energy | 1.71 V (droop) | -5.77% | 0.02 | slew 1500 ps, load 56.18 fF | +498.25% | 0.63 | 42 of 42 | +88.99% | 0.11 |
| a21oi_1/B1-Y | fall | crowbar_peak | 1.71 V (droop) | +52.66% | 0.34 | slew 1136 ps, load 3.494 fF | +218.76% | 3.05 | 16 of 42 | +72.79% | 0.47 |
| a21oi_1/B1-Y | rise | crowbar_peak | 1.71 V (droop) | +13.25% | 0.18 | slew 1500 ps, load 0.6601 fF | +219.92% | 2.96 | 30 of 42 | +24.37% | 0.33 |
| a21oi_1/B1-Y | both | cycle_energy | 1.71 V (droop) | +0.71% | 0.04 | slew 1500 ps, load 0.6601 fF | -42.21% | 3.22 | 12 of 42 | +4.56% | 0.27 |
| a21oi_1/B1-Y | fall | crowbar_energy | 1.8 V | -1.34% | 0.01 | slew 40.22 ps, load 3.494 fF | +399.03% | 1.77 | 27 of 36 | -1.21% | 0.01 |
| a21oi_1/B1-Y | rise | crowbar_energy | 1.8 V | -1.83% | 0.01 | slew 372.9 ps, load 10.61 fF | +18174.79% | 0.60 | 36 of 36 | -3.86% | 0.01 |
| a21oi_1/B1-Y | fall | crowbar_peak | 1.8 V | -15.83% | 0.27 | slew 40.22 ps, load 0.6601 fF | +120.18% | 3.17 | 13 of 36 | -12.93% | 0.22 |
| a21oi_1/B1-Y | rise | crowbar_peak | 1.8 V | -42.69% | 0.07 | slew 372.9 ps, load 18.5 fF | +124.25% | 3.11 | 28 of 36 | +13.90% | 0.03 |
| a21oi_1/B1-Y | both | cycle_energy | 1.8 V | -0.66% | 0.04 | slew 40.22 ps, load 0.6601 fF | -42.60% | 3.61 | 9 of 36 | +1.91% | 0.19 |
| mux2i_1/A0-Y | fall | crowbar_energy | 1.62 V | +0.31% | 0.00 | slew 1136 ps, load 0.6573 fF | +90.57% | 0.43 | 36 of 36 | +0.72% | 0.01 |
| mux2i_1/A0-Y | rise | crowbar_energy | 1.62 V | -0.49% | 0.00 | slew 40.22 ps, load 0.6573 fF | +91.94% | 0.31 | 36 of 36 | -1.39% | 0.01 |
| mux2i_1/A0-Y | fall | crowbar_peak | 1.62 V | +29.14% | 0.10 | slew 372.9 ps, load 10.13 fF | -100.00% | 2.26 | 26 of 36 | +29.14% | 0.10 |
| mux2i_1/A0-Y | rise | crowbar_peak | 1.62 V | +19.41% | 0.07 | slew 13.21 ps, load 17.5 fF | -100.00% | 1.29 | 32 of 36 | +19.41% | 0.07 |
| mux2i_1/A0-Y | both | cycle_energy | 1.62 V | -0.49% | 0.03 | slew 40.22 ps, load 0.6573 fF | -43.15% | 2.98 | 10 of 36 | +1.83% | 0.18 |
| mux2i_1/A0-Y | fall | crowbar_energy | 1.71 V (droop) | +2.01% | 0.01 | slew 1500 ps, load 0.6573 fF | +89.40% | 0.49 | 42 of 42 | +16.14% | 0.11 |
| mux2i_1/A0-Y | rise | crowbar_energy | 1.71 V (droop) | +1.30% | 0.01 | slew 1136 ps, load 52.24 fF | +86.43% | 0.35 | 42 of 42 | +18.38% | 0.10 |
| mux2i_1/A0-Y | fall | crowbar_peak | 1.71 V (droop) | +29.70% | 0.25 | slew 1500 ps, load 0.6573 fF | -100.00% | 2.50 | 29 of 42 | +55.98% | 0.48 |
| mux2i_1/A0-Y | rise | crowbar_peak | 1.71 V (droop) | -78.59% | 0.20 | slew 372.9 ps, load 0.6573 fF | -100.00% | 1.56 | 35 of 42 | +309.94% | 0.39 |
| mux2i_1/A0-Y | both | cycle_energy | 1.71 V (droop) | +0.54% | 0.03 | slew 1500 ps, load 0.6573 fF | -42.34% | 3.47 | 10 of 42 | +2.93% | 0.29 |
| mux2i_1/A0-Y | fall | crowbar_energy | 1.8 V | +1.16% | 0.01 | slew 1136 ps, load 0.6573 fF | +88.31% | 0.56 | 36 of 36 | +3.70% | 0.02 |
| mux2i_1/A0-Y | rise | crowbar_energy | 1.8 V | -0.55% | 0.00 | slew 40.22 ps, load 0.6573 fF | +84.96% | 0.39 | 36 of 36 | +3.89% | 0.02 |
| mux2i_1/A0-Y | fall | crowbar_peak | 1.8 V | -4.78% | 0.13 | slew 40.22 ps, load 0.6573 fF | -100.00% | 2.70 | 22 of 36 | -4.78% | 0.13 |
| mux2i_1/A0-Y | rise | crowbar_peak | 1.8 V | +40.37% | 0.09 | slew 13.21 ps, load 52.24 fF | -100.00% | 1.84 | 27 of 36 | +40.37% | 0.09 |
| mux2i_1/A0-Y | both | cycle_energy | 1.8 V | -0.64% | 0.04 | slew 40.22 ps, load 0.6573 fF | -40.97% | 3.84 | 7 of 36 | +1.84% | 0.18 |
| mux2i_1/A1-Y | fall | crowbar_energy | 1.62 V | +0.42% | 0.00 | slew 1136 ps, load 0.6573 fF | +92.19% | 0.48 | 36 of 36 | +0.63% | 0.01 |
| mux2i_1/A1-Y | rise | crowbar_energy | 1.62 V | +0.45% | 0.00 | slew 1136 ps, load 0.6573 fF | +91.57% | 0.32 | 36 of 36 | -1.43% | 0.01 |
| mux2i_1/A1-Y | fall | crowbar_peak | 1.62 V | +1413.39% | 0.02 | slew 1136 ps, load 0.6573 fF | -100.00% | 0.13 | 36 of 36 | +1574.87% | 0.02 |
| mux2i_1/A1-Y | rise | crowbar_peak | 1.62 V | +25.68% | 0.08 | slew 13.21 ps, load 17.5 fF | -100.00% | 0.90 | 36 of 36 | +25.68% | 0.08 |
| mux2i_1/A1-Y | both | cycle_energy | 1.62 V | -0.62% | 0.04 | slew 40.22 ps, load 0.6573 fF | -63.54% | 3.45 | 6 of 36 | +1.82% | 0.18 |
| mux2i_1/A1-Y | fall | crowbar_energy | 1.71 V (droop) | +1.29% | 0.01 | slew 1136 ps, load 17.5 fF | +91.06% | 0.55 | 42 of 42 | +12.42% | 0.10 |
| mux2i_1/A1-Y | rise | crowbar_energy | 1.71 V (droop) | +2.23% | 0.02 | slew 1500 ps, load 52.24 fF | +85.77% | 0.36 | 42 of 42 | +16.28% | 0.10 |
| mux2i_1/A1-Y | fall | crowbar_peak | 1.71 V (droop) | -7243.09% | 0.29 | slew 372.9 ps, load 0.6573 fF | +121.07% | 0.45 | 42 of 42 | +95.26% | 0.35 |
| mux2i_1/A1-Y | rise | crowbar_peak | 1.71 V (droop) | -52.78% | 0.08 | slew 372.9 ps, load 0.6573 fF | -100.00% | 1.09 | 39 of 42 | +307.25% | 0.36 |
| mux2i_1/A1-Y | both | cycle_energy | 1.71 V (droop) | -0.49% | 0.03 | slew 40.22 ps, load 0.6573 fF | -49.49% | 4.20 | 7 of 42 | +2.82% | 0.28 |
| mux2i_1/A1-Y | fall | crowbar_energy | 1.8 V | +1.40% | 0.01 | slew 1136 ps, load 0.6573 fF | +89.96% | 0.62 | 36 of 36 | +2.78% | 0.02 |
| mux2i_1/A1-Y | rise | crowbar_energy | 1.8 V | +1.39% | 0.01 | slew 1136 ps, load 0.6573 fF | +84.23% | 0.40 | 36 of 36 | +3.36% | 0.02 |
| mux2i_1/A1-Y | fall | crowbar_peak | 1.8 V | -650.16% | 0.05 | slew 213.7 ps, load 3.391 fF | +52.61% | 0.75 | 36 of 36 | +1048.13% | 0.05 |
| mux2i_1/A1-Y | rise | crowbar_peak | 1.8 V | -18.70% | 0.07 | slew 13.21 ps, load 52.24 fF | -100.00% | 1.29 | 31 of 36 | -18.70% | 0.07 |
| mux2i_1/A1-Y | both | cycle_energy | 1.8 V | -0.79% | 0.06 | slew 40.22 ps, load 0.6573 fF | -61.28% | 4.67 | 6 of 36 | +1.83% | 0.18 |
| mux2i_1/S-Y/positive | fall | crowbar_energy | 1.62 V | +3.33% | 0.01 | slew 1136 ps, load 10.13 fF | -804.67% | 0.97 | 36 of 36 | +3.76% | 0.01 |
| mux2i_1/S-Y/positive | rise | crowbar_energy | 1.62 V | +4.25% | 0.01 | slew 13.21 ps, load 52.24 fF | -441.56% | 1.19 | 21 of 36 | +3.68% | 0.01 |
| mux2i_1/S-Y/positive | fall | crowbar_peak | 1.62 V | -14.88% | 0.49 | slew 372.9 ps, load 1.963 fF | -100.00% | 10.00 | 1 of 36 | -14.88% | 0.49 |
| mux2i_1/S-Y/positive | rise | crowbar_peak | 1.62 V | +12.72% | 1.27 | slew 40.22 ps, load 17.5 fF | -100.00% | 10.00 | 4 of 36 | +12.72% | 1.27 |
| mux2i_1/S-Y/positive | both | cycle_energy | 1.62 V | -0.29% | 0.03 | slew 40.22 ps, load 0.6573 fF | -103.47% | 10.35 | 0 of 36 | +1.68% | 0.17 |
| mux2i_1/S-Y/positive | fall | crowbar_energy | 1.71 V (droop) | +9.01% | 0.02 | slew 213.7 ps, load 0.6573 fF | -1259.83% | 1.24 | 37 of 42 | -3.74% | 0.01 |
| mux2i_1/S-Y/positive | rise | crowbar_energy | 1.71 V (droop) | +8.31% | 0.03 | slew 13.21 ps, load 52.24 fF | -488.06% | 1.46 | 19 of 42 | +5.53% | 0.02 |
| mux2i_1/S-Y/positive | fall | crowbar_peak | 1.71 V (droop) | +6.61% | 0.55 | slew 40.22 ps, load 0.6573 fF | -100.00% | 10.00 | 3 of 42 | +6.61% | 0.55 |
| mux2i_1/S-Y/positive | rise | crowbar_peak | 1.71 V (droop) | +13.54% | 1.35 | slew 13.21 ps, load 52.24 fF | -100.00% | 10.00 | 8 of 42 | +13.54% | 1.35 |
| mux2i_1/S-Y/positive | both | cycle_energy | 1.71 V (droop) | +2.44% | 0.24 | slew 1500 ps, load 0.6573 fF | -105.65% | 10.57 | 0 of 42 | +2.46% | 0.25 |
| mux2i_1/S-Y/positive | fall | crowbar_energy | 1.8 V | -8.45% | 0.01 | slew 40.22 ps, load 52.24 fF | -1518.45% | 1.41 | 27 of 36 | -9.65% | 0.01 |
| mux2i_1/S-Y/positive | rise | crowbar_energy | 1.8 V | +6.59% | 0.02 | slew 13.21 ps, load 52.24 fF | -531.55% | 1.75 | 9 of 36 | +5.94% | 0.02 |
| mux2i_1/S-Y/positive | fall | crowbar_peak | 1.8 V | -20.41% | 1.04 | slew 213.7 ps, load 0.6573 fF | -100.00% | 10.00 | 1 of 36 | -20.41% | 1.04 |
| mux2i_1/S-Y/positive | rise | crowbar_peak | 1.8 V | +7.82% | 0.78 | slew 13.21 ps, load 52.24 fF | -100.00% | 10.00 | 2 of 36 | +7.82% | 0.78 |
| mux2i_1/S-Y/positive | both | cycle_energy | 1.8 V | -0.31% | 0.03 | slew 13.21 ps, load 1.963 fF | -106.44% | 10.64 | 0 of 36 | +1.70% | 0.17 |
| mux2i_1/S-Y/negative | fall | crowbar_energy | 1.62 V | -4.33% | 0.02 | slew 40.22 ps, load 52.24 fF | -515.42% | 1.05 | 34 of 36 | -4.54% | 0.02 |
| mux2i_1/S-Y/negative | rise | crowbar_energy | 1.62 V | +27.64% | 0.04 | slew 40.22 ps, load 52.24 fF | -3872.15% | 1.05 | 33 of 36 | +25.17% | 0.03 |
| mux2i_1/S-Y/negative | fall | crowbar_peak | 1.62 V | -9.73% | 0.97 | slew 213.7 ps, load 52.24 fF | -100.00% | 10.00 | 0 of 36 | -9.73% | 0.97 |
| mux2i_1/S-Y/negative | rise | crowbar_peak | 1.62 V | +30.02% | 2.42 | slew 40.22 ps, load 52.24 fF | -100.00% | 9.75 | 0 of 36 | +30.02% | 2.42 |
| mux2i_1/S-Y/negative | both | cycle_energy | 1.62 V | -0.58% | 0.06 | slew 213.7 ps, load 0.6573 fF | -97.13% | 9.71 | 0 of 36 | +1.69% | 0.17 |
| mux2i_1/S-Y/negative | fall | crowbar_energy | 1.71 V (droop) | +25.53% | 0.08 | slew 1500 ps, load 0.6573 fF | -457.95% | 1.36 | 30 of 42 | +23.90% | 0.07 |
| mux2i_1/S-Y/negative | rise | crowbar_energy | 1.71 V (droop) | +100.22% | 0.07 | slew 1500 ps, load 1.963 fF | -1375.46% | 1.31 | 28 of 42 | +93.61% | 0.07 |
| mux2i_1/S-Y/negative | fall | crowbar_peak | 1.71 V (droop) | -9.80% | 0.98 | slew 70.19 ps, load 52.24 fF | -100.00% | 10.00 | 0 of 42 | -9.80% | 0.98 |
| mux2i_1/S-Y/negative | rise | crowbar_peak | 1.71 V (droop) | +18.30% | 1.83 | slew 40.22 ps, load 52.24 fF | -100.00% | 10.00 | 0 of 42 | +18.30% | 1.83 |
| mux2i_1/S-Y/negative | both | cycle_energy | 1.71 V (droop) | +3.45% | 0.34 | slew 1500 ps, load 0.6573 fF | -98.72% | 9.87 | 0 of 42 | +3.55% | 0.35 |
| mux2i_1/S-Y/negative | fall | crowbar_energy | 1.8 V | -6.20% | 0.04 | slew 13.21 ps, load 52.24 fF | -401.96% | 1.65 | 25 of 36 | -6.40% | 0.04 |
| mux2i_1/S-Y/negative | rise | crowbar_energy | 1.8 V | +50.45% | 0.08 | slew 40.22 ps, load 52.24 fF | -1033.88% | 1.54 | 23 of 36 | +47.66% | 0.08 |
| mux2i_1/S-Y/negative | fall | crowbar_peak | 1.8 V | -13.31% | 1.33 | slew 70.19 ps, load 52.24 fF | -100.00% | 10.00 | 0 of 36 | -13.31% | 1.33 |
| mux2i_1/S-Y/negative | rise | crowbar_peak | 1.8 V | +19.14% | 1.91 | slew 40.22 ps, load 52.24 fF | -100.00% | 10.00 | 0 of 36 | +19.14% | 1.91 |
| mux2i_1/S-Y/negative | both | cycle_energy | 1.8 V | -0.64% | 0.06 | slew 40.22 ps, load 0.6573 fF | -99.39% | 9.94 | 0 of 36 | +1.70% | 0.17 |
| ebufn_4/A-Z | fall | crowbar_energy | 1.62 V | -0.53% | 0.01 | slew 70.19 ps, load 30.19 fF | +94.96% | 2.96 | 0 of 36 | -0.76% | 0.02 |
| ebufn_4/A-Z | rise | crowbar_energy | 1.62 V | -1.30% | 0.03 | slew 70.19 ps, load 30.19 fF | +99.35% | 3.50 | 0 of 36 | -1.30% | 0.03 |
| ebufn_4/A-Z | fall | crowbar_peak | 1.62 V | +17.66% | 0.54 | slew 40.22 ps, load 50.15 fF | -100.00% | 10.00 | 0 of 36 | +17.66% | 0.54 |
| ebufn_4/A-Z | rise | crowbar_peak | 1.62 V | +23.40% | 1.15 | slew 70.19 ps, load 9.624 fF | -100.00% | 10.00 | 6 of 36 | +23.40% | 1.15 |
| ebufn_4/A-Z | both | cycle_energy | 1.62 V | -0.08% | 0.01 | slew 70.19 ps, load 30.19 fF | -47.59% | 4.76 | 6 of 36 | +1.03% | 0.10 |
| ebufn_4/A-Z | fall | crowbar_energy | 1.71 V (droop) | +3.64% | 0.13 | slew 1500 ps, load 9.624 fF | +93.82% | 3.34 | 0 of 42 | +3.45% | 0.12 |
| ebufn_4/A-Z | rise | crowbar_energy | 1.71 V (droop) | -1.75% | 0.05 | slew 70.19 ps, load 30.19 fF | +99.36% | 3.95 | 0 of 42 | -1.77% | 0.05 |
| ebufn_4/A-Z | fall | crowbar_peak | 1.71 V (droop) | +15.44% | 0.82 | slew 1500 ps, load 9.624 fF | -100.00% | 10.00 | 0 of 42 | +15.44% | 0.82 |
| ebufn_4/A-Z | rise | crowbar_peak | 1.71 V (droop) | +21.62% | 1.13 | slew 70.19 ps, load 9.624 fF | -100.00% | 10.00 | 13 of 42 | +21.62% | 1.13 |
| ebufn_4/A-Z | both | cycle_energy | 1.71 V (droop) | +1.83% | 0.18 | slew 1500 ps, load 9.624 fF | -49.82% | 4.98 | 7 of 42 | +1.96% | 0.20 |
| ebufn_4/A-Z | fall | crowbar_energy | 1.8 V | -0.51% | 0.01 | slew 70.19 ps, load 30.19 fF | +92.59% | 3.69 | 0 of 36 | -0.82% | 0.02 |
| ebufn_4/A-Z | rise | crowbar_energy | 1.8 V | -1.14% | 0.03 | slew 70.19 ps, load 50.15 fF | +99.28% | 4.43 | 0 of 36 | -0.96% | 0.03 |
| ebufn_4/A-Z | fall | crowbar_peak | 1.8 V | +9.00% | 0.36 | slew 40.22 ps, load 50.15 fF | -100.00% | 10.00 | 0 of 36 | +9.00% | 0.36 |
| ebufn_4/A-Z | rise | crowbar_peak | 1.8 V | +20.13% | 1.05 | slew 70.19 ps, load 11.78 fF | -100.00% | 10.00 | 7 of 36 | +20.13% | 1.05 |
| ebufn_4/A-Z | both | cycle_energy | 1.8 V | -0.07% | 0.01 | slew 70.19 ps, load 30.19 fF | -51.48% | 5.15 | 6 of 36 | +1.03% | 0.10 |
| ebufn_4/TE_B-Z/enable | fall | crowbar_energy | 1.62 V | -0.87% | 0.02 | slew 13.21 ps, load 166.6 fF | -100.00% | 2.44 | 0 of 36 | -0.87% | 0.02 |
| ebufn_4/TE_B-Z/enable | rise | crowbar_energy | 1.62 V | -5.37% | 0.14 | slew 70.19 ps, load 166.6 fF | -100.00% | 2.58 | 0 of 36 | -5.37% | 0.14 |
| ebufn_4/TE_B-Z/enable | fall | crowbar_peak | 1.62 V | +6.99% | 0.70 | slew 70.19 ps, load 166.6 fF | -100.00% | 10.00 | 0 of 36 | +6.99% | 0.70 |
| ebufn_4/TE_B-Z/enable | rise | crowbar_peak | 1.62 V | -20.41% | 2.04 | slew 213.7 ps, load 166.6 fF | -100.00% | 10.00 | 0 of 36 | -20.41% | 2.04 |
| ebufn_4/TE_B-Z/enable | both | cycle_energy | 1.62 V | -0.69% | 0.07 | slew 13.21 ps, load 9.624 fF | -71.63% | 7.16 | 0 of 36 | +0.73% | 0.07 |
| ebufn_4/TE_B-Z/enable | fall | crowbar_energy | 1.71 V (droop) | +0.75% | 0.02 | slew 70.19 ps, load 166.6 fF | -100.00% | 2.80 | 0 of 42 | +0.75% | 0.02 |
| ebufn_4/TE_B-Z/enable | rise | crowbar_energy | 1.71 V (droop) | -7.88% | 0.23 | slew 213.7 ps, load 166.6 fF | -100.00% | 2.91 | 0 of 42 | -7.88% | 0.23 |
| ebufn_4/TE_B-Z/enable | fall | crowbar_peak | 1.71 V (droop) | +14.59% | 1.46 | slew 213.7 ps, load 9.624 fF | -100.00% | 10.00 | 0 of 42 | +14.59% | 1.46 |
| ebufn_4/TE_B-Z/enable | rise | crowbar_peak | 1.71 V (droop) | -19.16% | 1.92 | slew 70.19 ps, load 166.6 fF | -100.00% | 10.00 | 0 of 42 | -19.16% | 1.92 |
| ebufn_4/TE_B-Z/enable | both | cycle_energy | 1.71 V (droop) | +0.83% | 0.08 | slew 1500 ps, load 9.624 fF | -72.02% | 7.20 | 0 of 42 | +1.38% | 0.14 |
| ebufn_4/TE_B-Z/enable | fall | crowbar_energy | 1.8 V | -0.72% | 0.02 | slew 13.21 ps, load 166.6 fF | -100.00% | 3.18 | 0 of 36 | -0.72% | 0.02 |
| ebufn_4/TE_B-Z/enable | rise | crowbar_energy | 1.8 V | -8.07% | 0.25 | slew 213.7 ps, load 166.6 fF | -100.00% | 3.27 | 0 of 36 | -8.07% | 0.25 |
| ebufn_4/TE_B-Z/enable | fall | crowbar_peak | 1.8 V | -12.95% | 1.29 | slew 213.7 ps, load 9.624 fF | -100.00% | 10.00 | 0 of 36 | -12.95% | 1.29 |
| ebufn_4/TE_B-Z/enable | rise | crowbar_peak | 1.8 V | -20.60% | 2.06 | slew 70.19 ps, load 166.6 fF | -100.00% | 10.00 | 0 of 36 | -20.60% | 2.06 |
| ebufn_4/TE_B-Z/enable | both | cycle_energy | 1.8 V | -0.43% | 0.04 | slew 13.21 ps, load 9.624 fF | -72.53% | 7.25 | 0 of 36 | +0.73% | 0.07 |
| fa_1/A-COUT | fall | crowbar_energy | 1.62 V | +52.67% | 0.04 | slew 1136 ps, load 113.8 fF | -768.45% | 3.31 | 10 of 36 | -4.29% | 0.01 |
| fa_1/A-COUT | rise | crowbar_energy | 1.62 V | +5.37% | 0.01 | slew 13.21 ps, load 31.73 fF | -67.19% | 0.30 | 36 of 36 | -10.37% | 0.01 |
| fa_1/A-COUT | fall | crowbar_peak | 1.62 V | +6.18% | 0.19 | slew 40.22 ps, load 0.6881 fF | -100.00% | 7.95 | 22 of 36 | +6.18% | 0.19 |
| fa_1/A-COUT | rise | crowbar_peak | 1.62 V | +5.83% | 0.43 | slew 13.21 ps, load 0.6881 fF | -100.00% | 7.42 | 21 of 36 | +5.83% | 0.43 |
| fa_1/A-COUT | both | cycle_energy | 1.62 V | +4.59% | 0.46 | slew 1136 ps, load 31.73 fF | -111.00% | 11.10 | 0 of 36 | +9.12% | 0.91 |
| fa_1/A-COUT | fall | crowbar_energy | 1.71 V (droop) | +22.52% | 0.10 | slew 1136 ps, load 0.6881 fF | -1093.68% | 4.58 | 7 of 42 | +10.43% | 0.04 |
| fa_1/A-COUT | rise | crowbar_energy | 1.71 V (droop) | +4.10% | 0.02 | slew 1500 ps, load 0.6881 fF | -86.77% | 0.44 | 42 of 42 | +2.70% | 0.01 |
| fa_1/A-COUT | fall | crowbar_peak | 1.71 V (droop) | +67.26% | 0.52 | slew 213.7 ps, load 0.6881 fF | -100.00% | 8.48 | 27 of 42 | +67.26% | 0.52 |
| fa_1/A-COUT | rise | crowbar_peak | 1.71 V (droop) | +5.81% | 0.45 | slew 13.21 ps, load 0.6881 fF | -100.00% | 7.82 | 27 of 42 | +5.81% | 0.45 |
| fa_1/A-COUT | both | cycle_energy | 1.71 V (droop) | +4.87% | 0.49 | slew 1500 ps, load 31.73 fF | -114.54% | 11.45 | 0 of 42 | +9.50% | 0.95 |
| fa_1/A-COUT | fall | crowbar_energy | 1.8 V | +60.25% | 0.07 | slew 1136 ps, load 113.8 fF | -1535.56% | 5.53 | 6 of 36 | -11.20% | 0.01 |
| fa_1/A-COUT | rise | crowbar_energy | 1.8 V | +5.35% | 0.01 | slew 1136 ps, load 113.8 fF | -105.48% | 0.58 | 36 of 36 | -8.83% | 0.01 |
| fa_1/A-COUT | fall | crowbar_peak | 1.8 V | +19.98% | 0.39 | slew 70.19 ps, load 0.6881 fF | -100.00% | 8.97 | 15 of 36 | +19.98% | 0.39 |
| fa_1/A-COUT | rise | crowbar_peak | 1.8 V | +5.91% | 0.48 | slew 13.21 ps, load 0.6881 fF | -100.00% | 8.20 | 21 of 36 | +5.91% | 0.48 |
| fa_1/A-COUT | both | cycle_energy | 1.8 V | +4.59% | 0.46 | slew 1136 ps, load 31.73 fF | -115.79% | 11.58 | 0 of 36 | +9.12% | 0.91 |
| fa_1/B-COUT | fall | crowbar_energy | 1.62 V | +55.44% | 0.05 | slew 1136 ps, load 113.8 fF | -900.26% | 3.94 | 9 of 36 | -3.79% | 0.01 |
| fa_1/B-COUT | rise | crowbar_energy | 1.62 V | -6.78% | 0.01 | slew 70.19 ps, load 16.75 fF | -31.87% | 0.15 | 36 of 36 | -19.00% | 0.02 |
| fa_1/B-COUT | fall | crowbar_peak | 1.62 V | +6.04% | 0.12 | slew 40.22 ps, load 0.6881 fF | -100.00% | 5.35 | 27 of 36 | +6.04% | 0.12 |
| fa_1/B-COUT | rise | crowbar_peak | 1.62 V | +7.00% | 0.14 | slew 40.22 ps, load 0.6881 fF | -100.00% | 5.24 | 26 of 36 | +7.00% | 0.14 |
| fa_1/B-COUT | both | cycle_energy | 1.62 V | +4.60% | 0.46 | slew 1136 ps, load 31.73 fF | -112.97% | 11.30 | 0 of 36 | +9.12% | 0.91 |
| fa_1/B-COUT | fall | crowbar_energy | 1.71 V (droop) | +25.93% | 0.11 | slew 1500 ps, load 0.6881 fF | -1324.22% | 5.39 | 7 of 42 | +13.54% | 0.06 |
| fa_1/B-COUT | rise | crowbar_energy | 1.71 V (droop) | +4.96% | 0.02 | slew 1500 ps, load 0.6881 fF | -57.65% | 0.29 | 42 of 42 | -14.10% | 0.03 |
| fa_1/B-COUT | fall | crowbar_peak | 1.71 V (droop) | +44.23% | 0.48 | slew 70.19 ps, load 0.6881 fF | -100.00% | 5.84 | 32 of 42 | +44.23% | 0.48 |
| fa_1/B-COUT | rise | crowbar_peak | 1.71 V (droop) | +99.52% | 0.33 | slew 1500 ps, load 0.6881 fF | -100.00% | 5.70 | 30 of 42 | +99.52% | 0.33 |
| fa_1/B-COUT | both | cycle_energy | 1.71 V (droop) | +4.89% | 0.49 | slew 1500 ps, load 31.73 fF | -116.75% | 11.67 | 0 of 42 | +9.51% | 0.95 |
| fa_1/B-COUT | fall | crowbar_energy | 1.8 V | +62.06% | 0.08 | slew 1136 ps, load 113.8 fF | -1849.48% | 6.35 | 5 of 36 | -10.27% | 0.01 |
| fa_1/B-COUT | rise | crowbar_energy | 1.8 V | -10.11% | 0.02 | slew 40.22 ps, load 16.75 fF | -82.30% | 0.43 | 36 of 36 | -20.83% | 0.03 |
| fa_1/B-COUT | fall | crowbar_peak | 1.8 V | +20.19% | 0.44 | slew 40.22 ps, load 0.6881 fF | -100.00% | 6.29 | 18 of 36 | +20.19% | 0.44 |
| fa_1/B-COUT | rise | crowbar_peak | 1.8 V | +7.49% | 0.17 | slew 40.22 ps, load 0.6881 fF | -100.00% | 6.12 | 22 of 36 | +7.49% | 0.17 |
| fa_1/B-COUT | both | cycle_energy | 1.8 V | +4.60% | 0.46 | slew 40.22 ps, load 31.73 fF | -117.69% | 11.77 | 0 of 36 | +9.10% | 0.91 |
| fa_1/CIN-COUT | fall | crowbar_energy | 1.62 V | +38.16% | 0.03 | slew 1136 ps, load 113.8 fF | -661.12% | 2.89 | 15 of 36 | -4.10% | 0.01 |
| fa_1/CIN-COUT | rise | crowbar_energy | 1.62 V | +7.10% | 0.01 | slew 1136 ps, load 113.8 fF | -115.10% | 0.53 | 36 of 36 | -9.58% | 0.01 |
| fa_1/CIN-COUT | fall | crowbar_peak | 1.62 V | +6.66% | 0.11 | slew 40.22 ps, load 0.6881 fF | -100.00% | 4.60 | 29 of 36 | +6.66% | 0.11 |
| fa_1/CIN-COUT | rise | crowbar_peak | 1.62 V | +4.32% | 0.25 | slew 13.21 ps, load 0.6881 fF | -100.00% | 5.75 | 24 of 36 | +4.32% | 0.25 |
| fa_1/CIN-COUT | both | cycle_energy | 1.62 V | +4.60% | 0.46 | slew 1136 ps, load 31.73 fF | -111.24% | 11.12 | 0 of 36 | +9.14% | 0.91 |
| fa_1/CIN-COUT | fall | crowbar_energy | 1.71 V (droop) | +25.93% | 0.11 | slew 1500 ps, load 0.6881 fF | -1037.22% | 4.21 | 11 of 42 | +13.40% | 0.05 |
| fa_1/CIN-COUT | rise | crowbar_energy | 1.71 V (droop) | +5.29% | 0.03 | slew 1500 ps, load 0.6881 fF | -144.38% | 0.72 | 42 of 42 | +3.61% | 0.02 |
| fa_1/CIN-COUT | fall | crowbar_peak | 1.71 V (droop) | +65.76% | 0.55 | slew 70.19 ps, load 0.6881 fF | -100.00% | 5.00 | 34 of 42 | +65.76% | 0.55 |
| fa_1/CIN-COUT | rise | crowbar_peak | 1.71 V (droop) | +9.94% | 0.55 | slew 13.21 ps, load 0.6881 fF | -100.00% | 5.53 | 30 of 42 | +9.94% | 0.55 |
| fa_1/CIN-COUT | both | cycle_energy | 1.71 V (droop) | +4.90% | 0.49 | slew 1500 ps, load 31.73 fF | -115.23% | 11.52 | 0 of 42 | +9.53% | 0.95 |
| fa_1/CIN-COUT | fall | crowbar_energy | 1.8 V | +48.00% | 0.06 | slew 1136 ps, load 113.8 fF | -1486.41% | 5.12 | 6 of 36 | -10.34% | 0.01 |
| fa_1/CIN-COUT | rise | crowbar_energy | 1.8 V | +6.10% | 0.01 | slew 1136 ps, load 113.8 fF | -171.54% | 0.90 | 36 of 36 | -8.54% | 0.01 |
| fa_1/CIN-COUT | fall | crowbar_peak | 1.8 V | +27.25% | 0.49 | slew 40.22 ps, load 0.6881 fF | -100.00% | 5.36 | 20 of 36 | +27.25% | 0.49 |
| fa_1/CIN-COUT | rise | crowbar_peak | 1.8 V | +4.84% | 0.29 | slew 13.21 ps, load 0.6881 fF | -100.00% | 5.88 | 23 of 36 | +4.84% | 0.29 |
| fa_1/CIN-COUT | both | cycle_energy | 1.8 V | +4.59% | 0.46 | slew 1136 ps, load 31.73 fF | -116.47% | 11.65 | 0 of 36 | +9.12% | 0.91 |
| fa_1/A-SUM/positive | fall | crowbar_energy | 1.62 V | +54.00% | 0.04 | slew 1136 ps, load 113.8 fF | -823.62% | 3.55 | 6 of 36 | -7.63% | 0.01 |
| fa_1/A-SUM/positive | rise | crowbar_energy | 1.62 V | +1.34% | 0.00 | slew 1136 ps, load 31.73 fF | +7.57% | 0.03 | 36 of 36 | -7.14% | 0.01 |
| fa_1/A-SUM/positive | fall | crowbar_peak | 1.62 V | +7.01% | 0.13 | slew 40.22 ps, load 0.6881 fF | -100.00% | 5.04 | 27 of 36 | +7.01% | 0.13 |
| fa_1/A-SUM/positive | rise | crowbar_peak | 1.62 V | +4.48% | 0.19 | slew 13.21 ps, load 0.6881 fF | -100.00% | 4.24 | 27 of 36 | +4.48% | 0.19 |
| fa_1/A-SUM/positive | both | cycle_energy | 1.62 V | -0.89% | 0.09 | slew 40.22 ps, load 0.6881 fF | -123.85% | 12.38 | 6 of 36 | +9.08% | 0.91 |
| fa_1/A-SUM/positive | fall | crowbar_energy | 1.71 V (droop) | +25.36% | 0.11 | slew 1136 ps, load 0.6881 fF | -1191.25% | 4.94 | 5 of 42 | +10.91% | 0.05 |
| fa_1/A-SUM/positive | rise | crowbar_energy | 1.71 V (droop) | +4.13% | 0.02 | slew 1500 ps, load 0.6881 fF | -30.77% | 0.14 | 42 of 42 | +2.21% | 0.01 |
| fa_1/A-SUM/positive | fall | crowbar_peak | 1.71 V (droop) | +44.94% | 0.50 | slew 70.19 ps, load 0.6881 fF | -100.00% | 5.39 | 30 of 42 | +44.94% | 0.50 |
| fa_1/A-SUM/positive | rise | crowbar_peak | 1.71 V (droop) | +202.14% | 0.24 | slew 1500 ps, load 0.6881 fF | -100.00% | 4.51 | 33 of 42 | +202.14% | 0.24 |
| fa_1/A-SUM/positive | both | cycle_energy | 1.71 V (droop) | +1.57% | 0.16 | slew 1500 ps, load 0.6881 fF | -131.75% | 13.18 | 7 of 42 | +9.46% | 0.95 |
| fa_1/A-SUM/positive | fall | crowbar_energy | 1.8 V | +66.23% | 0.07 | slew 1136 ps, load 113.8 fF | -1828.66% | 6.23 | 0 of 36 | -8.85% | 0.01 |
| fa_1/A-SUM/positive | rise | crowbar_energy | 1.8 V | +4.23% | 0.01 | slew 1136 ps, load 113.8 fF | -55.63% | 0.31 | 36 of 36 | -6.44% | 0.01 |
| fa_1/A-SUM/positive | fall | crowbar_peak | 1.8 V | +21.72% | 0.46 | slew 40.22 ps, load 0.6881 fF | -100.00% | 5.72 | 16 of 36 | +21.72% | 0.46 |
| fa_1/A-SUM/positive | rise | crowbar_peak | 1.8 V | +4.92% | 0.23 | slew 13.21 ps, load 0.6881 fF | -100.00% | 4.76 | 26 of 36 | +4.92% | 0.23 |
| fa_1/A-SUM/positive | both | cycle_energy | 1.8 V | -0.84% | 0.08 | slew 40.22 ps, load 0.6881 fF | -136.35% | 13.63 | 6 of 36 | +9.07% | 0.91 |
| fa_1/B-SUM/positive | fall | crowbar_energy | 1.62 V | +31.86% | 0.03 | slew 1136 ps, load 113.8 fF | -582.49% | 2.55 | 9 of 36 | -6.22% | 0.01 |
| fa_1/B-SUM/positive | rise | crowbar_energy | 1.62 V | +2.44% | 0.00 | slew 1136 ps, load 113.8 fF | -19.64% | 0.08 | 36 of 36 | -6.27% | 0.01 |
| fa_1/B-SUM/positive | fall | crowbar_peak | 1.62 V | +5.10% | 0.07 | slew 40.22 ps, load 0.6881 fF | -100.00% | 3.29 | 30 of 36 | +5.10% | 0.07 |
| fa_1/B-SUM/positive | rise | crowbar_peak | 1.62 V | -6.94% | 0.10 | slew 13.21 ps, load 16.75 fF | -100.00% | 2.72 | 30 of 36 | -6.94% | 0.10 |
| fa_1/B-SUM/positive | both | cycle_energy | 1.62 V | -0.63% | 0.06 | slew 40.22 ps, load 0.6881 fF | -118.14% | 11.81 | 6 of 36 | +9.17% | 0.92 |
| fa_1/B-SUM/positive | fall | crowbar_energy | 1.71 V (droop) | +26.36% | 0.11 | slew 1136 ps, load 0.6881 fF | -925.90% | 3.84 | 7 of 42 | +12.26% | 0.05 |
| fa_1/B-SUM/positive | rise | crowbar_energy | 1.71 V (droop) | +4.76% | 0.02 | slew 1500 ps, load 0.6881 fF | -51.81% | 0.25 | 42 of 42 | +2.73% | 0.01 |
| fa_1/B-SUM/positive | fall | crowbar_peak | 1.71 V (droop) | +68.71% | 0.60 | slew 70.19 ps, load 0.6881 fF | -100.00% | 3.57 | 34 of 42 | +68.71% | 0.60 |
| fa_1/B-SUM/positive | rise | crowbar_peak | 1.71 V (droop) | +141.96% | 0.28 | slew 1500 ps, load 0.6881 fF | -100.00% | 3.12 | 34 of 42 | +141.96% | 0.28 |
| fa_1/B-SUM/positive | both | cycle_energy | 1.71 V (droop) | +1.81% | 0.18 | slew 1500 ps, load 0.6881 fF | -126.39% | 12.64 | 7 of 42 | +9.58% | 0.96 |
| fa_1/B-SUM/positive | fall | crowbar_energy | 1.8 V | +45.89% | 0.06 | slew 1136 ps, load 113.8 fF | -1501.56% | 5.07 | 5 of 36 | -8.15% | 0.01 |
| fa_1/B-SUM/positive | rise | crowbar_energy | 1.8 V | +12.22% | 0.01 | slew 40.22 ps, load 113.8 fF | -80.11% | 0.45 | 36 of 36 | -5.82% | 0.01 |
| fa_1/B-SUM/positive | fall | crowbar_peak | 1.8 V | +14.82% | 0.23 | slew 40.22 ps, load 2.467 fF | -100.00% | 3.84 | 17 of 36 | +14.82% | 0.23 |
| fa_1/B-SUM/positive | rise | crowbar_peak | 1.8 V | -3.34% | 0.11 | slew 13.21 ps, load 0.6881 fF | -100.00% | 3.40 | 28 of 36 | -3.34% | 0.11 |
| fa_1/B-SUM/positive | both | cycle_energy | 1.8 V | -0.56% | 0.06 | slew 40.22 ps, load 0.6881 fF | -131.68% | 13.17 | 6 of 36 | +9.16% | 0.92 |
| fa_1/CIN-SUM/positive | fall | crowbar_energy | 1.62 V | +43.34% | 0.04 | slew 1136 ps, load 113.8 fF | -782.52% | 3.45 | 6 of 36 | -9.70% | 0.01 |
| fa_1/CIN-SUM/positive | rise | crowbar_energy | 1.62 V | +4.35% | 0.01 | slew 1136 ps, load 113.8 fF | -68.17% | 0.30 | 36 of 36 | -7.80% | 0.01 |
| fa_1/CIN-SUM/positive | fall | crowbar_peak | 1.62 V | +7.16% | 0.17 | slew 40.22 ps, load 0.6881 fF | -100.00% | 6.62 | 24 of 36 | +7.16% | 0.17 |
| fa_1/CIN-SUM/positive | rise | crowbar_peak | 1.62 V | +7.63% | 0.19 | slew 40.22 ps, load 0.6881 fF | -100.00% | 6.95 | 22 of 36 | +7.63% | 0.19 |
| fa_1/CIN-SUM/positive | both | cycle_energy | 1.62 V | -0.63% | 0.06 | slew 40.22 ps, load 0.6881 fF | -125.89% | 12.59 | 6 of 36 | +9.26% | 0.93 |
| fa_1/CIN-SUM/positive | fall | crowbar_energy | 1.71 V (droop) | +28.57% | 0.12 | slew 1136 ps, load 0.6881 fF | -1223.95% | 4.93 | 7 of 42 | +14.80% | 0.06 |
| fa_1/CIN-SUM/positive | rise | crowbar_energy | 1.71 V (droop) | +4.92% | 0.03 | slew 1500 ps, load 0.6881 fF | -93.16% | 0.48 | 42 of 42 | +3.11% | 0.02 |
| fa_1/CIN-SUM/positive | fall | crowbar_peak | 1.71 V (droop) | +39.27% | 0.49 | slew 70.19 ps, load 0.6881 fF | -100.00% | 7.19 | 28 of 42 | +39.27% | 0.49 |
| fa_1/CIN-SUM/positive | rise | crowbar_peak | 1.71 V (droop) | +115.19% | 0.31 | slew 1500 ps, load 0.6881 fF | -100.00% | 7.56 | 28 of 42 | +115.19% | 0.31 |
| fa_1/CIN-SUM/positive | both | cycle_energy | 1.71 V (droop) | +2.08% | 0.21 | slew 1500 ps, load 0.6881 fF | -134.45% | 13.44 | 7 of 42 | +9.70% | 0.97 |
| fa_1/CIN-SUM/positive | fall | crowbar_energy | 1.8 V | +54.10% | 0.07 | slew 1136 ps, load 113.8 fF | -1890.56% | 6.14 | 5 of 36 | -9.08% | 0.01 |
| fa_1/CIN-SUM/positive | rise | crowbar_energy | 1.8 V | +16.61% | 0.01 | slew 13.21 ps, load 113.8 fF | -122.53% | 0.67 | 36 of 36 | -7.21% | 0.01 |
| fa_1/CIN-SUM/positive | fall | crowbar_peak | 1.8 V | +21.64% | 0.53 | slew 40.22 ps, load 0.6881 fF | -100.00% | 7.69 | 15 of 36 | +21.64% | 0.53 |
| fa_1/CIN-SUM/positive | rise | crowbar_peak | 1.8 V | +8.56% | 0.25 | slew 40.22 ps, load 0.6881 fF | -100.00% | 8.11 | 22 of 36 | +8.56% | 0.25 |
| fa_1/CIN-SUM/positive | both | cycle_energy | 1.8 V | -0.62% | 0.06 | slew 40.22 ps, load 0.6881 fF | -138.31% | 13.83 | 6 of 36 | +9.24% | 0.92 |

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
