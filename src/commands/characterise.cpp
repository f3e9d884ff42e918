#include "commands/commands.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <memory>
#include <set>

#include "crosscheck.h"
#include "files.h"
#include "liberty_writer.h"
#include "netlist.h"
#include "params.h"
#include "points.h"
#include "session.h"

namespace ixsat::commands {

namespace {

// One lookup per refinement round, from the records of that round's sweep.
std::vector<FigureLookup> roundLookups(const std::vector<Record> &records, const CellSpec &cell, double vdd,
                                      const StateFilter &keep = nullptr) {
  std::vector<FigureLookup> lookups;
  for (size_t round = 0; round < refinementRoundLimit; ++round) {
    std::string prefix = roundPrefix(round);
    std::vector<Record> sweep;
    for (const auto &record : records)
      if (record.point.id.rfind(prefix, 0) == 0) sweep.push_back(record);
    if (sweep.empty()) break;
    lookups.push_back(figureLookup(sweep, cell, vdd, keep));
  }
  return lookups;
}

// The side states that params.json names for the hold-out grid of each arc of the cell it holds.
StateFilter holdoutStates(const Options &options, const CellSpec &cell) {
  if (!options.has("params")) return nullptr;
  std::string path = options.get("params");
  std::map<std::string, std::set<size_t>> named;
  for (const auto &arc : readParameters(readJsonFile(path), path)) {
    if (arc.cell != cell.shortName) continue;
    checkArcStates(arc, cell, path);
    auto &states = named[arc.related + "-" + arc.output];
    states.insert(arc.holdoutStates.begin(), arc.holdoutStates.end());
  }
  return namedStateFilter(named);
}

// What simulate runs: the full session, or one of the three narrower kinds its options ask.
SessionPlan sessionPlan(const CellSpec &cell, const Options &options) {
  bool probe = options.has("slews") || options.has("loads");
  if (options.has("vdd") && !probe) throw OptionError("simulate: --vdd is for a probe of --slews or --loads");
  bool holdoutOnly = options.has("holdout-only");
  bool libertyOnly = options.has("liberty-only");
  if (int(probe) + int(holdoutOnly) + int(libertyOnly) > 1)
    throw OptionError("simulate: --slews or --loads, --holdout-only and --liberty-only exclude each other");
  SessionPlan plan;
  if (probe) {
    plan.kind = SessionPlan::Kind::Probe;
    if (options.has("slews")) plan.slews = options.numbers("slews");
    if (options.has("loads")) plan.loads = options.numbers("loads");
    plan.supply = options.number("vdd", 0);
    return plan;
  }
  plan.kind = holdoutOnly ? SessionPlan::Kind::HoldoutOnly
              : libertyOnly ? SessionPlan::Kind::LibertyOnly
                            : SessionPlan::Kind::Full;
  if (!holdoutOnly) plan.frozen = frozenGrid(options, cell.shortName);
  if (!libertyOnly) plan.holdout = holdoutFor(options, cell.shortName);
  if (holdoutOnly) plan.keep = holdoutStates(options, cell);
  return plan;
}

// The own capacitance of a three-state output that the frozen grid holds; the load index of such
// a cell is built on it.
double frozenOwnCapacitance(const Options &options, const CellSpec &cell) {
  if (!hasThreeState(cell)) return 0;
  Grid grid = frozenGrid(options, cell.shortName);
  if (!(grid.ownCapacitance > 0))
    throw KitError(cell.shortName + ": the frozen grid holds no own capacitance of the three-state output; run make refine");
  return grid.ownCapacitance;
}

SessionResult threeStateSession(const Kit &kit, const CellSpec &cell, const DeckSettings &settings,
                                const Options &options, const std::vector<Point> &points) {
  std::string templ = readFile(options.get("decks", "decks") + "/three_state.sp");
  auto deck = buildThreeStateDeck(templ, kit, cell, points, settings);
  return runSession(deck, points, kit, settings.netlistPath, settings.modelLibrary, options.get("run"),
                    options.get("cache", "build/cache"));
}

double pullResistance(const Options &options) {
  return deckParameter(readFile(options.get("decks", "decks") + "/three_state.sp"), "rpull");
}

void printSession(const CellSpec &cell, const std::string &what, const SessionResult &result) {
  std::cout << cell.shortName << what << ": " << result.records.size() << " records, "
            << (result.fromCache ? "from cache " : "simulated ") << result.key.substr(0, 12);
  if (!result.fromCache) std::cout << " in " << result.seconds << " s";
  std::cout << "\n";
}

}  // namespace

int netlistCommand(const Options &options, const std::string &) {
  Kit kit = kitFrom(options);
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), options.get("cell"));
  auto clean = cleanNetlist(readFile(options.get("in")), cell.name, portsToCheck(kit, cell));
  writeFile(options.get("out"), clean.text);
  return 0;
}

int simulateCommand(const Options &options, const std::string &) {
  Kit kit = kitFrom(options);
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), options.get("cell"));
  DeckSettings settings = deckSettings(kit, cell, options);
  std::string netlist = settings.netlistPath, models = settings.modelLibrary;
  settings.stepDivisor = options.number("step-divisor", settings.stepDivisor);

  auto plan = sessionPlan(cell, options);
  plan.ownCapacitance = frozenOwnCapacitance(options, cell);
  if (plan.kind == SessionPlan::Kind::Probe) {
    Grid index = kitGrid(kit, cell, plan.ownCapacitance);
    if (plan.slews.empty()) plan.slews = index.slew;
    if (plan.loads.empty()) plan.loads = index.load;
  }
  auto points = sessionPoints(kit, cell, plan);
  std::string templ = readFile(options.get("decks", "decks") + "/comb.sp");
  auto deck = buildDeck(templ, kit, cell, points, settings);
  auto result = runSession(deck, points, kit, netlist, models, options.get("run"),
                           options.get("cache", "build/cache"));
  auto records = result.records;
  printSession(cell, "", result);

  if (hasThreeState(cell)) {
    auto threeState = threeStateSessionPoints(cell, plan, nominalSupply(kit), pullResistance(options));
    auto second = threeStateSession(kit, cell, settings, options, threeState);
    for (const auto &output : cell.outputs)
      if (!output.threeState.empty()) checkOwnCapacitance(second.records, cell, output.name, plan.ownCapacitance);
    records.insert(records.end(), second.records.begin(), second.records.end());
    printSession(cell, " three-state", second);
  }
  writeFile(options.get("records"), writeRecordsCsv(records));
  return 0;
}

bool sameGrid(const Grid &a, const Grid &b) {
  auto same = [](const std::vector<double> &x, const std::vector<double> &y) {
    if (x.size() != y.size()) return false;
    for (size_t i = 0; i < x.size(); ++i)
      if (std::abs(x[i] - y[i]) > 1e-5 * std::abs(y[i])) return false;
    return true;
  };
  return same(a.slew, b.slew) && same(a.load, b.load) && a.slewRound == b.slewRound && a.loadRound == b.loadRound;
}


void printRefinement(const CellSpec &cell, const Refinement &result) {
  std::cout << cell.shortName << ": " << (result.complete ? "refined" : "incomplete") << " after " << result.rounds
            << " round(s), " << result.slew.size() << " slews x " << result.load.size() << " loads\n";
  for (const auto &split : result.splits) std::cout << "  " << split << "\n";
}

// --check runs the rounds on the sweeps of the cell's session and holds the result to the frozen
// grid. --write simulates each round's sweep in turn and freezes the grid that the last round
// leaves, with the round of each point, so that the cell's session can carry the same sweeps.
int refineCommand(const Options &options, const std::string &command) {
  Kit kit = kitFrom(options);
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), options.get("cell"));
  double vdd = nominalSupply(kit);
  RefineRule rule;

  if (options.has("check")) {
    std::string frozenPath = options.get("check");
    Grid frozen = parseGridCsv(readFile(frozenPath), frozenPath);
    Grid kitIndex = kitGrid(kit, cell, frozen.ownCapacitance);
    std::string recordsPath = options.get("records");
    auto records = withRole(readCellRecords(recordsPath, cell), RoleRefine);
    auto result = refineIndex(kitIndex.slew, kitIndex.load, roundLookups(records, cell, vdd), rule);
    printRefinement(cell, result);
    if (!result.complete) {
      std::cerr << cell.shortName << ": the session lacks " << result.missing.size()
                << " point(s) that a fresh refinement needs, so the frozen grid " << frozenPath << " is not the one "
                << "the rounds reach\n";
      return 1;
    }
    if (!sameGrid(frozen, {result.slew, result.load, result.slewRound, result.loadRound})) {
      std::cerr << cell.shortName << ": a fresh refinement differs from " << frozenPath << "\n";
      return 1;
    }
    std::cout << cell.shortName << ": matches " << frozenPath << "\n";
    return 0;
  }

  DeckSettings settings = deckSettings(kit, cell, options);

  // a three-state output's own capacitance first, because the load index is built on it
  double own = 0;
  if (hasThreeState(cell)) {
    auto charge = threeStateSession(kit, cell, settings, options, outputChargePoints(cell, vdd));
    for (const auto &[output, capacitance] : ownCapacitances(charge.records)) own = capacitance.mean();
    std::cout << cell.shortName << ": own capacitance " << own * 1e15 << " fF\n";
  }
  Grid kitIndex = kitGrid(kit, cell, own);

  std::string templ = readFile(options.get("decks", "decks") + "/comb.sp");

  // a cell of several outputs refines on the slowest sequence of each output and sense
  StateFilter keep = nullptr;
  if (cell.outputs.size() > 1) {
    auto points = sweepPoints(cell, kitIndex.slew, kitIndex.load, vdd, "k", RoleRefine);
    auto deck = buildDeck(templ, kit, cell, points, settings);
    auto simulated = runSession(deck, points, kit, settings.netlistPath, settings.modelLibrary, options.get("run"),
                                options.get("cache", "build/cache"));
    auto sequences = slowestSequences(simulated.records, cell);
    std::cout << cell.shortName << ": the kit grid (" << points.size() << " points, "
              << (simulated.fromCache ? "from cache" : "simulated") << ") refines on";
    for (const auto &sequence : sequences)
      std::cout << " " << sequence.related << " at " << SideState{sequence.levels}.label() << ";";
    std::cout << "\n";
    keep = sequenceFilter(sequences);
  }

  Grid grid = kitIndex;
  std::vector<Record> records;
  for (size_t round = 0; round < refinementRoundLimit; ++round) {
    auto points = refinementPoints(cell, grid, vdd, round, keep);
    shiftDeckLoads(points, cell, own);
    auto deck = buildDeck(templ, kit, cell, points, settings);
    auto simulated = runSession(deck, points, kit, settings.netlistPath, settings.modelLibrary, options.get("run"),
                                options.get("cache", "build/cache"));
    records.insert(records.end(), simulated.records.begin(), simulated.records.end());
    if (hasThreeState(cell)) {
      auto edges = threeStateRefinementPoints(cell, grid, vdd, round, pullResistance(options));
      shiftDeckLoads(edges, cell, own);
      auto second = threeStateSession(kit, cell, settings, options, edges);
      records.insert(records.end(), second.records.begin(), second.records.end());
      points.insert(points.end(), edges.begin(), edges.end());
    }
    auto result = refineIndex(kitIndex.slew, kitIndex.load, roundLookups(records, cell, vdd, keep), rule);
    std::cout << "sweep " << round + 1 << " (" << points.size() << " points, "
              << (simulated.fromCache ? "from cache" : "simulated") << "): ";
    printRefinement(cell, result);
    std::cout.flush();
    grid = {result.slew, result.load, result.slewRound, result.loadRound, own};
    if (result.complete) {
      writeFile(options.get("write"), writeGridCsv(grid, command));
      return 0;
    }
    if (!result.missing.empty()) {
      std::cerr << cell.shortName << ": sweep " << round + 1 << " lacks " << result.missing.size()
                << " point(s) its round needs\n";
      return 1;
    }
  }
  std::cerr << cell.shortName << ": the refinement did not finish in " << refinementRoundLimit << " rounds\n";
  return 1;
}

// The enable of each three-state output from the DC state of the disabled cell: both edges at one
// slew and two deck capacitors, the falls against each other, and the smaller against a hand deck
// of the same state and the figures of the first DC-state run.
int enableCheckCommand(const Options &options, const std::string &) {
  Kit kit = kitFrom(options);
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), options.get("cell"));
  if (!hasThreeState(cell)) throw KitError(cell.name + " has no three-state output");
  DeckSettings settings = deckSettings(kit, cell, options);
  double own = frozenOwnCapacitance(options, cell), vdd = nominalSupply(kit);
  std::vector<double> loads;
  for (double deckLoad : options.numbers("deck-loads")) loads.push_back(own + deckLoad);
  auto points = threeStateSweep(cell, {options.number("slew")}, loads, vdd, "n", RoleRefine, PointKind::Enable, 0);
  shiftDeckLoads(points, cell, own);
  std::string run = options.get("run");
  auto probe = threeStateSession(kit, cell, settings, options, points);
  printSession(cell, " enables", probe);

  std::string handPath = options.get("hand");
  checkDeckText(settings.modelLibrary, "device model library");
  checkDeckText(settings.netlistPath, "netlist");
  std::string hand = instantiate(readFile(handPath), {{"MODELS", settings.modelLibrary}, {"NETLIST", settings.netlistPath}});
  auto measures = parseHandLog(runHandDeck(hand, run + "/hand"), run + "/hand/hand.log");

  std::vector<CheckRow> rows;
  for (const auto &output : cell.outputs) {
    if (output.threeState.empty()) continue;
    auto more = enableRows(cell.shortName, probe.records, output.name, measures, options.number("reference-delay"),
                           options.number("reference-transition"));
    rows.insert(rows.end(), more.begin(), more.end());
  }
  writeFile(options.get("report"), checkTable(rows));
  std::cout << checkTable(rows);
  int failures = 0;
  for (const auto &row : rows) {
    if (row.pass) continue;
    ++failures;
    std::cout << cell.shortName << " enable check fails: " << row.what << " at " << row.where << "\n";
  }
  std::cout << cell.shortName << ": enable check " << (failures ? "FAILED" : "passed") << ", " << rows.size()
            << " figures, " << failures << " outside\n";
  return failures ? 1 : 0;
}

// HOLD-OUT LIST

std::vector<HoldoutPoint> holdoutPoints(const Kit &kit, const Options &options) {
  std::vector<HoldoutPoint> points;
  for (const auto &name : options.all("cells")) {
    CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), name);
    Grid kitIndex = kitGrid(kit, cell, frozenOwnCapacitance(options, cell));
    for (double supply : holdoutSupplyFractions) {
      auto slews = holdoutIndex(kitIndex.slew);
      // between the fitted supplies the slews reach the end of the fitted range, where a slow edge's
      // delay changes fastest with supply
      if (supply != 1.0 && supply != fitSupplyFraction) slews.push_back(kitIndex.slew.back());
      for (double slew : slews)
        for (double load : holdoutIndex(kitIndex.load)) points.push_back({name, slew, load, supply});
    }
  }
  return points;
}

int holdoutCommand(const Options &options, const std::string &command) {
  Kit kit = kitFrom(options);
  auto points = holdoutPoints(kit, options);
  if (options.has("write")) {
    writeFile(options.get("write"), writeHoldoutCsv(points, command));
    return 0;
  }
  std::string path = options.get("check");
  auto committed = parseHoldoutCsv(readFile(path), path);
  auto same = [](double a, double b) { return std::abs(a - b) <= 1e-5 * std::abs(b); };
  for (const auto &point : points) {
    bool found = false;
    for (const auto &entry : committed)
      found = found || (entry.cell == point.cell && same(entry.slew, point.slew) && same(entry.load, point.load) &&
                        same(entry.supply, point.supply));
    if (!found) {
      std::cerr << path << " lacks the hold-out point of " << point.cell << " at slew " << point.slew << " load "
                << point.load << " supply " << point.supply << "\n";
      return 1;
    }
  }
  size_t listed = 0;
  for (const auto &entry : committed)
    for (const auto &name : options.all("cells")) listed += entry.cell == name ? 1 : 0;
  if (listed != points.size()) {
    std::cerr << path << " holds " << listed << " points for these cells where the rule gives " << points.size()
              << "\n";
    return 1;
  }
  std::cout << path << ": the " << points.size() << " hold-out points of the rule, no more\n";
  return 0;
}

}  // namespace ixsat::commands
