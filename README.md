# Ixsat

Ixsat characterises sky130_fd_sc_hd cells from their own layouts. Each cell is extracted from the kit's GDS with Magic, simulated in ngspice with one session per cell, and written as NLDM Liberty. Every table entry comes from one of our own ngspice runs. Units, thresholds, the driver waveform and the table indices are read from the kit's tt Liberty, and no table value of the kit enters our files.

The cells are inv_8, nand3_2, a21oi_1, mux2i_1, ebufn_4 and fa_1. inv_8 and nand3_2 are characterised today. What is not built yet is listed in signoff/pending.

## Set-up and use

On a fresh machine of the project's kind, two commands do everything:

| command | what it does |
|---|---|
| `make all` | installs missing Debian packages, extracts the cells, runs the ngspice sessions and writes build/lib/tt/ixsat_tt.lib |
| `make check` | the test command: unit tests, the CI sample of ci/sample through refinement check, cross-checks and sign-off, then prints the open items |

`make all CELLS="inv_8 nand3_2"` limits the run to some cells, and `make -j` runs their sessions side by side. `make study` repeats the extraction study of doc/extraction.rst.

## Tools the project needs

| tool | used for |
|---|---|
| Magic with the sky130A tech files | extraction (extract/extract.tcl) |
| ngspice | every simulation |
| `signoff` | sign-off of the written library (`signoff run signoff/ixsat.toml`) |
| cmake, g++, Eigen, OpenSSL, GoogleTest, nlohmann-json | the `ixsat` command and its tests, installed by `make deps` |

The kit is read from $PDK_ROOT (default /opt/pdk). `signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. While signoff/pending holds a row, the run ends SIGNOFF OPEN at best, and no release is made.

## Layout

| folder | contents |
|---|---|
| src/ | the C++17 library and the `ixsat` command |
| decks/ | SPICE deck templates; the control block of each session is generated |
| extract/ | Magic Tcl for the three extraction modes |
| cells/ | one file per cell: pins, Liberty function, three_state |
| signoff/ | signoff configuration, the locked limits and the open items |
| tests/ | GoogleTest sources; tests/cases holds inputs we wrote and the frozen grids, tests/fixtures holds captured files |
| liberty/ | a generated two-cell sample of the Liberty output |
| doc/ | the design review and the extraction study |
| reports/ | short reports, each naming the run that made it |

## The ixsat command

| verb | does |
|---|---|
| `netlist` | strips Magic's FLOATING markers and checks that every kit pin is a port |
| `simulate` | one ngspice session for a cell over the refinement grid and every leakage state, through the cache in build/cache |
| `refine` | decides the refined grid from a session's records, and writes it or checks it against tests/cases/grids |
| `liberty` | writes the Liberty of the given cells |
| `crosscheck` | second simulations of the time step, the internal energy window and the pin capacitance |
| `pending` | prints signoff/pending and fails if an accuracy gate stands in it |
