Compact model
=============

The calculator answers delay and transition questions from a physical core and a calibration. The core is the MOS discharge of the reference article "Switching times and power" (sections "The discharge of the output" and "Cross-conduction power"), with the velocity saturation that its section "What speed depends on" mentions. The calibration holds the core to the ngspice runs it was fitted on, so every number of an answer still traces back to one of our own runs.

Core
----

Each arc has two edges, and each edge has its own switching network, output capacitance and Miller coupling. The opposing network of an edge is the other edge's switching network, so both edges of an arc are fitted together.

=========  ===========================================================  ===================
name       meaning                                                      fitted as
=========  ===========================================================  ===================
k          transconductance factor of the switching network, A/V^alpha  log, in mA/V^alpha
VTH        threshold from the network's own rail                        log of abs(VTH)
alpha      velocity-saturation exponent                                 log
Kv         saturation voltage factor                                    log
Cpar       the output's own capacitance, added to the load              log, in fF
Cm         input-to-output coupling through which the ramp acts         log, in fF
td, te     delay and edge time of the internal node, two-stage arcs     td in ps, log of te in ps
sd, se     their slopes against the input ramp                          sd as it is, log of se
td2 - se2  the same four for a second internal node, three-stage arcs   as the first node's
=========  ===========================================================  ===================

Currents are measured from each network's own rail, so the pull-down has VTH > 0 and the pull-up VTH < 0. The sign comes from the network type in the fitter's mapping, never from the fit. Each network has a polarity s, +1 for the pull-down and -1 for the pull-up, and the law is written in s times the signed voltages:

==========================  ====================================================
region                      current from the network's rail into the output
==========================  ====================================================
V = s (VGS - VTH) <= 0      none
U = s VDS >= VDsat          Isat = k V^alpha, with VDsat = Kv V^(alpha/2)
U < VDsat                   Isat (2 - U/VDsat) (U/VDsat)
==========================  ====================================================

With alpha = 2 and Kv = 1 this is the article's quadratic law, and the worked-example tests hold our figures to 0.5% of the recomputed values (31.07 ps, 121.7 ps, 7.535 mA and the rest). No absolute value appears anywhere, so a pull-up VTH of the wrong sign conducts with its gate at VDD and gives about 11.4 mA in the mirrored worked example, and the test fails.

The output obeys

    (C_load + Cpar + Cm) dVout/dt = Cm dVin/dt + I_pull-up - I_pull-down

with the input a ramp whose length follows the kit's driver waveform. The integration is Dormand-Prince 5(4) with the local error held to 1e-7 of VDD, on each side of the ramp's end, and it stops once the output has passed the delay and both transition thresholds and the last stage's gate has settled. Crossings are found on the cubic Hermite interpolant between accepted steps. Against a fixed-step fourth-order integration with 30,000 steps the delays and transitions of 80 points (five ramps, four loads, two supplies, both edges) agree within 6e-5. Isat and VDsat depend only on the input voltage, so they are computed once per stage time, and once for the whole tail after the ramp.

Beside every delay the calculator reports 0.5 C VDD / Isat and ln2 C VDD / Isat with C = C_load + Cpar and Isat at full overdrive.

Cross-conduction
----------------

The opposing network of an edge conducts while the input passes between the two thresholds, and its current is the crowbar of that edge. The core integrates that current in the crowbar direction (from VPWR into the output while it falls, from the output into VGND while it rises) on the same steps as the output, and its peak is the largest of its stage values in that direction, none where all of it flows back. While the Miller charge holds the output beyond its rail on a fast edge, the opposing network carries current back into its rail, and that part counts against the crowbar, as it does at the rail. The step control does not see the crowbar, so delays and transitions are the same to the last bit as without it.

Once the output has passed its thresholds, the rest of the input ramp only feeds the crowbar. Where the output's time constant is far below what remains of the ramp (more than 200 steps of the current size would be needed), the output sits at its quasi-static level, where the network currents and the Miller current balance, and the rest is integrated at that level with 16-point Gauss-Legendre quadrature. A strong last stage behind a slow internal node would otherwise take tens of thousands of explicit steps.

With the article's symmetric inverter, a load small enough for the output to follow its quasi-static level, and no Miller term, the pull-down is saturated while the input is below VDD/2, so the core's crowbar is the article's closed form: (2/3) k (VDD/2 - VTH)^3 t_edge, 38.67 fJ for a 30 ps edge and 1.289 pJ for 1 ns, with a peak of k (VDD/2 - VTH)^2 = 1.476 mA. A fixed-parameter test holds the core to those values within 0.5%.

The cycle supply energy of the core is C VDD^2, with C the load and the rising edge's Cpar, plus both edges' crowbar energy. The calculator prints the article's forms with the edge's own fitted k and VTH beside its answers as a report, never as an answer.

The networks are fitted for timing first, and their k and VTH need not be the devices' own. The fit therefore tries each opposed arc's networks again on timing and crowbar together. Starting from the timing fit, k, VTH, alpha and Kv of both edges are refitted on the timing residuals and on the crowbar energy and peak of both edges, each crowbar residual in its own bound (10% or 2 fJ, 10% or 1 uA). One weight scales the crowbar residuals so that at the timing fit's end point they carry as much of the sum of squares as the timing residuals, because unweighted the peaks alone made up 75% to 96% of it. Cpar, Cm and the internal stage keep their timing values. The joint fit replaces the timing-only networks only where no calibrated worst error of timing (delay and transition of both edges), of crowbar energy or of cycle energy rises at any supply, and the timing-only networks stay otherwise, with the reason in reports/supply.md.

In ``make all`` on commit 2572bd1 the joint fit was refused on 11 of the 12 opposed groups, each on a worst that rose by at most 0.023 bounds, and ebufn_4's A to Z joint fit ran its rise Kv out of range. Probes on inv_8 and nand3_2 with other weights and with Cpar and Cm free as well (the same records, in a scratch copy of the tool) moved the core's own counts of crowbar peaks within their bound from 7, 33, 34 and 40 of 216 to at most 7, 146, 154 and 98, and moved the calibrated droop peaks of nand3_2 B from 1.02 to 0.57 bounds, but every one raised a held worst error on some group. At the fastest edges almost no current flows in the crowbar direction: a fresh run of inv_8 at 10 ps and 0.5 fF peaks at 0.79 and 0.90 pA, against the core's 1.3 uA on the falling output (crosscheck on the records of ``make all`` on commit a3a4af2).

The residual of the crowbar peak is interpolated as a difference, like every other figure. As a ratio to the core, sim/core at each fit point, it was measured on inv_8 and nand3_2 with the timing-only networks, on the records of that time, which took the opposing devices' current without its direction, and gave 10.51 bounds at worst at 0.95 of nominal on inv_8 against 1.87 as a difference, because the core's peak is a small and badly shaped part of the records there. It was not chosen.

Stages
------

Some arcs pass through more than one stage. mux2i_1 S to Y runs through the select inverter when A0 = 1 and A1 = 0, where Y follows S, and directly when A0 = 0 and A1 = 1, where it inverts. The stages of every arc and side state are found in the extracted netlist. The transistors are grouped into channel-connected groups, the cell is settled at the side state, the pin is switched, and every group's nets are evaluated from the previous step's gate values until the output holds its final level. The step count is the number of stages. Every state of a timing group must take the same count, the output must move as the cell function says, and an odd count must invert, or the group fails before fitting.

A non-unate arc gets a timing group per sense, each from its own side states, and the model fits each group as an arc of its own (``mux2i_1/S-Y/positive`` and ``mux2i_1/S-Y/negative``).

A two-stage group has an internal node between the input and the last stage. It moves opposite to the input as a ramp of its own edge time, whose midpoint lies its own delay after the input's threshold crossing, and it drives both networks of the last stage and the Miller coupling. Like any stage's, the delay and edge time grow with the input ramp, so each is a constant plus a slope times the input's 0 to 100% time. The four are fitted per output edge: the delay (ps) and its slope as they are, because either may be negative when the first stage trips below the input's threshold, and the edge time (ps) and its slope as logarithms. A first version with a constant delay and edge time, both as logarithms, drove mux2i_1 S to Y's internal delay towards zero until the fit refused it. A one-stage group has no internal node, and its core is exactly the one above.

A three-stage group, such as fa_1's SUM arcs where the other two inputs differ, chains a second internal node behind the first. The first node is the second's input, so the second node moves opposite to the first, its midpoint lies its own delay after the first node's midpoint, and its delay and edge time are each a constant plus a slope times the first node's edge time. The second node drives the last stage and the Miller coupling, and the output moves opposite to the input as on a one-stage group. Its four values are fitted per output edge like the first stage's, from the same start values, within the same plausible ranges and with the same neutral values. Groups of four stages or more are not modelled.

Three-state enables
-------------------

ebufn_4's TE_B to Z enable is one more timing group (``ebufn_4/TE_B-Z/enable``), fitted on the enable records of both output edges: Z rising with A = 1 and Z falling with A = 0. TE_B reaches the pull-up's PMOS feet directly and the pull-down's NMOS feet through its inverter, so the stage finder runs each edge from the disabled state with Z held at its old level, and the edges take 1 and 2 stages. The core takes the count of each edge, with an internal stage on the falling edge only. The data input holds the other network's output device off during an enable, so the core carries no opposing current there. The opposing devices at the rail still carry the charge of the stack node between them and the output device, and the records measure it as the enable's crowbar, which the core therefore misses.

Each enable transient starts from the DC state of the disabled cell, A already at its new level and Z held at its old rail by a keeper that lets go as the TE_B edge begins. The stack node behind the output device then sits where an idle bus leaves it. The first deck disabled the cell, moved A and settled for 100 ps, which left that node at 0.28 V instead of 1.51 V, and Z sagged before the pull-down's edge (doc/design_review.rst, FR-1 and IX-54). From the DC state the enable passes use case 1 and the droop question like the combinational groups.

The disable has no model. Once the driver turns off, Z is moved by the deck's pull resistor, so the output equation would need that resistor in place of the opposing network, and the transient would start from the driver's DC balance against it. That is not built, and the disable stands in signoff/pending with its measured range.

Two outputs
-----------

fa_1 has two outputs. An edge of A, B or CIN moves SUM at every state of the other two inputs and COUT where those two differ, so one transient serves the points of both outputs that share the pin, side levels, slew, load and supply, and each point measures its own output. Every output that the pin moves carries the point's load, so each output's tables are indexed by its own load. An output that the pin leaves still carries the deck template's fixed load, ``cother`` = 5 fF in decks/comb.sp. A second simulation with that load doubled moved SUM's delays and transitions at 53 ps and 10 fF, where COUT holds, by 0.0005% at most (``TwoOutputDeck.SumDelayBarelyMovesWithTheHeldOutputsLoadDoubled``), far inside the 5% or 2 ps of an arc.

The 18 sensitising states of the nine timing groups are 12 input sequences (three pins, four states of the other two inputs). The grid is refined on the slowest sequence of each output and sense at the kit grid, and the other sequences run on the frozen grid, the fit grid at 0.90 of nominal and the hold-out grid. The session therefore has no refinement rounds of its own.

The cell draws one supply charge for both outputs, so the writer splits the internal energy between them. SUM takes its entry from the states where it switches alone. COUT takes the energy of a transient that moves both, less half of C VDD^2 for SUM's load and less SUM's own entry for its edge there, so the two tables add up to the energy that the cell draws (``EnergySplit.TwoOutputsAddUpToTheCellsEnergy``).

Fit
---

The fit points are the refined Liberty grid at nominal supply and the same grid at 0.90 of nominal. Residuals are errors of delay and transition divided by the acceptance bound (the larger of 5% and 2 ps), so the fit works on the metric of the check. Eigen's Levenberg-Marquardt takes forward differences with a fixed step of 1e-4 in the logarithms. The integration is adaptive, so the predicted delays move in small steps as the parameters change, and Eigen's default step of the square root of the machine epsilon would difference that noise instead of the slope.

The fit is staged. The quadratic core (alpha and Kv held at 2 and 1) is fitted from a fixed start, and its result starts the extended core. Eigen reports convergence on a small relative step even where the damping has only shrunk the step, so a stage counts as converged only when a run started from its end point lowers the rms by less than 1%, or ends below 1e-6 bounds, as on records that a core made itself. Up to ten such restarts are made, each within 2000 residual evaluations. A stage still improving after them has stalled, and the arc fails. With three, fa_1 A and B to SUM where the other two inputs are equal stalled at 1.24 and 1.21 bounds; with ten they settle after 7 and 8 runs at the same rms (a scratch fit of fa_1 alone on the records of ``make all`` on commit d766ac8), and every other group settles within three as before. A parameter that leaves its plausible range is held at its neutral value and the arc refitted:

=========  ===================  ==============
parameter  plausible range      neutral value
=========  ===================  ==============
k          1e-4 to 1e3 mA/V^a   none, the arc fails
abs(VTH)   0.01 to 1.5 V        none, the arc fails
alpha      0.5 to 4             2
Kv         1/16 to 16           1
Cpar       1e-3 to 1e5 fF       1e-3 fF
Cm         1e-4 to 1e4 fF       1e-4 fF
td         -1e3 to 1e4 ps       none, the arc fails
te         0.01 to 1e4 ps       none, the arc fails
sd         -0.5 to 1            0
se         1e-4 to 3            1e-4
=========  ===================  ==============

Arcs are independent and are fitted side by side, one thread each, so the result does not depend on the order.

Calibration
-----------

At every fit point we keep, per arc, the simulated value and the core's value of the fall delay, rise delay, fall transition and rise transition, the crowbar energy and peak of each edge, and the cycle supply energy. An answer is the core at the question's slew, load and supply plus the residual (simulated less core), interpolated bilinearly in log slew and log load at each fitted supply and linearly in supply between them. At a fit point the answer is the simulation itself. Between points the core carries the curvature that plain interpolation loses, and across supply it carries the non-linear dependence that linear scaling misses. A question outside the fitted slews, loads and supplies is refused.

A residual is valid only with the core that made it. params.json stores the core's value beside each residual, and loading recomputes the core at the fit points and refuses the file on any difference beyond rounding (1e-9 relative with a 1e-18 s floor). The hold-out check recomputes every fit point of every arc. The calculator recomputes only the arcs it is asked, and it recomputes every fit point only where params.json was written by another core. The fit writes into params.json a digest of the core's sources (the model and the stimulus unit, hashed by CMake from their contents) and of every kit header value that shapes the input edge, the driver waveform above all. Where that digest is the binary's own, the calculator recomputes the fit points at the first, middle and last slew and load of each supply's grid, which holds the four corners and interior points on both axes. A change of the waveform's interpolation moves the core only at interior slews, so the digest covers it and the sample holds interior points.

Hold-out gate
-------------

The hold-out list (tests/cases/holdout.csv) has one point inside each kit interval, at one third of even and two thirds of odd intervals in log slew and log load, at nominal, 0.90 and 0.95 of nominal. At 0.95 of nominal the slews also take the end of the fitted range, the kit's 1.5 ns, where a slow edge's delay changes fastest with supply. The fitter and the hold-out check fail when a listed point has no record.

Use case 1 is judged at nominal and 0.90. An arc enters params.json only when every calibrated figure of both edges there is within 5% or 2 ps, and otherwise it stands in signoff/pending as ``spec:model:ARC`` with its worst error. The points at 0.95 are the droop question. An arc that misses there keeps its place in params.json for the fitted supplies, the calculator refuses it between them, and it stands in signoff/pending as ``spec:droop:ARC``.

The core alone and the plain interpolation of the two fitted grids (the voltage scaling a timing tool does between two libraries) are judged on the same points and reported beside the calibrated answer. Neither is a gate. The core's own errors are our measure of the physics.

Supply current
--------------

The records carry, for each edge, the crowbar charge and peak: the channel current of the output stage's devices that oppose the edge, in the crowbar direction, summed. The devices come from the output's channel-connected group: those with a channel terminal on VPWR while the output falls, on VGND while it rises. Through a series stack these are the devices at the rail, and a stage before the output, such as mux2i_1's select inverter, is left out. ngspice's device current reads the same whichever way the channel conducts, so each device's current takes its direction from its channel terminals, from the higher to the lower: counted forward from VPWR into the stage on the pull-up and from the stage into VGND on the pull-down, and back otherwise. The peak is the largest of the sum in the crowbar direction, none where all of it flows back. The crowbar charge so taken is the charge that the rail delivers over the edge (VPWR on a falling output, VGND on a rising one) less the rail's state charge, what its own capacitances take between the two settled states, which is the same at every slew and load; the records carry both rails' charges, and the crosscheck compares the two on the first arc of each cell. The cycle supply energy is VDD times the VPWR charge of both edges.

The crowbar energy (VDD times the charge), the crowbar peak and the cycle energy are calibrated like delay. The gate is use case 2 on the same hold-out points: crowbar and cycle energy within 10% or 2 fJ, crowbar peak within 10% or 1 uA. An arc that misses keeps its delays in params.json, the calculator refuses its supply answers, and it stands in signoff/pending as ``spec:supply:ARC``. The points at 0.95 of nominal are the droop result, listed as ``spec:supply_droop:ARC`` where they miss.

Parked input
------------

Each input pin is swept at DC from 0 to VDD in steps of VDD/1000 at every sensitising side state, at nominal, 0.90 and 0.95 of nominal, and the VPWR current is recorded at every level. At the fitted supplies a second sweep takes the ten levels halfway between sweep levels around the peak. The answer at a level is linear between sweep levels, and the logarithm of the current is linear in supply between the fitted supplies, because the current grows almost exponentially with the supply. It is the largest over the side states, which the answer names.

The gate is within 10% or 1 uA at 0.95 of nominal, at levels 0.4, 0.5 and 0.6 of the supply and at each sweep's peak, and at the fitted supplies at the half-step levels. At 0.95 of nominal the gate samples only the levels of that supply's own sweep; between them, near the peak, the answer fails the bound (ebufn_4 A), because the peak is narrow and moves between 1.62 V and 1.8 V, and the logarithmic interpolation in supply at a fixed level undershoots it. A cell whose parked current misses is left out of params.json and stands in signoff/pending as ``spec:parked:CELL``.

Results
-------

reports/holdout.md gives, per timing group, edge, figure and supply, the calibrated worst error and its point, the core's worst error and count within, and the plain interpolation's worst error. In the run it names (``make all`` on commit a3a4af2, records of the decks that take the crowbar in its direction), 19 of the 22 timing groups of the six cells are in params.json:

- all 13 groups of inv_8, nand3_2, a21oi_1, mux2i_1 and ebufn_4 pass use case 1, at worst 0.53 bounds (nand3_2 C to Y fall transition at 1.62 V), and all but a21oi_1 B1 to Y pass the droop question, at worst 0.56 bounds at 0.95 of nominal (inv_8 fall delay at 1.5 ns); ebufn_4 A to Z at worst 0.21 and 0.32 bounds, its enable 0.28 and 0.43;
- a21oi_1 B1 to Y misses at 0.95 of nominal, where its fall delay is +7.23% (1.35 bounds) off at 1.5 ns and 0.66 fF: at slow edges that delay changes fast with supply, and the residual, linear in supply, does not follow it. The calculator refuses the arc between the fitted supplies;
- fa_1's six groups of fewer than three stages, to COUT and to SUM where the other two inputs are equal, pass use case 1, at worst 0.75 bounds (CIN to COUT rise transition at 1.62 V). A and CIN to COUT and A, B and CIN to SUM miss at 0.95 of nominal (at worst A to SUM, fall transition -6.90% or 1.38 bounds at 1136 ps and 0.69 fF), so the calculator refuses them between the fitted supplies;
- fa_1's three groups of three stages, to SUM where the other two inputs differ, are not fitted: an internal delay ran below its range of -1000 ps (-1861, -1228 and -3404 ps). Each stands in signoff/pending as ``spec:model:ARC``;
- the core alone puts 240 to 430 of each fitted group's 456 hold-out figures within the bound, with its worst at 9.28 bounds (ebufn_4's enable, rise transition at 1.8 V);
- the plain interpolation of the two fitted grids stays within the bound at the fitted supplies on every group of the first five cells, and misses on all six fitted groups of fa_1 there (at worst 2.21 bounds), whose refined grid follows only its slowest sequences. At 0.95 of nominal it misses in 11 groups, at worst 3.08 bounds (inv_8 fall delay at 1.5 ns).

reports/supply.md gives the same for the supply figures, from the same run:

- the calibrated crowbar energy passes everywhere, at worst 0.25 bounds at the fitted supplies and 0.23 at 0.95 of nominal (ebufn_4's enable, rise, at 213.7 ps and 166.6 fF); the cycle energy everywhere, at worst 0.46 and 0.49 bounds (fa_1 CIN to COUT at 31.7 fF);
- the calibrated crowbar peak passes at every supply on 14 of the 19 groups; it misses on inv_8 (-200.3%, 3.00 bounds, at 1.62 V, 1136 ps and 124 fF), both groups of mux2i_1 S, ebufn_4 A to Z and ebufn_4's enable; those figures are refused and listed in signoff/pending;
- ebufn_4's enable passes its crowbar energy and misses its peak (-20.6%, 2.06 bounds): the core carries no opposing current on an enable, while the records' opposing devices carry a stack node's charge;
- the parked current of the first five cells passes at the levels the gate samples, at worst 0.99 bounds (mux2i_1 S at A0 = 1, A1 = 0, 0.95 of nominal); between sweep levels near the peak at 0.95 of nominal, which the gate does not sample, it fails the bound (ebufn_4 A). fa_1's misses halfway between sweep levels near the peak, by -35.9% at 1.8 V and -74.8% at 0.95 of nominal, and stands in signoff/pending as ``spec:parked:fa_1``;
- the joint fit of timing and crowbar was kept on mux2i_1 S to Y negative and refused on the other 17 opposed groups, each on a worst that rose, so their core's supply figures are those of the timing-only networks, and reports/supply.md counts them per group.

One fit took 4.6 to 27.2 s of processor time per group in that run (fa_1 B to SUM positive the longest), and a calibrated two-edge prediction 26.3 us over 2166 hold-out points in its hold-out check.

Planted faults
--------------

The calibration absorbs what a damaged core leaves at the fit points, so the faults of the core are caught by tests with fixed parameters, not by the hold-out check. doc/design_review.rst (IX-24 to IX-26) gives what each fault does to the hold-out check and to the core's own errors, as measured.

Playback in ngspice
-------------------

params.json is read by neither OpenSTA nor Yosys, so we play it back in ngspice. ``ixsat playback`` writes each arc and output edge as a subcircuit of behavioural elements from the playback deck template (decks/playback.sp). The output has Cpar to ground and Cm to the last stage's gate, and the two networks are B-source currents through the signed law above, which the template writes once as ``.func`` lines. The gate is the input on a one-stage edge. On an edge of two or three stages it is a PWL node whose midpoint and edge time follow td + sd t_ramp and te + se t_ramp for the point's input ramp, with the second node of a three-stage edge chained behind the first as in the core. An internal edge time at or below zero is refused, because no PWL source can take it. The input starts late enough for an internal ramp that begins before it, as mux2i_1 S rise does with its internal delay of -36.8 ps. ngspice loses its functions inside a nested ternary, so the law holds the ratio U / VDsat at 1 with ``min()`` instead of a second branch.

One ngspice session plays back every hold-out point of the chosen cells' arcs at nominal, 0.90 and 0.95 of nominal, one transient per point and output edge, driven by the kit's driver waveform at the point's slew as the records are. A transient starts from an operating point with the output held at its old rail, because an enable's output has no DC path of its own, and ngspice's gmin stepping otherwise left it 0.086 V off the rail (Design review, IX-80). It runs until ten C VDD / Isat after the last ramp, with its largest step a fiftieth of the longer of the gate's ramp and C VDD / Isat, at a relative tolerance of 1e-7. An edge still moving when the window ends fails on its measures, and the log must hold every point once with its read-backs of load, supply, input slew and last time point, and no failure or warning line. Three gates judge each arc and edge over its points:

=========================================================================================================================  ==============
figure                                                                                                                     bound
=========================================================================================================================  ==============
the playback against the C++ core, delay and transition                                                                    1% or 0.5 ps
the playback against the C++ core, crowbar charge                                                                          2% or 0.5 fC
the playback plus the stored residual, interpolated as the calculator does, against the records of the transistor netlist  5% or 2 ps
=========================================================================================================================  ==============

The first two are a second integration of the same equations, so a doubled k, swapped edges or a pull-up VTH of the wrong sign in the deck fails them. The playback alone against the records is the core's own error and is reported beside, as no gate. An arc that misses a gate fails the command unless it stands in signoff/pending as ``spec:playback:ARC`` with its error, and such a row for an arc that passes fails it too.

We chose the settings on the hold-out points of all 13 timing groups with the committed params.json, whose comparison with the C++ core needs no records (a scratch build of the playback of commit ba125ec with the settings changed). With the step above and a window of 40 C VDD / Isat, the core's own limit, inv_8 A to Y missed at a tolerance of 1e-5 by 1.23 bounds (fall delay, -0.62 ps at 1.62 V, 1136 ps and 4.17 fF), the worst group reached 0.65 bounds at 1e-6, and at 1e-7 the worst was 0.16 bounds on nand3_2 for a quarter more time on inv_8. On nand3_2 a step eight times finer at 1e-6 gave 0.08 bounds in seven times the time of 1e-7. A window of 10 C VDD / Isat, within which every point's edge ended, took 0.6 of the time of 40 on inv_8, and left the worst of all 13 groups at 0.18 bounds.

``make check`` plays back the arcs of inv_8 (from its full session) and nand3_2 (from its hold-out session), right after its hold-out check (``make playback``), and the playback report (Playback of the compact model in ngspice) gives the worst of each figure per arc and edge with its point. In ``make check`` on a fresh clone of commit 3432b9e (params.json of ``make all`` on commit a3a4af2), the 912 transients took 16.9 s on two cores, and the worst figures were 0.105 bounds against the C++ core (inv_8 A to Y, fall transition, -0.105% at 1.62 V), 0.32 bounds for the crowbar charge (inv_8 A to Y, -0.158 fC on the rise at 1.62 V, 1136 ps and 678 fF and +0.156 fC on the fall at 124 fF, where the charges themselves are a fraction of a fC, inside the 0.5 fC floor; Design review, IX-83) and 0.55 bounds with the residual against the records (inv_8 A to Y fall delay, +1.1 ps at 1.71 V, 1.5 ns and 4.17 fF, and nand3_2 B to Y fall delay, -3.5 ps at 1.71 V, 1.5 ns and 0.71 fF). An earlier run over the hold-out sessions of a21oi_1, mux2i_1 and ebufn_4, on CI's records of commit cdf038b and the parameters of that time, gave all 13 groups of the first five cells, two-stage and enable groups included, at worst 0.18, 0.15 and 0.79 bounds (a21oi_1 B1 to Y, fall delay, +3.97% at 1.71 V). That run of ``ixsat playback`` over the five cells is not part of CI.

``ixsat playback --cell C --write FILE.sp`` writes the law and the subcircuits of one cell for a deck of one's own, after a first line that names the command. An edge of two or three stages takes vdd, tcross (when its input crosses its threshold) and ramp (the input's 0 to 100% time) as instance parameters.
