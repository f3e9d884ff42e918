
#include <algorithm>
#include <chrono>
#include <ctime>
#include <exception>
#include <fstream>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <filesystem>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "calculator.h"
#include "calibration.h"
#include "cell.h"
#include "crosscheck.h"
#include "fit.h"
#include "deck.h"
#include "grid.h"
#include "kit.h"
#include "liberty.h"
#include "netlist.h"
#include "options.h"
#include "parallel.h"
#include "pending.h"
#include "records.h"
#include "session.h"
#include "stages.h"

using namespace ixsat;
namespace fs = std::filesystem;

namespace {

std::string commandLine(int argc, char **argv) {
  std::string text = "ixsat";
  for (int i = 1; i < argc; ++i) text += std::string(" ") + argv[i];
  return text;
}

// One root feeds the Liberty header, the LEF and the device models, so they come from one kit.
std::string pdkRoot(const Options &options) { return kitRoot(options.get("pdk-root", ""), std::getenv("PDK_ROOT")); }

Kit kitFrom(const Options &options) { return openKit(pdkRoot(options), options.get("kit", "sky130_fd_sc_hd")); }

std::string modelLibrary(const Options &options) {
  return options.get("models", deviceModels(pdkRoot(options)));
}

double nominalSupply(const Kit &kit) { return kit.header.nomVoltage * kit.header.voltageScale; }

// A cell's records, every transition at a sensitising state of its arc.
std::vector<Record> cellRecords(const std::string &path, const CellSpec &cell) {
  auto records = readRecordsCsv(readFile(path), path);
  checkSideStates(records, cell, path);
  return records;
}

std::vector<Record> withRole(const std::vector<Record> &records, unsigned role) {
  std::vector<Record> kept;
  for (const auto &record : records)
    if (record.point.kind == PointKind::Leakage || (record.point.roles & role)) kept.push_back(record);
  return kept;
}

Grid frozenGrid(const Options &options, const std::string &cell) {
  std::string path = options.get("grids", "tests/cases/grids") + "/" + cell + ".csv";
  return parseGridCsv(readFile(path), path);
}

std::vector<HoldoutPoint> holdoutFor(const Options &options, const std::string &cell) {
  std::string path = options.get("holdout", "tests/cases/holdout.csv");
  std::vector<HoldoutPoint> points;
  for (const auto &point : parseHoldoutCsv(readFile(path), path))
    if (point.cell == cell) points.push_back(point);
  if (points.empty()) throw KitError(path + " has no hold-out point for " + cell);
  return points;
}

bool onIndex(double value, const std::vector<double> &index) {
  for (double entry : index)
    if (std::abs(entry - value) <= 1e-5 * entry) return true;
  return false;
}

// Ids of the sweep that refinement round + 1 runs on start ra, rb or rc.
std::string roundPrefix(size_t round) { return std::string("r") + static_cast<char>('a' + round); }

// That sweep: the dense grid (every point and every geometric midpoint) of the grid that the
// earlier rounds left.
std::vector<Point> refinementPoints(const CellSpec &cell, const Grid &grid, double vdd, size_t round) {
  return sweepPoints(cell, withMidpoints(grid.slew), withMidpoints(grid.load), vdd, roundPrefix(round), RoleRefine);
}

// One lookup per refinement round, from the records of that round's sweep.
std::vector<FigureLookup> roundLookups(const std::vector<Record> &records, const CellSpec &cell, double vdd) {
  std::vector<FigureLookup> lookups;
  for (size_t round = 0; round < refinementRoundLimit; ++round) {
    std::string prefix = roundPrefix(round);
    std::vector<Record> sweep;
    for (const auto &record : records)
      if (record.point.id.rfind(prefix, 0) == 0) sweep.push_back(record);
    if (sweep.empty()) break;
    lookups.push_back(figureLookup(sweep, cell, vdd));
  }
  return lookups;
}

// The side states that params.json names for the hold-out grid of each arc it holds, and every
// state of an arc it does not hold.
StateFilter holdoutStates(const Options &options, const CellSpec &cell) {
  if (!options.has("params")) return nullptr;
  std::string path = options.get("params");
  auto chosen = std::make_shared<std::map<std::string, std::set<size_t>>>();
  for (const auto &arc : readParameters(readJsonFile(path), path)) {
    if (arc.cell != cell.shortName) continue;
    checkArcStates(arc, cell, path);
    auto &states = (*chosen)[arc.related + "-" + arc.output];
    states.insert(arc.holdoutStates.begin(), arc.holdoutStates.end());
  }
  return [chosen](const ArcState &entry) {
    auto found = chosen->find(entry.arc.related + "-" + entry.arc.output);
    return found == chosen->end() || found->second.count(entry.state) > 0;
  };
}

// The cell's session: each refinement round's sweep at nominal supply (the last one holds the
// frozen grid, which serves the Liberty and the fit), the frozen grid at the low fit supply, the
// hold-out grid at every supply, the input edges that leave the output still, and every leakage
// state at nominal. --holdout-only keeps the hold-out grid, at the states that holdoutStates
// gives, and its points are those of the full session. --liberty-only keeps the frozen grid at
// nominal, the input edges and the leakage states.
std::vector<Point> cellPoints(const Kit &kit, const CellSpec &cell, const Options &options) {
  double vdd = nominalSupply(kit);
  std::vector<Point> points;
  bool probe = options.has("slews") || options.has("loads");
  bool holdoutOnly = options.has("holdout-only");
  bool libertyOnly = options.has("liberty-only");
  if (int(probe) + int(holdoutOnly) + int(libertyOnly) > 1)
    throw OptionError("simulate: --slews or --loads, --holdout-only and --liberty-only exclude each other");

  Grid grid;
  if (!probe && !holdoutOnly) grid = frozenGrid(options, cell.shortName);

  if (probe) {
    Grid dense = kitGrid(kit, cell);
    if (options.has("slews")) dense.slew = options.numbers("slews");
    if (options.has("loads")) dense.load = options.numbers("loads");
    points = sweepPoints(cell, dense.slew, dense.load, vdd, "n", RoleRefine);
  } else if (libertyOnly) {
    points = sweepPoints(cell, grid.slew, grid.load, vdd, "n", RoleLiberty);
  } else if (!holdoutOnly) {
    auto stages = refinementStages(grid);
    for (size_t round = 0; round < stages.size(); ++round) {
      auto sweep = refinementPoints(cell, stages[round], vdd, round);
      // the last round's sweep holds the frozen grid, which serves the Liberty and the fit
      if (round + 1 == stages.size())
        for (auto &point : sweep)
          if (onIndex(point.slew, grid.slew) && onIndex(point.load, grid.load)) point.roles |= RoleLiberty | RoleFit;
      points.insert(points.end(), sweep.begin(), sweep.end());
    }
    auto low = sweepPoints(cell, grid.slew, grid.load, fitSupplyFraction * vdd, "f", RoleFit);
    points.insert(points.end(), low.begin(), low.end());
  }

  if (!probe && !libertyOnly) {
    StateFilter keep = holdoutOnly ? holdoutStates(options, cell) : nullptr;
    std::map<double, std::pair<std::vector<double>, std::vector<double>>> bySupply;
    for (const auto &point : holdoutFor(options, cell.shortName)) {
      auto &axes = bySupply[point.supply];
      if (!onIndex(point.slew, axes.first)) axes.first.push_back(point.slew);
      if (!onIndex(point.load, axes.second)) axes.second.push_back(point.load);
    }
    int sweep = 0;
    for (auto &[supply, axes] : bySupply) {
      std::sort(axes.first.begin(), axes.first.end());
      std::sort(axes.second.begin(), axes.second.end());
      std::string prefix = std::string("h") + static_cast<char>('a' + sweep++);
      auto held = sweepPoints(cell, axes.first, axes.second, supply * vdd, prefix, RoleHoldout, keep);
      points.insert(points.end(), held.begin(), held.end());
    }
  }

  if (!probe && !holdoutOnly) {
    auto still = inputEnergyPoints(cell, grid.slew, grid.load.front(), vdd, "e");
    points.insert(points.end(), still.begin(), still.end());
  }

  if (!holdoutOnly) {
    auto leakage = leakagePoints(cell, vdd);
    points.insert(points.end(), leakage.begin(), leakage.end());
  }
  return points;
}

// COMMANDS

std::vector<std::string> portsToCheck(const Kit &kit, const CellSpec &cell) {
  std::vector<std::string> pins = kit.pins(cell.name);
  for (const char *supply : {"VPWR", "VGND", "VPB", "VNB"}) pins.push_back(supply);
  return pins;
}

DeckSettings deckSettings(const Kit &kit, const CellSpec &cell, const Options &options) {
  DeckSettings settings;
  settings.netlistPath = fs::absolute(options.get("netlist")).string();
  settings.modelLibrary = modelLibrary(options);
  settings.ports = cleanNetlist(readFile(settings.netlistPath), cell.name, portsToCheck(kit, cell)).ports;
  return settings;
}

int netlistCommand(const Options &options) {
  Kit kit = kitFrom(options);
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), options.get("cell"));
  auto clean = cleanNetlist(readFile(options.get("in")), cell.name, portsToCheck(kit, cell));
  writeFile(options.get("out"), clean.text);
  return 0;
}

int simulateCommand(const Options &options) {
  Kit kit = kitFrom(options);
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), options.get("cell"));
  DeckSettings settings = deckSettings(kit, cell, options);
  std::string netlist = settings.netlistPath, models = settings.modelLibrary;
  settings.stepDivisor = options.number("step-divisor", settings.stepDivisor);

  auto points = cellPoints(kit, cell, options);
  std::string templ = readFile(options.get("decks", "decks") + "/comb.sp");
  auto deck = buildDeck(templ, kit, cell, points, settings);
  auto result = runSession(deck, points, kit, netlist, models, options.get("run"),
                           options.get("cache", "build/cache"));
  writeFile(options.get("records"), writeRecordsCsv(result.records));
  std::cout << cell.shortName << ": " << result.records.size() << " records, "
            << (result.fromCache ? "from cache " : "simulated ") << result.key.substr(0, 12);
  if (!result.fromCache) std::cout << " in " << result.seconds << " s";
  std::cout << "\n";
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
  Grid kitIndex = kitGrid(kit, cell);
  double vdd = nominalSupply(kit);
  RefineRule rule;

  if (options.has("check")) {
    std::string recordsPath = options.get("records");
    auto records = withRole(cellRecords(recordsPath, cell), RoleRefine);
    auto result = refineIndex(kitIndex.slew, kitIndex.load, roundLookups(records, cell, vdd), rule);
    printRefinement(cell, result);
    std::string frozenPath = options.get("check");
    Grid frozen = parseGridCsv(readFile(frozenPath), frozenPath);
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
  std::string templ = readFile(options.get("decks", "decks") + "/comb.sp");
  Grid grid = kitIndex;
  std::vector<Record> records;
  for (size_t round = 0; round < refinementRoundLimit; ++round) {
    auto points = refinementPoints(cell, grid, vdd, round);
    auto deck = buildDeck(templ, kit, cell, points, settings);
    auto simulated = runSession(deck, points, kit, settings.netlistPath, settings.modelLibrary, options.get("run"),
                                options.get("cache", "build/cache"));
    records.insert(records.end(), simulated.records.begin(), simulated.records.end());
    auto result = refineIndex(kitIndex.slew, kitIndex.load, roundLookups(records, cell, vdd), rule);
    std::cout << "sweep " << round + 1 << " (" << points.size() << " points, "
              << (simulated.fromCache ? "from cache" : "simulated") << "): ";
    printRefinement(cell, result);
    std::cout.flush();
    grid = {result.slew, result.load, result.slewRound, result.loadRound};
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

CellLiberty cellFromRecords(const Kit &kit, const Options &options, const std::string &name) {
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), name);
  std::string recordsPath = options.get("records-dir") + "/" + name + "/records.csv";
  auto records = withRole(cellRecords(recordsPath, cell), RoleLiberty);
  Grid grid = frozenGrid(options, name);
  Grid kitIndex = kitGrid(kit, cell);
  // pin capacitance from the kit's third slew (53 ps) at the smallest load, where the output
  // edge follows the input closely enough to bring its Miller charge into the swing
  return cellLiberty(records, kit, cell, grid, kitIndex.slew.at(2), kitIndex.load.front());
}

std::string libraryName(const Options &options, const Kit &kit) {
  return options.get("name", "ixsat_" + kit.header.libraryName);
}

int libertyCommand(const Options &options, const std::string &command) {
  Kit kit = kitFrom(options);
  std::vector<CellLiberty> cells;
  for (const auto &name : options.all("cells")) cells.push_back(cellFromRecords(kit, options, name));
  writeFile(options.get("out"), writeLiberty(libraryName(options, kit), kit, cells, command));
  return 0;
}

// The committed library holds the fresh cells too, because signoff holds the assembled library
// equal to it. Their committed groups are dropped before assembly, so the sample is written by
// the fresh run alone.
int assembleCommand(const Options &options, const std::string &command) {
  Kit kit = kitFrom(options);
  auto order = options.all("cells");
  auto freshNames = options.all("fresh");

  std::vector<CellGrid> grids;
  std::vector<std::string> cellNames;
  for (const auto &name : order) {
    CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), name);
    grids.push_back({cell.shortName, frozenGrid(options, name)});
    cellNames.push_back(cell.name);
  }

  std::map<std::string, std::string> fresh;
  for (const auto &name : freshNames) {
    if (std::find(order.begin(), order.end(), name) == order.end())
      throw OptionError("assemble: --fresh " + name + " is not among --cells");
    CellLiberty cell = cellFromRecords(kit, options, name);
    if (!fresh.emplace(cell.spec.name, libertyCellGroup(kit, cell)).second)
      throw OptionError("assemble: --fresh names " + name + " twice");
  }

  std::string committedPath = options.get("committed");
  LibertySections committed = splitLiberty(readFile(committedPath), committedPath);
  auto &groups = committed.cells;
  groups.erase(std::remove_if(groups.begin(), groups.end(), [&](const auto &group) { return fresh.count(group.first); }),
               groups.end());

  std::string header = libertyHeader(libraryName(options, kit), kit, grids);
  std::string library = assembleLiberty(header, fresh, committed, committedPath, cellNames, command);
  std::string out = options.get("out");
  parseLiberty(library, out);
  writeFile(out, library);
  std::cout << out << ": " << fresh.size() << " fresh cell(s), " << groups.size() << " copied from " << committedPath
            << "\n";
  return 0;
}

// Second simulations of figures that signoff compares only roughly: the step, the energy window
// and the pin capacitance.
int crosscheckCommand(const Options &options) {
  Kit kit = kitFrom(options);
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), options.get("cell"));
  DeckSettings settings = deckSettings(kit, cell, options);
  std::string netlist = settings.netlistPath, models = settings.modelLibrary;
  std::string recordsPath = options.get("records");
  auto records = withRole(cellRecords(recordsPath, cell), RoleLiberty);
  Grid grid = frozenGrid(options, cell.shortName);

  auto near = [](double a, double b) { return std::abs(a - b) <= 1e-6 * std::max(std::abs(a), std::abs(b)); };
  auto mainRecord = [&](const Point &point) -> const Record & {
    for (const auto &record : records) {
      const auto &p = record.point;
      if (p.kind == PointKind::Transition && p.related == point.related && p.output == point.output &&
          p.state == point.state && near(p.slew, point.slew) && near(p.load, point.load))
        return record;
    }
    throw RecordError(cell.shortName + ": no record at " + point.id);
  };

  // step halving at the table corners, and a ten times longer window at the largest load
  double vdd = kit.header.nomVoltage * kit.header.voltageScale;
  std::vector<double> slews = {grid.slew.front(), grid.slew.back()};
  std::vector<double> loads = {grid.load.front(), grid.load.back()};
  auto coarse = sweepPoints(cell, slews, loads, vdd, "c", 0);
  auto fine = sweepPoints(cell, slews, loads, vdd, "h", 0);
  auto longWindow = sweepPoints(cell, {grid.slew.front()}, {grid.load.back()}, vdd, "w", 0);
  std::vector<Point> points;
  for (auto *set : {&coarse, &fine, &longWindow}) {
    for (auto &point : *set) {
      const Record &earlier = mainRecord(point);
      point.neighbour.clear();
      point.stretch = 1;
      point.expectLow = std::min(earlier.field("s_r"), earlier.field("s_f"));
      point.expectHigh = std::max(earlier.field("s_r"), earlier.field("s_f"));
      if (set == &fine) point.stepScale = 2;
      if (set == &longWindow) point.windowScale = 10;
      points.push_back(point);
    }
  }
  auto stillLong = inputEnergyPoints(cell, {grid.slew.front()}, grid.load.front(), vdd, "x");
  for (auto &point : stillLong) {
    point.windowScale = 10;
    points.push_back(point);
  }
  auto stillFine = inputEnergyPoints(cell, {grid.slew.front()}, grid.load.front(), vdd, "y");
  for (auto &point : stillFine) {
    point.stepScale = 2;
    points.push_back(point);
  }
  std::string cache = options.get("cache", "build/cache");
  std::string run = options.get("run");
  auto deck = buildDeck(readFile(options.get("decks", "decks") + "/comb.sp"), kit, cell, points, settings);
  auto arcResult = runSession(deck, points, kit, netlist, models, run + "/arcs", cache);

  std::vector<Record> coarseRecords, fineRecords, longRecords, stillLongRecords, stillFineRecords;
  for (const auto &record : arcResult.records) {
    char prefix = record.point.id[0];
    (prefix == 'c'   ? coarseRecords
     : prefix == 'h' ? fineRecords
     : prefix == 'x' ? stillLongRecords
     : prefix == 'y' ? stillFineRecords
                     : longRecords)
        .push_back(record);
  }
  auto convergence = convergenceRows(cell.shortName, coarseRecords, fineRecords);

  // the written figures, read back from the library
  std::string libraryPath = options.get("liberty");
  auto written = readWrittenCell(readLibertyFile(libraryPath), cell.name);

  std::vector<CheckRow> energy;
  for (const auto &arc : cell.combinationalArcs()) {
    std::vector<const Record *> states;
    for (const auto &record : longRecords)
      if (record.point.related == arc.related && record.point.output == arc.output) states.push_back(&record);
    if (states.empty()) throw RecordError(arc.related + "-" + arc.output + ": no long-window record");
    auto edgeEnergy = [&](const Record &from, bool first) {
      return internalEnergy(from, first, leakageCurrent(records, levelsAfter(from.point, first), from.point.vdd));
    };
    // each edge from its slowest side state, as the table was written
    auto slowest = [&](bool rises) {
      std::vector<double> delays;
      for (const auto *record : states) {
        bool first = record->point.outputRisesFirst == rises;
        delays.push_back(mainRecord(record->point).field(first ? "d_r" : "d_f"));
      }
      const Record *record = states[slowestState(delays)];
      return edgeEnergy(*record, record->point.outputRisesFirst == rises);
    };
    if (!written.risePower.count(arc.related)) throw RecordError(libraryPath + ": no internal_power from " + arc.related);
    double slew = grid.slew.front(), load = grid.load.back();
    double rise = written.risePower.at(arc.related).interpolate(slew, load);
    double fall = written.fallPower.at(arc.related).interpolate(slew, load);
    std::string where = arc.related + "-" + arc.output + ", smallest slew, largest load";
    auto row = [&](const std::string &what, double value, double reference) {
      CheckRow entry{cell.shortName, what, where, reference, value, "fJ", withinPercent(value, reference, 10), ""};
      energy.push_back(entry);
    };
    row("internal energy rise plus fall, window x10", rise + fall, slowest(true) + slowest(false));
    row("internal energy rise, window x10", rise, slowest(true));
    row("internal energy fall, window x10", fall, slowest(false));
  }

  // input pins: the mean over the still states, as written
  for (const auto &state : stillStates(cell))
    if (!written.inputPower.count(state.pin))
      throw RecordError(libraryPath + ": no input internal_power on " + cell.shortName + " pin " + state.pin);
  std::string pendingPath = options.get("pending", "signoff/pending");
  auto pendingRows = parsePending(readFile(pendingPath), pendingPath);
  for (const auto &[pin, writtenPower] : written.inputPower) {
    if (writtenPower.slew.empty() || std::abs(writtenPower.slew.front() - grid.slew.front()) > 1e-6 * grid.slew.front())
      throw RecordError(libraryPath + ": input power of " + pin + " does not start at the grid's smallest slew");
    auto mean = [&](const std::vector<Record> &set, bool rise) {
      double sum = 0;
      int states = 0;
      for (const auto &record : set) {
        if (record.point.related != pin) continue;
        const Point &p = record.point;
        sum += inputEdgeEnergy(record, rise, leakageCurrent(records, levelsAfter(p, rise), p.vdd));
        ++states;
      }
      if (!states) throw RecordError(cell.shortName + ": no second input-energy record of " + pin);
      return sum / states;
    };
    std::string where = "pin " + pin + ", smallest slew, output still";
    auto row = [&](const std::string &what, double value, double reference, const std::string &listed) {
      CheckRow entry{cell.shortName, what, where, reference, value, "fJ", withinPercent(value, reference, 10), ""};
      if (!entry.pass) entry.listed = listed;
      energy.push_back(entry);
    };
    row("input internal energy rise, half step", writtenPower.rise.front(), mean(stillFineRecords, true), "");
    row("input internal energy fall, half step", writtenPower.fall.front(), mean(stillFineRecords, false), "");
    // a stack node charges in subthreshold after the edge, so this energy grows with the log of
    // the window and the row is a known miss while its pending row stands
    std::string windowRow = "spec:power:input_energy_window";
    std::string listed = hasRow(pendingRows, windowRow) ? windowRow : "";
    row("input internal energy rise, window x10", writtenPower.rise.front(), mean(stillLongRecords, true), listed);
    row("input internal energy fall, window x10", writtenPower.fall.front(), mean(stillLongRecords, false), listed);
  }

  // pin capacitance through a series resistor
  double resistance = options.number("resistance", 20000);
  std::vector<Point> pinPoints;
  for (const auto &entry : arcStates(cell)) {
    Point point;
    point.kind = PointKind::PinCharge;
    point.id = "q" + std::to_string(pinPoints.size());
    point.related = entry.arc.related;
    point.output = entry.arc.output;
    point.state = entry.state;
    point.levels = entry.arc.states[entry.state].levels;
    point.vdd = vdd;
    point.load = point.deckLoad = grid.load.front();
    if (!written.pins.count(point.related)) throw RecordError(libraryPath + ": no capacitance of " + point.related);
    const auto &cap = written.pins.at(point.related);
    point.expectHigh = resistance * std::max(cap.rise, cap.fall);
    pinPoints.push_back(point);
  }
  auto pinDeck = buildPinDeck(readFile(options.get("decks", "decks") + "/pincap.sp"), kit, cell, pinPoints, settings,
                              resistance);
  auto pinResult = runSession(pinDeck, pinPoints, kit, netlist, models, run + "/pins", cache);
  std::vector<CheckRow> capacitance;
  for (const auto &pin : cell.inputs) {
    double rise = 0, fall = 0;
    bool any = false;
    for (const auto &record : pinResult.records) {
      if (record.point.related != pin) continue;
      rise = std::max(rise, -record.field("q_r") / vdd);
      fall = std::max(fall, record.field("q_f") / vdd);
      any = true;
    }
    if (!any) continue;
    std::string where = "series resistor " + std::to_string(static_cast<int>(resistance)) + " ohm";
    capacitance.push_back({cell.shortName, "capacitance " + pin + " rise", where, rise, written.pins.at(pin).rise,
                           "fF", withinPercent(written.pins.at(pin).rise, rise, 10), ""});
    capacitance.push_back({cell.shortName, "capacitance " + pin + " fall", where, fall, written.pins.at(pin).fall,
                           "fF", withinPercent(written.pins.at(pin).fall, fall, 10), ""});
  }

  // leakage reached by a DC sweep of VPWR instead of an operating point
  auto sweeps = leakagePoints(cell, vdd);
  for (auto &point : sweeps) {
    point.id = "s" + point.id;
    point.sweepSupply = true;
  }
  auto sweepDeck = buildDeck(readFile(options.get("decks", "decks") + "/comb.sp"), kit, cell, sweeps, settings);
  auto sweepResult = runSession(sweepDeck, sweeps, kit, netlist, models, run + "/leakage", cache);
  std::vector<CheckRow> leakage;
  for (const auto &record : sweepResult.records) {
    std::string when = whenText(record.point.levels);
    if (!written.leakage.count(when)) throw RecordError(libraryPath + ": no leakage_power when " + when);
    double reference = record.point.vdd * (record.field("il") + record.field("ib"));
    leakage.push_back({cell.shortName, "leakage " + when, "DC sweep of VPWR to " + std::to_string(vdd).substr(0, 4) +
                       " V", reference, written.leakage.at(when), "pW",
                       withinPercent(written.leakage.at(when), reference, 10), ""});
  }

  std::ostringstream report;
  report << "## " << cell.shortName << "\n\n";
  report << "Step halving: the tables' corners at the production step against half of it (0.2% or 0.1 ps).\n\n"
         << checkTable(convergence) << "\n";
  report << "Internal energy: output pins at the smallest slew and largest load against a window ten times "
            "longer, input pins at the smallest slew against half the step and a window ten times longer (10%). "
            "A row marked listed is a known miss with a row in signoff/pending.\n\n"
         << checkTable(energy) << "\n";
  report << "Pin capacitance: the written figure against charge over swing through a series resistor (10%).\n\n"
         << checkTable(capacitance) << "\n";
  report << "Leakage: the written figure against the same state reached by a DC sweep of VPWR (10%).\n\n"
         << checkTable(leakage) << "\n";
  writeFile(options.get("report"), report.str());

  int failures = 0, figures = 0;
  for (const auto *rows : {&convergence, &energy, &capacitance, &leakage})
    for (const auto &row : *rows) {
      failures += row.pass || !row.listed.empty() ? 0 : 1;
      ++figures;
    }
  std::cout << cell.shortName << ": crosscheck " << (failures ? "FAILED" : "passed") << ", " << figures
            << " figures, " << failures << " outside\n";
  return failures ? 1 : 0;
}

// HOLD-OUT LIST

std::vector<HoldoutPoint> holdoutPoints(const Kit &kit, const Options &options) {
  std::vector<HoldoutPoint> points;
  for (const auto &name : options.all("cells")) {
    CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), name);
    Grid kitIndex = kitGrid(kit, cell);
    for (double supply : holdoutSupplyFractions)
      for (double slew : holdoutIndex(kitIndex.slew))
        for (double load : holdoutIndex(kitIndex.load)) points.push_back({name, slew, load, supply});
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

// MODEL

std::string percentText(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%+.2f%%", value);
  return buffer;
}

struct ArcFit {
  std::string cell, related, output;
  FitResult fit;
  Calibration calibration;
  std::vector<EdgeError> core, calibrated, plain;
  std::vector<Target> fitTargets, holdoutTargets;
  std::pair<int, int> coreWithin{0, 0};
  bool modelled = false;     // an arc the core can describe
  bool pass = false;         // use case 1: every calibrated figure at the fitted supplies
  bool droop = false;        // the same between them
  double seconds = 0;        // processor time of the fit
  TimingGroup group;
  int stages = 0;            // from the extracted netlist; 0 where it is not known
  std::string name() const { return group.name(cell); }
};

double threadSeconds() {
  timespec now;
  clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now);
  return now.tv_sec + 1e-9 * now.tv_nsec;
}

// Stages of each timing group, from the cell's extracted netlist. Every state of the group must
// take the same count, the output must move as the function says, and an odd count must invert;
// otherwise the group fails before fitting, with the reason.
struct GroupStages {
  int count = 0;
  std::string problem;
};

GroupStages stagesOf(const StageGraph &graph, const TimingGroup &group) {
  GroupStages result;
  try {
    for (size_t state : group.states) {
      const Arc &arc = group.arc;
      auto trace = traceStages(graph, arc.related, arc.output, arc.states.at(state).levels);
      bool follows = group.sense == Sense::Positive;
      std::string where = arc.related + " to " + arc.output + " at " + arc.states[state].label();
      if (trace.follows != follows)
        throw StageError(where + ": the netlist's output " + (trace.follows ? "follows" : "inverts") +
                         " where the function's " + (follows ? "follows" : "inverts"));
      if ((trace.count % 2 == 0) != follows)
        throw StageError(where + ": " + std::to_string(trace.count) + " inverting stages give the wrong sense");
      if (result.count && trace.count != result.count)
        throw StageError(where + ": " + std::to_string(trace.count) + " stages where another state of the group has " +
                         std::to_string(result.count));
      result.count = trace.count;
    }
  } catch (const StageError &error) {
    result.count = 0;
    result.problem = error.what();
  }
  return result;
}

std::vector<ArcFit> fitCells(const Kit &kit, const Options &options) {
  std::vector<ArcFit> fits;
  FitSettings settings;
  settings.maxEvaluations = options.count("max-evaluations", settings.maxEvaluations);
  double nominal = nominalSupply(kit);
  for (const auto &name : options.all("cells")) {
    CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), name);
    std::string recordsPath = options.get("records-dir") + "/" + name + "/records.csv";
    auto records = cellRecords(recordsPath, cell);
    auto graph = readStageGraph(options.get("extract-dir", "build/extract") + "/" + cell.name + ".spice", cell);
    for (const auto &group : timingGroups(cell.combinationalArcs())) {
      ArcFit entry;
      entry.cell = name;
      entry.group = group;
      entry.related = group.arc.related;
      entry.output = group.arc.output;
      entry.fitTargets = arcTargets(records, entry.related, entry.output, RoleFit, group.states);
      entry.holdoutTargets = arcTargets(records, entry.related, entry.output, RoleHoldout, group.states);
      try {
        checkFitGrid(entry.fitTargets);
      } catch (const CalibrationError &error) {
        throw RecordError(recordsPath + ": " + entry.name() + ": " + error.what());
      }
      checkHoldoutComplete(entry.holdoutTargets, holdoutFor(options, name), nominal, entry.name());
      checkSeparation(entry.fitTargets, entry.holdoutTargets);
      auto stages = stagesOf(graph, group);
      entry.stages = stages.count;
      entry.modelled = entry.stages == 1 || entry.stages == 2;
      if (!stages.problem.empty()) entry.fit.message = "stages: " + stages.problem;
      else if (!entry.modelled) entry.fit.message = "arcs of " + std::to_string(entry.stages) + " stages are not modelled";
      fits.push_back(entry);
    }
  }

  // FIT
  // Arcs are independent, so they are fitted side by side, one thread each; every fit starts from
  // the same fixed point, so the result does not depend on the order.
  parallelFor(fits.size(), [&](size_t index) {
    ArcFit &entry = fits[index];
    if (!entry.modelled) return;
    double start = threadSeconds();
    entry.fit = fitArc(entry.fitTargets, kit.header, settings, entry.stages);
    entry.seconds = threadSeconds() - start;
    if (!entry.fit.converged) return;
    entry.calibration = buildCalibration(entry.fitTargets, entry.fit.model, kit.header);
    auto core = coreEstimate(entry.fit.model, kit.header);
    entry.core = holdoutErrors(core, entry.holdoutTargets);
    entry.coreWithin = figuresWithin(core, entry.holdoutTargets);
    entry.calibrated =
        holdoutErrors(calibratedEstimate(entry.fit.model, entry.calibration, kit.header), entry.holdoutTargets);
    entry.plain = holdoutErrors(plainEstimate(entry.calibration), entry.holdoutTargets);
    entry.pass = passesUseCase(entry.calibrated, nominal, false);
    entry.droop = passesUseCase(entry.calibrated, nominal, true);
  });

  for (const auto &entry : fits) {
    std::cout << entry.name() << ": ";
    if (!entry.fit.converged) {
      std::cout << "fit failed: " << entry.fit.message << "\n";
      continue;
    }
    char line[240];
    std::snprintf(line, sizeof line, "core rms %.3f bounds, %d evaluations in %d runs, %.1f s; use case 1 %s, droop %s\n",
                  entry.fit.rms, entry.fit.evaluations, entry.fit.runs, entry.seconds, entry.pass ? "passes" : "misses",
                  entry.droop ? "passes" : "misses");
    std::cout << line;
  }
  return fits;
}

std::string holdoutReport(const std::vector<ArcFit> &fits, const std::string &command, double nominal) {
  std::ostringstream text;
  text << "Made by `" << command << "`.\n\n";
  text << "An arc enters params.json when every calibrated hold-out figure at the fitted supplies is within 5% or "
          "2 ps (use case 1). The points at 0.95 of nominal are the droop result. The core's own errors and the "
          "plain interpolation of the two fitted grids stand beside the calibrated answer; neither is a gate.\n\n";
  text << "| arc | fit rms, bounds | evaluations | fit seconds | core alone within, of all | use case 1 | droop |\n";
  text << "|---|---|---|---|---|---|---|\n";
  for (const auto &fit : fits) {
    if (!fit.fit.converged) {
      text << "| " << fit.name() << " | not fitted: " << fit.fit.message << " | | | | miss | miss |\n";
      continue;
    }
    char line[240];
    std::snprintf(line, sizeof line, "| %s | %.3f | %d | %.1f | %d of %d | %s | %s |\n", fit.name().c_str(), fit.fit.rms,
                  fit.fit.evaluations, fit.seconds, fit.coreWithin.first, fit.coreWithin.second,
                  fit.pass ? "pass" : "miss", fit.droop ? "pass" : "miss");
    text << line;
  }
  text << "\nWorst error per arc, output edge, figure and supply:\n\n";
  text << "| arc | edge | figure | supply | calibrated worst | bounds | at | core worst | bounds | core within | "
          "plain interpolation worst | bounds |\n";
  text << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto &fit : fits) {
    if (!fit.fit.converged) continue;
    for (size_t i = 0; i < fit.calibrated.size(); ++i) {
      const auto &calibrated = fit.calibrated[i];
      const auto &core = fit.core.at(i);
      const auto &plain = fit.plain.at(i);
      char line[480];
      std::snprintf(line, sizeof line, "| %s | %s | %s | %.3g V%s | %s | %.2f | %s | %s | %.2f | %d of %d | %s | %.2f |\n",
                    fit.name().c_str(), calibrated.outputRises ? "rise" : "fall", calibrated.figure.c_str(),
                    calibrated.vdd, betweenFittedSupplies(calibrated.vdd, nominal) ? " (droop)" : "",
                    percentText(calibrated.percent).c_str(), calibrated.ratio, calibrated.where.c_str(),
                    percentText(core.percent).c_str(), core.ratio, core.within, core.count,
                    percentText(plain.percent).c_str(), plain.ratio);
      text << line;
    }
  }
  return text.str();
}

nlohmann::json rangeOf(const std::vector<Target> &targets, double Target::*member) {
  double low = targets.at(0).*member, high = low;
  for (const auto &target : targets) {
    low = std::min(low, target.*member);
    high = std::max(high, target.*member);
  }
  return {low, high};
}

// Side states that give a hold-out figure of the arc, the slowest at some point and edge; a
// hold-out-only session of these states gives the same hold-out targets as the full session.
std::vector<size_t> holdoutStatesOf(const std::vector<Target> &targets) {
  std::set<size_t> states;
  for (const auto &target : targets) {
    states.insert(target.stateFall);
    states.insert(target.stateRise);
  }
  return {states.begin(), states.end()};
}

int fitCommand(const Options &options, const std::string &command) {
  Kit kit = kitFrom(options);
  auto fits = fitCells(kit, options);
  double nominal = nominalSupply(kit);

  nlohmann::json params;
  params["generated_by"] = command;
  if (options.has("records-commit")) params["records_commit"] = options.get("records-commit");
  params["library"] = kit.header.libraryName;
  params["arcs"] = nlohmann::json::array();
  std::string errors;
  for (const auto &fit : fits) {
    if (!fit.fit.converged) continue;
    std::string label = fit.name().substr(fit.cell.size() + 1);
    errors += errorCsv(fit.cell, label, "core", coreEstimate(fit.fit.model, kit.header), fit.holdoutTargets,
                       errors.empty());
    errors += errorCsv(fit.cell, label, "calibrated",
                       calibratedEstimate(fit.fit.model, fit.calibration, kit.header), fit.holdoutTargets, false);
    if (!fit.pass) continue;
    params["arcs"].push_back({{"cell", fit.cell},
                              {"arc", fit.name()},
                              {"related", fit.related},
                              {"sense", senseName(fit.group.sense)},
                              {"states", fit.group.states},
                              {"output", fit.output},
                              {"stages", fit.fit.model.stages},
                              {"fall", edgeToJson(fit.fit.model.fall, fit.fit.model.stages)},
                              {"rise", edgeToJson(fit.fit.model.rise, fit.fit.model.stages)},
                              {"held", fit.fit.held},
                              {"fit_rms_bounds", fit.fit.rms},
                              {"slew", rangeOf(fit.fitTargets, &Target::slew)},
                              {"load", rangeOf(fit.fitTargets, &Target::load)},
                              {"vdd", rangeOf(fit.fitTargets, &Target::vdd)},
                              {"droop", fit.droop},
                              {"holdout_states", holdoutStatesOf(fit.holdoutTargets)},
                              {"calibration", calibrationToJson(fit.calibration)}});
    auto &entry = params["arcs"].back();
    entry["sha256"] = arcChecksum(entry);
  }
  writeFile(options.get("out"), params.dump() + "\n");
  if (options.has("errors")) writeFile(options.get("errors"), errors);
  if (options.has("report")) writeFile(options.get("report"), holdoutReport(fits, command, nominal));
  return 0;
}

// Equal hold-out targets, as two sessions of the same points must give; a difference is named.
std::string sameTargets(const std::vector<Target> &first, const std::vector<Target> &second) {
  if (first.size() != second.size())
    return std::to_string(first.size()) + " points against " + std::to_string(second.size());
  for (size_t i = 0; i < first.size(); ++i) {
    const auto &a = first[i], &b = second[i];
    if (a.vdd != b.vdd || a.slew != b.slew || a.load != b.load || a.delayFall != b.delayFall ||
        a.delayRise != b.delayRise || a.transitionFall != b.transitionFall || a.transitionRise != b.transitionRise)
      return "point " + a.id + " against " + b.id;
  }
  return "";
}

// Equal parameter entries, numbers within rounding; the first difference is named by its path.
std::string sameJson(const nlohmann::json &a, const nlohmann::json &b, const std::string &path) {
  if (a.is_number() && b.is_number()) {
    double x = a.get<double>(), y = b.get<double>();
    if (std::fabs(x - y) <= 1e-9 * std::max(std::fabs(x), std::fabs(y))) return "";
    char text[160];
    std::snprintf(text, sizeof text, "%s is %.10g against %.10g", path.c_str(), x, y);
    return text;
  }
  if (a.type() != b.type()) return path + " differs in type";
  if (a.is_object()) {
    if (a.size() != b.size()) return path + " differs in its keys";
    for (auto item = a.begin(); item != a.end(); ++item) {
      // the checksums follow the last digit, where the values themselves may differ by rounding
      if (item.key() == "sha256") continue;
      if (!b.contains(item.key())) return path + "." + item.key() + " is missing";
      auto problem = sameJson(item.value(), b.at(item.key()), path + "." + item.key());
      if (!problem.empty()) return problem;
    }
    return "";
  }
  if (a.is_array()) {
    if (a.size() != b.size()) return path + " differs in length";
    for (size_t i = 0; i < a.size(); ++i) {
      auto problem = sameJson(a[i], b[i], path + "[" + std::to_string(i) + "]");
      if (!problem.empty()) return problem;
    }
    return "";
  }
  return a == b ? "" : path + " differs";
}

// Every arc in params.json must pass its hold-out grid again on fresh records, every arc left out
// must stand in the pending list by name, and nothing stale may stand there.
int holdoutCheckCommand(const Options &options) {
  Kit kit = kitFrom(options);
  double nominal = nominalSupply(kit);
  std::string paramsPath = options.get("params");
  auto arcs = loadParameters(readJsonFile(paramsPath), kit.header, paramsPath);
  for (const auto &arc : arcs) checkArcStates(arc, readCellSpec(options.get("cells-dir", "cells"), arc.cell), paramsPath);
  std::string pendingPath = options.get("pending", "signoff/pending");
  auto rows = parsePending(readFile(pendingPath), pendingPath);
  auto listed = [&](const std::string &key) { return hasRow(rows, key); };

  // Hold-out records come from a cell's hold-out-only session where it has one, else from its full
  // session; where both exist, their hold-out targets must be equal.
  std::map<std::string, std::vector<Record>> recordsByFile;
  auto recordsOf = [&](const std::string &cell, const std::string &path) -> const std::vector<Record> & {
    auto found = recordsByFile.find(path);
    if (found != recordsByFile.end()) return found->second;
    return recordsByFile[path] = cellRecords(path, readCellSpec(options.get("cells-dir", "cells"), cell));
  };
  auto sessionFiles = [&](const std::string &cell) {
    std::vector<std::string> files;
    std::string full = options.get("records-dir") + "/" + cell + "/records.csv";
    if (fs::exists(full)) files.push_back(full);
    if (options.has("holdout-dir")) {
      std::string held = options.get("holdout-dir") + "/" + cell + "/records.csv";
      if (fs::exists(held)) files.push_back(held);
    }
    if (files.empty()) throw RecordError(cell + ": no session records under " + options.get("records-dir"));
    return files;
  };

  int failures = 0;
  auto holdoutTargets = [&](const LoadedArc &arc) {
    auto files = sessionFiles(arc.cell);
    auto targets = arcTargets(recordsOf(arc.cell, files.back()), arc.related, arc.output, RoleHoldout, arc.states);
    if (files.size() == 2) {
      auto full = arcTargets(recordsOf(arc.cell, files.front()), arc.related, arc.output, RoleHoldout, arc.states);
      std::string problem = sameTargets(full, targets);
      if (!problem.empty()) {
        std::cerr << arc.name() << ": the hold-out-only session " << files.back()
                  << " differs from the full session: " << problem << "\n";
        ++failures;
      }
    }
    return targets;
  };

  // the sample's fresh fit must reproduce the committed parameters of its cells
  if (options.has("fresh")) {
    std::string freshPath = options.get("fresh");
    auto fresh = readJsonFile(freshPath);
    auto committed = readJsonFile(paramsPath);
    for (const auto &cell : options.all("sample")) {
      std::map<std::string, nlohmann::json> freshArcs, committedArcs;
      for (const auto &entry : fresh.at("arcs"))
        if (entry.at("cell") == cell) freshArcs[entry.at("arc").get<std::string>()] = entry;
      for (const auto &entry : committed.at("arcs"))
        if (entry.at("cell") == cell) committedArcs[entry.at("arc").get<std::string>()] = entry;
      for (const auto &[name, entry] : committedArcs)
        if (!freshArcs.count(name)) {
          std::cerr << name << ": in " << paramsPath << " but not in the fresh fit " << freshPath << "\n";
          ++failures;
        }
      for (const auto &[name, entry] : freshArcs) {
        auto found = committedArcs.find(name);
        std::string problem = found == committedArcs.end() ? "missing from " + paramsPath
                                                           : sameJson(entry, found->second, "");
        if (problem.empty()) continue;
        std::cerr << name << ": the fresh fit does not reproduce " << paramsPath << ": " << problem << "\n";
        ++failures;
      }
    }
  }
  std::set<std::string> modelled;
  double predictionSeconds = 0;
  int predictions = 0;
  for (const auto &arc : arcs) {
    std::string name = arc.name();
    modelled.insert(name);
    auto targets = holdoutTargets(arc);
    try {
      checkHoldoutComplete(targets, holdoutFor(options, arc.cell), nominal, name);
    } catch (const std::invalid_argument &error) {
      std::cerr << error.what() << "\n";
      ++failures;
      continue;
    }
    auto estimate = calibratedEstimate(arc.model, arc.calibration, kit.header);
    auto start = std::chrono::steady_clock::now();
    for (const auto &target : targets) {
      estimate(target, false);
      estimate(target, true);
    }
    predictionSeconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    predictions += static_cast<int>(targets.size());

    bool droopMissed = false;
    for (const auto &error : holdoutErrors(estimate, targets)) {
      if (error.ratio <= 1) continue;
      bool droop = betweenFittedSupplies(error.vdd, nominal);
      droopMissed = droopMissed || droop;
      if (droop && !arc.droop) continue;
      std::cerr << name << ": " << (error.outputRises ? "rise " : "fall ") << error.figure << " at " << error.vdd
                << " V misses by " << percentText(error.percent) << " (" << error.ratio << " bounds) at "
                << error.where << "\n";
      ++failures;
    }
    if (listed("spec:model:" + name)) {
      std::cerr << pendingPath << ": spec:model:" << name << " is listed, but the arc passes and is modelled\n";
      ++failures;
    }
    if (!arc.droop && !listed("spec:droop:" + name)) {
      std::cerr << name << " misses its droop points and has no spec:droop row in " << pendingPath << "\n";
      ++failures;
    }
    if (arc.droop && listed("spec:droop:" + name)) {
      std::cerr << pendingPath << ": spec:droop:" << name << " is listed, but the arc passes its droop points\n";
      ++failures;
    }
    if (!arc.droop && !droopMissed) {
      std::cerr << name << ": params.json refuses the droop supplies, but the fresh records pass there\n";
      ++failures;
    }
  }
  for (const auto &name : options.all("cells")) {
    CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), name);
    for (const auto &group : timingGroups(cell.combinationalArcs())) {
      std::string nameOfArc = group.name(name);
      if (modelled.count(nameOfArc) || listed("spec:model:" + nameOfArc)) continue;
      std::cerr << nameOfArc << " is missing from " << paramsPath << " and has no spec:model row in " << pendingPath
                << "\n";
      ++failures;
    }
  }
  char timing[160] = "";
  if (predictions)
    std::snprintf(timing, sizeof timing, ", %.1f us per calibrated two-edge prediction over %d points",
                  1e6 * predictionSeconds / predictions, predictions);
  std::cout << "hold-out check: " << modelled.size() << " modelled arc(s), " << failures << " failure(s)" << timing
            << "\n";
  return failures ? 1 : 0;
}

std::string engineering(double value, const char *unit) {
  static const std::pair<double, const char *> prefixes[] = {{1e-15, "f"}, {1e-12, "p"}, {1e-9, "n"},
                                                             {1e-6, "u"},  {1e-3, "m"},  {1, ""}};
  double magnitude = std::abs(value);
  const auto *chosen = &prefixes[0];
  for (const auto &prefix : prefixes)
    if (magnitude >= prefix.first) chosen = &prefix;
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.4g %s%s", value / chosen->first, chosen->second, unit);
  return buffer;
}

// One question on the command line, or a file of them answered in one process.
int predictCommand(const Options &options) {
  std::string paramsPath = options.get("params", "model/params.json");
  KitHeader header = openKitHeader(pdkRoot(options), options.get("kit", "sky130_fd_sc_hd"));
  Calculator calculator(storedArcs(readFile(paramsPath), paramsPath), header, paramsPath);

  if (options.has("questions")) {
    for (const char *single : {"cell", "pin", "sense", "edge", "slew", "load", "vdd"})
      if (options.has(single)) throw OptionError(std::string("predict: --questions and --") + single + " exclude each other");
    std::string path = options.get("questions");
    auto questions = parseQuestions(readFile(path), path);
    std::string answers = answerHeader();
    int refused = 0;
    for (const auto &question : questions) {
      if (!question.refused.empty()) {
        answers += answerLine(question, nullptr, question.refused);
        ++refused;
        continue;
      }
      try {
        auto result = calculator.answer(question.question);
        answers += answerLine(question, &result, "");
      } catch (const std::invalid_argument &error) {
        answers += answerLine(question, nullptr, error.what());
        ++refused;
      }
    }
    if (options.has("out")) writeFile(options.get("out"), answers);
    else std::cout << answers;
    std::cerr << path << ": " << questions.size() << " question(s), " << questions.size() - refused << " answered, "
              << refused << " refused\n";
    return 0;
  }

  std::string edge = options.get("edge");
  if (edge != "rise" && edge != "fall") throw OptionError("predict: --edge is rise or fall (the output edge)");
  std::string sense = options.get("sense", "");
  if (!sense.empty() && sense != "positive_unate" && sense != "negative_unate")
    throw OptionError("predict: --sense is positive_unate or negative_unate");
  Question question{options.get("cell"), options.get("pin"), sense, edge == "rise", options.number("slew"),
                    options.number("load"), options.number("vdd")};
  auto result = calculator.answer(question);
  std::cout << result.arc << ", output " << edge << "\n";
  std::cout << "                    answer        core          residual      core share\n";
  auto row = [](const char *name, const CalibratedAnswer &figure) {
    char line[200];
    std::snprintf(line, sizeof line, "  %-16s  %-12s  %-12s  %-12s  %.1f%%\n", name, engineering(figure.value, "s").c_str(),
                  engineering(figure.core, "s").c_str(), engineering(figure.residual, "s").c_str(),
                  100 * figure.core / figure.value);
    std::cout << line;
  };
  row("delay", result.delay);
  row("transition", result.transition);
  std::cout << "  0.5 C VDD / Isat  " << engineering(result.core.boundLow, "s") << "\n";
  std::cout << "  ln2 C VDD / Isat  " << engineering(result.core.boundHigh, "s") << "\n";
  return 0;
}

int pendingCommand(const Options &options) {
  std::string path = options.get("file", "signoff/pending");
  auto rows = parsePending(readFile(path), path);
  std::cout << path << ": " << rows.size() << " open item(s)\n";
  for (const auto &row : rows) std::cout << "  " << row.key << "  " << row.reason << "\n";
  auto accuracy = accuracyRows(rows);
  for (const auto &row : accuracy)
    std::cerr << path << ":" << row.line << ": an accuracy gate cannot stand open: " << row.key << "\n";
  return accuracy.empty() ? 0 : 1;
}

// VERBS

using Verb = int (*)(const Options &, const std::string &);

struct VerbEntry {
  const char *name;
  Verb run;
  OptionSpec options;
  const char *synopsis;   // the verb's own options, after its name
};

OptionSpec withKit(OptionSpec spec) {
  spec.insert_or_assign("pdk-root", Arity::One);
  spec.insert_or_assign("kit", Arity::One);
  spec.insert_or_assign("cells-dir", Arity::One);
  return spec;
}

const OptionRule slewRange{Arity::One, 1e-12, 1e-8, "s"};
const OptionRule loadRange{Arity::One, 1e-17, 1e-10, "F"};

const std::vector<VerbEntry> &verbs() {
  static const std::vector<VerbEntry> table = {
      {"netlist", [](const Options &o, const std::string &) { return netlistCommand(o); },
       withKit({{"cell", Arity::One}, {"in", Arity::One}, {"out", Arity::One}}), "--cell C --in RAW --out CLEAN"},
      {"simulate", [](const Options &o, const std::string &) { return simulateCommand(o); },
       withKit({{"cell", Arity::One}, {"netlist", Arity::One}, {"models", Arity::One}, {"run", Arity::One},
                {"records", Arity::One}, {"cache", Arity::One}, {"decks", Arity::One},
                {"step-divisor", {Arity::One, 10, 200}}, {"slews", {Arity::Many, 1e-12, 1e-8, "s"}},
                {"loads", {Arity::Many, 1e-17, 1e-10, "F"}}, {"grids", Arity::One}, {"holdout", Arity::One},
                {"holdout-only", Arity::Flag}, {"params", Arity::One}, {"liberty-only", Arity::Flag}}),
       "--cell C --netlist N --run DIR --records CSV [--cache DIR] [--step-divisor K]\n"
       "    [--slews S... --loads C... | --holdout-only --params JSON | --liberty-only]"},
      {"refine", refineCommand,
       withKit({{"cell", Arity::One}, {"records", Arity::One}, {"write", Arity::One}, {"check", Arity::One},
                {"netlist", Arity::One}, {"models", Arity::One}, {"run", Arity::One}, {"cache", Arity::One},
                {"decks", Arity::One}}),
       "--cell C (--records CSV --check GRID | --netlist N --run DIR --write GRID [--cache DIR])"},
      {"liberty", libertyCommand,
       withKit({{"cells", Arity::Many}, {"records-dir", Arity::One}, {"grids", Arity::One}, {"name", Arity::One},
                {"out", Arity::One}, {"records-commit", Arity::One}}),
       "--cells C... --records-dir DIR --out LIB [--grids DIR] [--name NAME]"},
      {"assemble", assembleCommand,
       withKit({{"cells", Arity::Many}, {"fresh", Arity::Many}, {"records-dir", Arity::One},
                {"committed", Arity::One}, {"grids", Arity::One}, {"name", Arity::One}, {"out", Arity::One}}),
       "--cells C... --fresh C... --records-dir DIR --committed LIB --out LIB [--grids DIR] [--name NAME]"},
      {"crosscheck", [](const Options &o, const std::string &) { return crosscheckCommand(o); },
       withKit({{"cell", Arity::One}, {"netlist", Arity::One}, {"models", Arity::One}, {"records", Arity::One},
                {"grids", Arity::One}, {"cache", Arity::One}, {"run", Arity::One}, {"decks", Arity::One},
                {"liberty", Arity::One}, {"resistance", {Arity::One, 1e3, 1e6, "ohm"}}, {"report", Arity::One},
                {"pending", Arity::One}}),
       "--cell C --netlist N --records CSV --liberty LIB --run DIR --report MD [--resistance R]"},
      {"pending", [](const Options &o, const std::string &) { return pendingCommand(o); }, {{"file", Arity::One}},
       "[--file signoff/pending]"},
      {"holdout", holdoutCommand, withKit({{"cells", Arity::Many}, {"write", Arity::One}, {"check", Arity::One}}),
       "--cells C... (--write CSV | --check CSV)"},
      {"fit", fitCommand,
       withKit({{"cells", Arity::Many}, {"records-dir", Arity::One}, {"out", Arity::One}, {"report", Arity::One},
                {"errors", Arity::One}, {"max-evaluations", {Arity::One, 100, 100000}}, {"holdout", Arity::One},
                {"records-commit", Arity::One}, {"extract-dir", Arity::One}}),
       "--cells C... --records-dir DIR --out JSON [--report MD] [--errors CSV] [--max-evaluations N]"},
      {"holdout-check", [](const Options &o, const std::string &) { return holdoutCheckCommand(o); },
       withKit({{"cells", Arity::Many}, {"params", Arity::One}, {"records-dir", Arity::One},
                {"pending", Arity::One}, {"holdout", Arity::One}, {"holdout-dir", Arity::One},
                {"fresh", Arity::One}, {"sample", Arity::Many}}),
       "--cells C... --params JSON --records-dir DIR [--pending FILE] [--holdout-dir DIR --fresh JSON --sample C...]"},
      {"predict", [](const Options &o, const std::string &) { return predictCommand(o); },
       withKit({{"params", Arity::One}, {"cell", Arity::One}, {"pin", Arity::One}, {"edge", Arity::One},
                {"sense", Arity::One}, {"slew", slewRange}, {"load", loadRange},
                {"vdd", {Arity::One, 0.5, 5, "V"}}, {"questions", Arity::One}, {"out", Arity::One}}),
       "--cell C --pin P --edge rise|fall --slew S --load F --vdd V [--sense positive_unate|negative_unate]\n"
       "    | --questions CSV [--out CSV];  [--params JSON], model/params.json unless given"},
  };
  return table;
}

const VerbEntry *findVerb(const std::string &name) {
  for (const auto &entry : verbs())
    if (name == entry.name) return &entry;
  return nullptr;
}

std::string verbUsage(const VerbEntry &entry) {
  std::string text = std::string("  ") + entry.name + " " + entry.synopsis + "\n";
  std::string ranges;
  for (const auto &[name, rule] : entry.options)
    if (rule.ranged) ranges += (ranges.empty() ? "" : ", ") + std::string("--") + name + " " + rangeText(rule);
  if (!ranges.empty()) text += "    ranges: " + ranges + "\n";
  return text;
}

std::string usage(const VerbEntry *only = nullptr) {
  std::string names;
  for (const auto &entry : verbs()) names += (names.empty() ? "" : "|") + std::string(entry.name);
  std::string text = "usage: ixsat " + names + " [--option value ...] [--help]\n";
  for (const auto &entry : verbs())
    if (!only || only == &entry) text += verbUsage(entry);
  text += "options of every verb but pending: --pdk-root DIR --kit NAME --cells-dir DIR; numbers in SI units\n";
  return text;
}

}  // namespace

int main(int argc, char **argv) {
  std::vector<std::string> words(argv + 1, argv + argc);
  if (words.empty()) {
    std::cerr << usage();
    return 2;
  }
  if (words.front() == "--help" || words.front() == "-h" || words.front() == "help") {
    std::cout << usage();
    return 0;
  }
  const VerbEntry *verb = findVerb(words.front());
  if (!verb) {
    std::cerr << "ixsat: unknown verb '" << words.front() << "'\n" << usage();
    return 2;
  }
  words.erase(words.begin());
  if (std::find(words.begin(), words.end(), "--help") != words.end()) {
    std::cout << usage(verb);
    return 0;
  }
  try {
    Options options = Options::parse(words, verb->options, verb->name);
    return verb->run(options, commandLine(argc, argv));
  } catch (const OptionError &error) {
    std::cerr << "ixsat " << error.what() << "\n" << usage(verb);
    return 2;
  } catch (const std::exception &error) {
    std::cerr << "ixsat " << verb->name << ": " << error.what() << "\n";
    return 1;
  }
}
