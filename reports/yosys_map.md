# Yosys mapping onto our library

Made by `make yosysmap LIBRARY=liberty/ixsat_tt.lib LIBRARY_RULE=` with the committed library (records of commit 2572bd1) and Yosys 0.69. Yosys synthesised tests/cases/alu4.v, mapped it with `abc -g NAND,NOR,ANDNOT,ORNOT,AOI3,MUX,NMUX` and placed our cells with the map that `ixsat techmap` wrote. Its `stat -liberty` counts 50 cells of 422.906 in the library's area unit, and no internal cell is left.

| cell | count | area |
|---|---|---|
| sky130_fd_sc_hd__a21oi_1 | 17 | 85.082 |
| sky130_fd_sc_hd__inv_8 | 6 | 67.565 |
| sky130_fd_sc_hd__mux2i_1 | 19 | 190.182 |
| sky130_fd_sc_hd__nand3_2 | 8 | 80.077 |

The miter of the design and the mapped netlist, with each cell's logic built by Yosys from its Liberty function, is proved by `sat -verify -prove-asserts`: "SAT proof finished - no model found: SUCCESS!". OpenSTA links the netlist without a warning and reports its longest path, b[0] to zero through 8 cells, at 1.691 ns with 50 ps input edges and 5 fF output loads.
