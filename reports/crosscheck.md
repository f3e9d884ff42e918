# Cross-checks

The inv_8 section was made by `make check` (its crosscheck phase, `ixsat crosscheck` for the full-session cell of ci/sample) on a fresh clone of commit 3432b9e under `taskset -c 0,1`. The nand3_2 section was made by `make crosscheck CELLS=nand3_2 LIBRARY_RULE=` with the tool of commit 3432b9e, on the records and model/params.json of `make all` on commit a3a4af2; nand3_2's crosscheck is not part of CI. Each table compares a figure of the written library, or of the production step, with a second simulation. A row marked as listed is a known miss with a row in signoff/pending and does not fail the check; in CI any other miss does.

## inv_8

Step halving: the tables' corners at the production step against half of it (0.2% or 0.1 ps).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| inv_8 | delay fall | A-Y state 0, slew 10 ps, load 0.5 fF | 10.9494 ps | 10.9496 ps | +0.002% | yes |
| inv_8 | delay rise | A-Y state 0, slew 10 ps, load 0.5 fF | 18.3817 ps | 18.3813 ps | -0.002% | yes |
| inv_8 | transition fall | A-Y state 0, slew 10 ps, load 0.5 fF | 4.6647 ps | 4.6670 ps | +0.049% | yes |
| inv_8 | transition rise | A-Y state 0, slew 10 ps, load 0.5 fF | 11.7432 ps | 11.7440 ps | +0.007% | yes |
| inv_8 | delay fall | A-Y state 0, slew 10 ps, load 1035 fF | 427.5160 ps | 427.5170 ps | +0.000% | yes |
| inv_8 | delay rise | A-Y state 0, slew 10 ps, load 1035 fF | 974.3960 ps | 974.4150 ps | +0.002% | yes |
| inv_8 | transition fall | A-Y state 0, slew 10 ps, load 1035 fF | 551.2220 ps | 551.4630 ps | +0.044% | yes |
| inv_8 | transition rise | A-Y state 0, slew 10 ps, load 1035 fF | 1368.6800 ps | 1368.7500 ps | +0.005% | yes |
| inv_8 | delay fall | A-Y state 0, slew 1500 ps, load 0.5 fF | -59.7187 ps | -59.7165 ps | +0.004% | yes |
| inv_8 | delay rise | A-Y state 0, slew 1500 ps, load 0.5 fF | 248.7140 ps | 248.7090 ps | -0.002% | yes |
| inv_8 | transition fall | A-Y state 0, slew 1500 ps, load 0.5 fF | 119.8460 ps | 119.8520 ps | +0.005% | yes |
| inv_8 | transition rise | A-Y state 0, slew 1500 ps, load 0.5 fF | 135.7920 ps | 135.8390 ps | +0.035% | yes |
| inv_8 | delay fall | A-Y state 0, slew 1500 ps, load 1035 fF | 972.7200 ps | 972.5790 ps | -0.014% | yes |
| inv_8 | delay rise | A-Y state 0, slew 1500 ps, load 1035 fF | 1671.1800 ps | 1671.1600 ps | -0.001% | yes |
| inv_8 | transition fall | A-Y state 0, slew 1500 ps, load 1035 fF | 741.5360 ps | 742.1400 ps | +0.081% | yes |
| inv_8 | transition rise | A-Y state 0, slew 1500 ps, load 1035 fF | 1388.4800 ps | 1388.7100 ps | +0.017% | yes |

Internal energy: output pins at the smallest slew and largest load against a window ten times longer, input pins at the smallest slew against half the step and a window ten times longer (10%). A row marked listed is a known miss with a row in signoff/pending.

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| inv_8 | internal energy rise plus fall, window x10 | A-Y, smallest slew, largest load | 49.3575 fJ | 49.2410 fJ | -0.236% | yes |
| inv_8 | internal energy rise, window x10 | A-Y, smallest slew, largest load | 1735.5185 fJ | 1735.4110 fJ | -0.006% | yes |
| inv_8 | internal energy fall, window x10 | A-Y, smallest slew, largest load | -1686.1609 fJ | -1686.1700 fJ | -0.001% | yes |

Pin capacitance: the written figure against the charge while the pin's own edge moves, from a straight ramp of the same slew in a deck of its own (10%).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| inv_8 | capacitance A rise | straight ramp of 53.13 ps, load 0.5 fF | 19.0847 fF | 19.0845 fF | -0.001% | yes |
| inv_8 | capacitance A fall | straight ramp of 53.13 ps, load 0.5 fF | 17.6819 fF | 17.6809 fF | -0.006% | yes |

Leakage: the written figure against the same state reached by a DC sweep of VPWR (10%).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| inv_8 | leakage !A | DC sweep of VPWR to 1.80 V | 1.6583 pW | 1.6581 pW | -0.011% | yes |
| inv_8 | leakage A | DC sweep of VPWR to 1.80 V | 21.6417 pW | 21.6800 pW | +0.177% | yes |

Supply current: the crowbar charge of each edge against the quasi-static charge of the parked sweep of its state, ramp time over VDD times the integral of the DC current over the input level (25%), its peak within 0.5 to 1.0 of the sweep's, the crowbar energy of each edge against the rail charge of the same run less the state charge (10% or 2 fJ), the cycle's VPWR energy at the largest load against the load's C VDD^2 (10%), and a parked current against an operating point (1%).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| inv_8 | crowbar charge, falling output, against the quasi-static charge | A-Y at -, slowest slew, smallest load | 17.2418 fC | 6.9323 fC | -59.794% | NO, listed as spec:supply:inv_8/A-Y:quasi_static_crowbar |
| inv_8 | crowbar peak, falling output, against the DC peak (0.5 to 1.0) | A-Y at -, slowest slew, smallest load | 55.2857 uA | 35.0121 uA | -36.671% | yes |
| inv_8 | crowbar charge, rising output, against the quasi-static charge | A-Y at -, slowest slew, smallest load | 17.2418 fC | 6.8683 fC | -60.165% | NO, listed as spec:supply:inv_8/A-Y:quasi_static_crowbar |
| inv_8 | crowbar peak, rising output, against the DC peak (0.5 to 1.0) | A-Y at -, slowest slew, smallest load | 55.2857 uA | 36.3368 uA | -34.275% | yes |
| inv_8 | crowbar energy, falling output, against VPWR less the state charge (10% or 2 fJ) | A-Y at -, 347.9 ps, 0.5 fF, 1.8 V; state charge from rc0s30l42 | -6.6750 fJ | -6.6743 fJ | +0.009% | yes |
| inv_8 | crowbar energy, rising output, against VGND less the state charge (10% or 2 fJ) | A-Y at -, 347.9 ps, 0.5 fF, 1.8 V; state charge from rc0s30l42 | -6.5102 fJ | -6.5074 fJ | +0.043% | yes |
| inv_8 | cycle energy against the load's C VDD^2 | A-Y, smallest slew, largest load | 3354.9228 fJ | 3404.1631 fJ | +1.468% | yes |
| inv_8 | parked current at level 0.5 against an operating point | A at - | 28.5881 uA | 28.5843 uA | -0.013% | yes |

The core's cross-conduction, from model/params.json: the first arc's crowbar peak on both edges against the fresh run at the fastest slew and smallest load (25%), and the level and current where its two fitted laws carry equal current against the parked sweep's peak (0.05 of the supply, 25%).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| inv_8 | core's crowbar peak, falling output, against a fresh run (25%) | inv_8/A-Y, fastest slew, smallest load | 0.0000 uA | 1.2948 uA | +163373484.880% | NO, listed as spec:supply:inv_8/A-Y:core_crowbar_peak |
| inv_8 | core's crowbar peak, rising output, against a fresh run (25%) | inv_8/A-Y, fastest slew, smallest load | 0.0000 uA | 0.0000 uA | -100.000% | NO, listed as spec:supply:inv_8/A-Y:core_crowbar_peak |
| inv_8 | core's crossover level against the sweep's peak level (0.05 of the supply) | inv_8/A-Y at - | 0.7974 V | 0.7754 V | -2.753% | yes |
| inv_8 | core's crossover current against the sweep's peak (25%) | inv_8/A-Y at - | 55.2857 uA | 69.5908 uA | +25.875% | NO, listed as spec:supply:inv_8/A-Y:core_crossover |


## nand3_2

Step halving: the tables' corners at the production step against half of it (0.2% or 0.1 ps).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| nand3_2 | delay fall | A-Y state 0, slew 10 ps, load 0.5 fF | 27.6150 ps | 27.6157 ps | +0.003% | yes |
| nand3_2 | delay rise | A-Y state 0, slew 10 ps, load 0.5 fF | 28.1048 ps | 28.0991 ps | -0.020% | yes |
| nand3_2 | transition fall | A-Y state 0, slew 10 ps, load 0.5 fF | 26.2356 ps | 26.2364 ps | +0.003% | yes |
| nand3_2 | transition rise | A-Y state 0, slew 10 ps, load 0.5 fF | 23.7523 ps | 23.7561 ps | +0.016% | yes |
| nand3_2 | delay fall | A-Y state 0, slew 10 ps, load 260 fF | 1012.5400 ps | 1012.5800 ps | +0.004% | yes |
| nand3_2 | delay rise | A-Y state 0, slew 10 ps, load 260 fF | 985.7970 ps | 985.9870 ps | +0.019% | yes |
| nand3_2 | transition fall | A-Y state 0, slew 10 ps, load 260 fF | 1349.8000 ps | 1350.2000 ps | +0.030% | yes |
| nand3_2 | transition rise | A-Y state 0, slew 10 ps, load 260 fF | 1384.8100 ps | 1384.9100 ps | +0.007% | yes |
| nand3_2 | delay fall | A-Y state 0, slew 1500 ps, load 0.5 fF | 41.9969 ps | 41.9726 ps | -0.058% | yes |
| nand3_2 | delay rise | A-Y state 0, slew 1500 ps, load 0.5 fF | 302.6530 ps | 302.6380 ps | -0.005% | yes |
| nand3_2 | transition fall | A-Y state 0, slew 1500 ps, load 0.5 fF | 173.3450 ps | 173.3700 ps | +0.014% | yes |
| nand3_2 | transition rise | A-Y state 0, slew 1500 ps, load 0.5 fF | 184.7800 ps | 184.8490 ps | +0.037% | yes |
| nand3_2 | delay fall | A-Y state 0, slew 1500 ps, load 260 fF | 1514.1400 ps | 1514.1100 ps | -0.002% | yes |
| nand3_2 | delay rise | A-Y state 0, slew 1500 ps, load 260 fF | 1682.7500 ps | 1682.7500 ps | +0.000% | yes |
| nand3_2 | transition fall | A-Y state 0, slew 1500 ps, load 260 fF | 1399.9700 ps | 1400.9700 ps | +0.071% | yes |
| nand3_2 | transition rise | A-Y state 0, slew 1500 ps, load 260 fF | 1403.4800 ps | 1404.5100 ps | +0.073% | yes |
| nand3_2 | delay fall | B-Y state 0, slew 10 ps, load 0.5 fF | 39.0078 ps | 39.0105 ps | +0.007% | yes |
| nand3_2 | delay rise | B-Y state 0, slew 10 ps, load 0.5 fF | 40.4654 ps | 40.4522 ps | -0.033% | yes |
| nand3_2 | transition fall | B-Y state 0, slew 10 ps, load 0.5 fF | 26.4524 ps | 26.4629 ps | +0.040% | yes |
| nand3_2 | transition rise | B-Y state 0, slew 10 ps, load 0.5 fF | 32.9511 ps | 32.9641 ps | +0.039% | yes |
| nand3_2 | delay fall | B-Y state 0, slew 10 ps, load 260 fF | 1023.7200 ps | 1023.7800 ps | +0.006% | yes |
| nand3_2 | delay rise | B-Y state 0, slew 10 ps, load 260 fF | 998.0590 ps | 998.1900 ps | +0.013% | yes |
| nand3_2 | transition fall | B-Y state 0, slew 10 ps, load 260 fF | 1349.7300 ps | 1350.2000 ps | +0.035% | yes |
| nand3_2 | transition rise | B-Y state 0, slew 10 ps, load 260 fF | 1395.2500 ps | 1395.6200 ps | +0.027% | yes |
| nand3_2 | delay fall | B-Y state 0, slew 1500 ps, load 0.5 fF | 70.6394 ps | 70.6416 ps | +0.003% | yes |
| nand3_2 | delay rise | B-Y state 0, slew 1500 ps, load 0.5 fF | 372.9280 ps | 372.9300 ps | +0.001% | yes |
| nand3_2 | transition fall | B-Y state 0, slew 1500 ps, load 0.5 fF | 167.7220 ps | 167.7880 ps | +0.039% | yes |
| nand3_2 | transition rise | B-Y state 0, slew 1500 ps, load 0.5 fF | 194.7700 ps | 194.8810 ps | +0.057% | yes |
| nand3_2 | delay fall | B-Y state 0, slew 1500 ps, load 260 fF | 1473.2400 ps | 1473.3100 ps | +0.005% | yes |
| nand3_2 | delay rise | B-Y state 0, slew 1500 ps, load 260 fF | 1695.2400 ps | 1695.1000 ps | -0.008% | yes |
| nand3_2 | transition fall | B-Y state 0, slew 1500 ps, load 260 fF | 1382.1300 ps | 1383.5000 ps | +0.099% | yes |
| nand3_2 | transition rise | B-Y state 0, slew 1500 ps, load 260 fF | 1412.7200 ps | 1413.4900 ps | +0.055% | yes |
| nand3_2 | delay fall | C-Y state 0, slew 10 ps, load 0.5 fF | 43.0726 ps | 43.0791 ps | +0.015% | yes |
| nand3_2 | delay rise | C-Y state 0, slew 10 ps, load 0.5 fF | 46.6557 ps | 46.6414 ps | -0.031% | yes |
| nand3_2 | transition fall | C-Y state 0, slew 10 ps, load 0.5 fF | 26.4600 ps | 26.4703 ps | +0.039% | yes |
| nand3_2 | transition rise | C-Y state 0, slew 10 ps, load 0.5 fF | 40.9924 ps | 41.0034 ps | +0.027% | yes |
| nand3_2 | delay fall | C-Y state 0, slew 10 ps, load 260 fF | 1027.8300 ps | 1027.9500 ps | +0.012% | yes |
| nand3_2 | delay rise | C-Y state 0, slew 10 ps, load 260 fF | 1007.3700 ps | 1007.4500 ps | +0.008% | yes |
| nand3_2 | transition fall | C-Y state 0, slew 10 ps, load 260 fF | 1349.7500 ps | 1350.5000 ps | +0.056% | yes |
| nand3_2 | transition rise | C-Y state 0, slew 10 ps, load 260 fF | 1403.6300 ps | 1404.2100 ps | +0.041% | yes |
| nand3_2 | delay fall | C-Y state 0, slew 1500 ps, load 0.5 fF | 77.1323 ps | 77.1299 ps | -0.003% | yes |
| nand3_2 | delay rise | C-Y state 0, slew 1500 ps, load 0.5 fF | 417.7810 ps | 417.7030 ps | -0.019% | yes |
| nand3_2 | transition fall | C-Y state 0, slew 1500 ps, load 0.5 fF | 147.1970 ps | 147.2600 ps | +0.043% | yes |
| nand3_2 | transition rise | C-Y state 0, slew 1500 ps, load 0.5 fF | 203.8500 ps | 203.9410 ps | +0.045% | yes |
| nand3_2 | delay fall | C-Y state 0, slew 1500 ps, load 260 fF | 1373.2000 ps | 1373.3200 ps | +0.009% | yes |
| nand3_2 | delay rise | C-Y state 0, slew 1500 ps, load 260 fF | 1705.1700 ps | 1705.0500 ps | -0.007% | yes |
| nand3_2 | transition fall | C-Y state 0, slew 1500 ps, load 260 fF | 1379.2700 ps | 1379.5000 ps | +0.017% | yes |
| nand3_2 | transition rise | C-Y state 0, slew 1500 ps, load 260 fF | 1420.5000 ps | 1421.0400 ps | +0.038% | yes |

Internal energy: output pins at the smallest slew and largest load against a window ten times longer, input pins at the smallest slew against half the step and a window ten times longer (10%). A row marked listed is a known miss with a row in signoff/pending.

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| nand3_2 | internal energy rise plus fall, window x10 | A-Y, smallest slew, largest load | 18.8342 fJ | 18.8267 fJ | -0.040% | yes |
| nand3_2 | internal energy rise, window x10 | A-Y, smallest slew, largest load | 440.9154 fJ | 440.9280 fJ | +0.003% | yes |
| nand3_2 | internal energy fall, window x10 | A-Y, smallest slew, largest load | -422.0812 fJ | -422.1013 fJ | -0.005% | yes |
| nand3_2 | internal energy rise plus fall, window x10 | B-Y, smallest slew, largest load | 25.8355 fJ | 25.5997 fJ | -0.913% | yes |
| nand3_2 | internal energy rise, window x10 | B-Y, smallest slew, largest load | 447.8292 fJ | 447.5862 fJ | -0.054% | yes |
| nand3_2 | internal energy fall, window x10 | B-Y, smallest slew, largest load | -421.9937 fJ | -421.9865 fJ | +0.002% | yes |
| nand3_2 | internal energy rise plus fall, window x10 | C-Y, smallest slew, largest load | 31.2900 fJ | 30.7273 fJ | -1.798% | yes |
| nand3_2 | internal energy rise, window x10 | C-Y, smallest slew, largest load | 453.4164 fJ | 452.8440 fJ | -0.126% | yes |
| nand3_2 | internal energy fall, window x10 | C-Y, smallest slew, largest load | -422.1264 fJ | -422.1167 fJ | +0.002% | yes |
| nand3_2 | input internal energy rise, half step | pin A, smallest slew, output still | -2.8589 fJ | -2.8604 fJ | -0.053% | yes |
| nand3_2 | input internal energy fall, half step | pin A, smallest slew, output still | 7.1225 fJ | 7.1219 fJ | -0.007% | yes |
| nand3_2 | input internal energy rise, window x10 | pin A, smallest slew, output still | -2.3480 fJ | -2.8604 fJ | -21.821% | NO, listed as spec:power:input_energy_window |
| nand3_2 | input internal energy fall, window x10 | pin A, smallest slew, output still | 7.0841 fJ | 7.1219 fJ | +0.534% | yes |
| nand3_2 | input internal energy rise, half step | pin B, smallest slew, output still | -6.1310 fJ | -6.1290 fJ | +0.033% | yes |
| nand3_2 | input internal energy fall, half step | pin B, smallest slew, output still | 6.2042 fJ | 6.2040 fJ | -0.003% | yes |
| nand3_2 | input internal energy rise, window x10 | pin B, smallest slew, output still | -6.1280 fJ | -6.1290 fJ | -0.015% | yes |
| nand3_2 | input internal energy fall, window x10 | pin B, smallest slew, output still | 6.4167 fJ | 6.2040 fJ | -3.315% | yes |
| nand3_2 | input internal energy rise, half step | pin C, smallest slew, output still | -6.0035 fJ | -6.0014 fJ | +0.036% | yes |
| nand3_2 | input internal energy fall, half step | pin C, smallest slew, output still | 6.0234 fJ | 6.0225 fJ | -0.014% | yes |
| nand3_2 | input internal energy rise, window x10 | pin C, smallest slew, output still | -6.0014 fJ | -6.0014 fJ | +0.000% | yes |
| nand3_2 | input internal energy fall, window x10 | pin C, smallest slew, output still | 6.0201 fJ | 6.0225 fJ | +0.040% | yes |

Pin capacitance: the written figure against the charge while the pin's own edge moves, from a straight ramp of the same slew in a deck of its own (10%).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| nand3_2 | capacitance A rise | straight ramp of 53.13 ps, load 0.5 fF | 4.1061 fF | 4.1049 fF | -0.029% | yes |
| nand3_2 | capacitance A fall | straight ramp of 53.13 ps, load 0.5 fF | 4.1586 fF | 4.1534 fF | -0.124% | yes |
| nand3_2 | capacitance B rise | straight ramp of 53.13 ps, load 0.5 fF | 4.2911 fF | 4.2895 fF | -0.038% | yes |
| nand3_2 | capacitance B fall | straight ramp of 53.13 ps, load 0.5 fF | 4.1494 fF | 4.1488 fF | -0.014% | yes |
| nand3_2 | capacitance C rise | straight ramp of 53.13 ps, load 0.5 fF | 4.4577 fF | 4.4560 fF | -0.037% | yes |
| nand3_2 | capacitance C fall | straight ramp of 53.13 ps, load 0.5 fF | 4.0615 fF | 4.0611 fF | -0.009% | yes |

Leakage: the written figure against the same state reached by a DC sweep of VPWR (10%).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| nand3_2 | leakage !A&!B&!C | DC sweep of VPWR to 1.80 V | 0.0263 pW | 0.0265 pW | +0.534% | yes |
| nand3_2 | leakage !A&!B&C | DC sweep of VPWR to 1.80 V | 0.0415 pW | 0.0417 pW | +0.338% | yes |
| nand3_2 | leakage !A&B&!C | DC sweep of VPWR to 1.80 V | 0.0432 pW | 0.0433 pW | +0.333% | yes |
| nand3_2 | leakage !A&B&C | DC sweep of VPWR to 1.80 V | 0.4142 pW | 0.4146 pW | +0.103% | yes |
| nand3_2 | leakage A&!B&!C | DC sweep of VPWR to 1.80 V | 0.0535 pW | 0.0536 pW | +0.172% | yes |
| nand3_2 | leakage A&!B&C | DC sweep of VPWR to 1.80 V | 0.3309 pW | 0.3310 pW | +0.025% | yes |
| nand3_2 | leakage A&B&!C | DC sweep of VPWR to 1.80 V | 0.3321 pW | 0.3322 pW | +0.015% | yes |
| nand3_2 | leakage A&B&C | DC sweep of VPWR to 1.80 V | 16.2316 pW | 16.2602 pW | +0.176% | yes |

Supply current: the crowbar charge of each edge against the quasi-static charge of the parked sweep of its state, ramp time over VDD times the integral of the DC current over the input level (25%), its peak within 0.5 to 1.0 of the sweep's, the crowbar energy of each edge against the rail charge of the same run less the state charge (10% or 2 fJ), the cycle's VPWR energy at the largest load against the load's C VDD^2 (10%), and a parked current against an operating point (1%).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| nand3_2 | crowbar charge, falling output, against the quasi-static charge | A-Y at B=1 C=1, slowest slew, smallest load | 3.9577 fC | 0.9515 fC | -75.957% | NO, listed as spec:supply:nand3_2/A-Y:quasi_static_crowbar |
| nand3_2 | crowbar peak, falling output, against the DC peak (0.5 to 1.0) | A-Y at B=1 C=1, slowest slew, smallest load | 12.3390 uA | 6.4767 uA | -47.510% | yes |
| nand3_2 | crowbar charge, rising output, against the quasi-static charge | A-Y at B=1 C=1, slowest slew, smallest load | 3.9577 fC | -0.0255 fC | -100.644% | NO, listed as spec:supply:nand3_2/A-Y:quasi_static_crowbar |
| nand3_2 | crowbar peak, rising output, against the DC peak (0.5 to 1.0) | A-Y at B=1 C=1, slowest slew, smallest load | 12.3390 uA | 6.6754 uA | -45.900% | yes |
| nand3_2 | crowbar energy, falling output, against VPWR less the state charge (10% or 2 fJ) | A-Y at B=1 C=1, 185.9 ps, 0.5 fF, 1.8 V; state charge from rb0s22l24 | -1.8890 fJ | -1.8873 fJ | +0.089% | yes |
| nand3_2 | crowbar energy, rising output, against VGND less the state charge (10% or 2 fJ) | A-Y at B=1 C=1, 185.9 ps, 0.5 fF, 1.8 V; state charge from rb0s22l24 | -4.0982 fJ | -4.0985 fJ | -0.007% | yes |
| nand3_2 | cycle energy against the load's C VDD^2 | A-Y, smallest slew, largest load | 842.4648 fJ | 861.2915 fJ | +2.235% | yes |
| nand3_2 | parked current at level 0.5 against an operating point | A at B=1 C=1 | 7.1048 uA | 7.1039 uA | -0.013% | yes |

The core's cross-conduction, from model/params.json: the first arc's crowbar peak on both edges against the fresh run at the fastest slew and smallest load (25%), and the level and current where its two fitted laws carry equal current against the parked sweep's peak (0.05 of the supply, 25%).

| cell | figure | point | reference | value | difference | pass |
|---|---|---|---|---|---|---|
| nand3_2 | core's crowbar peak, falling output, against a fresh run (25%) | nand3_2/A-Y, fastest slew, smallest load | 0.0000 uA | 0.0000 uA | -100.000% | NO, listed as spec:supply:nand3_2/A-Y:core_crowbar_peak |
| nand3_2 | core's crowbar peak, rising output, against a fresh run (25%) | nand3_2/A-Y, fastest slew, smallest load | 2.6900 uA | 0.0000 uA | -100.000% | NO, listed as spec:supply:nand3_2/A-Y:core_crowbar_peak |
| nand3_2 | core's crossover level against the sweep's peak level (0.05 of the supply) | nand3_2/A-Y at B=1 C=1 | 0.8082 V | 0.7982 V | -1.241% | yes |
| nand3_2 | core's crossover current against the sweep's peak (25%) | nand3_2/A-Y at B=1 C=1 | 12.3390 uA | 17.6241 uA | +42.833% | NO, listed as spec:supply:nand3_2/A-Y:core_crossover |

