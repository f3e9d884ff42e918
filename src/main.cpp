#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "cell.h"
#include "deck.h"
#include "grid.h"
#include "kit.h"
#include "liberty.h"
#include "netlist.h"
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

std::vector<Point> cellPoints(const Kit &kit, const CellSpec &cell) {
  Grid dense = denseGrid(kit, cell);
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

  auto points = cellPoints(kit, cell);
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

void usage() {
  std::cerr << "usage: ixsat netlist|simulate|refine|liberty [--option value ...]\n"
               "  netlist  --cell C --in RAW --out CLEAN\n"
               "  simulate --cell C --netlist N --run DIR --records CSV [--cache DIR] [--step-divisor K]\n"
               "  refine   --cell C --records CSV (--write GRID | --check GRID)\n"
               "  liberty  --cells C... --records-dir DIR --out LIB [--grids DIR] [--name NAME]\n";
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
    usage();
    return 2;
  } catch (const std::exception &error) {
    std::cerr << "ixsat " << verb << ": " << error.what() << "\n";
    return 1;
  }
}
