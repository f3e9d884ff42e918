# Ixsat

Ixsat characterises sky130_fd_sc_hd cells from their own layouts. Each cell is extracted from the kit's GDS with Magic, simulated in ngspice with one session per cell, and written as NLDM Liberty. Every table entry comes from one of our own ngspice runs. Units, thresholds, the driver waveform and the table indices are read from the kit's tt Liberty, and no table value of the kit enters our files.

Beside the tables, a compact model answers delay questions without a new SPICE run. Its core is the MOS discharge of the article "Switching times and power" (sections "The discharge of the output" and "Cross-conduction power") with the velocity saturation of its section "What speed depends on", fitted per arc with Eigen's Levenberg-Marquardt on the refined Liberty grid at nominal supply and at 0.90 of it. A calibration holds the core to those runs: an answer is the core plus the residual (ngspice less core) interpolated in log slew, log load and supply. An arc enters build/model/params.json only when every calibrated hold-out figure at nominal and 0.90 is within 5% or 2 ps, and the points at 0.95 of nominal decide whether it answers between the two supplies. Every timing group of inv_8, nand3_2, a21oi_1, mux2i_1 and ebufn_4 passes use case 1, ebufn_4's TE_B to Z enable included, at worst 0.53 bounds, and all but a21oi_1 B1 to Y pass at 0.95 of nominal too, at worst 0.56 bounds (reports/holdout.md, from `make all` on commit a3a4af2). a21oi_1 B1 to Y's fall delay misses there by 1.35 bounds at the slowest slew, 1.5 ns, so the calculator refuses it between the fitted supplies. Of fa_1's nine groups, the six of fewer than three stages (to COUT, and to SUM where the other two inputs are equal) pass use case 1 (worst 0.75 bounds); A and CIN to COUT and all three to SUM miss at 0.95 of nominal, so the calculator refuses them between the fitted supplies. The three groups of three stages (to SUM where the other two inputs differ) are not fitted, because an internal delay runs far below zero, and they stand in signoff/pending by name. ebufn_4's disable has no model and stands in signoff/pending too. doc/model.rst describes the design.

The same model answers the supply-current questions: the crowbar energy and peak of an edge (the channel current of the output stage's devices that oppose it, taken in the crowbar direction, so that its charge is the rail's charge over the edge less the rail's state charge), the VPWR energy of a cycle, and the static current with one input parked at a level. Each is calibrated to our records like delay, and judged on the same hold-out points (reports/supply.md, the same run). The crowbar energy and the cycle energy of the 19 timing groups in params.json pass at every supply. The crowbar peak passes at every supply on 14 of the 19 groups. The parked current of the first five cells passes at mid-supply at every supply, and at every level at the fitted supplies. Between the fitted supplies, near its peak and between sweep levels, it fails the bound (ebufn_4 A). fa_1's parked current misses by up to 74.8% halfway between sweep levels near its peak, and fa_1 answers no parked question. Where a figure misses, it is refused and stands in signoff/pending with its worst error. A refit of the networks on timing and crowbar together was kept on one group, mux2i_1 S to Y negative, and refused on the other 17 opposed groups, because it raised a calibrated worst error of timing, crowbar energy or cycle energy (reports/supply.md).

The cells are inv_8, nand3_2, a21oi_1, mux2i_1, ebufn_4 and fa_1, and all six are in the library (liberty/ixsat_tt.lib). fa_1 has two outputs: each transient moves every output that the pin moves, the output that it leaves still carries a fixed 5 fF, each output's tables are indexed by its own load, and its internal energy is split so that the two outputs' tables add up to what the cell draws (doc/model.rst, Two outputs). What is not built yet is listed in signoff/pending.

ebufn_4's Z is a three-state output with a capacitance of its own. Its load index is the total net capacitance: the deck capacitor is the index less our Z capacitance, measured with the driver off (TE_B high) and frozen with the cell's grid, and the library writes that capacitance on Z, so OpenSTA adds it to the wire once. The three-state arcs have their own deck (decks/three_state.sp) with one edge per transient. An enable starts from the DC state of the disabled cell with A already at its new level and Z held at its old rail by a keeper switch, which lets go as the TE_B edge begins. A disable is measured into a 10 kohm pull resistor to the opposite rail until Z has moved 10% of the swing. The three-state groups take part in the refinement of the cell's grid, and the writer puts a three-state arc in the library only where its tables, interpolated as a timing tool does, meet its own hold-out records at nominal supply within 5% or 2 ps. Both do (enable at worst 0.30 bounds, disable 0.33, in `make all` on commit b1cad2c), so the library carries ebufn_4's A to Z, three_state_enable and three_state_disable arcs, its three_state function and its Z capacitance.

signoff's arcs check simulates ebufn_4 with the load index on Z as the deck capacitor, on top of Z's own capacitance in the extracted cell, so its items of that cell stand under a pending row marked 'tool:' (doc/design_review.rst, IX-57). `make dcalc` stands in for A to Z, and `make enablecheck` holds one enable against a hand deck of the same state.

Our cells carry the kit's names, so a flow must read either our library or the kit's for these cells, never both. With both read, OpenSTA 3.1 binds each instance to the library read first, times it with the one read last, and gives no warning.

## Set-up and use

On a fresh machine of the project's kind, two commands do everything:

| command | what it does |
|---|---|
| `make all` | installs missing Debian packages, extracts the cells, runs the ngspice sessions, writes the library and the model, draws the hold-out histograms in build/reports, and copies the library to liberty/ixsat_tt.lib and the model to model/params.json, both committed |
| `make check` | the test command: unit tests, the sessions of ci/sample, the grid and hold-out list checks, the sample's refit against model/params.json and the hold-out check of every committed arc, the model played back in ngspice, the library assembled from the sample and liberty/ixsat_tt.lib, cross-checks, flow checks, the path and mapping checks and sign-off, then the open items |

`make tool` alone builds the `ixsat` command (installing missing build packages first), which is all the calculator needs on a fresh clone. `make all CELLS="inv_8 nand3_2"` limits the run to some cells, and `make -j` runs their sessions side by side. `make refine CELLS=...` freezes a cell's refined grid in tests/cases/grids, and `make study` repeats the extraction study of doc/extraction.rst.

The whole characterisation does not fit in CI. ci/sample lists every characterised cell with the sessions CI runs for it. The sample cell, inv_8, runs its full session, is refitted and written afresh, and must reproduce the committed library and parameters. nand3_2 ran its full session in CI too until fa_1's hold-out session joined CI; it now runs its hold-out grid alone, as the architecture gives it (Budgets, the whole CI run). Every other cell runs its hold-out grid alone, at the side states that model/params.json names, its arcs are judged on those records, and its Liberty group is copied from liberty/ixsat_tt.lib.

`make flowcheck` has the written library read by ABC (`read_lib`), Yosys (`read_liberty -lib`) and OpenSTA. The OpenSTA run (sta/limits.tcl on tests/cases/limits.v) sets every input slew and output load 1% past the library's max_transition and max_capacitance, then 1% inside them. The first case must report a max slew violation at every input pin and a max capacitance violation at every output pin, and the second case must report none. The check also fails on any warning while the library is read, and on a missing tool, a crash or a time-out.

`make enablecheck` simulates ebufn_4's falling enable at the kit's 282 ps slew with deck capacitors of 0.5 fF and 0.93 fF. The two fall transitions must agree within 10%, V(Z) where the edge begins must lie within 1% of the old rail, and the first point must meet a hand deck of the same DC state (tests/cases/ebufn_4_enable.sp) within 0.2% or 0.1 ps and the first DC-state run (206.1 ps, 21.1 ps) within 1%.

`make dcalc` has OpenSTA time ebufn_4 A to Z with the written library (sta/dcalc.tcl on tests/cases/ebufn_4_wire.v), from a 50 ps edge into 0.5 fF of wire, and holds each edge's delay to a direct ngspice run of the extracted cell at the same total load (the wire plus the frozen Z capacitance) within 5% or 2 ps. It fails on any OpenSTA warning.

`make yosysmap` maps a four-bit ALU slice (tests/cases/alu4.v) with Yosys onto our library alone. ABC's Liberty mappers cannot map onto these cells (doc/design_review.rst, IX-36), so `abc -g` maps onto Yosys's own gate types and `techmap` then places our cells with the map that `ixsat techmap` writes into build/yosysmap. synth/yosys_map.tcl passes abc -g exactly the gate types the map covers, fails on any internal cell left after techmap, and proves the mapped netlist equal to the design with a miter and `sat -prove`, each cell's logic built by Yosys from its Liberty function. OpenSTA (sta/yosys_map.tcl) must then link the netlist and report its longest path without a warning. reports/path.md holds the cell counts and the proof, after the path figures.

`make pathcheck` times the six-cell path of tests/cases/path.csv (inv_8, nand3_2, a21oi_1, mux2i_1, ebufn_4 enabled and fa_1 A to SUM, 2 fF of wire a net and 10 fF at the end) on both path edges at 53 ps and 651 ps, two slews of the kit's index. For each edge and slew, ngspice runs the chain of extracted netlists with the kit's driver waveform and measures each stage's 50% to 50% delay and the path's. OpenSTA then times the same path with our Liberty and the SPEF that ixsat writes of the wires (sta/path.tcl), and again with the SDF that ixsat writes from our tables at each stage's slew and load. OpenSTA's path delay, the SDF-annotated total and every IOPATH value must be within 10% of the ngspice run. A stage's side inputs sit where its table was written from: the writer keeps the side state it took at every grid point (liberty/ixsat_tt.states.csv), and the stage takes the state of the grid point nearest its slew and load for the output edge it sees, so mux2i_1 A0 to Y has A1 = 1 where Y rises and A1 = 0 where it falls. The model's own path, the calculator stage by stage, is reported beside. The check fails on a missing tool, any OpenSTA warning or error, a run that gives no measure, and an OpenSTA run longer than 300 s. reports/path.md holds the figures of a CI run.

## Tools the project needs

| tool | used for |
|---|---|
| Magic with the sky130A tech files | extraction (extract/extract.tcl) |
| ngspice | every simulation |
| `signoff` | sign-off of the written library (`signoff run signoff/ixsat.toml`) |
| cmake, g++, ccache, Eigen, OpenSSL, GoogleTest, nlohmann-json | the `ixsat` command and its tests, installed by `make deps` |
| Python 3 with matplotlib | the hold-out histograms, installed by `make deps` |
| Yosys with yosys-abc, OpenSTA (`sta`) | `make flowcheck`, `make yosysmap` and `make pathcheck` |

The kit is read from $PDK_ROOT (default /opt/pdk), or from `--pdk-root`, which then feeds the Liberty header, the LEF and the device models alike. Every deck runs at `.option gmin=1e-15`, and signoff's [spice] options say the same, because ngspice's default gmin of 1e-12 S swamps the device leakage. `signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. While signoff/pending holds a row, the run ends SIGNOFF OPEN at best, and no release is made.

## Layout

| folder | contents |
|---|---|
| src/ | the C++17 library, one unit per concern, from the kit's Liberty reader and the input stimulus up through the model, the sessions and the fit to the writers |
| src/commands/ | the verbs of the `ixsat` command, one file per group, each a thin layer over src/; src/main.cpp only dispatches |
| decks/ | SPICE deck templates; the control block of each session is generated |
| extract/ | Magic Tcl for the three extraction modes |
| sta/ | the OpenSTA scripts of `make flowcheck`, `make dcalc`, `make yosysmap` and `make pathcheck` |
| synth/ | the Yosys script of `make yosysmap` |
| cells/ | one file per cell: pins, Liberty function, three_state |
| signoff/ | signoff configuration, the locked limits and the open items |
| tests/ | GoogleTest sources; tests/cases holds inputs we wrote, the frozen grids and the hold-out list, tests/fixtures holds captured files, tests/faults the planted-fault patches |
| scripts/ | the hold-out histograms and the extraction study's summary |
| liberty/ | ixsat_tt.lib, the library of every characterised cell, generated by `make all` |
| model/ | params.json, the fitted and calibrated model of every arc that passed, generated by `make all` |
| doc/ | the design review, the compact model and the extraction study |
| reports/ | short reports, each naming the run that made it |

## The ixsat command

Options are read strictly. An unknown or repeated option, a missing or extra value, a number with trailing text (`1.8V`, `50ps`) and a number outside the option's range stop the verb with a message naming the option. Numbers are in SI units. `ixsat VERB --help` prints the verb's usage with the range of each of its numbers. A session takes a lock on its run folder and fails at once when another session holds it. A cache entry keeps checksums of its log and records, and an entry that no longer matches them is reported by name and simulated again.

| verb | does |
|---|---|
| `netlist` | strips Magic's FLOATING markers and checks that every kit pin is a port |
| `simulate` | one ngspice session for a cell over the refinement grid, the fit grid at 0.90 of nominal, the hold-out grid, the input edges that leave the output still and every leakage state, through the cache in build/cache; a cell with a three-state output has a second session of the three-state deck |
| `refine` | decides the refined grid from a session's records, and writes it or checks it against tests/cases/grids |
| `liberty` | writes the Liberty of the given cells |
| `assemble` | writes the library of `--cells` with the cells of `--fresh` written from their records and every other cell group copied unchanged from the `--committed` library, whose header must equal the fresh one |
| `crosscheck` | second simulations of the time step, and of the written library's internal energy, pin capacitance and leakage; the first arc's crowbar energy against its rail's charge less the state charge; the first arc's core against a fresh run's crowbar peaks and its parked sweep's peak |
| `enable-check` | a three-state output's enable from the DC state of the disabled cell at two neighbouring deck capacitors, against each other and against a hand deck |
| `pathcheck` | times a path of cells in ngspice and in OpenSTA with our Liberty and SPEF and with our SDF, once per path edge and input slew, and writes the report of `make pathcheck` |
| `dcalc-check` | holds the delays of OpenSTA's `report_dcalc` for one arc to a direct ngspice run's records, within 5% or 2 ps on both input edges |
| `techmap` | writes a Yosys techmap file that places each of Yosys's gate types (NOT and, unless `--gates` names others, NAND, NOR, ANDNOT, ORNOT, AOI3, MUX and NMUX) as a cell of a Liberty file with one output and no three_state, its inputs tied to the gate's inputs or constants and followed by the NOT cell where it must be, whose function has the gate's truth table. A gate that no cell realises fails the verb by name. |
| `pending` | prints signoff/pending and fails if an accuracy gate stands in it |
| `holdout` | writes the hold-out list of tests/cases/holdout.csv, or checks it against the rule |
| `fit` | fits every arc of the given cells, tries the networks of each opposed arc again on timing and crowbar together, and writes params.json, the hold-out report and the error table |
| `holdout-check` | loads params.json, judges every arc of it on its fresh hold-out records with the calibrated answer, and fails on an arc missing without a pending row or a pending row that no longer holds |
| `playback` | plays back every arc of the given cells in ngspice as behavioural subcircuits of the core at its hold-out points, one session, and holds it to the C++ core (1% or 0.5 ps, crowbar charge 2% or 0.5 fC) and, with the residual, to the records (5% or 2 ps); `--cell C --write FILE.sp` writes a cell's subcircuits for a deck of one's own |
| `predict` | delay, transition, crowbar energy and peak and cycle energy of one arc at a slew, load and supply, each with the core's value, the residual and the core's share, the two bounds and the article's forms; or the parked-input current at a level; `--questions FILE.csv` answers a file of questions in one process, and `--figures` names the figures asked, so that no other costs time |
| `questions` | writes a fixed question file over every arc of params.json, each question inside its arc's fitted ranges |

`ixsat predict --cell inv_8 --pin A --edge fall --slew 50e-12 --load 10e-15 --vdd 1.8` asks for the falling output edge (Liberty's cell_fall) in SI units. It reads the committed model/params.json unless `--params` names another file, and the kit's Liberty only as far as its header. It prints the answer with the core's value, the residual and the core's share beside it, and the bounds 0.5 C VDD / Isat and ln2 C VDD / Isat. It refuses an arc that is not in params.json, a point outside the slews, loads and supplies that the arc was fitted on, and a supply between the fitted ones for an arc that missed its points there.

Beside delay and transition it prints the edge's crowbar energy and peak and the cycle's supply energy, each with the core's value and the residual, C VDD^2 with C the load and the core's Cpar, and the article's forms with the edge's fitted k and VTH (peak k (VDD/2 - VTH)^2, energy (2/3) k (VDD/2 - VTH)^3 t_edge). An arc whose supply figures missed their hold-out points answers its delays and refuses those figures, naming its pending row.

`ixsat predict --cell a21oi_1 --pin B1 --level 0.5 --vdd 1.71` answers the VPWR current with B1 parked at half the supply, the largest over B1's sensitising side states, and names that state.

A question file is CSV with the header `cell,pin,sense,edge,slew,load,supply` (sense may be empty). With an eighth column `level`, a line that gives a level and leaves sense, edge, slew and load empty asks the parked-input current. A ninth column `output` names the output where the pin reaches more than one, as fa_1's A, B and CIN reach COUT and SUM (`--output` on the command line); a question that leaves it empty there is refused. Each question gets one CSV line with the arc, each figure with its core value, residual and core share, the two bounds, and the reason where it is refused. A refused line does not stop the others.

Each arc of params.json carries a SHA-256 of its own entry, and a file that `ixsat fit` writes carries the digest of the core that wrote it: the core's sources and the kit header's values that shape the input edge. Before an arc answers its first question, the calculator checks that checksum and recomputes the core at the fit points, and refuses the whole file if any value differs from the one stored beside its residual. Where the file's digest is the binary's own, it recomputes the first, middle and last slew and load of each supply's grid, and every fit point otherwise. `predict` checks only the arcs it is asked, and `holdout-check`, which CI runs, checks every fit point of every arc.

`make calculator-answers` writes 1000 fixed questions over every arc of model/params.json and their answers into tests/cases/calculator, and a unit test holds the calculator to those answers to the last printed digit. Run it whenever model/params.json is written again.
