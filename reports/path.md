Made by `make pathcheck LIBRARY_RULE=` on commit ee49136, with the library and state table of `make all` on commit d766ac8, which ran `ixsat pathcheck --stages tests/cases/path.csv --liberty build/lib/tt/ixsat_tt.lib --states build/lib/tt/ixsat_tt.states.csv --slews 5.31329e-11 6.50743e-10 --extract-dir build/extract --out build/path --report build/reports/path.md`.

The path of tests/cases/path.csv is timed by OpenSTA with our Liberty and the SPEF of its wires, and with the SDF that our tables give at each stage's slew and load, against the same path in ngspice from the extracted netlists. Each stage's side inputs are tied where its table was written from, for the edge it sees.

### Input rising, slew 53.13 ps

Ties: u1 (inv_8) -; u2 (nand3_2) B=1 C=1; u3 (a21oi_1) A2=1 B1=0; u4 (mux2i_1) A1=1 S=0; u5 (ebufn_4) TE_B=0; u6 (fa_1) B=0 CIN=1.

| figure | where | ngspice, ps | ours, ps | difference | within 10% |
|---|---|---|---|---|---|
| OpenSTA, Liberty and SPEF | in to out | 946.64 | 962.90 | +1.72% | yes |
| SDF IOPATH A Y fall | u1 (inv_8) | 23.89 | 24.38 | +2.08% | yes |
| SDF IOPATH A Y rise | u2 (nand3_2) | 46.33 | 45.15 | -2.55% | yes |
| SDF IOPATH A1 Y fall | u3 (a21oi_1) | 68.40 | 62.56 | -8.54% | yes |
| SDF IOPATH A0 Y rise | u4 (mux2i_1) | 162.97 | 155.09 | -4.83% | yes |
| SDF IOPATH A Z rise | u5 (ebufn_4) | 178.72 | 174.53 | -2.35% | yes |
| SDF IOPATH A SUM fall | u6 (fa_1) | 466.33 | 457.37 | -1.92% | yes |
| OpenSTA, SDF | in to out | 946.64 | 919.10 | -2.91% | yes |
| model, stage by stage (a report) | in to out | 946.64 | not modelled |  | |

### Input falling, slew 53.13 ps

Ties: u1 (inv_8) -; u2 (nand3_2) B=1 C=1; u3 (a21oi_1) A2=1 B1=0; u4 (mux2i_1) A1=0 S=0; u5 (ebufn_4) TE_B=0; u6 (fa_1) B=0 CIN=1.

| figure | where | ngspice, ps | ours, ps | difference | within 10% |
|---|---|---|---|---|---|
| OpenSTA, Liberty and SPEF | in to out | 1184.60 | 1187.60 | +0.25% | yes |
| SDF IOPATH A Y rise | u1 (inv_8) | 43.44 | 43.44 | +0.02% | yes |
| SDF IOPATH A Y fall | u2 (nand3_2) | 46.88 | 45.74 | -2.42% | yes |
| SDF IOPATH A1 Y rise | u3 (a21oi_1) | 156.77 | 142.15 | -9.32% | yes |
| SDF IOPATH A0 Y fall | u4 (mux2i_1) | 96.30 | 91.99 | -4.48% | yes |
| SDF IOPATH A Z fall | u5 (ebufn_4) | 179.63 | 170.72 | -4.96% | yes |
| SDF IOPATH A SUM rise | u6 (fa_1) | 661.59 | 638.12 | -3.55% | yes |
| OpenSTA, SDF | in to out | 1184.60 | 1132.20 | -4.42% | yes |
| model, stage by stage (a report) | in to out | 1184.60 | not modelled |  | |

### Input rising, slew 650.74 ps

Ties: u1 (inv_8) -; u2 (nand3_2) B=1 C=1; u3 (a21oi_1) A2=1 B1=0; u4 (mux2i_1) A1=1 S=0; u5 (ebufn_4) TE_B=0; u6 (fa_1) B=0 CIN=1.

| figure | where | ngspice, ps | ours, ps | difference | within 10% |
|---|---|---|---|---|---|
| OpenSTA, Liberty and SPEF | in to out | 970.39 | 990.90 | +2.11% | yes |
| SDF IOPATH A Y fall | u1 (inv_8) | 23.54 | 24.89 | +5.73% | yes |
| SDF IOPATH A Y rise | u2 (nand3_2) | 70.26 | 72.71 | +3.49% | yes |
| SDF IOPATH A1 Y fall | u3 (a21oi_1) | 68.57 | 63.51 | -7.38% | yes |
| SDF IOPATH A0 Y rise | u4 (mux2i_1) | 162.97 | 155.08 | -4.84% | yes |
| SDF IOPATH A Z rise | u5 (ebufn_4) | 178.72 | 174.53 | -2.35% | yes |
| SDF IOPATH A SUM fall | u6 (fa_1) | 466.33 | 457.37 | -1.92% | yes |
| OpenSTA, SDF | in to out | 970.39 | 948.10 | -2.30% | yes |
| model, stage by stage (a report) | in to out | 970.39 | not modelled |  | |

### Input falling, slew 650.74 ps

Ties: u1 (inv_8) -; u2 (nand3_2) B=1 C=1; u3 (a21oi_1) A2=1 B1=0; u4 (mux2i_1) A1=0 S=0; u5 (ebufn_4) TE_B=0; u6 (fa_1) B=0 CIN=1.

| figure | where | ngspice, ps | ours, ps | difference | within 10% |
|---|---|---|---|---|---|
| OpenSTA, Liberty and SPEF | in to out | 1331.31 | 1341.10 | +0.74% | yes |
| SDF IOPATH A Y rise | u1 (inv_8) | 171.68 | 170.91 | -0.45% | yes |
| SDF IOPATH A Y fall | u2 (nand3_2) | 65.16 | 68.79 | +5.58% | yes |
| SDF IOPATH A1 Y rise | u3 (a21oi_1) | 156.96 | 145.26 | -7.46% | yes |
| SDF IOPATH A0 Y fall | u4 (mux2i_1) | 96.29 | 91.99 | -4.47% | yes |
| SDF IOPATH A Z fall | u5 (ebufn_4) | 179.63 | 170.72 | -4.96% | yes |
| SDF IOPATH A SUM rise | u6 (fa_1) | 661.59 | 638.12 | -3.55% | yes |
| OpenSTA, SDF | in to out | 1331.31 | 1285.80 | -3.42% | yes |
| model, stage by stage (a report) | in to out | 1331.31 | not modelled |  | |

The model's path is not given where params.json lacks an arc: fa_1 A to SUM (no model for fa_1 pin A to SUM negative_unate: the arc is not characterised or missed its hold-out grid (see signoff/pending)); fa_1 A to SUM (no model for fa_1 pin A to SUM negative_unate: the arc is not characterised or missed its hold-out grid (see signoff/pending)); fa_1 A to SUM (no model for fa_1 pin A to SUM negative_unate: the arc is not characterised or missed its hold-out grid (see signoff/pending)); fa_1 A to SUM (no model for fa_1 pin A to SUM negative_unate: the arc is not characterised or missed its hold-out grid (see signoff/pending)).

### Mapping onto our library

Made by `make yosysmap LIBRARY_RULE=` on commit ee49136, with the same library and Yosys 0.69. Yosys synthesised tests/cases/alu4.v, mapped it with `abc -g NAND,NOR,ANDNOT,ORNOT,AOI3,MUX,NMUX` and placed our cells with the map that `ixsat techmap` wrote. Its `stat -liberty` counts 50 cells of 422.906 in the library's area unit, and no internal cell is left. ebufn_4 and fa_1 take no part, because none of Yosys's gate types that `abc -g` maps onto is a three-state buffer or a full adder.

| cell | count | area |
|---|---|---|
| sky130_fd_sc_hd__a21oi_1 | 17 | 85.082 |
| sky130_fd_sc_hd__inv_8 | 6 | 67.565 |
| sky130_fd_sc_hd__mux2i_1 | 19 | 190.182 |
| sky130_fd_sc_hd__nand3_2 | 8 | 80.077 |

The miter of the design and the mapped netlist, with each cell's logic built by Yosys from its Liberty function, is proved by `sat -verify -prove-asserts`: "SAT proof finished - no model found: SUCCESS!". OpenSTA links the netlist without a warning and reports its longest path, b[0] to zero, at 1.642 ns with 50 ps input edges and 5 fF output loads.
