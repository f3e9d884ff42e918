Made by `ixsat fit --cells inv_8 nand3_2 a21oi_1 mux2i_1 ebufn_4 --records-dir build/run --extract-dir build/extract --out build/model/params.json --records-commit 2572bd1 --report build/reports/holdout.md --supply-report build/reports/supply.md --errors build/reports/holdout_errors.csv`.

An arc answers supply-current questions when every calibrated hold-out figure at the fitted supplies is within its bound: crowbar energy and cycle energy within 10% or 2 fJ, crowbar peak within 10% or 1 uA (use case 2). The points at 0.95 of nominal are the droop result. The core's own errors and the plain interpolation of the records stand beside the calibrated answer; neither is a gate.

| arc | figure | use case 2 | droop |
|---|---|---|---|
| inv_8/A-Y | crowbar_energy | pass | pass |
| inv_8/A-Y | crowbar_peak | pass | miss |
| inv_8/A-Y | cycle_energy | pass | pass |
| nand3_2/A-Y | crowbar_energy | pass | pass |
| nand3_2/A-Y | crowbar_peak | pass | miss |
| nand3_2/A-Y | cycle_energy | pass | pass |
| nand3_2/B-Y | crowbar_energy | pass | pass |
| nand3_2/B-Y | crowbar_peak | pass | miss |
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

The networks of an opposed arc are refitted on timing and crowbar together, the crowbar residuals weighted to carry as much of the sum of squares as the timing residuals at the timing fit's end point. The joint fit replaces the timing-only networks only where no calibrated worst error of timing, crowbar energy or cycle energy rises at any supply. The core alone within its bounds, of all hold-out figures at every supply, with the timing-only networks and with the networks kept:

| arc | networks | crowbar energy, timing-only | kept | crowbar peak, timing-only | kept | cycle energy, timing-only | kept |
|---|---|---|---|---|---|---|---|
| inv_8/A-Y | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.039 to 0.043 bounds (crowbar weight 0.22, timing rms 1.199 bounds) | 46 of 216 | 46 of 216 | 7 of 216 | 7 of 216 | 96 of 108 | 96 of 108 |
| nand3_2/A-Y | timing only: refused, the worst crowbar_energy at 1.8 V rises from 0.029 to 0.051 bounds (crowbar weight 0.241, timing rms 0.871 bounds) | 141 of 216 | 141 of 216 | 33 of 216 | 33 of 216 | 80 of 108 | 80 of 108 |
| nand3_2/B-Y | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.093 to 0.116 bounds (crowbar weight 0.19, timing rms 0.950 bounds) | 114 of 216 | 114 of 216 | 34 of 216 | 34 of 216 | 72 of 108 | 72 of 108 |
| nand3_2/C-Y | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.213 to 0.214 bounds (crowbar weight 0.215, timing rms 1.329 bounds) | 180 of 216 | 180 of 216 | 40 of 216 | 40 of 216 | 66 of 108 | 66 of 108 |
| a21oi_1/A1-Y | timing only: refused, the worst timing at 1.62 V rises from 0.216 to 0.218 bounds (crowbar weight 0.477, timing rms 0.878 bounds) | 216 of 216 | 216 of 216 | 111 of 216 | 111 of 216 | 18 of 108 | 18 of 108 |
| a21oi_1/A2-Y | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.009 to 0.010 bounds (crowbar weight 0.312, timing rms 1.180 bounds) | 210 of 216 | 210 of 216 | 38 of 216 | 38 of 216 | 18 of 108 | 18 of 108 |
| a21oi_1/B1-Y | timing only: refused, the worst cycle_energy at 1.62 V rises from 0.031 to 0.031 bounds (crowbar weight 0.302, timing rms 1.057 bounds) | 214 of 216 | 214 of 216 | 30 of 216 | 30 of 216 | 50 of 108 | 50 of 108 |
| mux2i_1/A0-Y | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.014 to 0.014 bounds (crowbar weight 0.174, timing rms 0.571 bounds) | 216 of 216 | 216 of 216 | 53 of 216 | 53 of 216 | 56 of 108 | 56 of 108 |
| mux2i_1/A1-Y | timing only: refused, the worst crowbar_energy at 1.62 V rises from 0.013 to 0.013 bounds (crowbar weight 0.182, timing rms 0.577 bounds) | 216 of 216 | 216 of 216 | 62 of 216 | 62 of 216 | 37 of 108 | 37 of 108 |
| mux2i_1/S-Y/positive | timing only: refused, the worst crowbar_energy at 1.8 V rises from 0.034 to 0.035 bounds (crowbar weight 0.317, timing rms 1.207 bounds) | 216 of 216 | 216 of 216 | 18 of 216 | 18 of 216 | 0 of 108 | 0 of 108 |
| mux2i_1/S-Y/negative | timing only: refused, the worst crowbar_energy at 1.71 V rises from 0.103 to 0.103 bounds (crowbar weight 0.255, timing rms 1.137 bounds) | 216 of 216 | 216 of 216 | 2 of 216 | 2 of 216 | 0 of 108 | 0 of 108 |
| ebufn_4/A-Z | timing only: joint fit: rise Kv ran away to 0.05107, outside 0.0625 to 16 | 0 of 216 | 0 of 216 | 0 of 216 | 0 of 216 | 18 of 108 | 18 of 108 |
| ebufn_4/TE_B-Z/enable | timing only, no opposing network | 0 of 216 | 0 of 216 | 0 of 216 | 0 of 216 | 0 of 108 | 0 of 108 |

Worst error per arc, output edge, figure and supply:

| arc | edge | figure | supply | calibrated worst | bounds | at | core worst | bounds | core within | plain interpolation worst | bounds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8/A-Y | fall | crowbar_energy | 1.62 V | +3.17% | 0.03 | slew 13.21 ps, load 9.741 fF | -93.48% | 3.38 | 11 of 36 | +3.30% | 0.03 |
| inv_8/A-Y | rise | crowbar_energy | 1.62 V | -1.69% | 0.04 | slew 1136 ps, load 677.5 fF | -89.89% | 3.27 | 7 of 36 | +4.75% | 0.03 |
| inv_8/A-Y | fall | crowbar_peak | 1.62 V | -12.52% | 0.44 | slew 13.21 ps, load 677.5 fF | -97.18% | 9.72 | 1 of 36 | -12.50% | 0.44 |
| inv_8/A-Y | rise | crowbar_peak | 1.62 V | -15.38% | 0.57 | slew 1136 ps, load 677.5 fF | -92.64% | 9.26 | 1 of 36 | +8.00% | 0.39 |
| inv_8/A-Y | both | cycle_energy | 1.62 V | +0.13% | 0.01 | slew 40.22 ps, load 0.7642 fF | -20.17% | 2.02 | 30 of 36 | +1.09% | 0.11 |
| inv_8/A-Y | fall | crowbar_energy | 1.71 V (droop) | -4.07% | 0.16 | slew 1136 ps, load 124.2 fF | -87.55% | 3.60 | 10 of 36 | +16.09% | 1.07 |
| inv_8/A-Y | rise | crowbar_energy | 1.71 V (droop) | -5.52% | 0.22 | slew 1136 ps, load 124.2 fF | -91.98% | 3.75 | 5 of 36 | +17.08% | 1.04 |
| inv_8/A-Y | fall | crowbar_peak | 1.71 V (droop) | +24.23% | 1.87 | slew 1136 ps, load 53.15 fF | +98.97% | 9.90 | 3 of 36 | +57.18% | 4.40 |
| inv_8/A-Y | rise | crowbar_peak | 1.71 V (droop) | -16.61% | 1.66 | slew 372.9 ps, load 9.741 fF | +104.40% | 10.44 | 0 of 36 | +51.83% | 4.11 |
| inv_8/A-Y | both | cycle_energy | 1.71 V (droop) | +0.99% | 0.10 | slew 1136 ps, load 0.7642 fF | -18.74% | 1.87 | 33 of 36 | +10.52% | 1.05 |
| inv_8/A-Y | fall | crowbar_energy | 1.8 V | -1.26% | 0.07 | slew 372.9 ps, load 4.17 fF | -93.12% | 3.88 | 9 of 36 | +0.48% | 0.05 |
| inv_8/A-Y | rise | crowbar_energy | 1.8 V | +3.55% | 0.04 | slew 13.21 ps, load 53.15 fF | -92.49% | 4.18 | 4 of 36 | +0.51% | 0.05 |
| inv_8/A-Y | fall | crowbar_peak | 1.8 V | +4.33% | 0.43 | slew 372.9 ps, load 0.7642 fF | -97.22% | 9.72 | 1 of 36 | +4.15% | 0.42 |
| inv_8/A-Y | rise | crowbar_peak | 1.8 V | +6.99% | 0.70 | slew 372.9 ps, load 4.17 fF | +132.28% | 13.23 | 1 of 36 | +6.49% | 0.65 |
| inv_8/A-Y | both | cycle_energy | 1.8 V | -0.24% | 0.02 | slew 372.9 ps, load 4.17 fF | -17.49% | 1.75 | 33 of 36 | +1.09% | 0.11 |
| nand3_2/A-Y | fall | crowbar_energy | 1.62 V | -2.50% | 0.02 | slew 1136 ps, load 45.77 fF | -34.06% | 0.25 | 36 of 36 | +1.00% | 0.01 |
| nand3_2/A-Y | rise | crowbar_energy | 1.62 V | -1.49% | 0.02 | slew 1136 ps, load 45.77 fF | -74.92% | 1.20 | 16 of 36 | +1.57% | 0.02 |
| nand3_2/A-Y | fall | crowbar_peak | 1.62 V | -7.01% | 0.30 | slew 372.9 ps, load 0.7077 fF | -46.73% | 4.67 | 9 of 36 | -1.87% | 0.19 |
| nand3_2/A-Y | rise | crowbar_peak | 1.62 V | +3.96% | 0.40 | slew 13.21 ps, load 183.7 fF | -98.77% | 9.88 | 2 of 36 | +3.96% | 0.40 |
| nand3_2/A-Y | both | cycle_energy | 1.62 V | -0.25% | 0.03 | slew 13.21 ps, load 2.841 fF | -25.89% | 2.59 | 27 of 36 | +3.13% | 0.31 |
| nand3_2/A-Y | fall | crowbar_energy | 1.71 V (droop) | -6.83% | 0.06 | slew 1136 ps, load 22.84 fF | +42.55% | 0.57 | 36 of 36 | +15.71% | 0.21 |
| nand3_2/A-Y | rise | crowbar_energy | 1.71 V (droop) | -5.06% | 0.09 | slew 372.9 ps, load 2.841 fF | -74.60% | 1.36 | 11 of 36 | +12.55% | 0.22 |
| nand3_2/A-Y | fall | crowbar_peak | 1.71 V (droop) | +30.80% | 0.62 | slew 1136 ps, load 5.691 fF | +204.85% | 5.54 | 9 of 36 | +47.81% | 0.96 |
| nand3_2/A-Y | rise | crowbar_peak | 1.71 V (droop) | +46.12% | 1.08 | slew 1136 ps, load 0.7077 fF | -98.73% | 9.87 | 2 of 36 | +64.73% | 1.51 |
| nand3_2/A-Y | both | cycle_energy | 1.71 V (droop) | -0.30% | 0.03 | slew 1136 ps, load 5.691 fF | -31.55% | 2.74 | 27 of 36 | +5.91% | 0.50 |
| nand3_2/A-Y | fall | crowbar_energy | 1.8 V | -2.55% | 0.03 | slew 1136 ps, load 45.77 fF | +45.79% | 0.95 | 36 of 36 | +2.38% | 0.05 |
| nand3_2/A-Y | rise | crowbar_energy | 1.8 V | -1.56% | 0.03 | slew 372.9 ps, load 22.84 fF | -74.64% | 1.54 | 6 of 36 | +1.65% | 0.05 |
| nand3_2/A-Y | fall | crowbar_peak | 1.8 V | -8.31% | 0.65 | slew 213.7 ps, load 2.841 fF | +116.46% | 6.67 | 8 of 36 | -5.64% | 0.44 |
| nand3_2/A-Y | rise | crowbar_peak | 1.8 V | +14.87% | 0.36 | slew 1136 ps, load 22.84 fF | -98.63% | 9.86 | 3 of 36 | +3.55% | 0.35 |
| nand3_2/A-Y | both | cycle_energy | 1.8 V | -0.29% | 0.03 | slew 1136 ps, load 0.7077 fF | -30.72% | 2.94 | 26 of 36 | +3.13% | 0.31 |
| nand3_2/B-Y | fall | crowbar_energy | 1.62 V | -13.95% | 0.01 | slew 13.21 ps, load 5.691 fF | +146.20% | 1.21 | 30 of 36 | +4.43% | 0.01 |
| nand3_2/B-Y | rise | crowbar_energy | 1.62 V | +7.25% | 0.08 | slew 13.21 ps, load 183.7 fF | -91.68% | 1.13 | 13 of 36 | +7.28% | 0.08 |
| nand3_2/B-Y | fall | crowbar_peak | 1.62 V | -10.16% | 0.43 | slew 13.21 ps, load 22.84 fF | +203.11% | 20.31 | 6 of 36 | -2.60% | 0.26 |
| nand3_2/B-Y | rise | crowbar_peak | 1.62 V | +5.94% | 0.59 | slew 13.21 ps, load 22.84 fF | -98.66% | 9.87 | 6 of 36 | +6.03% | 0.60 |
| nand3_2/B-Y | both | cycle_energy | 1.62 V | -0.90% | 0.09 | slew 13.21 ps, load 0.7077 fF | -37.48% | 3.75 | 24 of 36 | +3.10% | 0.31 |
| nand3_2/B-Y | fall | crowbar_energy | 1.71 V (droop) | -5.24% | 0.05 | slew 1136 ps, load 0.7077 fF | +131.29% | 1.35 | 27 of 36 | +12.01% | 0.12 |
| nand3_2/B-Y | rise | crowbar_energy | 1.71 V (droop) | +7.36% | 0.09 | slew 13.21 ps, load 183.7 fF | -90.64% | 1.28 | 11 of 36 | +11.74% | 0.23 |
| nand3_2/B-Y | fall | crowbar_peak | 1.71 V (droop) | -76.32% | 1.02 | slew 1136 ps, load 0.7077 fF | +192.47% | 19.25 | 6 of 36 | +59.09% | 0.79 |
| nand3_2/B-Y | rise | crowbar_peak | 1.71 V (droop) | +5.73% | 0.57 | slew 13.21 ps, load 183.7 fF | -98.54% | 9.85 | 6 of 36 | +57.11% | 1.24 |
| nand3_2/B-Y | both | cycle_energy | 1.71 V (droop) | -0.97% | 0.10 | slew 13.21 ps, load 0.7077 fF | -36.77% | 3.68 | 24 of 36 | +3.72% | 0.37 |
| nand3_2/B-Y | fall | crowbar_energy | 1.8 V | +1.02% | 0.01 | slew 1136 ps, load 0.7077 fF | +112.63% | 1.61 | 24 of 36 | +2.81% | 0.04 |
| nand3_2/B-Y | rise | crowbar_energy | 1.8 V | +6.27% | 0.09 | slew 13.21 ps, load 183.7 fF | -89.81% | 1.44 | 9 of 36 | +6.41% | 0.09 |
| nand3_2/B-Y | fall | crowbar_peak | 1.8 V | -7.83% | 0.51 | slew 13.21 ps, load 22.84 fF | +184.37% | 18.44 | 4 of 36 | -3.55% | 0.36 |
| nand3_2/B-Y | rise | crowbar_peak | 1.8 V | +5.87% | 0.59 | slew 13.21 ps, load 183.7 fF | -98.37% | 9.84 | 6 of 36 | +5.95% | 0.60 |
| nand3_2/B-Y | both | cycle_energy | 1.8 V | -1.00% | 0.10 | slew 13.21 ps, load 0.7077 fF | -36.00% | 3.60 | 24 of 36 | +3.09% | 0.31 |
| nand3_2/C-Y | fall | crowbar_energy | 1.62 V | -11.35% | 0.01 | slew 13.21 ps, load 2.841 fF | +185.75% | 1.46 | 27 of 36 | +4.54% | 0.01 |
| nand3_2/C-Y | rise | crowbar_energy | 1.62 V | -8.19% | 0.03 | slew 40.22 ps, load 183.7 fF | -88.83% | 0.31 | 36 of 36 | -7.83% | 0.02 |
| nand3_2/C-Y | fall | crowbar_peak | 1.62 V | -15.96% | 0.35 | slew 13.21 ps, load 45.77 fF | +272.21% | 27.22 | 4 of 36 | -2.57% | 0.26 |
| nand3_2/C-Y | rise | crowbar_peak | 1.62 V | +10.30% | 1.03 | slew 40.22 ps, load 183.7 fF | -96.52% | 9.65 | 13 of 36 | +10.47% | 1.05 |
| nand3_2/C-Y | both | cycle_energy | 1.62 V | -1.07% | 0.11 | slew 13.21 ps, load 0.7077 fF | -34.14% | 3.41 | 21 of 36 | +3.08% | 0.31 |
| nand3_2/C-Y | fall | crowbar_energy | 1.71 V (droop) | +11.56% | 0.11 | slew 1136 ps, load 0.7077 fF | +178.07% | 1.70 | 24 of 36 | +8.82% | 0.08 |
| nand3_2/C-Y | rise | crowbar_energy | 1.71 V (droop) | +18.50% | 0.21 | slew 1136 ps, load 0.7077 fF | -87.72% | 0.36 | 36 of 36 | +17.00% | 0.20 |
| nand3_2/C-Y | fall | crowbar_peak | 1.71 V (droop) | -11.41% | 0.31 | slew 13.21 ps, load 45.77 fF | +262.50% | 26.25 | 1 of 36 | +24.17% | 0.31 |
| nand3_2/C-Y | rise | crowbar_peak | 1.71 V (droop) | +10.43% | 1.01 | slew 70.19 ps, load 183.7 fF | -96.30% | 9.63 | 13 of 36 | +10.77% | 1.04 |
| nand3_2/C-Y | both | cycle_energy | 1.71 V (droop) | +2.64% | 0.26 | slew 1136 ps, load 0.7077 fF | -33.83% | 3.38 | 23 of 36 | +3.35% | 0.33 |
| nand3_2/C-Y | fall | crowbar_energy | 1.8 V | +2.23% | 0.03 | slew 1136 ps, load 0.7077 fF | +184.17% | 1.78 | 21 of 36 | +2.57% | 0.03 |
| nand3_2/C-Y | rise | crowbar_energy | 1.8 V | +2.20% | 0.04 | slew 1136 ps, load 0.7077 fF | -85.54% | 0.42 | 36 of 36 | +2.50% | 0.04 |
| nand3_2/C-Y | fall | crowbar_peak | 1.8 V | -8.30% | 0.51 | slew 13.21 ps, load 22.84 fF | +254.13% | 25.41 | 0 of 36 | -5.67% | 0.35 |
| nand3_2/C-Y | rise | crowbar_peak | 1.8 V | +11.18% | 1.12 | slew 70.19 ps, load 183.7 fF | -96.18% | 9.62 | 9 of 36 | +11.50% | 1.15 |
| nand3_2/C-Y | both | cycle_energy | 1.8 V | -1.33% | 0.13 | slew 13.21 ps, load 0.7077 fF | -33.42% | 3.34 | 22 of 36 | +3.07% | 0.31 |
| a21oi_1/A1-Y | fall | crowbar_energy | 1.62 V | -3.82% | 0.00 | slew 40.22 ps, load 56.18 fF | -73.60% | 0.13 | 36 of 36 | -3.34% | 0.00 |
| a21oi_1/A1-Y | rise | crowbar_energy | 1.62 V | +3.88% | 0.02 | slew 13.21 ps, load 56.18 fF | -97.02% | 0.38 | 36 of 36 | +4.16% | 0.02 |
| a21oi_1/A1-Y | fall | crowbar_peak | 1.62 V | -9.07% | 0.78 | slew 13.21 ps, load 56.18 fF | -96.12% | 8.27 | 18 of 36 | -8.98% | 0.77 |
| a21oi_1/A1-Y | rise | crowbar_peak | 1.62 V | +8.49% | 0.85 | slew 40.22 ps, load 56.18 fF | -94.19% | 9.42 | 20 of 36 | +8.66% | 0.87 |
| a21oi_1/A1-Y | both | cycle_energy | 1.62 V | -1.49% | 0.09 | slew 13.21 ps, load 0.6601 fF | -44.24% | 4.31 | 6 of 36 | +1.90% | 0.19 |
| a21oi_1/A1-Y | fall | crowbar_energy | 1.71 V (droop) | +10.88% | 0.07 | slew 1136 ps, load 0.6601 fF | -70.76% | 0.15 | 36 of 36 | +11.29% | 0.07 |
| a21oi_1/A1-Y | rise | crowbar_energy | 1.71 V (droop) | +3.35% | 0.01 | slew 13.21 ps, load 56.18 fF | -96.52% | 0.43 | 36 of 36 | -2.40% | 0.02 |
| a21oi_1/A1-Y | fall | crowbar_peak | 1.71 V (droop) | -7.58% | 0.76 | slew 13.21 ps, load 56.18 fF | -96.22% | 9.62 | 18 of 36 | -7.43% | 0.74 |
| a21oi_1/A1-Y | rise | crowbar_peak | 1.71 V (droop) | +8.69% | 0.87 | slew 40.22 ps, load 56.18 fF | -93.64% | 9.36 | 20 of 36 | +8.95% | 0.90 |
| a21oi_1/A1-Y | both | cycle_energy | 1.71 V (droop) | +2.06% | 0.13 | slew 1136 ps, load 0.6601 fF | -54.51% | 4.76 | 6 of 36 | +2.21% | 0.22 |
| a21oi_1/A1-Y | fall | crowbar_energy | 1.8 V | -3.90% | 0.01 | slew 40.22 ps, load 56.18 fF | -32.44% | 0.29 | 36 of 36 | -3.29% | 0.01 |
| a21oi_1/A1-Y | rise | crowbar_energy | 1.8 V | +3.20% | 0.02 | slew 13.21 ps, load 56.18 fF | -96.09% | 0.48 | 36 of 36 | +3.58% | 0.02 |
| a21oi_1/A1-Y | fall | crowbar_peak | 1.8 V | -4.80% | 0.48 | slew 13.21 ps, load 56.18 fF | -96.09% | 9.61 | 15 of 36 | -4.75% | 0.47 |
| a21oi_1/A1-Y | rise | crowbar_peak | 1.8 V | +8.39% | 0.84 | slew 40.22 ps, load 56.18 fF | -93.06% | 9.31 | 20 of 36 | +8.59% | 0.86 |
| a21oi_1/A1-Y | both | cycle_energy | 1.8 V | -1.63% | 0.12 | slew 13.21 ps, load 0.6601 fF | -54.45% | 5.30 | 6 of 36 | +1.89% | 0.19 |
| a21oi_1/A2-Y | fall | crowbar_energy | 1.62 V | -5.94% | 0.01 | slew 40.22 ps, load 0.6601 fF | +165.13% | 0.60 | 36 of 36 | -3.46% | 0.00 |
| a21oi_1/A2-Y | rise | crowbar_energy | 1.62 V | -5.01% | 0.01 | slew 40.22 ps, load 2.005 fF | +273.29% | 0.86 | 36 of 36 | -2.97% | 0.01 |
| a21oi_1/A2-Y | fall | crowbar_peak | 1.62 V | -9.24% | 0.79 | slew 13.21 ps, load 56.18 fF | -91.43% | 7.77 | 8 of 36 | -9.09% | 0.77 |
| a21oi_1/A2-Y | rise | crowbar_peak | 1.62 V | +10.35% | 0.59 | slew 40.22 ps, load 56.18 fF | +202.26% | 16.88 | 4 of 36 | +10.58% | 0.60 |
| a21oi_1/A2-Y | both | cycle_energy | 1.62 V | -1.67% | 0.11 | slew 40.22 ps, load 0.6601 fF | -58.78% | 5.13 | 6 of 36 | +1.88% | 0.19 |
| a21oi_1/A2-Y | fall | crowbar_energy | 1.71 V (droop) | +7.86% | 0.04 | slew 1136 ps, load 0.6601 fF | +159.50% | 0.73 | 36 of 36 | +9.25% | 0.04 |
| a21oi_1/A2-Y | rise | crowbar_energy | 1.71 V (droop) | +4.74% | 0.02 | slew 1136 ps, load 0.6601 fF | +270.67% | 1.01 | 35 of 36 | +6.11% | 0.02 |
| a21oi_1/A2-Y | fall | crowbar_peak | 1.71 V (droop) | -7.93% | 0.79 | slew 13.21 ps, load 56.18 fF | +141.82% | 9.50 | 8 of 36 | -7.65% | 0.76 |
| a21oi_1/A2-Y | rise | crowbar_peak | 1.71 V (droop) | +12.85% | 0.78 | slew 40.22 ps, load 56.18 fF | +208.06% | 19.14 | 4 of 36 | +13.37% | 0.81 |
| a21oi_1/A2-Y | both | cycle_energy | 1.71 V (droop) | -1.53% | 0.12 | slew 40.22 ps, load 0.6601 fF | -58.75% | 5.77 | 6 of 36 | +2.16% | 0.22 |
| a21oi_1/A2-Y | fall | crowbar_energy | 1.8 V | -5.39% | 0.01 | slew 40.22 ps, load 0.6601 fF | +125.05% | 0.79 | 36 of 36 | -3.36% | 0.01 |
| a21oi_1/A2-Y | rise | crowbar_energy | 1.8 V | -7.71% | 0.01 | slew 40.22 ps, load 56.18 fF | +231.58% | 1.11 | 31 of 36 | -2.63% | 0.01 |
| a21oi_1/A2-Y | fall | crowbar_peak | 1.8 V | -5.20% | 0.52 | slew 13.21 ps, load 56.18 fF | +148.06% | 11.29 | 10 of 36 | -5.04% | 0.50 |
| a21oi_1/A2-Y | rise | crowbar_peak | 1.8 V | +15.49% | 1.01 | slew 40.22 ps, load 56.18 fF | +211.61% | 21.16 | 4 of 36 | +16.04% | 1.04 |
| a21oi_1/A2-Y | both | cycle_energy | 1.8 V | -1.59% | 0.14 | slew 13.21 ps, load 0.6601 fF | -71.29% | 6.26 | 6 of 36 | +1.87% | 0.19 |
| a21oi_1/B1-Y | fall | crowbar_energy | 1.62 V | -0.70% | 0.01 | slew 372.9 ps, load 2.005 fF | -92.94% | 0.79 | 36 of 36 | +1.18% | 0.01 |
| a21oi_1/B1-Y | rise | crowbar_energy | 1.62 V | -1.19% | 0.01 | slew 372.9 ps, load 0.6601 fF | +125.30% | 0.57 | 36 of 36 | +4.57% | 0.00 |
| a21oi_1/B1-Y | fall | crowbar_peak | 1.62 V | +4.92% | 0.49 | slew 40.22 ps, load 10.61 fF | -99.91% | 9.99 | 4 of 36 | +4.93% | 0.49 |
| a21oi_1/B1-Y | rise | crowbar_peak | 1.62 V | +1.36% | 0.14 | slew 13.21 ps, load 0.6601 fF | +78.33% | 7.83 | 9 of 36 | +3.76% | 0.18 |
| a21oi_1/B1-Y | both | cycle_energy | 1.62 V | -0.44% | 0.03 | slew 13.21 ps, load 2.005 fF | -28.66% | 2.58 | 17 of 36 | +1.91% | 0.19 |
| a21oi_1/B1-Y | fall | crowbar_energy | 1.71 V (droop) | -7.51% | 0.05 | slew 1136 ps, load 56.18 fF | -89.57% | 0.85 | 36 of 36 | +7.77% | 0.09 |
| a21oi_1/B1-Y | rise | crowbar_energy | 1.71 V (droop) | -4.84% | 0.02 | slew 1136 ps, load 18.5 fF | +132.09% | 0.81 | 36 of 36 | +13.22% | 0.08 |
| a21oi_1/B1-Y | fall | crowbar_peak | 1.71 V (droop) | +4.69% | 0.47 | slew 40.22 ps, load 56.18 fF | -99.90% | 9.99 | 3 of 36 | +38.25% | 0.55 |
| a21oi_1/B1-Y | rise | crowbar_peak | 1.71 V (droop) | +35.48% | 0.30 | slew 1136 ps, load 3.494 fF | +75.09% | 7.51 | 6 of 36 | +53.56% | 0.46 |
| a21oi_1/B1-Y | both | cycle_energy | 1.71 V (droop) | -0.52% | 0.03 | slew 13.21 ps, load 0.6601 fF | -28.64% | 2.86 | 17 of 36 | +2.42% | 0.24 |
| a21oi_1/B1-Y | fall | crowbar_energy | 1.8 V | -1.08% | 0.01 | slew 372.9 ps, load 10.61 fF | -96.38% | 0.89 | 36 of 36 | +1.88% | 0.01 |
| a21oi_1/B1-Y | rise | crowbar_energy | 1.8 V | -1.73% | 0.01 | slew 372.9 ps, load 3.494 fF | +113.78% | 1.05 | 34 of 36 | +3.74% | 0.01 |
| a21oi_1/B1-Y | fall | crowbar_peak | 1.8 V | +5.31% | 0.53 | slew 40.22 ps, load 56.18 fF | -99.89% | 9.99 | 2 of 36 | +5.35% | 0.54 |
| a21oi_1/B1-Y | rise | crowbar_peak | 1.8 V | -3.49% | 0.24 | slew 13.21 ps, load 18.5 fF | +72.38% | 7.24 | 6 of 36 | -2.29% | 0.16 |
| a21oi_1/B1-Y | both | cycle_energy | 1.8 V | -0.59% | 0.04 | slew 13.21 ps, load 0.6601 fF | -35.04% | 3.06 | 16 of 36 | +1.91% | 0.19 |
| mux2i_1/A0-Y | fall | crowbar_energy | 1.62 V | -0.88% | 0.01 | slew 40.22 ps, load 0.6573 fF | -99.65% | 0.64 | 36 of 36 | -0.63% | 0.00 |
| mux2i_1/A0-Y | rise | crowbar_energy | 1.62 V | +1.83% | 0.01 | slew 1136 ps, load 0.6573 fF | -83.97% | 0.56 | 36 of 36 | +1.87% | 0.01 |
| mux2i_1/A0-Y | fall | crowbar_peak | 1.62 V | +4.41% | 0.44 | slew 40.22 ps, load 52.24 fF | -98.69% | 9.87 | 6 of 36 | +4.43% | 0.44 |
| mux2i_1/A0-Y | rise | crowbar_peak | 1.62 V | +7.47% | 0.75 | slew 40.22 ps, load 52.24 fF | -95.50% | 9.55 | 13 of 36 | +7.54% | 0.75 |
| mux2i_1/A0-Y | both | cycle_energy | 1.62 V | -0.70% | 0.04 | slew 40.22 ps, load 0.6573 fF | -24.34% | 2.28 | 22 of 36 | +1.83% | 0.18 |
| mux2i_1/A0-Y | fall | crowbar_energy | 1.71 V (droop) | -4.28% | 0.03 | slew 1136 ps, load 52.24 fF | -99.59% | 0.72 | 36 of 36 | +7.54% | 0.08 |
| mux2i_1/A0-Y | rise | crowbar_energy | 1.71 V (droop) | +4.62% | 0.04 | slew 1136 ps, load 10.13 fF | -85.51% | 0.63 | 36 of 36 | +11.15% | 0.10 |
| mux2i_1/A0-Y | fall | crowbar_peak | 1.71 V (droop) | +4.59% | 0.46 | slew 40.22 ps, load 52.24 fF | -98.57% | 9.86 | 6 of 36 | +4.64% | 0.46 |
| mux2i_1/A0-Y | rise | crowbar_peak | 1.71 V (droop) | +7.63% | 0.76 | slew 40.22 ps, load 52.24 fF | -94.97% | 9.50 | 11 of 36 | +7.77% | 0.78 |
| mux2i_1/A0-Y | both | cycle_energy | 1.71 V (droop) | +0.88% | 0.05 | slew 372.9 ps, load 0.6573 fF | -29.99% | 2.51 | 19 of 36 | +2.67% | 0.27 |
| mux2i_1/A0-Y | fall | crowbar_energy | 1.8 V | +1.74% | 0.02 | slew 1136 ps, load 17.5 fF | -99.53% | 0.81 | 36 of 36 | +2.38% | 0.02 |
| mux2i_1/A0-Y | rise | crowbar_energy | 1.8 V | +1.47% | 0.01 | slew 1136 ps, load 10.13 fF | -84.07% | 0.70 | 36 of 36 | +2.46% | 0.02 |
| mux2i_1/A0-Y | fall | crowbar_peak | 1.8 V | +5.32% | 0.53 | slew 40.22 ps, load 52.24 fF | -98.45% | 9.85 | 6 of 36 | +5.37% | 0.54 |
| mux2i_1/A0-Y | rise | crowbar_peak | 1.8 V | +7.52% | 0.75 | slew 40.22 ps, load 52.24 fF | -94.50% | 9.45 | 11 of 36 | +7.66% | 0.77 |
| mux2i_1/A0-Y | both | cycle_energy | 1.8 V | -0.58% | 0.05 | slew 13.21 ps, load 1.963 fF | -30.07% | 2.81 | 15 of 36 | +1.84% | 0.18 |
| mux2i_1/A1-Y | fall | crowbar_energy | 1.62 V | -0.48% | 0.00 | slew 1136 ps, load 1.963 fF | -91.92% | 0.49 | 36 of 36 | -0.70% | 0.01 |
| mux2i_1/A1-Y | rise | crowbar_energy | 1.62 V | +1.65% | 0.01 | slew 1136 ps, load 0.6573 fF | -84.07% | 0.50 | 36 of 36 | +1.51% | 0.01 |
| mux2i_1/A1-Y | fall | crowbar_peak | 1.62 V | +6.35% | 0.63 | slew 40.22 ps, load 52.24 fF | -98.71% | 9.87 | 6 of 36 | +6.35% | 0.63 |
| mux2i_1/A1-Y | rise | crowbar_peak | 1.62 V | +7.19% | 0.72 | slew 40.22 ps, load 52.24 fF | -94.70% | 9.47 | 15 of 36 | +7.27% | 0.73 |
| mux2i_1/A1-Y | both | cycle_energy | 1.62 V | -0.83% | 0.05 | slew 40.22 ps, load 0.6573 fF | -28.66% | 2.79 | 13 of 36 | +1.82% | 0.18 |
| mux2i_1/A1-Y | fall | crowbar_energy | 1.71 V (droop) | -4.03% | 0.03 | slew 1136 ps, load 52.24 fF | -90.75% | 0.55 | 36 of 36 | +8.68% | 0.09 |
| mux2i_1/A1-Y | rise | crowbar_energy | 1.71 V (droop) | +4.93% | 0.04 | slew 1136 ps, load 10.13 fF | -82.26% | 0.56 | 36 of 36 | +10.52% | 0.10 |
| mux2i_1/A1-Y | fall | crowbar_peak | 1.71 V (droop) | +6.27% | 0.63 | slew 40.22 ps, load 10.13 fF | -98.56% | 9.86 | 6 of 36 | +6.38% | 0.64 |
| mux2i_1/A1-Y | rise | crowbar_peak | 1.71 V (droop) | +7.21% | 0.72 | slew 40.22 ps, load 52.24 fF | -93.99% | 9.40 | 15 of 36 | +7.39% | 0.74 |
| mux2i_1/A1-Y | both | cycle_energy | 1.71 V (droop) | +0.97% | 0.06 | slew 372.9 ps, load 0.6573 fF | -35.06% | 3.08 | 12 of 36 | +2.56% | 0.26 |
| mux2i_1/A1-Y | fall | crowbar_energy | 1.8 V | +1.04% | 0.01 | slew 1136 ps, load 1.963 fF | -89.64% | 0.63 | 36 of 36 | +1.80% | 0.02 |
| mux2i_1/A1-Y | rise | crowbar_energy | 1.8 V | +1.44% | 0.01 | slew 1136 ps, load 52.24 fF | -89.39% | 0.63 | 36 of 36 | +1.95% | 0.02 |
| mux2i_1/A1-Y | fall | crowbar_peak | 1.8 V | +6.27% | 0.63 | slew 40.22 ps, load 10.13 fF | -98.41% | 9.84 | 6 of 36 | +6.30% | 0.63 |
| mux2i_1/A1-Y | rise | crowbar_peak | 1.8 V | +7.31% | 0.73 | slew 40.22 ps, load 52.24 fF | -93.79% | 9.38 | 14 of 36 | +7.48% | 0.75 |
| mux2i_1/A1-Y | both | cycle_energy | 1.8 V | -0.94% | 0.07 | slew 40.22 ps, load 0.6573 fF | -35.15% | 3.44 | 12 of 36 | +1.83% | 0.18 |
| mux2i_1/S-Y/positive | fall | crowbar_energy | 1.62 V | +3.36% | 0.02 | slew 213.7 ps, load 3.391 fF | -93.89% | 0.60 | 36 of 36 | +3.45% | 0.02 |
| mux2i_1/S-Y/positive | rise | crowbar_energy | 1.62 V | +2.50% | 0.02 | slew 13.21 ps, load 52.24 fF | -81.29% | 0.72 | 36 of 36 | +2.68% | 0.02 |
| mux2i_1/S-Y/positive | fall | crowbar_peak | 1.62 V | +11.49% | 1.15 | slew 13.21 ps, load 52.24 fF | -95.02% | 9.50 | 3 of 36 | +11.59% | 1.16 |
| mux2i_1/S-Y/positive | rise | crowbar_peak | 1.62 V | +6.41% | 0.64 | slew 13.21 ps, load 17.5 fF | -96.43% | 9.64 | 3 of 36 | +6.46% | 0.65 |
| mux2i_1/S-Y/positive | both | cycle_energy | 1.62 V | -0.29% | 0.03 | slew 40.22 ps, load 0.6573 fF | -72.78% | 7.28 | 0 of 36 | +1.68% | 0.17 |
| mux2i_1/S-Y/positive | fall | crowbar_energy | 1.71 V (droop) | +3.26% | 0.02 | slew 213.7 ps, load 52.24 fF | -92.65% | 0.67 | 36 of 36 | +4.56% | 0.03 |
| mux2i_1/S-Y/positive | rise | crowbar_energy | 1.71 V (droop) | +2.82% | 0.03 | slew 13.21 ps, load 52.24 fF | -77.77% | 0.77 | 36 of 36 | +3.51% | 0.03 |
| mux2i_1/S-Y/positive | fall | crowbar_peak | 1.71 V (droop) | +11.01% | 1.10 | slew 13.21 ps, load 3.391 fF | -94.66% | 9.47 | 3 of 36 | +11.13% | 1.11 |
| mux2i_1/S-Y/positive | rise | crowbar_peak | 1.71 V (droop) | +6.99% | 0.70 | slew 13.21 ps, load 17.5 fF | -95.89% | 9.59 | 3 of 36 | +7.04% | 0.70 |
| mux2i_1/S-Y/positive | both | cycle_energy | 1.71 V (droop) | +1.71% | 0.17 | slew 1136 ps, load 0.6573 fF | -71.63% | 7.16 | 0 of 36 | +2.22% | 0.22 |
| mux2i_1/S-Y/positive | fall | crowbar_energy | 1.8 V | +1.85% | 0.02 | slew 13.21 ps, load 52.24 fF | -91.33% | 0.74 | 36 of 36 | +1.99% | 0.02 |
| mux2i_1/S-Y/positive | rise | crowbar_energy | 1.8 V | +3.06% | 0.03 | slew 13.21 ps, load 52.24 fF | -74.33% | 0.82 | 36 of 36 | +3.36% | 0.04 |
| mux2i_1/S-Y/positive | fall | crowbar_peak | 1.8 V | +10.41% | 1.04 | slew 13.21 ps, load 0.6573 fF | -94.53% | 9.45 | 4 of 36 | +10.28% | 1.03 |
| mux2i_1/S-Y/positive | rise | crowbar_peak | 1.8 V | +7.78% | 0.78 | slew 13.21 ps, load 17.5 fF | -95.26% | 9.53 | 2 of 36 | +7.72% | 0.77 |
| mux2i_1/S-Y/positive | both | cycle_energy | 1.8 V | -0.30% | 0.03 | slew 40.22 ps, load 0.6573 fF | -70.54% | 7.05 | 0 of 36 | +1.70% | 0.17 |
| mux2i_1/S-Y/negative | fall | crowbar_energy | 1.62 V | -2.42% | 0.02 | slew 40.22 ps, load 52.24 fF | -98.02% | 0.62 | 36 of 36 | -2.24% | 0.01 |
| mux2i_1/S-Y/negative | rise | crowbar_energy | 1.62 V | +11.49% | 0.06 | slew 13.21 ps, load 52.24 fF | -94.05% | 0.56 | 36 of 36 | +11.72% | 0.06 |
| mux2i_1/S-Y/negative | fall | crowbar_peak | 1.62 V | -9.80% | 0.98 | slew 213.7 ps, load 52.24 fF | -96.96% | 9.70 | 0 of 36 | -9.73% | 0.97 |
| mux2i_1/S-Y/negative | rise | crowbar_peak | 1.62 V | +17.53% | 1.58 | slew 40.22 ps, load 52.24 fF | +117.17% | 11.28 | 1 of 36 | +17.69% | 1.60 |
| mux2i_1/S-Y/negative | both | cycle_energy | 1.62 V | -0.72% | 0.07 | slew 40.22 ps, load 0.6573 fF | -80.46% | 8.05 | 0 of 36 | +1.69% | 0.17 |
| mux2i_1/S-Y/negative | fall | crowbar_energy | 1.71 V (droop) | +6.82% | 0.05 | slew 13.21 ps, load 52.24 fF | -97.62% | 0.72 | 36 of 36 | +6.94% | 0.05 |
| mux2i_1/S-Y/negative | rise | crowbar_energy | 1.71 V (droop) | +15.81% | 0.10 | slew 13.21 ps, load 52.24 fF | -93.42% | 0.66 | 36 of 36 | +16.11% | 0.10 |
| mux2i_1/S-Y/negative | fall | crowbar_peak | 1.71 V (droop) | -9.85% | 0.99 | slew 70.19 ps, load 52.24 fF | -96.91% | 9.69 | 0 of 36 | -9.80% | 0.98 |
| mux2i_1/S-Y/negative | rise | crowbar_peak | 1.71 V (droop) | +18.76% | 1.88 | slew 40.22 ps, load 52.24 fF | +101.90% | 10.19 | 0 of 36 | +19.06% | 1.91 |
| mux2i_1/S-Y/negative | both | cycle_energy | 1.71 V (droop) | +2.53% | 0.25 | slew 1136 ps, load 0.6573 fF | -80.26% | 8.03 | 0 of 36 | +2.72% | 0.27 |
| mux2i_1/S-Y/negative | fall | crowbar_energy | 1.8 V | +9.99% | 0.08 | slew 13.21 ps, load 52.24 fF | -95.34% | 0.83 | 36 of 36 | +10.10% | 0.08 |
| mux2i_1/S-Y/negative | rise | crowbar_energy | 1.8 V | +16.91% | 0.13 | slew 13.21 ps, load 52.24 fF | -97.48% | 0.75 | 36 of 36 | +17.23% | 0.13 |
| mux2i_1/S-Y/negative | fall | crowbar_peak | 1.8 V | -13.36% | 1.34 | slew 70.19 ps, load 52.24 fF | -96.70% | 9.67 | 0 of 36 | -13.31% | 1.33 |
| mux2i_1/S-Y/negative | rise | crowbar_peak | 1.8 V | +17.59% | 1.76 | slew 40.22 ps, load 52.24 fF | +90.45% | 9.04 | 1 of 36 | +17.83% | 1.78 |
| mux2i_1/S-Y/negative | both | cycle_energy | 1.8 V | -0.82% | 0.08 | slew 40.22 ps, load 0.6573 fF | -80.03% | 8.00 | 0 of 36 | +1.70% | 0.17 |
| ebufn_4/A-Z | fall | crowbar_energy | 1.62 V | -0.30% | 0.01 | slew 40.22 ps, load 9.624 fF | -97.56% | 3.86 | 0 of 36 | +0.44% | 0.01 |
| ebufn_4/A-Z | rise | crowbar_energy | 1.62 V | +0.73% | 0.02 | slew 70.19 ps, load 50.15 fF | -99.52% | 4.06 | 0 of 36 | +0.73% | 0.02 |
| ebufn_4/A-Z | fall | crowbar_peak | 1.62 V | -1.85% | 0.19 | slew 213.7 ps, load 50.15 fF | -92.17% | 9.22 | 0 of 36 | -1.82% | 0.18 |
| ebufn_4/A-Z | rise | crowbar_peak | 1.62 V | -6.24% | 0.62 | slew 70.19 ps, load 166.6 fF | -99.61% | 9.96 | 0 of 36 | -6.24% | 0.62 |
| ebufn_4/A-Z | both | cycle_energy | 1.62 V | -0.46% | 0.05 | slew 13.21 ps, load 9.624 fF | -46.43% | 4.64 | 6 of 36 | +1.03% | 0.10 |
| ebufn_4/A-Z | fall | crowbar_energy | 1.71 V (droop) | -1.20% | 0.04 | slew 1136 ps, load 30.19 fF | -96.79% | 4.26 | 0 of 36 | +0.99% | 0.04 |
| ebufn_4/A-Z | rise | crowbar_energy | 1.71 V (droop) | +1.13% | 0.03 | slew 70.19 ps, load 50.15 fF | -99.44% | 4.61 | 0 of 36 | +1.15% | 0.04 |
| ebufn_4/A-Z | fall | crowbar_peak | 1.71 V (droop) | -2.68% | 0.27 | slew 213.7 ps, load 166.6 fF | -91.55% | 9.16 | 0 of 36 | -2.60% | 0.26 |
| ebufn_4/A-Z | rise | crowbar_peak | 1.71 V (droop) | -6.18% | 0.62 | slew 70.19 ps, load 166.6 fF | -99.56% | 9.96 | 0 of 36 | -6.17% | 0.62 |
| ebufn_4/A-Z | both | cycle_energy | 1.71 V (droop) | +1.41% | 0.14 | slew 1136 ps, load 9.624 fF | -46.61% | 4.66 | 6 of 36 | +1.73% | 0.17 |
| ebufn_4/A-Z | fall | crowbar_energy | 1.8 V | -0.34% | 0.02 | slew 13.21 ps, load 9.624 fF | -95.94% | 4.63 | 0 of 36 | +0.53% | 0.02 |
| ebufn_4/A-Z | rise | crowbar_energy | 1.8 V | +0.86% | 0.02 | slew 13.21 ps, load 166.6 fF | -99.35% | 5.18 | 0 of 36 | +0.86% | 0.02 |
| ebufn_4/A-Z | fall | crowbar_peak | 1.8 V | -1.73% | 0.17 | slew 213.7 ps, load 166.6 fF | -90.77% | 9.08 | 0 of 36 | -1.71% | 0.17 |
| ebufn_4/A-Z | rise | crowbar_peak | 1.8 V | -5.73% | 0.57 | slew 70.19 ps, load 166.6 fF | -99.51% | 9.95 | 0 of 36 | -5.73% | 0.57 |
| ebufn_4/A-Z | both | cycle_energy | 1.8 V | -0.33% | 0.03 | slew 13.21 ps, load 9.624 fF | -46.87% | 4.69 | 6 of 36 | +1.03% | 0.10 |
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
