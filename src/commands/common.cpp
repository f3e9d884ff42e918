#include "commands/commands.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <cstdio>
#include <iostream>
#include <map>
#include <memory>
#include <set>

#include "files.h"
#include "netlist.h"

namespace ixsat::commands {

namespace fs = std::filesystem;

// One root feeds the Liberty header, the LEF and the device models, so they come from one kit.
std::string pdkRoot(const Options &options) { return kitRoot(options.get("pdk-root", ""), std::getenv("PDK_ROOT")); }

Kit kitFrom(const Options &options) { return openKit(pdkRoot(options), options.get("kit", "sky130_fd_sc_hd")); }

std::string modelLibrary(const Options &options) {
  return options.get("models", deviceModels(pdkRoot(options)));
}

double nominalSupply(const Kit &kit) { return kit.header.nomVoltage * kit.header.voltageScale; }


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
  settings.crowbar = crowbarDevices(readStageGraph(settings.netlistPath, cell), cell);
  return settings;
}

}  // namespace ixsat::commands
