#pragma once

#include <nlohmann/json.hpp>
#include <ostream>
#include <string>
#include <vector>

#include "kit.h"
#include "target.h"

namespace ixsat {

// Equal hold-out targets, as two sessions of the same points must give; the first difference is
// named, or the text is empty.
std::string sameTargets(const std::vector<Target> &first, const std::vector<Target> &second);

// Equal parameter entries, numbers within rounding; the first difference is named by its path.
// The checksums are passed over, because they follow the last digit. The simulated supply figures
// and the parked currents need only agree within supplyRepeat, and a measured current (a crowbar
// peak or a parked current) within ngspice's absolute current tolerance where that is larger: a
// crowbar peak at a fast edge is the opposing devices' leakage, a fraction of a pA, which two
// extractions of inv_8 gave up to 6.1e-17 A apart (0.03%).
constexpr double supplyRepeat = 1e-4;
constexpr double currentResolution = 1e-12;   // A, ngspice's default ABSTOL, which our decks keep
bool measuredFromTheSupply(const std::string &path);
bool measuredCurrent(const std::string &path);
std::string sameJson(const nlohmann::json &a, const nlohmann::json &b, const std::string &path);

// What a hold-out check reads.
struct HoldoutCheckPlaces {
  std::string params;                  // the parameter file judged
  std::vector<std::string> cells;      // every characterised cell
  std::string cellsDir = "cells";
  std::string recordsDir;              // full sessions, CELL/records.csv
  std::string holdoutDir;              // hold-out-only sessions, or empty
  std::string holdoutList = "tests/cases/holdout.csv";
  std::string pending = "signoff/pending";
  std::string fresh;                   // a fresh fit that must reproduce the sample's arcs, or empty
  std::vector<std::string> sample;     // the cells of that fresh fit
};

// Every arc in params.json must pass its hold-out grid again on fresh records, every arc left out
// must stand in the pending list by name, and nothing stale may stand there. Where a cell has a
// full and a hold-out-only session, their hold-out targets must be equal. Each failure is a line on
// err, the summary a line on out. Returns the number of failures.
int holdoutCheck(const Kit &kit, const HoldoutCheckPlaces &where, std::ostream &out, std::ostream &err);

}  // namespace ixsat
