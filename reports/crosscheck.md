# Cross-checks

Made by `make check` (its crosscheck phase, `ixsat crosscheck` for each cell of ci/sample) on a fresh clone of commit 9f5ece4. Each table compares a figure of the written library, or of the production step, with a second simulation. CI fails when a row misses its bound.

## inv_8

Step halving: the tables' corners at the production step against half of it (0.2% or 0.1 ps).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| inv_8 | delay fall | A-Y state 0, slew 10 ps, load 0.5 fF | 10.9494 ps | 10.9496 ps | +0.002% | yes |
| inv_8 | delay rise | A-Y state 0, slew 10 ps, load 0.5 fF | 18.3817 ps | 18.3813 ps | -0.002% | yes |
| inv_8 | transition fall | A-Y state 0, slew 10 ps, load 0.5 fF | 4.6647 ps | 4.6670 ps | +0.049% | yes |
| inv_8 | transition rise | A-Y state 0, slew 10 ps, load 0.5 fF | 11.7432 ps | 11.7440 ps | +0.007% | yes |
| inv_8 | delay fall | A-Y state 0, slew 10 ps, load 1035 fF | 427.5160 ps | 427.5160 ps | +0.000% | yes |
| inv_8 | delay rise | A-Y state 0, slew 10 ps, load 1035 fF | 974.3960 ps | 974.4140 ps | +0.002% | yes |
| inv_8 | transition fall | A-Y state 0, slew 10 ps, load 1035 fF | 551.2220 ps | 551.4620 ps | +0.044% | yes |
| inv_8 | transition rise | A-Y state 0, slew 10 ps, load 1035 fF | 1368.6800 ps | 1368.7500 ps | +0.005% | yes |
| inv_8 | delay fall | A-Y state 0, slew 1500 ps, load 0.5 fF | -59.7184 ps | -59.7177 ps | +0.001% | yes |
| inv_8 | delay rise | A-Y state 0, slew 1500 ps, load 0.5 fF | 248.7140 ps | 248.7200 ps | +0.002% | yes |
| inv_8 | transition fall | A-Y state 0, slew 1500 ps, load 0.5 fF | 119.8460 ps | 119.8480 ps | +0.002% | yes |
| inv_8 | transition rise | A-Y state 0, slew 1500 ps, load 0.5 fF | 135.7920 ps | 135.8430 ps | +0.038% | yes |
| inv_8 | delay fall | A-Y state 0, slew 1500 ps, load 1035 fF | 972.7200 ps | 972.5800 ps | -0.014% | yes |
| inv_8 | delay rise | A-Y state 0, slew 1500 ps, load 1035 fF | 1671.1800 ps | 1671.1600 ps | -0.001% | yes |
| inv_8 | transition fall | A-Y state 0, slew 1500 ps, load 1035 fF | 741.5360 ps | 742.1390 ps | +0.081% | yes |
| inv_8 | transition rise | A-Y state 0, slew 1500 ps, load 1035 fF | 1388.4800 ps | 1388.7100 ps | +0.017% | yes |

Internal energy at the smallest slew and largest load: the written table against a window ten times longer (10%).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| inv_8 | internal energy rise plus fall, window x10 | A-Y, smallest slew, largest load | 49.2474 fJ | 49.3330 fJ | +0.174% | yes |
| inv_8 | internal energy rise, window x10 | A-Y, smallest slew, largest load | 1735.4083 fJ | 1735.5000 fJ | +0.005% | yes |
| inv_8 | internal energy fall, window x10 | A-Y, smallest slew, largest load | -1686.1609 fJ | -1686.1670 fJ | -0.000% | yes |

Pin capacitance: the written figure against charge over swing through a series resistor (10%).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| inv_8 | capacitance A rise | series resistor 20000 ohm | 19.1517 fF | 19.1533 fF | +0.009% | yes |
| inv_8 | capacitance A fall | series resistor 20000 ohm | 19.1517 fF | 19.1517 fF | -0.000% | yes |

Leakage: the written figure against the same state reached by a DC sweep of VPWR (10%).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| inv_8 | leakage !A | DC sweep of VPWR to 1.80 V | 27.5517 pW | 27.5525 pW | +0.003% | yes |
| inv_8 | leakage A | DC sweep of VPWR to 1.80 V | 47.5359 pW | 47.5745 pW | +0.081% | yes |


## nand3_2

Step halving: the tables' corners at the production step against half of it (0.2% or 0.1 ps).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| nand3_2 | delay fall | A-Y state 0, slew 10 ps, load 0.5 fF | 27.6150 ps | 27.6157 ps | +0.003% | yes |
| nand3_2 | delay rise | A-Y state 0, slew 10 ps, load 0.5 fF | 28.1048 ps | 28.0991 ps | -0.020% | yes |
| nand3_2 | transition fall | A-Y state 0, slew 10 ps, load 0.5 fF | 26.2356 ps | 26.2364 ps | +0.003% | yes |
| nand3_2 | transition rise | A-Y state 0, slew 10 ps, load 0.5 fF | 23.7523 ps | 23.7561 ps | +0.016% | yes |
| nand3_2 | delay fall | A-Y state 0, slew 10 ps, load 260 fF | 1012.5400 ps | 1012.5800 ps | +0.004% | yes |
| nand3_2 | delay rise | A-Y state 0, slew 10 ps, load 260 fF | 985.7950 ps | 985.9850 ps | +0.019% | yes |
| nand3_2 | transition fall | A-Y state 0, slew 10 ps, load 260 fF | 1349.8000 ps | 1350.2000 ps | +0.030% | yes |
| nand3_2 | transition rise | A-Y state 0, slew 10 ps, load 260 fF | 1384.8100 ps | 1384.9100 ps | +0.007% | yes |
| nand3_2 | delay fall | A-Y state 0, slew 1500 ps, load 0.5 fF | 41.9969 ps | 41.9725 ps | -0.058% | yes |
| nand3_2 | delay rise | A-Y state 0, slew 1500 ps, load 0.5 fF | 302.6530 ps | 302.6380 ps | -0.005% | yes |
| nand3_2 | transition fall | A-Y state 0, slew 1500 ps, load 0.5 fF | 173.3440 ps | 173.3700 ps | +0.015% | yes |
| nand3_2 | transition rise | A-Y state 0, slew 1500 ps, load 0.5 fF | 184.7800 ps | 184.8480 ps | +0.037% | yes |
| nand3_2 | delay fall | A-Y state 0, slew 1500 ps, load 260 fF | 1514.1500 ps | 1514.1100 ps | -0.003% | yes |
| nand3_2 | delay rise | A-Y state 0, slew 1500 ps, load 260 fF | 1682.7500 ps | 1682.7500 ps | +0.000% | yes |
| nand3_2 | transition fall | A-Y state 0, slew 1500 ps, load 260 fF | 1399.9700 ps | 1400.9600 ps | +0.071% | yes |
| nand3_2 | transition rise | A-Y state 0, slew 1500 ps, load 260 fF | 1403.4800 ps | 1404.5000 ps | +0.073% | yes |
| nand3_2 | delay fall | B-Y state 0, slew 10 ps, load 0.5 fF | 38.5268 ps | 38.5300 ps | +0.008% | yes |
| nand3_2 | delay rise | B-Y state 0, slew 10 ps, load 0.5 fF | 40.4654 ps | 40.4522 ps | -0.033% | yes |
| nand3_2 | transition fall | B-Y state 0, slew 10 ps, load 0.5 fF | 26.4500 ps | 26.4605 ps | +0.040% | yes |
| nand3_2 | transition rise | B-Y state 0, slew 10 ps, load 0.5 fF | 32.9511 ps | 32.9641 ps | +0.039% | yes |
| nand3_2 | delay fall | B-Y state 0, slew 10 ps, load 260 fF | 1023.2300 ps | 1023.2700 ps | +0.004% | yes |
| nand3_2 | delay rise | B-Y state 0, slew 10 ps, load 260 fF | 998.0570 ps | 998.1870 ps | +0.013% | yes |
| nand3_2 | transition fall | B-Y state 0, slew 10 ps, load 260 fF | 1349.6900 ps | 1350.0300 ps | +0.025% | yes |
| nand3_2 | transition rise | B-Y state 0, slew 10 ps, load 260 fF | 1395.2500 ps | 1395.6300 ps | +0.027% | yes |
| nand3_2 | delay fall | B-Y state 0, slew 1500 ps, load 0.5 fF | 68.9921 ps | 69.0215 ps | +0.043% | yes |
| nand3_2 | delay rise | B-Y state 0, slew 1500 ps, load 0.5 fF | 372.9270 ps | 372.9390 ps | +0.003% | yes |
| nand3_2 | transition fall | B-Y state 0, slew 1500 ps, load 0.5 fF | 169.4420 ps | 169.5240 ps | +0.048% | yes |
| nand3_2 | transition rise | B-Y state 0, slew 1500 ps, load 0.5 fF | 194.7810 ps | 194.8950 ps | +0.059% | yes |
| nand3_2 | delay fall | B-Y state 0, slew 1500 ps, load 260 fF | 1472.7600 ps | 1472.8300 ps | +0.005% | yes |
| nand3_2 | delay rise | B-Y state 0, slew 1500 ps, load 260 fF | 1695.2400 ps | 1695.1000 ps | -0.008% | yes |
| nand3_2 | transition fall | B-Y state 0, slew 1500 ps, load 260 fF | 1382.3300 ps | 1383.6100 ps | +0.093% | yes |
| nand3_2 | transition rise | B-Y state 0, slew 1500 ps, load 260 fF | 1412.7200 ps | 1413.4900 ps | +0.055% | yes |
| nand3_2 | delay fall | C-Y state 0, slew 10 ps, load 0.5 fF | 42.2167 ps | 42.2198 ps | +0.007% | yes |
| nand3_2 | delay rise | C-Y state 0, slew 10 ps, load 0.5 fF | 46.6556 ps | 46.6411 ps | -0.031% | yes |
| nand3_2 | transition fall | C-Y state 0, slew 10 ps, load 0.5 fF | 26.4617 ps | 26.4613 ps | -0.002% | yes |
| nand3_2 | transition rise | C-Y state 0, slew 10 ps, load 0.5 fF | 40.9924 ps | 41.0034 ps | +0.027% | yes |
| nand3_2 | delay fall | C-Y state 0, slew 10 ps, load 260 fF | 1026.8900 ps | 1027.0000 ps | +0.011% | yes |
| nand3_2 | delay rise | C-Y state 0, slew 10 ps, load 260 fF | 1007.3600 ps | 1007.4400 ps | +0.008% | yes |
| nand3_2 | transition fall | C-Y state 0, slew 10 ps, load 260 fF | 1349.7800 ps | 1350.5000 ps | +0.053% | yes |
| nand3_2 | transition rise | C-Y state 0, slew 10 ps, load 260 fF | 1403.6200 ps | 1404.2100 ps | +0.042% | yes |
| nand3_2 | delay fall | C-Y state 0, slew 1500 ps, load 0.5 fF | 72.3150 ps | 72.3229 ps | +0.011% | yes |
| nand3_2 | delay rise | C-Y state 0, slew 1500 ps, load 0.5 fF | 417.7630 ps | 417.6810 ps | -0.020% | yes |
| nand3_2 | transition fall | C-Y state 0, slew 1500 ps, load 0.5 fF | 151.5540 ps | 151.5800 ps | +0.017% | yes |
| nand3_2 | transition rise | C-Y state 0, slew 1500 ps, load 0.5 fF | 203.8510 ps | 203.9500 ps | +0.049% | yes |
| nand3_2 | delay fall | C-Y state 0, slew 1500 ps, load 260 fF | 1371.9900 ps | 1372.1200 ps | +0.009% | yes |
| nand3_2 | delay rise | C-Y state 0, slew 1500 ps, load 260 fF | 1705.1700 ps | 1705.0500 ps | -0.007% | yes |
| nand3_2 | transition fall | C-Y state 0, slew 1500 ps, load 260 fF | 1379.4700 ps | 1379.6700 ps | +0.014% | yes |
| nand3_2 | transition rise | C-Y state 0, slew 1500 ps, load 260 fF | 1420.5000 ps | 1421.0500 ps | +0.039% | yes |

Internal energy at the smallest slew and largest load: the written table against a window ten times longer (10%).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| nand3_2 | internal energy rise plus fall, window x10 | A-Y, smallest slew, largest load | 18.8154 fJ | 18.8444 fJ | +0.154% | yes |
| nand3_2 | internal energy rise, window x10 | A-Y, smallest slew, largest load | 440.9040 fJ | 440.9261 fJ | +0.005% | yes |
| nand3_2 | internal energy fall, window x10 | A-Y, smallest slew, largest load | -422.0886 fJ | -422.0817 fJ | +0.002% | yes |
| nand3_2 | internal energy rise plus fall, window x10 | B-Y, smallest slew, largest load | 25.8535 fJ | 25.5876 fJ | -1.028% | yes |
| nand3_2 | internal energy rise, window x10 | B-Y, smallest slew, largest load | 447.8602 fJ | 447.5753 fJ | -0.064% | yes |
| nand3_2 | internal energy fall, window x10 | B-Y, smallest slew, largest load | -422.0067 fJ | -421.9877 fJ | +0.005% | yes |
| nand3_2 | internal energy rise plus fall, window x10 | C-Y, smallest slew, largest load | 31.2530 fJ | 30.7381 fJ | -1.648% | yes |
| nand3_2 | internal energy rise, window x10 | C-Y, smallest slew, largest load | 453.3817 fJ | 452.8564 fJ | -0.116% | yes |
| nand3_2 | internal energy fall, window x10 | C-Y, smallest slew, largest load | -422.1287 fJ | -422.1183 fJ | +0.002% | yes |

Pin capacitance: the written figure against charge over swing through a series resistor (10%).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| nand3_2 | capacitance A rise | series resistor 20000 ohm | 4.7276 fF | 4.7270 fF | -0.014% | yes |
| nand3_2 | capacitance A fall | series resistor 20000 ohm | 4.7271 fF | 4.7273 fF | +0.005% | yes |
| nand3_2 | capacitance B rise | series resistor 20000 ohm | 4.8317 fF | 4.8316 fF | -0.000% | yes |
| nand3_2 | capacitance B fall | series resistor 20000 ohm | 4.7768 fF | 4.7691 fF | -0.161% | yes |
| nand3_2 | capacitance C rise | series resistor 20000 ohm | 4.7398 fF | 4.7399 fF | +0.002% | yes |
| nand3_2 | capacitance C fall | series resistor 20000 ohm | 4.6764 fF | 4.6673 fF | -0.193% | yes |

Leakage: the written figure against the same state reached by a DC sweep of VPWR (10%).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| nand3_2 | leakage !A&!B&!C | DC sweep of VPWR to 1.80 V | 6.6656 pW | 6.6656 pW | -0.000% | yes |
| nand3_2 | leakage !A&!B&C | DC sweep of VPWR to 1.80 V | 6.6666 pW | 6.6667 pW | +0.002% | yes |
| nand3_2 | leakage !A&B&!C | DC sweep of VPWR to 1.80 V | 6.7206 pW | 6.7206 pW | +0.000% | yes |
| nand3_2 | leakage !A&B&C | DC sweep of VPWR to 1.80 V | 6.8876 pW | 6.8881 pW | +0.006% | yes |
| nand3_2 | leakage A&!B&!C | DC sweep of VPWR to 1.80 V | 16.7832 pW | 16.7825 pW | -0.004% | yes |
| nand3_2 | leakage A&!B&C | DC sweep of VPWR to 1.80 V | 16.9133 pW | 16.9128 pW | -0.003% | yes |
| nand3_2 | leakage A&B&!C | DC sweep of VPWR to 1.80 V | 26.5715 pW | 26.5703 pW | -0.005% | yes |
| nand3_2 | leakage A&B&C | DC sweep of VPWR to 1.80 V | 35.6522 pW | 35.6807 pW | +0.080% | yes |

