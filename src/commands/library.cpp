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
#include "points.h"
#include "sta_report.h"
#include "techmap.h"

namespace ixsat::commands {

CellLiberty cellFromRecords(const Kit &kit, const Options &options, const std::string &name) {
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), name);
  std::string recordsPath = options.get("records-dir") + "/" + name + "/records.csv";
  auto all = readCellRecords(recordsPath, cell);
  auto records = withRole(all, RoleLiberty);
  Grid grid = frozenGrid(options, name);
  Grid kitIndex = kitGrid(kit, cell, grid.ownCapacitance);
  // pin capacitance from the kit's third slew (53 ps) at the smallest load, where the output
  // edge follows the input closely enough to bring its Miller charge into the swing
  auto liberty = cellLiberty(records, kit, cell, grid, kitIndex.slew.at(2), kitIndex.load.front(),
                             withRole(all, RoleHoldout));
  for (const auto &[group, check] : liberty.threeStateChecks)
    std::printf("%s %s: %s, %d of %d hold-out figures within 5%% or 2 ps, worst %+.2f%% (%.2f bounds) at %s\n",
                name.c_str(), group.c_str(), check.pass ? "written" : "LEFT OUT", check.within, check.count,
                check.percent, check.ratio, check.where.c_str());
  return liberty;
}

std::string libraryName(const Options &options, const Kit &kit) {
  return options.get("name", "ixsat_" + kit.header.libraryName);
}

int libertyCommand(const Options &options, const std::string &command) {
  Kit kit = kitFrom(options);
  std::vector<CellLiberty> cells;
  for (const auto &name : options.all("cells")) cells.push_back(cellFromRecords(kit, options, name));
  writeFile(options.get("out"), writeLiberty(libraryName(options, kit), kit, cells, command));
  if (options.has("states")) writeFile(options.get("states"), stateTable(cells, command));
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
int crosscheckCommand(const Options &options, const std::string &) {
  Kit kit = kitFrom(options);
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), options.get("cell"));
  DeckSettings settings = deckSettings(kit, cell, options);
  auto all = readCellRecords(options.get("records"), cell);
  auto records = withRole(all, RoleLiberty);
  std::vector<Record> parked;
  for (const auto &record : all)
    if (record.point.kind == PointKind::Parked) parked.push_back(record);
  Grid grid = frozenGrid(options, cell.shortName);
  std::string pendingPath = options.get("pending", "signoff/pending");
  CrosscheckPlaces where{options.get("decks", "decks"), options.get("run"), options.get("cache", "build/cache"),
                         options.get("liberty"), options.number("resistance", 20000), options.get("params")};
  auto result = crosscheckCell(kit, cell, settings, records, parked, grid,
                               parsePending(readFile(pendingPath), pendingPath), where);
  writeFile(options.get("report"), result.report);
  std::cout << cell.shortName << ": crosscheck " << (result.failures ? "FAILED" : "passed") << ", " << result.figures
            << " figures, " << result.failures << " outside\n";
  return result.failures ? 1 : 0;
}

// OpenSTA's delay of one arc, read from its report_dcalc with our library, against a direct ngspice
// run of the extracted cell at the same slew and total load, within 5% or 2 ps on both input edges.
int dcalcCheckCommand(const Options &options, const std::string &) {
  Kit kit = kitFrom(options);
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), options.get("cell"));
  std::string pin = options.get("pin"), recordsPath = options.get("records"), reportPath = options.get("report");
  const Record *record = nullptr;
  auto records = readCellRecords(recordsPath, cell);
  for (const auto &candidate : records) {
    if (candidate.point.kind != PointKind::Transition || candidate.point.related != pin) continue;
    if (record) throw RecordError(recordsPath + ": more than one point of " + pin);
    record = &candidate;
  }
  if (!record) throw RecordError(recordsPath + ": no point of " + pin);
  const Point &point = record->point;

  auto delays = parseDcalcReport(readFile(reportPath), reportPath);
  int failures = 0;
  for (bool inputRises : {true, false}) {
    bool outputRises = inputRises == point.outputRisesFirst;
    const DcalcDelay *found = nullptr;
    for (const auto &delay : delays)
      if (delay.from == pin && delay.to == point.output && delay.fromRises == inputRises && delay.toRises == outputRises)
        found = &delay;
    std::string edge = std::string(inputRises ? "rising" : "falling") + " " + pin;
    if (!found) throw KitError(reportPath + ": no delay of the " + edge + " to " + point.output);
    auto comparison = compareDelay(inputRises, found->delay * kit.header.timeScale,
                                   record->field(inputRises ? "d_r" : "d_f"), 5, 2e-12);
    std::printf("%s %s: OpenSTA %.4f ps, ngspice %.4f ps, %+.2f%%, slew %.4g ps, load %.4g fF: %s\n",
                cell.shortName.c_str(), edge.c_str(), comparison.sta * 1e12, comparison.ngspice * 1e12,
                100 * (comparison.sta / comparison.ngspice - 1), point.slew * 1e12, point.load * 1e15,
                comparison.within ? "within 5% or 2 ps" : "OUTSIDE 5% or 2 ps");
    failures += comparison.within ? 0 : 1;
  }
  return failures ? 1 : 0;
}

// Yosys's gate types as cells of the written library, for techmap after abc -g; each choice is
// printed as it goes into the map.
int techmapCommand(const Options &options, const std::string &command) {
  auto cells = libraryCells(readLibertyFile(options.get("liberty")));
  auto gates = options.has("gates") ? options.all("gates") : defaultTechmapGates();
  auto mappings = mapGates(cells, gates);
  writeFile(options.get("out"), writeTechmap(mappings, cells, command));
  for (const auto &mapping : mappings) std::cout << mappingText(mapping) << "\n";
  return 0;
}

}  // namespace ixsat::commands
