#include "parked.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>

#include "error.h"

namespace ixsat {

namespace {

bool near(double a, double b, double relative) {
  return std::fabs(a - b) <= relative * std::max(std::fabs(a), std::fabs(b));
}

// The sweep's current at a level fraction, linear between its levels.
double alongSweep(const ParkedSweep &sweep, double level) {
  size_t intervals = sweep.current.size() - 1;
  double position = level * static_cast<double>(intervals);
  size_t low = std::min(static_cast<size_t>(std::floor(position)), intervals - 1);
  double weight = position - static_cast<double>(low);
  return (1 - weight) * sweep.current[low] + weight * sweep.current[low + 1];
}

}  // namespace

std::string parkedLevelText(double level, double vdd) {
  char text[64];
  std::snprintf(text, sizeof text, "level %.4f of %.4g V", level, vdd);
  return text;
}

std::string ParkedState::label() const { return SideState{levels}.label(); }

double parkedCurrent(const ParkedState &state, double level, double vdd) {
  if (state.sweeps.empty()) throw std::invalid_argument(state.cell + " " + state.pin + ": no parked sweep");
  if (!(level >= 0 && level <= 1)) throw std::invalid_argument("a parked level is a fraction of the supply, 0 to 1");
  const auto &sweeps = state.sweeps;
  double low = sweeps.front().vdd, high = sweeps.back().vdd;
  if (!(vdd >= low * (1 - 1e-9) && vdd <= high * (1 + 1e-9))) {
    char text[160];
    std::snprintf(text, sizeof text, "supply %.6g V is outside the parked sweeps' %.6g to %.6g V", vdd, low, high);
    throw std::invalid_argument(text);
  }
  size_t upper = 1;
  while (upper + 1 < sweeps.size() && sweeps[upper].vdd < vdd) ++upper;
  if (sweeps.size() == 1 || near(vdd, sweeps[upper - 1].vdd, 1e-9)) return alongSweep(sweeps[upper - 1], level);
  if (near(vdd, sweeps[upper].vdd, 1e-9)) return alongSweep(sweeps[upper], level);
  double below = alongSweep(sweeps[upper - 1], level), above = alongSweep(sweeps[upper], level);
  if (!(below > 0 && above > 0))
    throw std::invalid_argument(state.cell + " " + state.pin + " at " + state.label() + ": the sweeps read no current " +
                                "from VPWR at " + parkedLevelText(level, vdd));
  double weight = (vdd - sweeps[upper - 1].vdd) / (sweeps[upper].vdd - sweeps[upper - 1].vdd);
  return std::exp((1 - weight) * std::log(below) + weight * std::log(above));
}

ParkedAnswer parkedAnswer(const std::vector<ParkedState> &states, const std::string &cell, const std::string &pin,
                          double level, double vdd) {
  ParkedAnswer answer;
  for (const auto &state : states) {
    if (state.cell != cell || state.pin != pin) continue;
    double current = parkedCurrent(state, level, vdd);
    if (!answer.state || current > answer.current) {
      answer.current = current;
      answer.state = &state;
    }
  }
  if (!answer.state)
    throw std::invalid_argument("no parked-input current for " + cell + " pin " + pin +
                                ": the cell is not characterised or its parked current missed (see signoff/pending)");
  return answer;
}

double parkedBound(double simulated) { return std::max(0.10 * std::fabs(simulated), 1e-6); }

nlohmann::json parkedToJson(const ParkedState &state) {
  nlohmann::json sweeps = nlohmann::json::array();
  for (const auto &sweep : state.sweeps) sweeps.push_back({{"vdd", sweep.vdd}, {"current", sweep.current}});
  return {{"cell", state.cell}, {"pin", state.pin}, {"levels", state.levels}, {"sweeps", sweeps}};
}

ParkedState parkedFromJson(const nlohmann::json &json) {
  ParkedState state;
  try {
    state.cell = json.at("cell").get<std::string>();
    state.pin = json.at("pin").get<std::string>();
    state.levels = json.at("levels").get<std::map<std::string, bool>>();
    for (const auto &sweep : json.at("sweeps")) {
      ParkedSweep entry{sweep.at("vdd").get<double>(), sweep.at("current").get<std::vector<double>>()};
      if (entry.current.size() < 2 || !(entry.vdd > 0))
        throw KitError("a parked sweep of " + state.cell + " " + state.pin + " has no levels or no supply");
      if (!state.sweeps.empty() && !(entry.vdd > state.sweeps.back().vdd))
        throw KitError("the parked sweeps of " + state.cell + " " + state.pin + " do not ascend in supply");
      state.sweeps.push_back(entry);
    }
  } catch (const nlohmann::json::exception &error) {
    throw KitError(std::string("parked: ") + error.what());
  }
  if (state.sweeps.empty()) throw KitError("parked: " + state.cell + " " + state.pin + " holds no sweep");
  return state;
}

}  // namespace ixsat
