#include "holdout_check.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>

#include "files.h"
#include "fit.h"
#include "fitting.h"
#include "params.h"
#include "pending.h"
#include "points.h"

namespace ixsat {

namespace fs = std::filesystem;

namespace {

// The parked hold-out sweeps of a session, by point id.
std::map<std::string, std::vector<double>> parkedHoldout(const std::vector<Record> &records) {
  std::map<std::string, std::vector<double>> sweeps;
  for (const auto &record : records)
    if (record.point.kind == PointKind::ParkedHalf ||
        (record.point.kind == PointKind::Parked && (record.point.roles & RoleHoldout)))
      sweeps[record.point.id] = record.sweep("ipwr");
  return sweeps;
}

}  // namespace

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

// A simulated supply figure or a parked current, which ngspice repeats only to about the sixth digit.
bool measuredFromTheSupply(const std::string &path) {
  bool figure = path.find(".crowbar_") != std::string::npos || path.find(".cycle_energy") != std::string::npos;
  return (figure && path.find(".simulated") != std::string::npos) || path.find(".current") != std::string::npos;
}

bool measuredCurrent(const std::string &path) {
  return (path.find(".crowbar_peak") != std::string::npos && path.find(".simulated") != std::string::npos) ||
         path.find(".current") != std::string::npos;
}

// Equal parameter entries, numbers within rounding; the first difference is named by its path.
std::string sameJson(const nlohmann::json &a, const nlohmann::json &b, const std::string &path) {
  if (a.is_number() && b.is_number()) {
    double x = a.get<double>(), y = b.get<double>();
    // ngspice repeats delays and transitions to the digit, but a supply current or charge only to
    // the sixth, because Magic orders the coupling capacitors afresh on every extraction (IX-28)
    double relative = measuredFromTheSupply(path) ? supplyRepeat : 1e-9;
    double floor = measuredCurrent(path) ? currentResolution : 0;
    if (std::fabs(x - y) <= std::max(relative * std::max(std::fabs(x), std::fabs(y)), floor)) return "";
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

int holdoutCheck(const Kit &kit, const HoldoutCheckPlaces &where, std::ostream &out, std::ostream &err) {
  auto holdoutList = parseHoldoutCsv(readFile(where.holdoutList), where.holdoutList);
  auto cellHoldout = [&](const std::string &cell) {
    std::vector<HoldoutPoint> points;
    for (const auto &point : holdoutList)
      if (point.cell == cell) points.push_back(point);
    if (points.empty()) throw KitError(where.holdoutList + " has no hold-out point for " + cell);
    return points;
  };
  double nominal = kit.header.nomVoltage * kit.header.voltageScale;
  const std::string &paramsPath = where.params;
  auto arcs = loadParameters(readJsonFile(paramsPath), kit.header, paramsPath);
  for (const auto &arc : arcs) checkArcStates(arc, readCellSpec(where.cellsDir, arc.cell), paramsPath);
  const std::string &pendingPath = where.pending;
  auto rows = parsePending(readFile(pendingPath), pendingPath);
  auto listed = [&](const std::string &key) { return hasRow(rows, key); };

  // Hold-out records come from a cell's hold-out-only session where it has one, else from its full
  // session; where both exist, their hold-out targets must be equal.
  std::map<std::string, std::vector<Record>> recordsByFile;
  auto recordsOf = [&](const std::string &cell, const std::string &path) -> const std::vector<Record> & {
    auto found = recordsByFile.find(path);
    if (found != recordsByFile.end()) return found->second;
    return recordsByFile[path] = readCellRecords(path, readCellSpec(where.cellsDir, cell));
  };
  auto sessionFiles = [&](const std::string &cell) {
    std::vector<std::string> files;
    std::string full = where.recordsDir + "/" + cell + "/records.csv";
    if (fs::exists(full)) files.push_back(full);
    if (!where.holdoutDir.empty()) {
      std::string held = where.holdoutDir + "/" + cell + "/records.csv";
      if (fs::exists(held)) files.push_back(held);
    }
    if (files.empty()) throw RecordError(cell + ": no session records under " + where.recordsDir);
    return files;
  };

  int failures = 0;
  auto holdoutTargets = [&](const LoadedArc &arc) {
    auto files = sessionFiles(arc.cell);
    auto targetsOf = [&](const std::string &file) {
      const auto &records = recordsOf(arc.cell, file);
      if (!arc.enable()) return arcTargets(records, arc.related, arc.output, RoleHoldout, arc.states);
      for (const auto &enable : readCellSpec(where.cellsDir, arc.cell).enableArcs())
        if (enable.related == arc.related && enable.output == arc.output) return enableTargets(records, enable, RoleHoldout);
      throw KitError(arc.name() + " is no enable of " + arc.cell);
    };
    auto targets = targetsOf(files.back());
    if (files.size() == 2) {
      auto full = targetsOf(files.front());
      std::string problem = sameTargets(full, targets);
      if (!problem.empty()) {
        err << arc.name() << ": the hold-out-only session " << files.back()
                  << " differs from the full session: " << problem << "\n";
        ++failures;
      }
    }
    return targets;
  };

  // the sample's fresh fit must reproduce the committed parameters of its cells
  if (!where.fresh.empty()) {
    const std::string &freshPath = where.fresh;
    auto fresh = readJsonFile(freshPath);
    auto committed = readJsonFile(paramsPath);
    for (const auto &cell : where.sample) {
      std::map<std::string, nlohmann::json> freshArcs, committedArcs;
      for (const auto &entry : fresh.at("arcs"))
        if (entry.at("cell") == cell) freshArcs[entry.at("arc").get<std::string>()] = entry;
      for (const auto &entry : committed.at("arcs"))
        if (entry.at("cell") == cell) committedArcs[entry.at("arc").get<std::string>()] = entry;
      for (const auto &[name, entry] : committedArcs)
        if (!freshArcs.count(name)) {
          err << name << ": in " << paramsPath << " but not in the fresh fit " << freshPath << "\n";
          ++failures;
        }
      for (const auto &[name, entry] : freshArcs) {
        auto found = committedArcs.find(name);
        std::string problem = found == committedArcs.end() ? "missing from " + paramsPath
                                                           : sameJson(entry, found->second, "");
        if (problem.empty()) continue;
        err << name << ": the fresh fit does not reproduce " << paramsPath << ": " << problem << "\n";
        ++failures;
      }
      nlohmann::json freshParked = nlohmann::json::array(), committedParked = nlohmann::json::array();
      for (const auto &entry : fresh.at("parked"))
        if (entry.at("cell") == cell) freshParked.push_back(entry);
      for (const auto &entry : committed.at("parked"))
        if (entry.at("cell") == cell) committedParked.push_back(entry);
      std::string problem = sameJson(freshParked, committedParked, "parked");
      if (!problem.empty()) {
        err << cell << ": the fresh parked states do not reproduce " << paramsPath << ": " << problem << "\n";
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
      checkHoldoutComplete(targets, cellHoldout(arc.cell), nominal, name);
    } catch (const std::invalid_argument &error) {
      err << error.what() << "\n";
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
      err << name << ": " << (error.outputRises ? "rise " : "fall ") << error.figure << " at " << error.vdd
                << " V misses by " << percentText(error.percent) << " (" << error.ratio << " bounds) at "
                << error.where << "\n";
      ++failures;
    }
    if (listed("spec:model:" + name)) {
      err << pendingPath << ": spec:model:" << name << " is listed, but the arc passes and is modelled\n";
      ++failures;
    }
    if (!arc.droop && !listed("spec:droop:" + name)) {
      err << name << " misses its droop points and has no spec:droop row in " << pendingPath << "\n";
      ++failures;
    }
    if (arc.droop && listed("spec:droop:" + name)) {
      err << pendingPath << ": spec:droop:" << name << " is listed, but the arc passes its droop points\n";
      ++failures;
    }
    if (!arc.droop && !droopMissed) {
      err << name << ": params.json refuses the droop supplies, but the fresh records pass there\n";
      ++failures;
    }

    // the supply figures, each refused by params.json where it missed and listed by name
    auto supply = supplyErrors(calibratedSupplyEstimate(arc.model, arc.calibration, kit.header), targets);
    for (const char *figure : supplyFigures) {
      bool fitted = arc.supply.at(figure), between = arc.supplyDroop.at(figure);
      bool missed = false, droopMissed = false;
      for (const auto &error : supply) {
        if (error.figure != figure || error.ratio <= 1) continue;
        bool droop = betweenFittedSupplies(error.vdd, nominal);
        (droop ? droopMissed : missed) = true;
        if (droop ? !between || !fitted : !fitted) continue;
        err << name << ": " << (error.figure == "cycle_energy" ? "" : error.outputRises ? "rise " : "fall ")
            << error.figure << " at " << error.vdd << " V misses by " << percentText(error.percent) << " ("
            << error.ratio << " bounds) at " << error.where << "\n";
        ++failures;
      }
      auto rows = [&](const std::string &kind, bool passes, bool fresh, const std::string &what) {
        std::string key = "spec:" + kind + ":" + name + ":" + figure;
        if (!passes && !listed(key)) {
          err << name << " " << figure << " misses its " << what << " and has no " << key << " row in " << pendingPath
              << "\n";
          ++failures;
        }
        if (passes && listed(key)) {
          err << pendingPath << ": " << key << " is listed, but " << name << " passes its " << what << "\n";
          ++failures;
        }
        if (!passes && !fresh) {
          err << name << ": params.json refuses its " << figure << " " << what << ", but the fresh records pass\n";
          ++failures;
        }
      };
      rows("supply", fitted, missed, "hold-out points");
      if (fitted) rows("supply_droop", between, droopMissed, "droop points");
    }
  }

  // the parked-input current of every cell, in params.json or listed by name
  auto parked = loadParked(readJsonFile(paramsPath), paramsPath);
  for (const auto &name : where.cells) {
    std::vector<ParkedState> states;
    for (const auto &state : parked)
      if (state.cell == name) states.push_back(state);
    std::string key = "spec:parked:" + name;
    if (states.empty()) {
      if (!listed(key)) {
        err << name << ": no parked-input current in " << paramsPath << " and no " << key << " row in " << pendingPath
            << "\n";
        ++failures;
      }
      continue;
    }
    if (listed(key)) {
      err << pendingPath << ": " << key << " is listed, but " << paramsPath << " holds the cell's parked current\n";
      ++failures;
    }
    auto files = sessionFiles(name);
    auto errors = parkedErrors(states, recordsOf(name, files.back()));
    if (files.size() == 2 && parkedHoldout(recordsOf(name, files.front())) != parkedHoldout(recordsOf(name, files.back()))) {
      err << name << ": the parked sweeps of the hold-out-only session " << files.back()
          << " differ from the full session's\n";
      ++failures;
    }
    if (errors.empty()) {
      err << name << ": the fresh records hold no parked hold-out sweep\n";
      ++failures;
    }
    for (const auto &error : errors) {
      if (error.ratio <= 1) continue;
      err << name << ": parked current at " << error.vdd << " V misses by " << percentText(error.percent) << " ("
          << error.ratio << " bounds) at " << error.where << "\n";
      ++failures;
    }
  }
  for (const auto &name : where.cells) {
    CellSpec cell = readCellSpec(where.cellsDir, name);
    for (const auto &group : timingGroups(cell.modelArcs())) {
      std::string nameOfArc = group.name(name);
      if (modelled.count(nameOfArc) || listed("spec:model:" + nameOfArc)) continue;
      err << nameOfArc << " is missing from " << paramsPath << " and has no spec:model row in " << pendingPath
                << "\n";
      ++failures;
    }
  }
  char timing[160] = "";
  if (predictions)
    std::snprintf(timing, sizeof timing, ", %.1f us per calibrated two-edge prediction over %d points",
                  1e6 * predictionSeconds / predictions, predictions);
  out << "hold-out check: " << modelled.size() << " modelled arc(s), " << failures << " failure(s)" << timing
            << "\n";
  return failures;
}


}  // namespace ixsat
