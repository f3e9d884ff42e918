#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "cell.h"
#include "crosscheck.h"
#include "deck.h"
#include "grid.h"
#include "kit.h"
#include "liberty.h"
#include "netlist.h"
#include "pending.h"
#include "records.h"
#include "session.h"

using namespace ixsat;
namespace fs = std::filesystem;

namespace {

struct Options {
  std::map<std::string, std::vector<std::string>> values;

  bool has(const std::string &name) const { return values.count(name) > 0; }
  std::string get(const std::string &name, const std::string &fallback = "") const {
    auto found = values.find(name);
    if (found == values.end() || found->second.empty()) {
      if (fallback.empty()) throw std::invalid_argument("--" + name + " is needed");
      return fallback;
    }
    return found->second.front();
  }
  std::vector<std::string> all(const std::string &name) const {
    auto found = values.find(name);
    if (found == values.end() || found->second.empty()) throw std::invalid_argument("--" + name + " is needed");
    return found->second;
  }
};

Options parseOptions(int argc, char **argv, int first) {
  Options options;
  std::string current;
  for (int i = first; i < argc; ++i) {
    std::string word = argv[i];
    if (word.rfind("--", 0) == 0) {
      current = word.substr(2);
      options.values[current];
    } else if (current.empty()) {
      throw std::invalid_argument("unexpected argument " + word);
    } else {
      options.values[current].push_back(word);
    }
  }
  return options;
}

std::string commandLine(int argc, char **argv) {
  std::string text = "ixsat";
  for (int i = 1; i < argc; ++i) text += std::string(" ") + argv[i];
  return text;
}

Kit kitFrom(const Options &options) {
  const char *root = std::getenv("PDK_ROOT");
  return openKit(options.get("pdk-root", root ? root : ""), options.get("kit", "sky130_fd_sc_hd"));
}

std::string modelLibrary(const Options &options) {
  const char *root = std::getenv("PDK_ROOT");
  return options.get("models", std::string(root ? root : "") + "/sky130A/libs.tech/combined/sky130.lib.spice");
}

// Slews and loads of the kit grid with every geometric midpoint added.
Grid denseGrid(const Kit &kit, const CellSpec &cell) {
  Grid kitIndex = kitGrid(kit, cell);
  return {withMidpoints(kitIndex.slew), withMidpoints(kitIndex.load)};
}

std::vector<Point> cellPoints(const Kit &kit, const CellSpec &cell, const Options &options) {
  Grid dense = denseGrid(kit, cell);
  auto numbers = [&](const std::string &name) {
    std::vector<double> values;
    for (const auto &word : options.all(name)) values.push_back(std::stod(word));
    return values;
  };
  if (options.has("slews")) dense.slew = numbers("slews");
  if (options.has("loads")) dense.load = numbers("loads");
  double vdd = kit.header.nomVoltage * kit.header.voltageScale;
  auto points = sweepPoints(cell, dense.slew, dense.load, vdd, "n", RoleRefine);
  auto leakage = leakagePoints(cell, vdd);
  points.insert(points.end(), leakage.begin(), leakage.end());
  return points;
}

// COMMANDS

int netlistCommand(const Options &options) {
  Kit kit = kitFrom(options);
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), options.get("cell"));
  std::vector<std::string> pins = kit.pins(cell.name);
  for (const char *supply : {"VPWR", "VGND", "VPB", "VNB"}) pins.push_back(supply);
  auto clean = cleanNetlist(readFile(options.get("in")), cell.name, pins);
  writeFile(options.get("out"), clean.text);
  return 0;
}

int simulateCommand(const Options &options) {
  Kit kit = kitFrom(options);
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), options.get("cell"));
  std::string netlist = fs::absolute(options.get("netlist")).string();
  std::string models = modelLibrary(options);
  std::vector<std::string> pins = kit.pins(cell.name);
  for (const char *supply : {"VPWR", "VGND", "VPB", "VNB"}) pins.push_back(supply);
  auto clean = cleanNetlist(readFile(netlist), cell.name, pins);

  DeckSettings settings;
  settings.modelLibrary = models;
  settings.netlistPath = netlist;
  settings.ports = clean.ports;
  if (options.has("step-divisor")) settings.stepDivisor = std::stod(options.get("step-divisor"));

  auto points = cellPoints(kit, cell, options);
  std::string templ = readFile(options.get("decks", "decks") + "/comb.sp");
  auto deck = buildDeck(templ, kit, cell, points, settings);
  auto result = runSession(deck.deck, points, kit, netlist, models, options.get("run"),
                           options.get("cache", "build/cache"));
  writeFile(options.get("records"), writeRecordsCsv(result.records));
  std::cout << cell.shortName << ": " << result.records.size() << " records, "
            << (result.fromCache ? "from cache " : "simulated ") << result.key.substr(0, 12);
  if (!result.fromCache) std::cout << " in " << result.seconds << " s";
  std::cout << "\n";
  return 0;
}

struct Refinement {
  Grid grid;
  std::vector<std::string> reasons;
};

Refinement refine(const std::vector<Record> &records, const Kit &kit, const CellSpec &cell) {
  Grid kitIndex = kitGrid(kit, cell);
  Grid dense = denseGrid(kit, cell);
  RefineRule rule;
  auto slewMiddles = geometricMidpoints(kitIndex.slew);
  auto loadMiddles = geometricMidpoints(kitIndex.load);
  std::vector<bool> splitSlew(slewMiddles.size()), splitLoad(loadMiddles.size());
  Refinement result;

  for (const auto &arc : cell.combinationalArcs()) {
    ArcTables tables = arcTables(records, arc, dense);
    for (const Table *table : {&tables.cellRise, &tables.cellFall, &tables.riseTransition, &tables.fallTransition}) {
      auto value = [&](double slew, double load) { return table->interpolate(slew, load); };
      for (size_t i = 0; i < slewMiddles.size(); ++i)
        for (double load : kitIndex.load)
          if (missesMidpoint(value(kitIndex.slew[i], load), value(kitIndex.slew[i + 1], load),
                             value(slewMiddles[i], load), rule))
            splitSlew[i] = true;
      for (size_t j = 0; j < loadMiddles.size(); ++j)
        for (double slew : kitIndex.slew)
          if (missesMidpoint(value(slew, kitIndex.load[j]), value(slew, kitIndex.load[j + 1]),
                             value(slew, loadMiddles[j]), rule))
            splitLoad[j] = true;
    }
  }

  for (size_t i = 0; i < kitIndex.slew.size(); ++i) {
    result.grid.slew.push_back(kitIndex.slew[i]);
    if (i < splitSlew.size() && splitSlew[i]) result.grid.slew.push_back(slewMiddles[i]);
  }
  for (size_t j = 0; j < kitIndex.load.size(); ++j) {
    result.grid.load.push_back(kitIndex.load[j]);
    if (j < splitLoad.size() && splitLoad[j]) result.grid.load.push_back(loadMiddles[j]);
  }
  return result;
}

bool sameGrid(const Grid &a, const Grid &b) {
  auto same = [](const std::vector<double> &x, const std::vector<double> &y) {
    if (x.size() != y.size()) return false;
    for (size_t i = 0; i < x.size(); ++i)
      if (std::abs(x[i] - y[i]) > 1e-5 * std::abs(y[i])) return false;
    return true;
  };
  return same(a.slew, b.slew) && same(a.load, b.load);
}

int refineCommand(const Options &options, const std::string &command) {
  Kit kit = kitFrom(options);
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), options.get("cell"));
  std::string recordsPath = options.get("records");
  auto records = readRecordsCsv(readFile(recordsPath), recordsPath);
  auto result = refine(records, kit, cell);
  std::cout << cell.shortName << ": refined grid " << result.grid.slew.size() << " slews x "
            << result.grid.load.size() << " loads\n";
  if (options.has("write")) {
    writeFile(options.get("write"), writeGridCsv(result.grid, command));
    return 0;
  }
  std::string frozenPath = options.get("check");
  Grid frozen = parseGridCsv(readFile(frozenPath), frozenPath);
  if (!sameGrid(frozen, result.grid)) {
    std::cerr << cell.shortName << ": a fresh refinement differs from " << frozenPath << "\n";
    return 1;
  }
  std::cout << cell.shortName << ": matches " << frozenPath << "\n";
  return 0;
}

int libertyCommand(const Options &options, const std::string &command) {
  Kit kit = kitFrom(options);
  std::vector<CellLiberty> cells;
  for (const auto &name : options.all("cells")) {
    CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), name);
    std::string recordsPath = options.get("records-dir") + "/" + name + "/records.csv";
    auto records = readRecordsCsv(readFile(recordsPath), recordsPath);
    std::string gridPath = options.get("grids", "tests/cases/grids") + "/" + name + ".csv";
    Grid grid = parseGridCsv(readFile(gridPath), gridPath);
    Grid kitIndex = kitGrid(kit, cell);
    cells.push_back(cellLiberty(records, kit, cell, grid, kitIndex.slew.at(2), kitIndex.load.front()));
  }
  std::string library = options.get("name", "ixsat_" + kit.header.libraryName);
  writeFile(options.get("out"), writeLiberty(library, kit, cells, command));
  return 0;
}

// Second simulations of figures that signoff compares only roughly: the step, the energy window
// and the pin capacitance.
int crosscheckCommand(const Options &options) {
  Kit kit = kitFrom(options);
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), options.get("cell"));
  std::string netlist = fs::absolute(options.get("netlist")).string();
  std::string models = modelLibrary(options);
  std::string recordsPath = options.get("records");
  auto records = readRecordsCsv(readFile(recordsPath), recordsPath);
  std::string gridPath = options.get("grids", "tests/cases/grids") + "/" + cell.shortName + ".csv";
  Grid grid = parseGridCsv(readFile(gridPath), gridPath);
  std::vector<std::string> pins = kit.pins(cell.name);
  for (const char *supply : {"VPWR", "VGND", "VPB", "VNB"}) pins.push_back(supply);
  auto clean = cleanNetlist(readFile(netlist), cell.name, pins);

  DeckSettings settings;
  settings.modelLibrary = models;
  settings.netlistPath = netlist;
  settings.ports = clean.ports;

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
  std::string cache = options.get("cache", "build/cache");
  std::string run = options.get("run");
  auto deck = buildDeck(readFile(options.get("decks", "decks") + "/comb.sp"), kit, cell, points, settings);
  auto arcResult = runSession(deck.deck, points, kit, netlist, models, run + "/arcs", cache);

  std::vector<Record> coarseRecords, fineRecords, longRecords;
  for (const auto &record : arcResult.records) {
    char prefix = record.point.id[0];
    (prefix == 'c' ? coarseRecords : prefix == 'h' ? fineRecords : longRecords).push_back(record);
  }
  auto convergence = convergenceRows(cell.shortName, coarseRecords, fineRecords);

  std::vector<CheckRow> energy;
  for (const auto &record : longRecords) {
    const Record &earlier = mainRecord(record.point);
    CheckRow cycle;
    cycle.cell = cell.shortName;
    cycle.what = "internal energy rise plus fall, window x10";
    cycle.where = record.point.related + "-" + record.point.output + " state " + std::to_string(record.point.state) +
                  ", largest load";
    auto edgeEnergy = [&](const Record &from, bool first) {
      return internalEnergy(from, first, leakageCurrent(records, levelsAfter(from.point, first), from.point.vdd));
    };
    cycle.reference = edgeEnergy(record, true) + edgeEnergy(record, false);
    cycle.value = edgeEnergy(earlier, true) + edgeEnergy(earlier, false);
    cycle.unit = "fJ";
    cycle.pass = withinPercent(cycle.value, cycle.reference, 10);
    energy.push_back(cycle);
    for (bool first : {true, false}) {
      CheckRow row;
      row.cell = cell.shortName;
      bool rises = first == record.point.outputRisesFirst;
      row.what = std::string("internal energy ") + (rises ? "rise" : "fall") + ", window x10";
      row.where = record.point.related + "-" + record.point.output + " state " + std::to_string(record.point.state) +
                  ", largest load";
      row.reference = edgeEnergy(record, first);
      row.value = edgeEnergy(earlier, first);
      row.unit = "fJ";
      row.pass = withinPercent(row.value, row.reference, 10);
      energy.push_back(row);
    }
  }

  // pin capacitance through a series resistor, against the Liberty figure
  Grid kitIndex = kitGrid(kit, cell);
  auto liberty = pinCapacitances(records, cell, kitIndex.slew.at(2), kitIndex.load.front());
  double resistance = std::stod(options.get("resistance", "20000"));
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
    point.load = point.deckLoad = kitIndex.load.front();
    const auto &cap = liberty.at(point.related);
    point.expectHigh = resistance * std::max(cap.rise, cap.fall);
    pinPoints.push_back(point);
  }
  auto pinDeck = buildPinDeck(readFile(options.get("decks", "decks") + "/pincap.sp"), kit, cell, pinPoints, settings,
                              resistance);
  auto pinResult = runSession(pinDeck.deck, pinPoints, kit, netlist, models, run + "/pins", cache);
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
    for (bool rising : {true, false}) {
      CheckRow row;
      row.cell = cell.shortName;
      row.what = std::string("capacitance ") + pin + (rising ? " rise" : " fall");
      row.where = "series resistor " + std::to_string(static_cast<int>(resistance)) + " ohm";
      row.reference = rising ? rise : fall;
      row.value = rising ? liberty.at(pin).rise : liberty.at(pin).fall;
      row.unit = "fF";
      row.pass = withinPercent(row.value, row.reference, 10);
      capacitance.push_back(row);
    }
  }

  std::ostringstream report;
  report << "## " << cell.shortName << "\n\n";
  report << "Step halving: the tables' corners at the production step against half of it (0.2% or 0.1 ps).\n\n"
         << checkTable(convergence) << "\n";
  report << "Internal energy at the largest load: the table's window against one ten times longer (10%).\n\n"
         << checkTable(energy) << "\n";
  report << "Pin capacitance: the Liberty figure against charge over swing through a series resistor (10%).\n\n"
         << checkTable(capacitance) << "\n";
  writeFile(options.get("report"), report.str());

  int failures = 0;
  for (const auto *rows : {&convergence, &energy, &capacitance})
    for (const auto &row : *rows) failures += row.pass ? 0 : 1;
  std::cout << cell.shortName << ": crosscheck " << (failures ? "FAILED" : "passed") << ", "
            << convergence.size() + energy.size() + capacitance.size() << " figures, " << failures << " outside\n";
  return failures ? 1 : 0;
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

void usage() {
  std::cerr << "usage: ixsat netlist|simulate|refine|liberty [--option value ...]\n"
               "  netlist  --cell C --in RAW --out CLEAN\n"
               "  simulate --cell C --netlist N --run DIR --records CSV [--cache DIR] [--step-divisor K]\n"
               "           [--slews S... --loads C...]\n"
               "  refine   --cell C --records CSV (--write GRID | --check GRID)\n"
               "  liberty  --cells C... --records-dir DIR --out LIB [--grids DIR] [--name NAME]\n"
               "  crosscheck --cell C --netlist N --records CSV --run DIR --report MD\n"
               "  pending  [--file signoff/pending]\n";
}

}  // namespace

int main(int argc, char **argv) {
  if (argc < 2) {
    usage();
    return 2;
  }
  std::string verb = argv[1];
  try {
    Options options = parseOptions(argc, argv, 2);
    std::string command = commandLine(argc, argv);
    if (verb == "netlist") return netlistCommand(options);
    if (verb == "simulate") return simulateCommand(options);
    if (verb == "refine") return refineCommand(options, command);
    if (verb == "liberty") return libertyCommand(options, command);
    if (verb == "crosscheck") return crosscheckCommand(options);
    if (verb == "pending") return pendingCommand(options);
    usage();
    return 2;
  } catch (const std::exception &error) {
    std::cerr << "ixsat " << verb << ": " << error.what() << "\n";
    return 1;
  }
}
