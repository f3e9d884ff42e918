#include "commands/commands.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <memory>
#include <set>

#include "crosscheck.h"
#include "files.h"
#include "netlist.h"
#include "params.h"
#include "session.h"
#include "path_files.h"
#include "path.h"
#include "calculator.h"
#include "liberty_writer.h"
#include "points.h"
#include "sta_report.h"
#include "techmap.h"

namespace ixsat::commands {

namespace fs = std::filesystem;

CellLiberty cellFromRecords(const Kit &kit, const Options &options, const std::string &name) {
  CellSpec cell = readCellSpec(options.get("cells-dir", "cells"), name);
  std::string recordsPath = options.get("records-dir") + "/" + name + "/records.csv";
  auto all = readCellRecords(recordsPath, cell);
  auto records = withRole(all, RoleLiberty);
  Grid grid = frozenGrid(options, name);
  Grid kitIndex = kitGrid(kit, cell, grid.ownCapacitance);
  auto place = capacitancePoint(kitIndex);
  auto liberty = cellLiberty(records, kit, cell, grid, place.slew, place.load, withRole(all, RoleHoldout));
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
                         options.get("liberty"), options.get("params")};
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

// PATH CHECK

namespace {

std::string picoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.2f", seconds * 1e12);
  return text;
}

std::string percentOff(double value, double reference) {
  char text[32];
  std::snprintf(text, sizeof text, "%+.2f%%", 100 * (value - reference) / std::fabs(reference));
  return text;
}

}  // namespace

// The six-cell path timed by OpenSTA with our Liberty and SPEF and with our SDF, against the same
// path in ngspice from the extracted netlists, once per path edge and input slew; the model's own
// path beside. Every file it writes goes under --out.
int pathcheckCommand(const Options &options, const std::string &command) {
  Kit kit = kitFrom(options);
  const double percent = 10, vdd = nominalSupply(kit);
  const int limit = 300;   // seconds for one OpenSTA run of a path of a few stages
  std::string stagesPath = options.get("stages"), out = options.get("out"), libraryPath = options.get("liberty");
  auto stages = parsePathStages(readFile(stagesPath), stagesPath);
  auto library = readLibertyFile(libraryPath);
  std::string statesPath = options.get("states");
  auto states = parseStateTable(readFile(statesPath), statesPath);

  std::map<std::string, PathCell> cells;
  std::map<std::string, std::vector<std::string>> ports;
  std::map<std::string, std::string> netlists;
  for (const auto &stage : stages) {
    if (cells.count(stage.cell)) continue;
    CellSpec spec = readCellSpec(options.get("cells-dir", "cells"), stage.cell);
    cells[stage.cell] = {spec, readWrittenCell(library, spec.name)};
    std::string netlist = fs::absolute(options.get("extract-dir", "build/extract") + "/" + spec.name + ".spice").string();
    ports[stage.cell] = cleanNetlist(readFile(netlist), spec.name, portsToCheck(kit, spec)).ports;
    netlists[stage.cell] = netlist;
  }

  // the netlist and its wires, the same on every run
  const std::string top = "ixsat_path";
  writeFile(out + "/path.v", "// generated by: " + command + "\n" + pathVerilog(top, stages, cells));
  std::vector<SpefNet> nets;
  for (size_t k = 0; k < stages.size(); ++k) {
    SpefNet net{pathNet(stages, k), stages[k].wire, {{stages[k].instance, stages[k].output}}};
    if (k + 1 < stages.size()) net.connections.push_back({stages[k + 1].instance, stages[k + 1].input});
    else net.connections.push_back({"", "out"});
    nets.push_back(net);
  }
  writeFile(out + "/path.spef", writeSpef(top, nets));

  // the model's arcs, where params.json holds them
  std::string paramsPath = options.get("params", "model/params.json");
  Calculator calculator(paramsPath, kit.header, options.get("cells-dir", "cells"));

  std::string deckTemplate = readFile(options.get("decks", "decks") + "/path.sp");
  std::ostringstream report, runs;
  int failures = 0;
  std::vector<std::string> missingArcs;
  for (double slew : options.numbers("slews"))
    for (bool rises : {true, false}) {
      std::string name = std::string(rises ? "rise" : "fall") + "_" + picoseconds(slew) + "ps";
      auto points = propagatePath(stages, cells, states, rises, slew);

      // ties, SDF and the transistor-level run
      std::string cases;
      for (const auto &point : points)
        for (const auto &[pin, level] : point.ties)
          cases += "set_case_analysis " + std::string(level ? "1" : "0") + " [get_ports tie_" + point.stage.instance +
                   "_" + pin + "]\n";
      writeFile(out + "/" + name + ".cases.tcl", cases);
      std::vector<SdfPath> iopaths;
      for (const auto &point : points)
        iopaths.push_back({point.stage.instance, cells.at(point.stage.cell).spec.name, point.stage.input,
                           point.stage.output, point.rise, point.fall});
      writeFile(out + "/" + name + ".sdf", writeSdf(top, 1e-12, iopaths));
      auto deck = pathDeck(deckTemplate, kit, points, ports, netlists, modelLibrary(options), vdd);
      std::string runDir = out + "/" + name;
      auto run = parsePathRun(runHandDeck(deck, runDir), points.size(), runDir + "/hand.log");

      // OpenSTA on the SPEF, then on the SDF
      std::map<std::string, std::string> environment = {
          {"IXSAT_LIBERTY", libraryPath}, {"IXSAT_NETLIST", out + "/path.v"}, {"IXSAT_TOP", top},
          {"IXSAT_SPEF", out + "/path.spef"}, {"IXSAT_CASES", out + "/" + name + ".cases.tcl"},
          {"IXSAT_INPUT", "in"}, {"IXSAT_OUTPUT", "out"}, {"IXSAT_SLEW", std::to_string(slew / kit.header.timeScale)},
          {"IXSAT_EDGE", rises ? "rise" : "fall"}};
      std::string sta = programOnPath("sta");
      auto spefReport = parsePathReport(runPathSta(sta, "sta/path.tcl", environment, out + "/" + name + ".spef.log", limit),
                                        name + ".spef.log");
      environment.erase("IXSAT_SPEF");
      environment["IXSAT_SDF"] = out + "/" + name + ".sdf";
      auto sdfReport = parsePathReport(runPathSta(sta, "sta/path.tcl", environment, out + "/" + name + ".sdf.log", limit),
                                       name + ".sdf.log");
      double timeScale = kit.header.timeScale;

      std::vector<PathRow> rows = {totalRow("OpenSTA, Liberty and SPEF", spefReport.arrival * timeScale, run, percent)};
      auto stageRows = sdfRows(points, run, percent);
      rows.insert(rows.end(), stageRows.begin(), stageRows.end());
      rows.push_back(totalRow("OpenSTA, SDF", sdfReport.arrival * timeScale, run, percent));

      // the model's path, stage by stage from its own transitions
      double modelDelay = 0, modelSlew = slew;
      bool modelled = true;
      for (const auto &point : points) {
        Question question{point.stage.cell, point.stage.input, point.sense, point.outputRises, modelSlew, point.load, vdd};
        question.output = point.stage.output;
        try {
          auto answer = calculator.answer(question);
          modelDelay += answer.delay.value;
          modelSlew = answer.transition.value;
        } catch (const std::invalid_argument &error) {
          modelled = false;
          std::string arc = point.stage.cell + " " + point.stage.input + " to " + point.stage.output;
          if (std::find(missingArcs.begin(), missingArcs.end(), arc) == missingArcs.end())
            missingArcs.push_back(arc + " (" + error.what() + ")");
          break;
        }
      }

      report << "\n### Input " << (rises ? "rising" : "falling") << ", slew " << picoseconds(slew) << " ps\n\n";
      std::string ties;
      for (const auto &point : points) {
        ties += (ties.empty() ? "" : "; ") + point.stage.instance + " (" + point.stage.cell + ") ";
        ties += point.ties.empty() ? "-" : SideState{point.ties}.label();
      }
      report << "Ties: " << ties << ".\n\n";
      report << "| figure | where | ngspice, ps | ours, ps | difference | within 10% |\n|---|---|---|---|---|---|\n";
      for (const auto &row : rows) {
        report << "| " << row.what << " | " << row.where << " | " << picoseconds(row.reference) << " | "
               << picoseconds(row.value) << " | " << percentOff(row.value, row.reference) << " | "
               << (row.pass ? "yes" : "NO") << " |\n";
        failures += row.pass ? 0 : 1;
      }
      report << "| model, stage by stage (a report) | in to out | " << picoseconds(run.delay) << " | "
             << (modelled ? picoseconds(modelDelay) : "not modelled") << " | "
             << (modelled ? percentOff(modelDelay, run.delay) : "") << " | |\n";
      runs << name << ": ngspice " << picoseconds(run.delay) << " ps, OpenSTA " << picoseconds(spefReport.arrival * timeScale)
           << " ps, SDF " << picoseconds(sdfReport.arrival * timeScale) << " ps\n";
    }

  std::ostringstream text;
  text << "Made by `" << command << "`.\n\n";
  text << "The path of " << stagesPath << " is timed by OpenSTA with our Liberty and the SPEF of its wires, and with "
          "the SDF that our tables give at each stage's slew and load, against the same path in ngspice from the "
          "extracted netlists. Each stage's side inputs are tied where its table was written from, for the edge it "
          "sees.\n";
  text << report.str();
  if (!missingArcs.empty()) {
    text << "\nThe model's path is not given where params.json lacks an arc: ";
    for (size_t i = 0; i < missingArcs.size(); ++i) text << (i ? "; " : "") << missingArcs[i];
    text << ".\n";
  }
  writeFile(options.get("report"), text.str());
  std::cout << runs.str() << "path check " << (failures ? "FAILED" : "passed") << ", " << failures << " outside 10%\n";
  return failures ? 1 : 0;
}

}  // namespace ixsat::commands
