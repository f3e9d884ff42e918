Design review
=============

Each row is a case in which the plan or the built flow fails, with its severity, what we did about it, and the test or run that covers it. DR-1 to DR-14 came from the readings of the plan before any code was written. R2 rows came from a second reading of the plan, and IX rows from our own runs. A row whose part is not built yet says so, and the part stands in ``signoff/pending``.

The probe runs named below are

- **P1** ``ixsat simulate --cell fa_1 --netlist build/extract/sky130_fd_sc_hd__fa_1.spice --slews 5.31329e-11 --loads 1e-14``, C-only extraction, one point per arc and side state, both outputs loaded with 10 fF;
- **P2** the same command for ebufn_4 (A to Z, TE_B low).

Both were run with the tool and decks of commit 7522257.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-1
     - The pull-up VTH is stored negative but used as k (VDD - VTH)^2, so the mirrored worked example gives 11.39 mA and 22.3 ps instead of 7.535 mA and 31.07 ps, and an abs() version hides the sign fault.
     - high
     - Signed currents from each network's own rail. The pull-up conducts only while Vin - VDD < VTH < 0, and the fitter's mapping gives VTH its sign by network type.
     - ``Model.PullUpCarriesNoCurrentWithItsGateAtVdd``; ``WorkedExample.MirroredOntoThePullUp`` through the fitter's mapping; fault ``pullup_vth_sign`` (11.395 mA against 7.535 mA)
   * - DR-2
     - An internal-power window that ends 1% short of the rail while the whole C VDD^2 is subtracted makes inv_8's entry negative at 1.035 pF.
     - high
     - The window runs six output transitions (scaled by the load step from the neighbour) past the input ramp, the output must read back within 1% of its rail, and the leakage subtracted is the DC leakage of the state the edge ends in (IX-1). The split of the load's share follows DR-13.
     - ``ixsat crosscheck`` rows "window x10" at the smallest slew and largest load of every arc, read from the written library (reports/crosscheck.md); signoff's energy items
   * - DR-3
     - ebufn_4's load index is total net capacitance, so a deck capacitor equal to the index counts the Z pin twice once OpenSTA adds it (up to +31% cell_rise at the smallest load).
     - high
     - The deck capacitor is the index less our own Z capacitance, and the written index is the total. Our Z capacitance with the driver off is 8.84 fF (mean of rise and fall over both levels of A), above the kit's 5.204 fF and above the kit's first index of 5.70 fF, so the kit's index cannot be kept. The grid is the kit's index less the kit's Z capacitance (the kit's deck capacitors, 0.50 fF to 219.7 fF) plus our own, frozen with the grid in tests/cases/grids/ebufn_4.csv. Every session measures it again, and a session or a library whose fresh value differs by more than 1e-4 from the frozen one fails. The records carry the index and the deck capacitor apart (``load`` and ``deck_load``), and the writer refuses a record whose two differ by other than the frozen capacitance.
     - ``ThreeStateLiberty.FirstLoadIndexIsTheDeckCapacitorPlusTheOwnCapacitance``, ``ThreeStateLiberty.RecordOffTheOwnCapacitanceIsRefused``, ``ThreeStateLiberty.OutputPinCapacitanceFromTheChargeRecords``; ``make dcalc`` in CI (OpenSTA with our library, 0.5 fF of wire, 50 ps edge, against a direct ngspice run at the same total load)
   * - DR-4
     - A two-edge stimulus on TE_B drives Z to the level its load already holds, so the enable has no 50% crossing and the cell fails.
     - high
     - The three-state points have their own deck (decks/three_state.sp) and one edge per transient. The enable starts from the DC state of the disabled cell with A at its new level and Z held at the old rail (FR-1), so Z moves to the other rail. The disable is measured into a 10 kohm pull resistor to the opposite rail, from TE_B's 50% crossing until Z has moved 10% of the swing from where it stood before the edge. A record without a Z crossing fails the parser.
     - ``RecordParser.EnableWithoutOutputCrossingFails``, ``RecordParser.ThreeStateSessionPasses`` (tests/cases/ngspice/ebufn_4_three_state.log); the hold-out gate of IX-58
   * - DR-5
     - A path gate on the model's SDF cannot be written while path arcs miss the hold-out, so CI would fail with an accurate Liberty.
     - high
     - The gate is OpenSTA with our Liberty and SPEF only. The SDF is written from the measured tables at each stage's slew and load, and the model's own path is reported beside it with any arc that params.json lacks named.
     - ``make pathcheck`` in CI (reports/path.md)
   * - DR-6
     - Midpoint refinement picks the same points as a midpoint hold-out list, so hold-out points would become fit points.
     - high
     - Refined grids are frozen in tests/cases/grids, and CI fails when a fresh refinement differs. Hold-out points lie at one third of even and two thirds of odd kit intervals in log coordinates (tests/cases/holdout.csv). Records carry role sets, and the fitter refuses to start when a fit point lies within 1% of a hold-out point in slew, load and supply.
     - ``make refine-check`` (grids and hold-out list) in CI; ``Fit.RefusesAFitPointNearAHoldoutPoint`` in both orders
   * - DR-7
     - After a failed alter ngspice repeats the previous measures, and "Timestep too small" prints no error line, so a 0.290 pF point could carry the 0.081 pF delay.
     - medium
     - Every record reads back its load capacitor, VPWR, the input's 20-80% time, the last time point and the output level before each edge. Measures are cleared by ``destroy all`` after each point. Any error, abort, "failed" or "too small" line voids the session.
     - ``RecordParser.*`` on a captured log (tests/fixtures/ngspice) and hand-edited ones (tests/cases/ngspice)
   * - DR-8
     - A dropped-parasitic fault planted in the netlist cannot fail, because the fit and the hold-out both use the damaged netlist.
     - high
     - The fault drops Cpar in the model (tests/faults/dropped_cpar.patch) and is caught by a test with fixed parameters (DR-12). The calibration absorbs it at every hold-out point (IX-24), so it has no hold-out entry.
     - fault ``dropped_cpar``
   * - DR-9
     - The budget counted 0.33 s per edge as per point, and took the driver waveform's 8 slews as the 7-entry index.
     - high
     - The slew index is index_1 of the cell's own delay table. Seconds per two-edge point are measured per cell.
     - reports/budget.md
   * - DR-10
     - Step convergence tested at one corner only, and a step set from the delay is undefined where delays are negative (inv_8 at 1.5 ns).
     - medium
     - The largest step is 1/20 of the faster output transition of the neighbouring point already simulated (IX-2), never the delay.
     - ``ixsat crosscheck`` halving rows at the four corners of every arc and side state, both edges (reports/crosscheck.md)
   * - DR-11
     - The disable pull resistor stays on into the enable and pulls Z to the enable's target rail.
     - high
     - Disable and enable are separate transients, and the resistor is connected (through a switch) in the disable one only. Its value is written once in the deck, and each disable record reads it back. The enable record reads back V(Z) where the TE_B edge begins, which must be within 1% of the swing from the old rail (IX-53 gives why there and not at the TE_B crossing).
     - ``RecordParser.EnableMustBeginWithinOnePercentOfTheOldRail`` (just over and just under 1%, both edges), ``RecordParser.DisableMustReadBackTheDecksPullResistor``, ``RecordParser.DisableLineWithoutPullResistorFails``
   * - DR-12
     - The dropped-Cpar fault had no passing item, because a refit can absorb Cpar into the Miller term.
     - high
     - A fixed-parameter model test at the smallest load is the primary catch: the worked example's k and VTH at 3.3 V, a step, 0.5 fF of load and Cpar 133.5 fF give 31.07 ps, and 0.116 ps with the patch.
     - ``ModelFixed.ParasiticAtTheSmallestLoad``; fault ``dropped_cpar``
   * - DR-13
     - Subtracting VDD C (V_end - V_start) adds C VDD^2 to every falling edge (307 fJ against 44 fJ real on inv_8 at 81 fF).
     - high
     - Each edge's internal energy is its supply energy beyond leakage less half of C VDD^2, the kit's split convention.
     - ``InternalPower.SplitConventionHandCalculation`` (134 fF, 3.3 V: rise plus fall is zero within 1% of 1.459 pJ)
   * - DR-14
     - A swapped rise and fall in the SDF moves a 500 ps path total by under 5%.
     - medium
     - Every IOPATH value is held to 10% of its stage in the transistor-level path run, and the SDF-annotated total to 10% of the path.
     - ``make pathcheck`` in CI; ``PathSdfCheck.TenPercentOnEitherSide``, ``PathSdfCheck.SwappedRiseAndFallOnOneStageFails``
   * - R2-1
     - Only delay and transition remove an arc, so a fit with VTH 0.35 V and k 0.867 in place of 0.45 V and 1 passes on delay and reports crowbar energy 1.58 times the truth.
     - high
     - Rule for the model: crowbar charge, peak current and parked-input current enter the hold-out records with a percentage limit each, and an arc's supply-current answers are refused when any is exceeded. Not built yet, so no simulation applies.
     - pending ``spec:use_case_2:supply_limits``
   * - R2-2
     - Taking all VPWR charge of a falling-output edge as crowbar counts other nodes' charging. In P1 (fa_1, B=1, CIN=0, A rises) SUM falls while COUT rises, and VPWR gives 28.6 fC on that edge, of which 18 fC charge COUT's 10 fF. In P2 Z falls and VPWR still gives 18.9 fC, which charges the internal node that drives the output stage.
     - high
     - Rule for the crowbar measure: integrate the channel current of the devices that pull the falling output, and report total VPWR charge as a figure of its own. Not built yet.
     - P1, P2; pending ``spec:use_case_2:crowbar``
   * - R2-3
     - fa_1 internal energy is the whole cell's, so it would be written on both outputs when SUM and COUT switch together. In P1, A to SUM and A to COUT in state B=1, CIN=0 draw the same 28.57 fC on the same edge.
     - high
     - SUM's energy comes from the states where only SUM switches, and COUT's is the energy of a transient that moves both, less half of C VDD^2 for SUM's load and less SUM's entry for its edge there.
     - ``EnergySplit.TwoOutputsAddUpToTheCellsEnergy`` (the two tables within 1% of the cell's energy where both switch, and SUM's entry the whole energy where it switches alone)
   * - R2-4
     - CI fits only the sampled arcs, so the hold-out gate either fails on every arc outside the sample or, narrowed to the sample, is blind to a fitter change that moves an unsampled arc.
     - medium
     - model/params.json is committed by ``make all``. CI refits the sample's arcs and holds them to it, loads every arc of it (which recomputes the core at every fit point), and judges every arc on fresh hold-out records, those of the cells outside the sample from a session of the hold-out grid alone at the side states that params.json names (IX-30).
     - ``make check`` phase ci-holdout-check; ``Deck.HoldoutBlockOfOneStateIsTheSameAlone``
   * - R2-5
     - A single quadratic discharge cannot give a non-inverting or two-stage arc, where an internal delay precedes a sharp output edge. In P2 ebufn_4 A to Z falls in 169.9 ps with a 45.4 ps transition (ratio 0.27), and in P1 fa_1 A to COUT rises in 234.5 ps with a 127.7 ps transition.
     - high
     - A two-stage timing group gets an internal stage with its own fitted delay and edge time, each growing with the input ramp, driving the last stage's networks (IX-34, IX-35). The stages come from the extracted netlist. mux2i_1 S to Y (positive) is fitted that way. A three-stage group (fa_1 SUM where B differs from CIN) chains a second internal node behind the first, whose delay and edge time grow with the first node's edge time. In ``make all`` on commit d766ac8 none of the three such groups fitted, each running an internal delay below -1000 ps (IX-88).
     - P1, P2; IX-34; ``StageCount.Fa1SumTakesThreeStagesWhereItInverts``; ``ModelFixed.ChainOfInternalStagesAgainstAHandCalculation`` (a doubled delay or edge time of either internal stage fails it), ``Model.FewerThanThreeStagesIgnoreTheSecondInternalStage``
   * - IX-1
     - The VPWR current sampled at the end of a window rings under the trapezoidal rule at long steps (between -54 nA and +117 nA on nand3_2 C to Y at 260 fF, where DC leakage is pA), so subtracting it as leakage moved that arc's cycle energy from 16.4 fJ to 34.5 fJ between a window and one ten times longer (``ixsat crosscheck --cell nand3_2`` with the tool of commit 666fccb).
     - high
     - Leakage comes from the DC record of the input state the edge ends in, which every session simulates.
     - ``InternalPower.LeakageComesFromTheEndState``; crosscheck "rise plus fall" rows
   * - IX-2
     - With the largest step at 1/10 of the neighbour's faster transition, halving the step moved nand3_2 transitions at 1.5 ns slews by up to 0.36%, past the 0.2% rule (the same crosscheck run as IX-1). Gear integration and reltol 1e-4 did not help at that step, in ngspice runs of that crosscheck deck with the option added.
     - medium
     - The divisor is 20. The same deck run at 1/20 against 1/40 stayed within 46% of the limit, and CI's halving rows pass (reports/crosscheck.md).
     - crosscheck halving rows in CI
   * - IX-3
     - Magic's ``extresist ignore`` with several nets on one line ignores only the first, so the RC mode put resistors on VGND, VPB and VNB.
     - medium
     - One call per supply net, and the RC run fails when any resistor touches a supply net.
     - extract/extract.tcl on every RC extraction
   * - IX-4
     - Magic marks capacitors ``**FLOATING`` in every mode (not only C), and ngspice rejects the lines.
     - medium
     - ``ixsat netlist`` strips the marker and checks that every kit pin is a port.
     - ``Netlist.*`` tests
   * - IX-5
     - The quadratic model missed the hold-out grid on every arc of inv_8 and nand3_2 (commit 1ee5f36). 333 of inv_8's 432 hold-out figures were within 5% or 2 ps, and the worst errors sat at the slowest hold-out slew (1136 ps) and at 1.62 V, for example inv_8's fall delay at -41.4%.
     - high
     - The core gained the velocity saturation of the article's section "What speed depends on" (alpha and Kv), and the answer became the core plus a calibration to the fit records (doc/model.rst). Every arc of the two cells then passed use case 1 and the droop question, at 0.58 bounds at worst, with the core alone putting 321 to 369 of each arc's 432 figures within the bound (tool of commit cde7abb on the two-cell sessions of commit 149addc). The current reports/holdout.md (``make all`` on commit 8d509fb) gives 0.80 bounds at worst over the 11 timing groups of four cells.
     - ``make holdout-check`` in CI; reports/holdout.md
   * - IX-6
     - The first point of each sweep guessed a 5 ps output transition for its window, and nand3_2's RC netlist had not settled within 1% of the rail when the second edge came, so its session failed in the extraction study.
     - medium
     - The first point's window comes from a 200 ps guess, while its step still comes from the 5 ps one.
     - ``make study`` (doc/extraction.rst)
   * - IX-7
     - The first cross-checks compared pin capacitance and internal energy as the program held them in memory, so a unit slip in the Liberty writer (pW written where the header says nW) would have passed them, and leakage had no check of our own beside signoff's factor of 1.35.
     - medium
     - The cross-checks read the written library back through the Liberty parser and its own header units. Leakage of every input state is compared with the same state reached by a DC sweep of VPWR instead of an operating point.
     - ``LibertyWriter.ReadsBackInItsOwnUnits``; crosscheck leakage, capacitance and energy rows (reports/crosscheck.md)

   * - IX-8
     - ``yosys-abc -c "read_lib -v liberty/ixsat_tt_sample.lib"`` exited 139 (segmentation fault) on the sample of commit 1ee5f36, because its lu_table_template and power_lut_template carried no index_1 or index_2. Yosys' ``abc -liberty`` cannot run on such a library.
     - high
     - Every cell has its own delay, power and input power templates (``ixsat_delay_inv_8`` and so on) indexed by its own grid, and its tables name them. The header depends on the cells' grids only. The same command on the library rebuilt with the tool of commit f4da150 from the records of a main-branch CI run exits 0, and ABC counts 2 cells with none skipped. ABC still refuses to map with two cell classes ("Library with only 2 cell classes cannot be used"), so Yosys mapping with our library alone waits for more cells.
     - ``LibertyWriter.TemplatesCarryTheCellsOwnGrid``; ``LibertyWriter.HeaderDependsOnTheGridsOnly``; ``make flowcheck`` in CI; pending ``spec:use_case_3:yosys_map``
   * - IX-9
     - The library carried no default_max_transition, max_transition or max_capacitance, so OpenSTA extrapolated past the tables without a message. With the sample of commit 1ee5f36, tests/cases/limits.v and every input slew and output load 1% past the last index, ``report_check_types -max_slew -max_capacitance -verbose`` printed nothing.
     - medium
     - default_max_transition and the max_transition of inputs come from the last slew index, the max_transition of an output from the largest transition in its own tables, and max_capacitance from the last load index. OpenSTA drops a violation whose slack is under 1e-15 in SI units, so a load less than 1 fF past its limit is never reported, and the check therefore steps 1% past and 1% inside. On the rebuilt library (IX-8) the first case reports every input pin on max slew and both outputs on max capacitance, and the second reports none.
     - ``LibertyWriter.LimitsFromTheGridAndTheTables``; sta/limits.tcl in ``make flowcheck``
   * - IX-10
     - Attributes of the kit's tt Liberty were missing: the define and value of switching_power_split_model, cell_footprint, related_bias_pin on VPWR and VGND, physical_connection on VPB and VNB, and power_down_function on outputs. Functions were written with a leading blank (``" (!A)"``), and input pins had no internal_power.
     - low
     - All are written as the kit writes them, and the function text is trimmed when the cell file is read. An input pin gets internal_power on a one-dimensional template from input-energy points (IX-20). OpenSTA 3.1 reads the rebuilt library (IX-8) without a warning, and ``yosys -p "read_liberty -lib"`` imports both cells.
     - ``LibertyWriter.PinAndHeaderAttributesAsTheKitWritesThem``; ``LibertyWriter.InputPowerReadsBackInSiUnits``; the warning check of ``make flowcheck``
   * - IX-11
     - Two ``ixsat simulate`` runs of one cell into one run folder mixed their records, and the mix was cached under the second run's key (2 of 4 trials on commit 1ee5f36).
     - high
     - A session takes an exclusive ``flock`` on ``session.lock`` in its run folder before it looks at the cache, and fails at once when another session holds it. Run on commit 149addc: a second ``ixsat simulate --cell inv_8`` into the folder of a running one stopped after 0.25 s with "run folder ... is in use by another session", and the first finished with its 6 records.
     - ``RunFolder.SecondSessionFailsAtOnce``
   * - IX-12
     - The records reader took a number cut mid-way (``d_f=3.7`` became a cell_fall of 3.7e+09), a row cut inside the fields column (a fall_power of -220.37) and two different rows for one point, and read ``rises_first=yes`` as 0.
     - high
     - Every field that the point's kind needs must be present and a whole number, a file must end with a newline, a second row for one point is an error, empty and header-only files have messages of their own, and the state, levels and rises_first columns take only their own values.
     - ``RecordFile.*`` on the files of tests/cases/records
   * - IX-13
     - With half of the hold-out rows deleted, ``ixsat fit`` passed the arc and ``holdout-check`` reported no failure, because each judged the rows that were present.
     - high
     - The fitter and the hold-out check read tests/cases/holdout.csv and fail when a listed point of the cell, at its slew, load and supply, has no hold-out record of the arc.
     - ``HoldoutList.EveryListedPointNeedsARecord``
   * - IX-14
     - A frozen grid whose last load was ``inf`` gave a Liberty with ``inf`` in index_2, and the smallest load's values in that column.
     - medium
     - The grid and hold-out readers take finite positive numbers only, and the grid's indices must be strictly ascending.
     - ``GridFile.IndexMustBeFiniteAndStrictlyAscending``; ``HoldoutFile.InfiniteValueFails``
   * - IX-15
     - Every verb ignored unknown options (``predict --temp 125`` answered at tt), kept the first of a repeated option, dropped extra values and read ``1.8V`` or ``50ps`` through std::stod's prefix.
     - medium
     - Each verb declares its options. An unknown or repeated option, a missing or extra value, a value after a flag and a number with trailing text are errors that name the option, and the verb exits 2.
     - ``Options.*``
   * - IX-16
     - An edited value in a cached session log was served as if simulated, a corrupt entry was removed without a word, and neither the system spinit nor a user's .spiceinit entered the result's key.
     - high
     - A cache entry holds checksums of its log and records. An entry that no longer matches them, or whose records differ from its own log, is reported on stderr by name and simulated again. The key covers the spinit that ngspice reads, and ngspice runs with ``-n``. Run on commit 149addc: with one delay edited in a cached log, ``ixsat simulate`` reported the entry, simulated again and wrote records equal to the first run's, and the next run took them from the cache.
     - ``CacheEntry.*``; ``SessionKey.FollowsTheSystemSpinit``
   * - IX-17
     - ``--pdk-root`` did not reach the SPICE model path, which read only $PDK_ROOT, so the Liberty header and the device models could come from two kits.
     - medium
     - One root, the option when given and $PDK_ROOT otherwise, feeds the kit's Liberty, LEF and device models.
     - ``KitRoot.OptionOverridesTheEnvironmentForModelsToo``
   * - IX-18
     - Messages said too little: a bare ``stod`` or ``stoul``, ``ngspice exited with status 35072``, ``A to Y: no record at ...`` without the cell, a function parse error without file and line, a JSON parse error without the file name.
     - low
     - Numbers are parsed by functions that name the option or column, ngspice's wait status is given as its exit code or signal with the log's path, the cell name is added to table errors, cell file errors carry file and line, and a parameter file's parse error names the file.
     - ``Ngspice.ExitStatusInWords``; ``CellFile.FunctionErrorNamesFileAndLine``; ``Calculator.GarbledParameterFileIsNamed``; ``RecordFile.GarbledColumnsFail``
   * - IX-19
     - Leakage was ngspice's gmin current, not the devices'. Signoff's report gave inv_8 !A 27.55 pW at the default gmin against 1.658 pW at 1e-15, and nand3_2 !A&!B&!C 6.666 pW against 0.02649 pW.
     - high
     - Every deck runs at ``.option gmin=1e-15``, so leakage, the crosscheck's DC sweep and the transients use one setting, and signoff's ``[spice] options`` name the same gmin so that its runs match ours. The library of commit 149addc writes inv_8 !A at 1.658 pW and nand3_2 !A&!B&!C at 0.02646 pW, and signoff's leakage items pass on both, with equal figures at the configured gmin and at 1e-15.
     - ``Deck.EveryDeckRunsAtLowGmin``; crosscheck leakage rows; signoff's leakage items
   * - IX-20
     - Input pins had no internal_power, because the session simulated sensitising side states only. Once measured, nand3_2 A's rise energy did not settle: after A rises a stack node charges in subthreshold, so the VPWR charge grows with the log of the window.
     - medium
     - The session adds input-energy points at every side state that leaves the outputs still, on the grid's slews at the smallest load. Each edge's energy is its VPWR energy less the DC leakage of the state it ends in, over a window that ends 300 ps after the ramp, and the table is the mean over the still states. Two second simulations compare the written value at the smallest slew. Half the step must agree within 10%, and does within 0.06%. A window ten times longer must agree within 10% too, and on nand3_2 A's rising edge it does not (-2.86 fJ written against -2.35 fJ, 22%, crosscheck of commit 149addc), so that row stays in the report as a listed miss. A probe of the same state at the default gmin (commit c7a6473) found the rise charge still moving by about 0.15 fC for each tenfold window up to 100 ns.
     - ``InputPower.EnergyOfTheStillEdgeLessLeakage``; ``StillStates.OnlyStatesThatHoldEveryOutput``; crosscheck input rows; pending ``spec:power:input_energy_window``
   * - IX-21
     - With our library and the kit's both read, OpenSTA 3.1 binds each instance to the library read first and times it with the one read last, without a warning, because the cell names are the kit's.
     - medium
     - The README says that a flow reads one of the two libraries for these cells, never both.
     - README
   * - IX-22
     - The planted faults took 890 s of a 1557 s CI run on 2 cores, because each fault built the whole project in its copy, and the test sources carried the project's absolute path, which missed the compiler cache in every copy.
     - medium
     - A unit fault builds only the model's test program (``ixsat_model_tests``) and the library it links, a hold-out fault builds only ``ixsat``, the tests find their files relative to the project root so that ccache hits across copies, and the arcs of a refit are fitted side by side. The faults phase of the 2-core CI run is in reports/budget.md.
     - reports/budget.md
   * - IX-23
     - With the adaptive integration, Eigen's numerical Jacobian differenced the integration's own step noise: its step of the square root of the machine epsilon is far below the noise that a change of accepted steps leaves in a delay. On a synthetic arc that the core meets exactly, the quadratic stage still stood at 0.34 bounds rms after three restarts and was refused as stalled.
     - high
     - The fitter supplies its own Jacobian by forward differences with a fixed step of 1e-4 in the logarithms. The same synthetic arc is recovered to 2.4e-4 bounds rms.
     - ``Fit.RecoversAKnownModel``; ``Fit.StoppedFitIsRefusedAsStalled``
   * - IX-24
     - Planted fault dropped_cpar (the core discharges the load alone) with the calibration in place, refitted from the two-cell sessions of commit 149addc with the tool of commit cde7abb: all four arcs still pass use case 1 and the droop question, the worst calibrated figure at 0.59 bounds (inv_8 fall delay at 1.71 V). The core shows the damage: its fit rms rises from 1.10, 0.86, 0.92 and 1.33 bounds to 1.26, 1.46, 1.30 and 1.63, and its hold-out figures within the bound fall from 367, 369, 341 and 321 to 308, 202, 254 and 209 of 432 (inv_8 A, nand3_2 A, B, C). Measured again after the joint fit was added (tool of commit 2572bd1 with the patch, on the records of that commit's ``make all``): every arc still passes both, at worst 0.58 bounds at the fitted supplies and 0.69 at 0.95 of nominal, the core's fit rms is 1.24, 1.47, 1.28 and 1.63 bounds against 1.19, 0.87, 0.95 and 1.30 clean, and its figures within fall from 287, 368, 335 and 322 to 297, 203, 250 and 210; the joint fit was refused or ran away on every arc, as on the clean copy.
     - high
     - The calibration masks this fault on the hold-out check, so its hold-out fault entry and pending row were removed with these figures as the reason. The fixed-parameter test at the smallest load stays the catch (0.116 ps against 31.07 ps). The core's own errors stand beside the calibrated ones in reports/holdout.md, where such damage shows.
     - fault ``dropped_cpar``; ``ModelFixed.ParasiticAtTheSmallestLoad``
   * - IX-25
     - Planted fault ln2_coefficient (the delay is ln2 C VDD / Isat over the whole discharge) with the calibration in place, the same run: the three nand3_2 arcs still pass use case 1 and the droop question (worst 0.70 bounds), while inv_8 misses (1.06 bounds at 1.8 V, 1.41 at 1.71 V, both on the fall delay at 1136 ps). The core alone puts only 47 to 57 of 432 figures within the bound, with fit rms near 6 bounds. Measured again after the joint fit was added (the same run as in IX-24): all four arcs pass use case 1 (worst 0.48 bounds), and inv_8 now misses only the droop question (1.89 bounds on the fall delay at 1136 ps and 1.71 V); the core puts 46 to 55 of 432 within with fit rms 5.9 to 7.2 bounds, and every joint fit ran a Kv out of range.
     - high
     - The worked-example test is the catch (40.678 ps against 31.07 ps). The hold-out check fails on this fault only through inv_8, so no hold-out entry was added for it.
     - fault ``ln2_coefficient``
   * - IX-26
     - Planted fault pullup_vth_sign (the fitter's mapping gives the pull-up a positive VTH) with the calibration in place, the same run: the pull-up then conducts with its gate at VDD, the fit drives the rise VTH towards zero, and every arc is refused with "rise VTH ran away", so the hold-out check fails on four arcs missing from params.json. Measured again after the joint fit was added (the same run as in IX-24), with the same result on all four arcs.
     - high
     - The calibration does not mask this fault, so its hold-out entry stays and now catches it on that message. The mirrored worked example stays the first catch (11.395 mA against 7.535 mA).
     - faults ``pullup_vth_sign`` and ``pullup_vth_sign_holdout``; ``Core.MirroredWorkedExampleThroughTheSignedLaw``
   * - IX-27
     - A residual is valid only with the core that made it (CR-5). A params.json written with one core and read with another would answer wrongly at points it simulated, inside the gate.
     - medium
     - params.json stores the core's value beside each residual, and loading recomputes the core at every fit point of every arc and refuses the file on a difference beyond 1e-9 relative or 1e-18 s. The hold-out check and ``ixsat predict`` load that way.
     - ``Calculator.ChangedStoredCoreValueIsRefused``; ``Calibration.VerifyRefusesAnotherCore``
   * - IX-28
     - ngspice did not repeat itself to the last digit: two sessions of one deck (this machine, and the fresh-clone CI run of commit 149addc) gave equal delays and transitions at every point, but the VPWR current at the window's end, the output's settled level and one supply charge differed in the sixth digit (126 of 435 records of inv_8).
     - low
     - The fit reads delays and transitions only, so the committed hold-out report is the one CI reproduces. The Liberty figures that read supply charge stay within the 1% of signoff's rebuilt check. Not investigated further.
     - reports/holdout.md
   * - IX-29
     - The refinement of commit 1ee5f36 ran one round, checked edge midpoints only, and compared the simulation at a geometric midpoint with the mean of the interval's ends, where a timing tool interpolates linearly in the index and puts that point at 1 / (1 + sqrt(ratio)) of the interval (0.40 for the kit's slew ratio of 2.3). A curved cell whose edges pass could stay unsplit (CR-3).
     - high
     - Each round checks every edge midpoint and every cell centre against linear interpolation in the index values, splits at the geometric midpoint past 2% (floor 40 ps), and the rounds repeat until one splits nothing. A third round that would still split fails the refinement. Round r runs on its own sweep of the dense grid (every point and geometric midpoint) of the grid that round r - 1 left, the frozen grid keeps the round that added each point, and the cell's session carries every round's sweep, so CI runs the rounds again on the same deck lines. A first version judged every round on one sweep of the last grid's dense grid; on a21oi_1 the 0.2% that a point's value may move with its neighbour's step flipped a decision near 2% between sessions, and the grid did not settle.
     - ``RefinementRounds.*``; ``GridFile.*``; ``make check`` phase refine-check; grids of commit 17d71ca (``make refine``): inv_8 16 slews by 22 loads and a21oi_1 13 by 18 after three rounds, nand3_2 12 by 13 and mux2i_1 11 by 13 after two
   * - IX-30
     - Cells outside the CI sample cannot run their full sessions in CI, and a hold-out session of its own could give other records than the full session, which the committed parameters were judged on.
     - medium
     - A hold-out-only session simulates, for each arc, the side states that model/params.json names for it (those that give a hold-out figure), and its points keep the ids and neighbours they have in the full session, so their deck lines are the same. CI runs inv_8's hold-out grid both ways and the hold-out check fails when the two give different targets.
     - ``Deck.HoldoutBlockOfOneStateIsTheSameAlone``; ``make check`` phases ci-simulate and ci-holdout-check
   * - IX-31
     - A committed library that the sample no longer reproduces, or a committed cell group edited by hand, would reach sign-off unnoticed if CI wrote its library from the sample alone.
     - medium
     - CI assembles its library from a fresh header, the sample's fresh cell groups and the other cells' groups copied byte for byte from liberty/ixsat_tt.lib, and refuses a committed header that differs from the fresh one. signoff's rebuilt entry then holds the assembled library equal to the committed one within 1%, and the sample's refit must reproduce model/params.json to rounding.
     - ``LibertyAssembly.*``; ``LibertySplit.*``; signoff rebuilt; ``make check`` phase ci-holdout-check
   * - IX-32
     - A record whose side levels do not sensitise its arc (a21oi_1 B1 with A1 = A2 = 1) would enter the slowest-state choice of the tables and the fit.
     - medium
     - Every transition record must carry the levels of one of its arc's sensitising states, at that state's index, or the cell's records are refused.
     - ``ArcTables.SlowestOfThreeSideStatesInBothOrders``
   * - IX-33
     - mux2i_1 S is positive unate with A0 = 1, A1 = 0 and negative with A0 = 0, A1 = 1, so one non_unate timing group would time both senses with the slower state's tables, and one inverting core cannot follow the input.
     - high
     - A non-unate arc gets a timing group per sense, each from its own states, and one internal_power over all states, as the kit writes this cell. The model fits each group as an arc of its own (``mux2i_1/S-Y/positive`` and ``/negative``), and ``ixsat predict`` asks for the sense where a pin has both.
     - ``LibertyWriter.EachSenseOfANonUnateArcGetsItsOwnGroup``
   * - IX-34
     - The core had no stage before the output network, so a two-stage arc such as mux2i_1 S to Y through the select inverter could not be fitted, and the stage count was nowhere checked against the function (CR-4).
     - high
     - The stages of every timing group and side state are found in the extracted netlist by a switch-level, unit-delay run over channel-connected groups. Every state of a group must take the same count, move the output as the function does, and invert on an odd count, or the group fails before fitting. A two-stage group gets an internal node with its own fitted delay and edge time per output edge, which drives the last stage's networks.
     - ``StageCount.*``; ``StageCheck.*`` with the planted netlist of tests/cases/extract; ``ModelFixed.InternalStageAgainstAHandCalculation``; ``Fit.RecoversATwoStageModel``
   * - IX-35
     - With a constant internal delay and edge time, both fitted as logarithms, the fit of mux2i_1 S to Y (positive) drove the internal delay towards zero (4.8e-13 s, then 1.8e-17 s) and refused the arc as run away. A stage's delay and edge time grow with its input's ramp, and the select inverter trips below the input's 50% point on slow edges, so the delay the data asked for was negative there.
     - high
     - The internal delay and edge time are each a constant plus a slope times the input ramp, and the delay and its slope are fitted as they are, so either may be negative. On the records of commit 17d71ca the group then fits (core rms 1.21 bounds, 326 of 432 hold-out figures within the bound) and passes use case 1 and the droop question with the calibration (reports/holdout.md).
     - ``ModelFixed.InternalStageSlopesAgainstAHandCalculation``; ``Fit.RecoversATwoStageModel``; reports/holdout.md
   * - IX-36
     - Mapping a design with our library alone. With the four cells of commit 8d509fb, ``yosys -p "synth -noabc; abc -liberty liberty/ixsat_tt.lib"`` on a three-output design fails with "ABC failed with status B". ABC itself reads the library, warns that it has no buffer, AND2, NAND2, OR2 or NOR2 gate, and its &nf mapper ends with a segmentation fault (exit 139).
     - low
     - ABC's Liberty mappers are not used. ``abc -g`` maps onto Yosys's own gate types that our cells cover, and ``techmap`` then places our cells with a map that ``ixsat techmap`` generates from the library's functions (NAND2 as nand3_2 with one input tied high, NOR2 as a21oi_1 with A2 high). The mapped netlist is proved equal to the design by a miter and ``sat -prove``, and OpenSTA must time it without a warning. The flow check still runs ABC's read_lib on every library.
     - ``make yosysmap`` in CI (reports/path.md, Mapping onto our library); ``Techmap.*``
   * - IX-37
     - ``ixsat predict`` read build/model/params.json, which a fresh clone does not have, so the README's example failed there. ``--help`` was an unknown option, and the usage named four of the eleven verbs.
     - medium
     - predict reads the committed model/params.json unless ``--params`` names another file, ``make tool`` installs the build packages it needs, and every verb takes ``--help``. The usage's first line names every verb.
     - ``Verbs.UsageNamesEveryVerbInItsFirstLine``; the README example after ``make tool`` on a fresh clone (closing note of issue 13)
   * - IX-38
     - One question cost 0.5 s, more than the ngspice point it replaces: 0.28 s went into reading the kit's whole 12.8 MB Liberty for its header, and most of the rest into recomputing the stored core values of all 11 timing groups.
     - medium
     - The calculator reads the kit's Liberty up to its first cell group. It finds each arc's entry in params.json by its brackets alone, and parses and checks only the entries a question asks, spreading the core's recomputation over the usable cores. inv_8 A to Y has 704 fit points, so its check alone costs more than the 20 ms goal, which one question misses (reports/budget.md, pending spec:calculator:question_time).
     - ``KitHeader.HeaderAloneIsTheWholeFilesHeader``; ``KitReal.HeaderAloneEqualsTheWholeRead``; ``Calculator.ChecksOnlyTheArcsThatAreAsked``; benchmarks in reports/budget.md
   * - IX-39
     - A sweep of questions cost one process each.
     - low
     - ``ixsat predict --questions FILE.csv`` answers every line in one process, one CSV line an answer with the core's value, the residual and the core's share of each figure and the two bounds. A line that cannot be read or is refused gets its reason, and the others are still answered.
     - ``Questions.*``; benchmark in reports/budget.md
   * - IX-40
     - Loading checked the stored core values but not the simulated ones, so one simulated value raised by 5% (inv_8 delay_fall at 1.8 V, 53.1 ps, 8.76 fF) moved the answer there from 26.47 ps to 27.79 ps, and the hold-out check still passed.
     - high
     - The fit stores the SHA-256 of each arc's entry in the entry, and loading refuses an arc whose entry no longer matches it. CI's refit of the sample compares every number of each arc's entry, the simulated values included, with the committed file to rounding.
     - ``Calculator.EditedSimulatedValueIsRefused``; ``Calculator.EditedEntryTextIsRefused``; ``make check`` phase ci-holdout-check
   * - IX-41
     - With ``ixsat`` killed by ``kill -9``, its ngspice went on writing into the run folder, whose lock was gone, and the next session there could cache a log holding the orphan's lines under a valid checksum.
     - high
     - ngspice is started by fork and exec with the parent-death signal set to SIGKILL, and it keeps the run folder's lock descriptor open while it lives, so a second session fails at once until it is gone.
     - A run on the tool of commit 018180f: an inv_8 probe of 12 points killed with ``kill -9`` after 4 s; its ngspice was gone 0.5 s later, and the next session in that folder simulated all 14 points afresh.
   * - IX-42
     - The run folder's path was pasted into ``sh -c``, so a quote in it broke the run, and a folder named ``a';echo INJECTED>injected.txt;'b`` ran the echo.
     - high
     - ngspice is started without a shell, in the run folder, with its output sent to the log by a descriptor, and the binary is taken from PATH by the program itself.
     - ``Ngspice.RunFolderWithQuotesIsNotAShellCommand``
   * - IX-43
     - A params.json holding one arc twice passed the hold-out check, and predict then refused that arc as if it had a timing group of each sense.
     - medium
     - Loading refuses a file that names an arc twice, or holds two entries for one cell, pin, output and sense, and says which.
     - ``Calculator.ArcHeldTwiceIsRefused``; ``Calculator.GarbledStoredArcsFail``
   * - IX-44
     - A cache folder that could not be written lost the whole session, because the records were written only after the cache entry.
     - medium
     - A session writes the deck into the cache's staging folder before ngspice starts, so a cache that cannot be written fails before anything is simulated. A cache write that fails after a run is reported, and the records are still returned and written.
     - ``Ngspice.CacheThatCannotBeWrittenFailsBeforeSimulating``
   * - IX-45
     - ``--step-divisor`` took 0 (an ngspice error that named no option) and 1e6 (still running after 120 s), and a negative probe slew went to ngspice.
     - medium
     - Every numeric option states its range in the verb's table, the usage prints it, and a number outside it is refused with the option and the range named. Reading a number of an option without a range is a program error.
     - ``Verbs.NumericOptionsStateTheirRange``; ``Options.NumberJustPastEachEndOfItsRangeIsRefused``; ``Options.NumberWithoutAStatedRangeIsAProgramError``
   * - IX-46
     - A single probe point at the kit's corner (inv_8, ``--slews 1.5e-9 --loads 1e-12``) failed with "output at the end reads back 1.52124", because a point with no neighbour took a fixed 200 ps transition guess, and its window ended long before the output settled.
     - medium
     - A point with no neighbour scales its guesses with its load: the step from a drive of 300 ohm (stronger than inv_8's) and the window from one of 20 kohm (weaker than any of the cells). Below 10 fF the guesses are the old ones, so the sessions of the frozen grids keep their decks and cache keys.
     - A run on the tool of commit 018180f: the inv_8 probe settles (d_r 954.53 ps, s_r 729.15 ps) in 14 s, and half the step moves no figure by more than 0.01%.
   * - IX-47
     - Smaller cases of the same probe: a fit record removed failed 13 s later with "the fit grid has no point at ..." and no cell or file; a params.json state out of range gave "108 of 108 ... no record"; ngspice missing from PATH was reported as a missing spinit; a PATH folder that cannot be searched stopped a run that had ngspice later on PATH; ``--out`` naming a folder left a ``.part`` file behind.
     - low
     - The fit grid of every arc is checked before any fit, naming the records and the arc. A side state or hold-out state out of range is named with the arc's count of states. ngspice is looked up on PATH first and named when missing, and folders that cannot be searched are passed over. Writing a file refuses a folder in its place and removes its temporary file on any failure.
     - ``Calibration.FitGridWithAPointMissingIsNamed``; ``Calculator.StateOutOfRangeIsNamed``; ``Ngspice.MissingFromPathIsNamed``; ``Ngspice.FolderThatCannotBeSearchedIsPassedOver``; ``WrittenFile.FolderAsTargetFailsAndLeavesNothing``
   * - IX-48
     - src/main.cpp held every verb (1260 lines), the calculator took its stimulus from the fitter, which took it from the deck writer, and the kit unit held the whole Liberty reader. A question climbed back up nine times, and a unit could reach one above it unnoticed.
     - medium
     - The verbs live in src/commands, one file per group, and main.cpp only dispatches. The stimulus is a unit below the model, which the calculator, the fitter and the deck writer all include. The Liberty reader is its own unit under the kit header. params.json, the session's points, the fit of a cell set and the hold-out check are units of their own, so each verb is a thin layer. The written library, params.json and the hold-out report were the same byte for byte before and after the move, from the same records.
     - ``Layers.*`` (no cycle among the units, main includes only the commands, the calculator reaches neither the fitter nor the deck writer); the comparison run in the closing note of issue 14
   * - TR-1
     - Third reading. Moving the output stage's rail terminals onto rails of their own leaves VPWR with coupling charge only: inv_8's cycle supply energy reads 0.0 fJ instead of 39.1 fJ at 10 ps and 0.5 fF, and the internal power at 1.5 ns and 1.035 pF reads -3.355 pJ.
     - high
     - VPWR and VGND stay whole. The crowbar is read from the opposing devices' own currents, and every supply-charge and internal-power figure stays on VPWR.
     - the internal-power cross-check and signoff's energy items on the library of the new records; the largest change of any table entry between that library and the one before it (closing note of issue 15)
   * - TR-2
     - Third reading. The current at a rail terminal is not the crowbar: on inv_8's falling output at 10 ps and 0.5 fF the pull-up's channel carries +2.41 fC (peak 312 uA) while its rail terminal carries -8.52 fC.
     - high
     - The crowbar of an edge is ngspice's device current of each opposing device, summed over the devices of the output's channel-connected group that sit on the opposing rail: VPWR while the output falls, VGND while it rises. The devices come from the stage finder, never from their names. Their vectors are saved again after every ``reset``, which forgets the save list, and a bare ``save`` of them would drop the node voltages, so the deck writes ``save all`` and then the devices.
     - ``OpposingDevices.*``; ``Deck.CrowbarOfEachEdgeIsTheOpposingNetwork``; the quasi-static rows of ``ixsat crosscheck`` (reports/crosscheck.md)
   * - TR-3
     - Third reading. The parked current grows almost exponentially with supply, so a linear interpolation between 1.62 and 1.8 V is 17.6% off at 1.71 V on inv_8.
     - high
     - The logarithm of the current is interpolated linearly in supply between the fitted supplies, and the current linearly between sweep levels.
     - ``ParkedCurrent.InterpolationOffTheGridInLevelAndSupply``; the parked gate at 0.95 of nominal (reports/supply.md)
   * - TR-4
     - Third reading. A two-stage cell's parked current peaks narrowly between the levels of a VDD/100 sweep, and judged levels that are sweep levels test no interpolation.
     - medium
     - The sweep steps VDD/1000, and at the fitted supplies a second sweep takes the ten levels halfway between sweep levels around the first sweep's peak, which are judged beside levels 0.4, 0.5 and 0.6 and the peak at 0.95 of nominal.
     - ``Deck.ParkedSweepAndItsHalfSteps``; ``ParkedCurrent.ErrorsOnTheHoldOutSweepsAndAMissingState``; reports/supply.md
   * - IX-49
     - ngspice's device current is a magnitude: on a fast edge the Miller charge holds the output beyond its rail and the opposing device carries current back into the rail, which ``id`` counts as positive (inv_8 at 10 ps and 0.5 fF: 2.40 fC of channel charge, almost none of it flowing forward). A core that integrated the signed opposing current would disagree with the records there by more than their own size.
     - medium
     - The core integrates the magnitude of the opposing network's current, as the records do. The crowbar charge is thus the channel charge of the opposing devices in both directions, and reports/supply.md gives its errors.
     - ``ModelFixed.CrowbarOfTheQuasiStaticInverter``; reports/supply.md
   * - IX-50
     - To integrate the crowbar the core must run until the last stage's gate has settled, not only until the output has passed its thresholds. Where the output has long settled by then and its time constant is tiny, the explicit steps shrink to that constant: the strong two-stage test model (k of 1 A/V^2 behind a 100 ps internal edge) ran past 20,000 steps and gave no answer.
     - medium
     - Once the thresholds are passed and more than 200 steps of the current size remain, the rest of the ramp is taken at the output's quasi-static level with 16-point Gauss-Legendre quadrature. The step control never sees the crowbar, so delays and transitions are the same to the last bit as before: 8376 predictions at the fit points of the 11 groups gave equal values.
     - ``ModelFixed.InternalStageAgainstAHandCalculation``; ``ModelFixed.CrowbarOfTheQuasiStaticInverter``
   * - IX-51
     - A parked sweep's peak read back against the largest of its printed levels failed nand3_2's first session of the new decks: the levels are printed to six digits and the measure in full (1.35707e-05 against 1.35706e-05).
     - low
     - The peak is read back within 1e-5 relative. The session's log was parsed again with the fixed reader and cached, so its ngspice run was not repeated.
     - ``RecordParser.*``
   * - IX-52
     - The first fresh-clone CI run with the supply figures (commit 84ac88a) failed its refit of the sample: the committed parameters held inv_8's and nand3_2's simulated cycle energies, and the fresh sessions gave them again only to the fifth or sixth digit (9.88540e-13 against 9.88539e-13 J, and 1.3e-5 relative on nand3_2 B and C). Delays and transitions repeated to the digit, as IX-28 found. Magic orders the coupling capacitors afresh on every extraction, so CI simulates a netlist in another order.
     - medium
     - The refit holds the core's values and every timing figure to 1e-9 as before, and the simulated supply figures and parked currents to 1e-4 relative, about eight times the largest difference seen.
     - ``SameJson.TimingToRoundingSupplyToTheSixthDigit``; ``make check`` phase ci-holdout-check
   * - IX-53
     - The enable as the plan first gave it, with only the load capacitor holding Z at its old rail while A moves, left Z 0.078 V (4.3% of the swing) off that rail at the smallest load: the disable edge and A's move couple into Z through the output stage. A keeper released 40 ps before the enable edge still left it 4.2% off, from the charge of the stack node behind the output device that A turns on. At a 1.5 ns TE_B edge Z has also moved 3.7% before TE_B's 50% crossing, because the enable device starts to conduct before it, so a read-back at the crossing would refuse every slow point.
     - high
     - A keeper switch (1 ohm on, 1e15 ohm off) holds Z at its old rail until the TE_B edge begins, and the read-back is V(Z) there, within 1% of the swing. Since FR-1 the keeper holds Z from the DC state of the disabled cell, with A already at its new level, so neither a disable edge nor A's move comes before the enable.
     - ``RecordParser.EnableMustBeginWithinOnePercentOfTheOldRail``; the read-back rows of ``make enablecheck``
   * - IX-54
     - On the enable that pulls Z low, at TE_B slews of 282 ps and more and the smallest loads, fall_transition jumped between two neighbouring loads: 36.6 ps at 9.77 fF and 203 ps at 9.34 fF for a 282 ps TE_B edge (records of commit 3f60da9). The step was the deck's. The transient disabled the cell, moved A and let it settle for 100 ps, and in that time the pull-down's stack node charged in subthreshold only to 0.23 V to 0.28 V, where the DC state of a disabled cell holds 1.51 V. Once the keeper let go, Z shared its charge with that node and sagged to 1.43 V before the pull-down's edge, so its 80% crossing came before the edge at the smallest load and not at the next one.
     - high
     - Fixed by FR-1: the enable starts from the DC state of the disabled cell. The same point then gives 21.11 ps at 0.5 fF and 22.06 ps at 0.93 fF of deck capacitor (``make enablecheck`` on commit 7ea8ec9), and the planted copy of the old history gives 203.3 ps and 36.6 ps again. The enable's tables and model are judged like any group's since (IX-58).
     - ``make enablecheck`` in CI; fault ``enable_history``
   * - IX-55
     - With the 10 kohm pull resistor on Z before the disable, the driver holds Z 0.38 V (21% of the swing) below VDD and 0.13 V above ground, and at a 1.5 ns TE_B edge Z has moved 10% of the swing before TE_B's 50% crossing, so the disable delay is negative there (-619 ps for a high Z). The core has no part for a node that only the resistor moves once the driver is off.
     - medium
     - The disable is measured from where Z stands before the edge, with cell_rise and rise_transition for a low Z pulled up and the fall tables for a high one, the transition between the slew thresholds of Z's way to the pull's rail. OpenSTA warns on a disable without transition tables, and no table entry of ours is a default. The disable has no model, and stands in signoff/pending with its measured range.
     - pending ``spec:model:ebufn_4/TE_B-Z/disable`` and ``spec:liberty:ebufn_4/TE_B-Z/three_state_disable``
   * - IX-56
     - The stage finder counted one number per arc, but an enable turns the pull-up on directly (TE_B at the PMOS feet) and the pull-down through TE_B's inverter, and the core took one count for both edges. On the enable the data input holds the other network off, so the core's opposing network would fight an edge that nothing fights.
     - high
     - The stage finder runs each enable edge from the disabled state with Z held at its old level, and counts per edge (ebufn_4: rise 1, fall 2). The core takes the count of each edge and, on an enable, no opposing current. A to Z takes two stages and follows.
     - ``StageCount.Ebufn4EnableEdgesTakeDifferentCounts``, ``StageCount.Ebufn4DataTakesTwoStagesAndFollows``, ``StageCheck.EnableThatNeverTurnsTheOutputOnFails``, ``StageCheck.EnableOfAPinOutsideTheNetlistFails``
   * - IX-57
     - signoff's arcs check puts the load index on Z as the deck capacitor, while the extracted cell carries Z's own capacitance, so it simulates the index plus 8.84 fF. OpenSTA adds the pin's Liberty capacitance to the net (``make dcalc``: 0.5 fF of wire gives a net of 9.34 fF), and the kit's own index starts at its pin capacitance plus 0.5 fF, so both take the index as the total. signoff's liberty check also asks for a capacitance on a three-state output, so no library can satisfy both checks without counting Z twice in OpenSTA. Its first run on ebufn_4 (commit 22959b9, in a scratch worktree) failed 8 A to Z items by -5.0% to -35.5%; our tables read at the index plus 8.84 fF were within 0.5% of its ngspice on all 8. On the library of commit 2572bd1, which carries the enable too, it failed 9 of ebufn_4's 16 delay and slew items by -5.2% to -14.2%, and our tables read at the index plus 8.84 fF were within 1.4% of its ngspice on all 16 (a reading of its report.json outside the tool).
     - high
     - We keep the total as the index (DR-3). The ebufn_4 arcs items stand under a pending row whose reason starts with 'tool:', and ``make dcalc`` stands in for A to Z (OpenSTA with our library against a direct ngspice run at the same total load, on both edges) and ``make enablecheck`` for one enable point.
     - pending ``ixsat:arcs:sky130_fd_sc_hd__ebufn_4/*``; ``make dcalc`` and ``make enablecheck`` in CI; ``DcalcReport.*``, ``DcalcCompare.*``
   * - IX-58
     - The refinement split the grid for A to Z only, and the enable's tables did not interpolate to their own hold-out points: 139 of 144 figures at nominal supply were within 5% or 2 ps, and the fall transition missed by +117.52% at 213.7 ps and 9.62 fF, at the step of IX-54 (commit 3f60da9). signoff cannot judge this (IX-57), and it does not simulate disables at all.
     - high
     - The writer judges each three-state group's tables, interpolated as a timing tool does, on hold-out records of its own at nominal supply (the enable's hold-out grid, and a disable hold-out grid at nominal supply), and writes only a group whose every figure is within 5% or 2 ps. The three-state groups take part in the refinement, which took ebufn_4's grid from 9 x 12 to 14 x 17 in three rounds, its second and third rounds split by the disable's fall delay alone. In ``make all`` on commit 2572bd1 both groups are written: the enable at worst 0.30 bounds, the disable 0.33.
     - ``ThreeStateGate.*``, ``FigureLookup.ThreeStateEdgesBesideTheArcs``; ``ixsat liberty`` output in ``make all``
   * - IX-59
     - The networks were fitted on timing alone, so their k and VTH were not the devices' own, and the core's crowbar was a small and badly shaped part of the records: at 10 ps and 0.5 fF inv_8's core gives a peak of 8.4 and 33.9 uA where a fresh run gives 310.6 and 453.2 uA, and nand3_2 A's core its crossover current 48% above its parked sweep's peak. The calibration then carries the peak, and its linear interpolation in supply misses at 0.95 of nominal.
     - medium
     - The fit tries each opposed group's k, VTH, alpha and Kv again on timing and crowbar together, the crowbar residuals weighted to carry as much of the sum of squares as the timing ones at the timing fit's end point, and keeps the joint networks only where no calibrated worst of timing, crowbar energy or cycle energy rises at any supply. In ``make all`` on commit 2572bd1 it was refused on 11 groups by rises of at most 0.023 bounds and failed on ebufn_4 A to Z, so the peaks that missed still miss and stay listed. The peak's residual as a ratio to the core was measured too and was worse (10.51 against 1.87 bounds on inv_8 at 0.95 of nominal), so it is not used. The core's cross-conduction is checked against fresh runs and sweeps, and where it misses the rows are listed.
     - ``JointFit.SymmetricInverterReturnsItsKAndVth``, ``JointFitRefusal.*``, ``Crossover.*``; the core rows of ``ixsat crosscheck`` in CI (crowbar peak of both edges against a fresh run at the fastest slew and smallest load within 25%, crossover level within 0.05 of the supply and current within 25% of the parked sweep's peak), listed as ``spec:supply:inv_8/A-Y:core_*`` and ``spec:supply:nand3_2/A-Y:core_*``; reports/supply.md
   * - IX-60
     - A fit on records that a core made itself reached 5e-11 bounds of rms and was refused as stalled, because each restart still lowered that rms by more than 1% of itself.
     - low
     - A run that ends below 1e-6 bounds has converged. No fit on simulated records comes near that floor, so params.json did not change.
     - ``JointFit.SymmetricInverterReturnsItsKAndVth``
   * - IX-61
     - Started with its networks moved 5% in k and 0.02 V in VTH off those that made its synthetic records, the joint fit stops at 0.50 bounds of timing rms with VTH 0.361 and -0.322 V against 0.34 V: alpha and Kv take up the offset, and Eigen stops on a small relative step.
     - medium
     - None yet. The product's joint fit starts from the timing fit's networks and, as this case shows, stays near them, which is one reason it moved the crowbar figures so little (IX-59). The case stays as a listed miss.
     - ``JointFit.FromNetworksMovedOffTheTimingFit``, listed as ``spec:model:joint_fit_from_moved_networks``
   * - FR-1
     - The enable disabled the cell, moved A and let it settle for 100 ps before the keeper let go. ebufn_4's pull-down stack node was then at 0.28 V where the DC state holds 1.51 V, so Z sagged to 1.43 V before the pull-down's edge, and at 282 ps the fall transition read 224.4 ps with a 0.5 fF deck capacitor and 33.7 ps with 0.93 fF, the step of IX-54 and the +117% and +136% misses of the enable.
     - high
     - Every enable transient starts from the DC operating point of the disabled cell, with the data input already at its new level and Z held at its old rail by the keeper, which lets go as the TE_B edge begins. The three-state groups take part in the refinement as A to Z does, so the frozen grid splits where an enable or disable figure misses too.
     - ``make enablecheck`` in CI: at 282 ps the fall transitions at deck capacitors of 0.5 fF and 0.93 fF within 10% of each other (21.11 and 22.06 ps), V(Z) where the edge begins within 1% of the old rail, the delay and transition within 0.2% or 0.1 ps of a hand deck of the same DC state (tests/cases/ebufn_4_enable.sp: 206.25 and 21.10 ps) and within 1% of the first DC-state run (206.1 and 21.1 ps); fault ``enable_history``, the old history planted in a copy of the deck writer, which the step fails (203.3 against 36.6 ps); ``EnableCheck.*``, ``FigureLookup.ThreeStateEdgesBesideTheArcs``, ``ThreeStateSession.RefinementRoundsEndOnTheFrozenGrid``
   * - FR-3
     - A five-cell probe path with mux2i_1 A1 = 0 was timed by OpenSTA with our library within 3.2% of ngspice, but mux2i_1 A0 to Y rose 21.5% faster in the path than in our table, which holds the slowest state (A1 = 1). A 10% check per SDF stage would fail a correct library.
     - high
     - Each stage's side inputs sit where its table was written from. The writer keeps the side state it took at every grid point of every group whose states differ (liberty/ixsat_tt.states.csv, beside the library), and the path check takes the state of the grid point nearest the stage's slew and load in log slew and log load, for the output edge the stage sees.
     - ``make pathcheck`` in CI, its per-stage rows; ``PathTies.NearestGridPointInBothOrders``, ``PathTies.Mux2iA0InTheCommittedLibrary``
   * - FR-4
     - One tie cannot be the slowest for both edges. mux2i_1 A0 with S = 0 at 50 ps and 4 fF rises slowest with A1 = 1 (149.4 against 119.1 ps) and falls slowest with A1 = 0 (64.0 against 55.5 ps).
     - high
     - The transistor-level path runs once per path edge and input slew, each stage tied for the output edge it sees on that path edge, and OpenSTA's path of that edge is compared with that run.
     - ``make pathcheck`` in CI; ``PathTies.SlowerSideStateOfEachOutputEdgeInBothOrders``; ``PathTies.WrongEdgeTiesFailTheStageOnMux2i``, where a planted copy of the state table with mux2i_1's edges swapped fails the stage on both path edges
   * - IX-62
     - A netlist path holding a quote and a newline reached the deck's ``.include`` line, and ngspice ran a ``shell`` command from it; the session exited 0 and was cached (probe of commit 006c08d, case 1 of the repairs).
     - high
     - Every path and device name that enters a deck or a control script (netlist, device models, the hand deck's paths, the netlist's device names) is refused when it holds a quote or a control character, with the character shown.
     - ``DeckInjection.NetlistPathWithAQuoteAndANewlineIsRefused``, ``DeckInjection.DeviceNamesWithAQuoteAreRefused``
   * - IX-63
     - A cell name with a quote and newlines reached the control block's echo lines through ``--cells-dir``, and ``--cell ../cells/inv_8`` was simulated under a new cache key (case 2).
     - high
     - A cell name, the cell line of a cell file and every pin name is a plain identifier, checked where a cell file is read and again where a deck is built.
     - ``DeckInjection.CellAndPinNamesArePlainIdentifiers``
   * - IX-64
     - ``--out`` replaced whatever stood at its path: a twin of /dev/null (as root, /dev/null itself), a FIFO with a reader waiting, a read-only file and a symlink (case 3).
     - high
     - An output may only be a new file or an existing regular file that may be written; a link, a device, a FIFO, a socket, a folder and a read-only file are refused by name before anything is written.
     - ``WrittenFile.OnlyANewOrWritableRegularFileIsReplaced``
   * - IX-65
     - ``predict --questions q.csv --out q.csv`` overwrote the questions with the answers (case 4).
     - medium
     - A file that the process has read is never written, whichever path names it.
     - ``WrittenFile.AnInputIsNeverAnOutput``
   * - IX-66
     - ``--params``, ``--questions`` and ``pending --file`` on /dev/zero, or a link to it, read until the memory ran out and printed ``std::bad_alloc`` without a file name (case 5).
     - medium
     - Every input, the Liberty header, the netlist of the stage finder and the cell files included, must be a regular file of at most 512 MiB, checked before it is read.
     - ``ReadFile.DevicesFifosAndHugeFilesAreRefused``
   * - IX-67
     - ``pending --file`` took ``ixsat:arcs:sky130_fd_sc_hd__inv_8/*`` with any reason, which holds a whole cell's delay and slew items open, and took a key twice, the key ``x::`` and a "not characterised" row for a characterised cell (case 6).
     - high
     - A wildcard over arcs or reference items counts as an accuracy gate unless its reason starts with 'tool:'. A key that stands twice or has an empty part is refused, and ``ixsat pending`` refuses a row that holds a cell of ci/sample open as missing.
     - ``Pending.WildcardOverArcsOrReferenceNeedsAToolReason``, ``Pending.RepeatedKeyAndEmptyPartFail``, ``Pending.MissingRowOfACharacterisedCellIsFound``
   * - IX-68
     - With the key ``arcs`` twice in params.json, predict answered from the first list and holdout-check kept the last and reported an arc missing (case 7).
     - medium
     - A key that stands twice in one object is refused by the full reader and by the calculator's skimming reader alike, at the top, in an arc's entry and deeper in it when the arc is asked.
     - ``Calculator.KeyTwiceInOneObjectIsRefused``
   * - IX-69
     - A stored value of 1e308, with the arc's checksum made again, was answered as a delay of 1e+308 s (case 8).
     - medium
     - On loading, every network and internal-stage parameter must lie in the range that the fitter holds it to (one table in the model, which the fitter shares), VTH must carry its network's sign, and every stored simulated and core value must be below 1 us, 1 nJ or 1 A by its kind. An answer more than its core's own span outside the range of its records is refused.
     - ``Calculator.StoredValueOutsideItsPlausibleRangeIsRefused``, ``Calculator.AnswerBeyondItsRecordsByMoreThanTheCoreIsRefused``
   * - IX-70
     - After ``kill -9`` a session's ``KEY.partPID`` staging folder stayed in the cache for good (case 9).
     - low
     - Each session removes the staging folders of processes that are gone, and says so. A run: a probe killed with ``kill -9`` after 3 s left its staging folder, and a later session removed it with that message (a zombie not yet reaped still counts as living, so the first session after the kill left it).
     - ``CacheEntry.StagingFolderOfAGoneSessionIsRemoved``; the run above
   * - IX-71
     - A cache entry that could not be read (records.csv replaced by a folder, session.log of mode 000) stopped every session of its key instead of being simulated again (case 10).
     - medium
     - Any failure to read or check an entry is reported with the entry's name and the cause, and the session simulates again and replaces it. A run: with records.csv made a folder and session.log of mode 000, the probe reported the entry, simulated again, wrote the first run's records byte for byte, and the next run took them from the cache.
     - the run above
   * - IX-72
     - Messages (case 11): ``--level 1.0000001`` read "--level 1 is outside its range 0 to 1"; an output pin or a missing pin was "not characterised or missed its hold-out grid"; an arc held twice under a new name got the message of a pin with a timing group of each sense; a question line with more fields than its header was answered; ``fit --help`` and ``simulate --help`` left out options that the Makefile passes.
     - low
     - A value out of range is printed as it was given; a pin is named as an output, as no pin of its cell (with the cell's inputs) or as an unknown cell; the second arc is named with both entries; a longer line is refused with both counts; the usage names every option the Makefile passes.
     - ``Verbs.ValueJustPastItsRangeIsPrintedAsGiven``, ``Verbs.UsageNamesTheOptionsTheMakefilePasses``, ``Calculator.PinThatIsNoInputIsNamedForWhatItIs``, ``Calculator.ArcTwiceUnderANewNameIsNamedAsSuch``, ``Questions.LineWithMoreFieldsThanTheHeaderIsRefused``
   * - IX-73
     - ccache hashes the locale variables, so a fresh-clone ``.ci/run`` whose environment had no LANG built the tool of every fault copy from nothing (0 hits; the faults took 1169 s against 139 s) while the test phase's build had another locale (case 12).
     - medium
     - The Makefile exports LANG and LC_ALL as C and unexports LC_CTYPE and LC_MESSAGES for every build. A run: two copies of the tree built by ``make tool`` through one ccache folder, the first with LANG=en_US.UTF-8 and LC_CTYPE set, the second with LANG and LC_ALL unset, gave 0 of 35 and then 35 of 35 hits.
     - the run above; the faults' time in CI (reports/budget.md)
   * - IX-74
     - The calculator recomputed every fit point of an asked arc before its first answer, most of the 31 to 70 ms that one question took with the tool of commit cdbf3b3 (704 points for inv_8 A to Y, reports/budget.md). A check on a sample of the points where params.json was written by the same core can serve a residual of another core in two ways: a digest that misses a change of the core (a source or a header value left out of it), and a stored value changed off the sample in a file whose digest still names this core.
     - medium
     - The binary carries the SHA-256 of model.h, model.cpp, stimulus.h and stimulus.cpp, made by CMake from their contents alone, so every clone and build folder agrees. The digest adds every kit header value that shapes the input edge (the driver waveform, its time unit, the delay and slew thresholds), and ``ixsat fit`` writes it into params.json. With equal digests the calculator recomputes the fit points at the first, middle and last slew and load of each supply's grid (18 of inv_8's 704), with another digest or none it recomputes every point, and a digest that is not 64 hexadecimal digits refuses the file. The hold-out check, which CI runs, recomputes every fit point of every arc whatever the digest says, so a value changed off the sample still fails CI. The cycle energy's sum of the two edges lies outside the digest, in the calibration unit, and a change there moves every fit point, the corners included. This narrows IX-27 for the calculator alone.
     - ``CoreDigest.SourceDigestIsMadeFromTheCoreSourcesAlone``, ``CoreDigest.FollowsEveryHeaderValueThatShapesTheInputEdge``, ``CoreDigest.FitWritesTheDigestOfItsCore``, ``CheckedPoints.CornersAndTheMiddleOfEachAxis``, ``CoreDigestRule.*`` (a stale value at every point with another digest or none, a changed sample value just past and just within rounding in both directions, a value off the sample left to the hold-out check, which refuses it at every point, a garbled digest)
   * - IX-75
     - nlohmann's parser read inv_8's entry of 231 kB in 4 to 7.5 ms (scratch probes during this work), mostly in strtod on seventeen-digit numbers, so one question could not meet 20 ms with it. A reader of our own could accept text that nlohmann refuses, read a number to another double, or give a whole number another type, so that an entry printed again no longer matches its checksum.
     - medium
     - One strict reader of our own builds nlohmann's values for every JSON file the tool reads and finds the calculator's entries by their brackets. Numbers must follow JSON's grammar and are read by std::from_chars, correctly rounded as strtod is. Whole numbers keep nlohmann's integer types, strings with an escape or a byte outside printable ASCII are handed to nlohmann, and nesting deeper than 64 or a key twice in one object is refused. On model/params.json its values print exactly as nlohmann's.
     - ``Json.ReadsAsNlohmannDoes``, ``Json.GarbledTextFails``, ``Json.NestingJustPastItsLimitFails``, ``Json.KeyTwiceIsRefusedAtAnyDepth``, ``Json.EntryPlacesHoldTheEntriesAsWritten``, ``Calculator.KeyTwiceInOneObjectIsRefused``
   * - IX-76
     - params.json is mapped instead of copied, because a copy of 2 MB into fresh memory cost about 3 ms of page faults on this machine. A file cut short in place while a calculator holds it mapped ends that process with SIGBUS instead of a message.
     - low
     - None in the reader. Our writers replace a file by writing a temporary one and renaming it, which leaves a mapped file whole, so only an editor or a tool outside the project can cut it short during a run of a fraction of a second.
     - ``MappedFile.MapsARegularFileAndCountsItAsAnInput``
   * - IX-77
     - A question that does not ask the supply figures stops the core at its last crossing. Stopped early, the crowbar's window would end elsewhere, and any of the speed work could move an answer in its last digit without a test seeing it.
     - medium
     - A run stops early only when no supply figure is asked, and the figures it gives are the full run's to the bit. The answers of 1000 fixed questions over every arc of model/params.json, from the tool of commit cdbf3b3, are committed with their questions, and a test holds the calculator to them line by line. ``make calculator-answers`` writes both again after a new fit.
     - ``CalculatorAnswers.FrozenAnswersAreReproduced``, ``AskedFigures.ShortRunsGiveTheFullRunsFigures``, ``AskedFigures.FigureNotAskedIsLeftEmpty``, ``QuestionFile.*``
   * - FR-5
     - The plan's first playback put Cm between the input and the output, where the C++ core couples Cm from the last stage's gate, the internal node on a two-stage arc. On mux2i_1 S to Y positive (Cm 2.07 fF, Cpar 0.99 fF, internal edge 258 ps) at 10 ps and 1 fF, Cm on S would kick the output by about 0.9 V within the 16.7 ps ramp in the output's own direction, and the 1% bound would fail a correct core.
     - medium
     - Cm goes to the last stage's gate, the internal PWL node on an edge of two or three stages. The input starts late enough for an internal ramp that begins before it (mux2i_1 S rise, -36.8 ps), and an internal edge time at or below zero is refused. With Cm moved back to S in a scratch build, the two-stage test failed on its values.
     - ``PlaybackTwoStages.Mux2iSelectAtTheFastestHoldoutSlew`` (the 36 points at 13.21 ps, worst 0.05 bounds), ``PlaybackTwoStages.ZeroInternalEdgeIsRefused``, ``PlaybackThreeStages.SecondNodeDrivesTheLastStage``
   * - IX-78
     - The law written as two nested ternaries (off, saturated, below saturation) stopped ngspice-45 with "no such function" for the functions in the inner branch, in parentheses too, while one ternary around a function call works.
     - medium
     - The law keeps one ternary for the off region and holds U / VDsat at 1 with ``min()``, which gives Isat at and beyond VDsat and the reverse current below zero, as the C++ law does.
     - ``PlaybackLaw.BSourceMatchesTheCoreInEveryRegion`` (four points of each region, both polarities, within 1e-6, and a pull-up VTH of the wrong sign conducting with its gate at VDD); with the law's 2 made 2.001, it failed
   * - IX-79
     - At ngspice's relative tolerance of 1e-5, inv_8 A to Y's fall delay played back 1.23 bounds off the C++ core (-0.62 ps at 1.62 V, 1136 ps and 4.17 fF), so the first gate would fail a correct core.
     - medium
     - The playback runs at 1e-7, where the worst of the 13 groups is 0.18 bounds; the settings' runs are in Compact model, section Playback in ngspice.
     - ``make playback`` in CI and its report, Playback of the compact model in ngspice
   * - IX-80
     - An enable edge has no opposing network, so its output has no DC path when the transient starts. Without a held start, ngspice's operating point for ebufn_4's enable rise (1.62 V, 13.21 ps, 9.62 fF) warned of a singular matrix at the output, and gmin stepping left the output at 0.086 V instead of 0 V, so the delay read 50.07 ps against 54.72 ps from the held start.
     - medium
     - Every transient starts from an operating point with the output held at its old rail (``.ic``), and the log refuses a warning line as it refuses a failure line.
     - the playback of ebufn_4's enable in the run over the five cells on the records of ``make check`` at commit cdf038b (216 figures, worst 0.13 bounds against the C++ core); ``PlaybackLog.GarbledLogIsRefused``
   * - IX-81
     - The log prints the last time point with six digits, so a read-back of the stop time within 1e-6 refused the long transients of the first inv_8 run whose stop times rounded away.
     - low
     - The stop time's read-back allows 1e-5 of the stop time, above the rounding of six digits. The load, supply and input slew keep the records' tolerances.
     - ``PlaybackLog.ReadBacksJustPastTheirLimits``
   * - IX-82
     - CI plays back the sample cells alone, inv_8 and nand3_2, whose four groups are all one-stage and opposed, so neither a two-stage edge nor an enable is played back there.
     - medium
     - A unit test plays back mux2i_1 S to Y positive at the fastest hold-out slew on every build. A run of ``ixsat playback`` over the five cells on the records of ``make check`` at commit cdf038b (its hold-out sessions for the cells outside the sample) met every gate on all 13 groups, at worst 0.18, 0.15 and 0.79 bounds, with 2808 transients in 74 to 103 s on two shared cores against 19 to 27 s for the sample's 864.
     - ``PlaybackTwoStages.Mux2iSelectAtTheFastestHoldoutSlew``; the run above
   * - IX-83
     - The playback's crowbar charge is 3.5% above the C++ core's on inv_8 A to Y fall at 1.8 V, 372.9 ps and 4.17 fF (0.073 fC of 2.1 fC), and the difference stays from ngspice's tolerance of 1e-6 to 1e-7, so it lies in the core's integration of the crowbar, which rides on steps chosen for the output and takes the rest of the ramp at the quasi-static level.
     - low
     - None yet. The 2% bound holds there by its floor of 0.5 fC, and the calibration carries the crowbar to the records at the fit points.
     - the playback report (Playback of the compact model in ngspice), crowbar charge of inv_8 A to Y
   * - IX-84
     - The written pin capacitance was the pin's whole charge over the transient, which holds the receiver's Miller charge after its output has switched. A receiver driven by a fast edge draws that charge after the driver's edge is over, so OpenSTA loaded the driver with more than it sees. In the five-cell path at the kit's 651 ps slew (``ixsat pathcheck`` of commit cdbf3b3 on records made before its change of the pin charge), nand3_2 A was written as 4.73 fF, the table gave inv_8's fall 26.76 ps against 23.54 ps in the path (+13.7%), and the load that makes the table agree was about 3.8 fF.
     - high
     - The pin's charge is counted while its own edge moves, from the start to the end of the driver waveform, at the kit's 53 ps slew and smallest load. nand3_2 A then reads 4.11 fF rising and 4.16 fF falling. In a hand deck, the same count over straight ramps of 17 to 89 ps gave 3.72 to 4.16 fF, and over the whole transient 4.73 fF at every ramp. The crosscheck's second simulation now drives a straight ramp of the same slew in a deck of its own, in place of a 20 kohm series resistor that counted the whole charge.
     - ``ixsat crosscheck`` capacitance rows (reports/crosscheck.md); ``make pathcheck`` (reports/path.md); signoff's capacitance items (within a factor of 1.35 of charge over swing)
   * - IX-85
     - CI on the project's machine ran the fresh clone of commit 369c12a for 3016 s and failed at its hold-out check: past the 45 minutes of our budget before its last phases. fa_1 had joined ci/sample as a hold-out cell while params.json held no fa_1 arc, so its hold-out session simulated all 12 input sequences (1296 transients at about 1.4 s each), beside the full sessions of inv_8 and nand3_2.
     - high
     - As the architecture's budget gives it, nand3_2 runs its hold-out grid alone and inv_8's full session keeps the refit and the rebuilt library honest. A hold-out-only session of a cell that params.json holds now simulates no state of an arc left out of it, whose row stands in signoff/pending and whose hold-out records no check reads, so fa_1's session has 8 sequences, and it starts first. The planted fault of the pull-up's sign refits inv_8 alone in its hold-out entry, because nand3_2's full session is no longer in CI's build: with both cells, a fresh-clone CI run of commit 8f106c5 had its signoff phase simulate nand3_2's whole session in the fault's copy, over 15 minutes each time, where inv_8 alone gives the same "rise VTH ran away to 4.166e-18" (the faulted tool's fit of inv_8 on the records of ``make all`` on commit b1cad2c).
     - ``HoldoutStates.NamedArcsKeepTheirStatesAndAnArcLeftOutKeepsNone``; the fresh-clone CI run in reports/budget.md (CI by phase)
   * - IX-86
     - A question named a cell, pin, sense and output edge but no output, so on fa_1, whose A, B and CIN reach COUT and SUM, the calculator could not tell the two apart: the frozen answers refused fa_1 B with "a timing group of each sense" once params.json held fa_1 (``make calculator-answers`` after ``make all`` on commit eccadae).
     - high
     - A question may name its output: ``--output`` on the command line and an ``output`` column after ``level`` in a question file. Where the pin reaches several outputs and none is named, the question is refused with the outputs named. The question generator writes the output of every question, and the path check's model asks each stage's own output.
     - ``Calculator.PinOfTwoOutputsTakesTheNamedOne`` (both orders of the file), ``Questions.OutputColumnAfterTheLevel``, ``CalculatorAnswers.FrozenAnswersAreReproduced``
   * - IX-87
     - The state table beside the library left out a timing group whose tables took the same side state at every point, as if it had one state. fa_1 A to SUM where B differs from CIN has two states, and ``make pathcheck`` on the six-cell library of commit eccadae stopped: "the state table holds no falling entry of fa_1 A to SUM negative_unate".
     - high
     - The table holds every group with more than one sensitising state, whichever states the writer took.
     - ``PathTies.OneStateAtEveryPointStillHasItsRows`` (both orders of the slower state); ``make pathcheck`` (reports/path.md)
   * - IX-88
     - Five of fa_1's nine timing groups were not fitted in ``make all`` on commit d766ac8. On A and B to SUM where the other two inputs are equal, the fit of the internal stage was still improving after three restarts (core rms 1.24 and 1.21 bounds). On the three groups of three stages an internal delay ran below -1000 ps (A -1861 ps fall, B -1228 ps for the second node's rise, CIN -3404 ps fall), which suggests that the two nodes' delays, of which the output sees mostly the sum, trade against each other over fa_1's slow edges. CIN to SUM where A equals B, a group like the first two, fitted and passed.
     - high
     - The fit makes up to ten restarts, so the two groups of two stages settle (7 and 8 runs, ``make all`` on commit b1cad2c) and pass use case 1; they miss at 0.95 of nominal and stand in signoff/pending as droop misses. Every other group settled within three restarts, and its entry in params.json is the same to the byte. The three groups of three stages have no fix yet and stand in signoff/pending as ``spec:model:fa_1/...`` with the fit's words; their Liberty tables come from the records and pass signoff, the calculator refuses them, and the path check's model path names them.
     - ``Fit.StoppedFitIsRefusedAsStalled``; reports/holdout.md of that run; signoff/pending
   * - IX-89
     - fa_1's parked-input current misses halfway between sweep levels near its peak: -35.9% (3.59 bounds) at 1.8 V on B at A = 0, CIN = 1, and -74.8% (7.48 bounds) at 1.71 V on CIN at A = 0, B = 1 (``make all`` on commit d766ac8). The peak of a 28-device cell is narrower than the sweep's step of VDD/1000 resolves with linear interpolation, or it moves with the state that sets the largest current; which of the two was not measured.
     - medium
     - None yet. fa_1 answers no parked question and stands in signoff/pending as ``spec:parked:fa_1``.
     - reports/supply.md (Parked input) of that run
   * - IX-90
     - Crowbar records summed ngspice's direction-blind device current, counting reverse Miller conduction: inv_8 A to Y (347.9 ps, 0.5 fF) read 10.63 fJ against -6.67 fJ at VPWR.
     - high
     - Currents take their terminals' direction; core and playback follow.
     - ``CrowbarRail.*``; crosscheck rail rows
   * - IX-91
     - Hold-out slews at 0.95 of nominal stopped at 1136 ps; a21oi_1 B1 to Y's fall delay misses at 1.5 ns (1.35 bounds).
     - high
     - Those slews reach 1.5 ns; the arc is refused between fitted supplies.
     - reports/holdout.md, ``make all`` on commit a3a4af2
   * - IX-92
     - CI of commit 9607bb1 failed its sample refit: inv_8's 0.36 pA crowbar peak, the opposing devices' leakage at a fast edge, came 4.5e-17 A apart between two extractions (1.2e-4 relative).
     - medium
     - Measured currents repeat within 1e-4 or ngspice's 1 pA ABSTOL.
     - ``SameJson.MeasuredCurrentWithinNgspiceCurrentTolerance``
