#include "commands/commands.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <memory>
#include <set>

#include "files.h"
#include "fitting.h"
#include "holdout_check.h"
#include "playback_check.h"
#include "points.h"

namespace ixsat::commands {

// MODEL

int fitCommand(const Options &options, const std::string &command) {
  Kit kit = kitFrom(options);
  FitSettings settings;
  settings.maxEvaluations = options.count("max-evaluations", settings.maxEvaluations);
  settings.crowbarShare = options.number("crowbar-share", settings.crowbarShare);
  std::vector<CellFitInput> cells;
  for (const auto &name : options.all("cells")) {
    CellFitInput input;
    input.cell = readCellSpec(options.get("cells-dir", "cells"), name);
    input.recordsPath = options.get("records-dir") + "/" + name + "/records.csv";
    input.records = readCellRecords(input.recordsPath, input.cell);
    input.graph = readStageGraph(options.get("extract-dir", "build/extract") + "/" + input.cell.name + ".spice",
                                 input.cell);
    input.holdout = holdoutFor(options, name);
    cells.push_back(std::move(input));
  }
  auto fits = fitArcs(kit.header, cells, settings);
  auto parked = parkedCells(cells);
  std::cout << fitSummary(fits);
  for (const auto &cell : parked)
    std::cout << cell.cell << ": parked current " << (cell.pass ? "passes" : "misses") << "\n";

  auto params = parameterFile(fits, parked, kit.header, command, options.get("records-commit", ""));
  writeFile(options.get("out"), params.dump() + "\n");
  if (options.has("errors")) writeFile(options.get("errors"), errorTable(fits, kit.header));
  if (options.has("report")) writeFile(options.get("report"), holdoutReport(fits, command, nominalSupply(kit)));
  if (options.has("supply-report"))
    writeFile(options.get("supply-report"), supplyReport(fits, parked, command, nominalSupply(kit)));
  return 0;
}

int holdoutCheckCommand(const Options &options, const std::string &) {
  Kit kit = kitFrom(options);
  HoldoutCheckPlaces where;
  where.params = options.get("params");
  where.cells = options.all("cells");
  where.cellsDir = options.get("cells-dir", "cells");
  where.recordsDir = options.get("records-dir");
  where.holdoutDir = options.get("holdout-dir", "");
  where.holdoutList = options.get("holdout", "tests/cases/holdout.csv");
  where.pending = options.get("pending", "signoff/pending");
  if (options.has("fresh")) {
    where.fresh = options.get("fresh");
    where.sample = options.all("sample");
  }
  return holdoutCheck(kit, where, std::cout, std::cerr) ? 1 : 0;
}

int playbackCommand(const Options &options, const std::string &command) {
  KitHeader header = openKitHeader(pdkRoot(options), options.get("kit", "sky130_fd_sc_hd"));
  std::string params = options.get("params", "model/params.json");
  std::string deck = options.get("decks", "decks") + "/playback.sp";
  if (options.has("write") || options.has("cell")) {
    if (!options.has("write") || !options.has("cell")) throw OptionError("playback: --write and --cell go together");
    if (options.has("cells")) throw OptionError("playback: --write writes one --cell, not --cells");
    std::string cell = options.get("cell");
    auto arcs = readParameters(readJsonFile(params), params);
    for (const auto &arc : arcs)
      if (arc.cell == cell) checkArc(arc, header, params);
    writeFile(options.get("write"), playbackFile(readFile(deck, "playback deck template"), arcs, cell, command, params));
    return 0;
  }

  PlaybackPlaces where;
  where.params = params;
  where.cells = options.all("cells");
  where.cellsDir = options.get("cells-dir", "cells");
  where.recordsDir = options.get("records-dir");
  where.holdoutDir = options.get("holdout-dir", "");
  where.holdoutList = options.get("holdout", "tests/cases/holdout.csv");
  where.pending = options.get("pending", "signoff/pending");
  where.deck = deck;
  where.runDir = options.get("run");
  where.report = options.get("report");
  where.recordsRun = options.get("records-run", "");
  where.run = "`" + command + "`" + (options.has("commit") ? " on commit " + options.get("commit") : "");
  return playbackCheck(header, where, PlaybackSettings{}, std::cout, std::cerr) ? 1 : 0;
}

}  // namespace ixsat::commands
