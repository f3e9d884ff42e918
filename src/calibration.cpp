#include "calibration.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>
#include <set>
#include <string>

#include "parallel.h"

namespace ixsat {

namespace {

constexpr Figure allFigures[] = {Figure::DelayFall,         Figure::DelayRise,         Figure::TransitionFall,
                                 Figure::TransitionRise,    Figure::CrowbarEnergyFall, Figure::CrowbarEnergyRise,
                                 Figure::CrowbarPeakFall,   Figure::CrowbarPeakRise,   Figure::CycleEnergy};

constexpr double sameValue = 1e-6;        // relative, grouping of supplies and index values
constexpr double rangeTolerance = 1e-9;   // relative, ends of the fitted ranges
constexpr double coreRelative = 1e-9;     // rounding allowed on the core's stored values
constexpr double coreAbsolute = 1e-18;    // s

int slot(Figure figure) { return static_cast<int>(figure); }
bool outputRises(Figure figure) {
  return figure == Figure::DelayRise || figure == Figure::TransitionRise || figure == Figure::CrowbarEnergyRise ||
         figure == Figure::CrowbarPeakRise;
}

bool near(double a, double b, double relative) {
  return std::fabs(a - b) <= relative * std::max(std::fabs(a), std::fabs(b));
}

std::string describe(double vdd, double slew, double load) {
  char text[120];
  std::snprintf(text, sizeof text, "slew %.6g ps, load %.6g fF at %.6g V", slew * 1e12, load * 1e15, vdd);
  return text;
}

double simulatedOf(const Target &target, Figure figure) {
  switch (figure) {
    case Figure::DelayFall: return target.delayFall;
    case Figure::DelayRise: return target.delayRise;
    case Figure::TransitionFall: return target.transitionFall;
    case Figure::TransitionRise: return target.transitionRise;
    case Figure::CrowbarEnergyFall: return target.crowbarEnergyFall;
    case Figure::CrowbarEnergyRise: return target.crowbarEnergyRise;
    case Figure::CrowbarPeakFall: return target.crowbarPeakFall;
    case Figure::CrowbarPeakRise: return target.crowbarPeakRise;
    case Figure::CycleEnergy: return target.supplyFall + target.supplyRise;
  }
  return NAN;
}

// An edge's own figure from its run of the core; the cycle energy needs both edges.
double valueOf(const Prediction &prediction, Figure figure, double vdd) {
  switch (figure) {
    case Figure::DelayFall:
    case Figure::DelayRise: return prediction.delay;
    case Figure::TransitionFall:
    case Figure::TransitionRise: return prediction.transition;
    case Figure::CrowbarEnergyFall:
    case Figure::CrowbarEnergyRise: return vdd * prediction.crowbarCharge;
    case Figure::CrowbarPeakFall:
    case Figure::CrowbarPeakRise: return prediction.crowbarPeak;
    case Figure::CycleEnergy: break;
  }
  return NAN;
}

double cycleEnergyOf(const ArcModel &model, const Prediction &fall, const Prediction &rise, double load, double vdd) {
  return cycleCapacitance(model, load) * vdd * vdd + vdd * (fall.crowbarCharge + rise.crowbarCharge);
}

// Every figure of the core at one point, or nothing when either edge is missing.
std::optional<std::array<double, figureCount>> coreFigures(const ArcModel &model, const KitHeader &header, double vdd,
                                                           double slew, double load) {
  auto fall = predict(model, stimulusFor(header, vdd, slew, load, false), false);
  auto rise = predict(model, stimulusFor(header, vdd, slew, load, true), true);
  if (!fall.valid || !rise.valid) return std::nullopt;
  std::array<double, figureCount> figures{};
  for (Figure figure : allFigures)
    figures[slot(figure)] = figure == Figure::CycleEnergy ? cycleEnergyOf(model, fall, rise, load, vdd)
                                                          : valueOf(outputRises(figure) ? rise : fall, figure, vdd);
  return figures;
}

// GRID FROM TARGETS

std::vector<double> distinct(std::vector<double> values) {
  std::sort(values.begin(), values.end());
  std::vector<double> index;
  for (double value : values)
    if (index.empty() || !near(value, index.back(), sameValue)) index.push_back(value);
  return index;
}

size_t position(const std::vector<double> &index, double value) {
  for (size_t i = 0; i < index.size(); ++i)
    if (near(value, index[i], sameValue)) return i;
  return index.size();
}

void checkTarget(const Target &target) {
  bool usable = std::isfinite(target.vdd) && target.vdd > 0 && std::isfinite(target.slew) && target.slew > 0 &&
                std::isfinite(target.load) && target.load > 0;
  for (Figure figure : allFigures) usable = usable && std::isfinite(simulatedOf(target, figure));
  if (!usable) throw CalibrationError("fit target " + target.id + " has a missing or non-positive coordinate or figure");
}

// The targets of one supply on their slew x load grid, row-major; a point missing or held twice
// throws.
std::vector<const Target *> fitGrid(const std::vector<const Target *> &targets, CalibratedSupply &supply) {
  supply.vdd = targets.front()->vdd;
  std::vector<double> slews, loads;
  for (const Target *target : targets) {
    slews.push_back(target->slew);
    loads.push_back(target->load);
  }
  supply.slews = distinct(slews);
  supply.loads = distinct(loads);

  size_t columns = supply.loads.size();
  std::vector<const Target *> cells(supply.slews.size() * columns, nullptr);
  for (const Target *target : targets) {
    size_t row = position(supply.slews, target->slew), column = position(supply.loads, target->load);
    const Target *&cell = cells[row * columns + column];
    if (cell)
      throw CalibrationError("the fit grid holds " + describe(supply.vdd, target->slew, target->load) + " twice (" +
                             cell->id + " and " + target->id + ")");
    cell = target;
  }
  for (size_t i = 0; i < cells.size(); ++i)
    if (!cells[i])
      throw CalibrationError("the fit grid has no point at " +
                             describe(supply.vdd, supply.slews[i / columns], supply.loads[i % columns]));
  return cells;
}

// The fit targets grouped by supply, ascending.
std::vector<std::vector<const Target *>> bySupply(const std::vector<Target> &fitTargets) {
  if (fitTargets.empty()) throw CalibrationError("no fit targets to calibrate on");
  std::vector<std::vector<const Target *>> groups;
  for (const Target &target : fitTargets) {
    checkTarget(target);
    auto group = std::find_if(groups.begin(), groups.end(),
                              [&](const auto &members) { return near(members.front()->vdd, target.vdd, sameValue); });
    if (group == groups.end())
      groups.push_back({&target});
    else
      group->push_back(&target);
  }
  std::sort(groups.begin(), groups.end(),
            [](const auto &a, const auto &b) { return a.front()->vdd < b.front()->vdd; });
  return groups;
}

// The core is evaluated at the index values, the ones a question at the point will carry.
CalibratedSupply calibrateSupply(const std::vector<const Target *> &targets, const ArcModel &model,
                                 const KitHeader &header) {
  CalibratedSupply supply;
  auto cells = fitGrid(targets, supply);
  size_t columns = supply.loads.size();
  for (auto &table : supply.simulated) table.resize(cells.size());
  for (auto &table : supply.core) table.resize(cells.size());
  for (size_t i = 0; i < cells.size(); ++i) {
    double slew = supply.slews[i / columns], load = supply.loads[i % columns];
    auto core = coreFigures(model, header, supply.vdd, slew, load);
    if (!core) throw CalibrationError("the core gives no edge at fit point " + describe(supply.vdd, slew, load));
    for (Figure figure : allFigures) {
      supply.simulated[slot(figure)][i] = simulatedOf(*cells[i], figure);
      supply.core[slot(figure)][i] = (*core)[slot(figure)];
    }
  }
  return supply;
}

// INTERPOLATION

struct Bracket {
  size_t low = 0, high = 0;
  double weight = 0;   // of high
};

// The value must already lie inside the index, within the range tolerance.
Bracket bracket(const std::vector<double> &index, double value, bool logarithmic) {
  Bracket result;
  if (index.size() < 2) return result;
  double clamped = std::min(std::max(value, index.front()), index.back());
  size_t above = static_cast<size_t>(std::upper_bound(index.begin(), index.end(), clamped) - index.begin());
  result.low = std::min(above - 1, index.size() - 2);
  result.high = result.low + 1;
  double low = index[result.low], high = index[result.high];
  result.weight = logarithmic ? (std::log(clamped) - std::log(low)) / (std::log(high) - std::log(low))
                              : (clamped - low) / (high - low);
  return result;
}

// where is the supply the index belongs to, or zero for the supplies themselves.
void checkInside(const char *name, const char *unit, double value, const std::vector<double> &index, double where) {
  double low = index.front(), high = index.back();
  if (value >= low * (1 - rangeTolerance) && value <= high * (1 + rangeTolerance)) return;
  char text[240];
  std::snprintf(text, sizeof text, "%s %.10g %s is outside the fitted range %.10g to %.10g %s", name, value, unit, low,
                high, unit);
  std::string message = text;
  if (where > 0) {
    std::snprintf(text, sizeof text, " at %.6g V", where);
    message += text;
  }
  throw std::invalid_argument(message);
}

// The largest magnitude a record of a figure can have: 1 us for a time, 1 nJ for an energy, 1 A for
// a peak, each far past any cell of the library at its largest slew and load.
double plausibleLimit(Figure figure) {
  switch (figure) {
    case Figure::CrowbarEnergyFall:
    case Figure::CrowbarEnergyRise:
    case Figure::CycleEnergy: return 1e-9;
    case Figure::CrowbarPeakFall:
    case Figure::CrowbarPeakRise: return 1;
    default: return 1e-6;
  }
}

// The residual, or with the core left out the simulated value itself.
double residualAt(const CalibratedSupply &supply, Figure figure, double slew, double load, bool subtractCore = true) {
  checkInside("slew", "s", slew, supply.slews, supply.vdd);
  checkInside("load", "F", load, supply.loads, supply.vdd);

  Bracket row = bracket(supply.slews, slew, true), column = bracket(supply.loads, load, true);
  const auto &simulated = supply.simulated[slot(figure)];
  const auto &core = supply.core[slot(figure)];
  size_t columns = supply.loads.size();
  auto corner = [&](size_t i, size_t j) {
    return simulated.at(i * columns + j) - (subtractCore ? core.at(i * columns + j) : 0.0);
  };

  // Weights rather than differences, so a fit point returns its own residual exactly.
  double t = row.weight, u = column.weight;
  return (1 - t) * (1 - u) * corner(row.low, column.low) + (1 - t) * u * corner(row.low, column.high) +
         t * (1 - u) * corner(row.high, column.low) + t * u * corner(row.high, column.high);
}

// JSON READING

const nlohmann::json &member(const nlohmann::json &object, const char *key, const std::string &path) {
  if (!object.is_object()) throw CalibrationError("calibration: " + path + " is not an object");
  auto found = object.find(key);
  if (found == object.end()) throw CalibrationError("calibration: key " + path + "." + key + " is missing");
  return *found;
}

double number(const nlohmann::json &value, const std::string &path) {
  if (!value.is_number()) throw CalibrationError("calibration: " + path + " is not a number");
  return value.get<double>();
}

std::vector<double> numbers(const nlohmann::json &value, const std::string &path) {
  if (!value.is_array()) throw CalibrationError("calibration: " + path + " is not an array");
  std::vector<double> result;
  result.reserve(value.size());
  for (size_t i = 0; i < value.size(); ++i) {
    if (!value[i].is_number()) number(value[i], path + "[" + std::to_string(i) + "]");
    result.push_back(value[i].get<double>());
  }
  return result;
}

void checkIndex(const std::vector<double> &index, const std::string &path) {
  if (index.empty()) throw CalibrationError("calibration: " + path + " is empty");
  for (size_t i = 0; i < index.size(); ++i)
    if (!(index[i] > 0) || (i > 0 && !(index[i] > index[i - 1])))
      throw CalibrationError("calibration: " + path + " is not positive and ascending");
}

}  // namespace

const char *figureName(Figure figure) {
  switch (figure) {
    case Figure::DelayFall: return "delay_fall";
    case Figure::DelayRise: return "delay_rise";
    case Figure::TransitionFall: return "transition_fall";
    case Figure::TransitionRise: return "transition_rise";
    case Figure::CrowbarEnergyFall: return "crowbar_energy_fall";
    case Figure::CrowbarEnergyRise: return "crowbar_energy_rise";
    case Figure::CrowbarPeakFall: return "crowbar_peak_fall";
    case Figure::CrowbarPeakRise: return "crowbar_peak_rise";
    case Figure::CycleEnergy: return "cycle_energy";
  }
  return "unknown";
}

// BUILD

void checkFitGrid(const std::vector<Target> &fitTargets) {
  for (const auto &group : bySupply(fitTargets)) {
    CalibratedSupply supply;
    fitGrid(group, supply);
  }
}

Calibration buildCalibration(const std::vector<Target> &fitTargets, const ArcModel &model, const KitHeader &header) {
  Calibration calibration;
  for (const auto &group : bySupply(fitTargets)) calibration.supplies.push_back(calibrateSupply(group, model, header));
  return calibration;
}

// QUESTIONS

namespace {

double acrossSupplies(const Calibration &calibration, Figure figure, double slew, double load, double vdd,
                      bool subtractCore) {
  if (calibration.supplies.empty()) throw std::invalid_argument("the calibration holds no supply");
  std::vector<double> supplies;
  supplies.reserve(calibration.supplies.size());
  for (const auto &supply : calibration.supplies) supplies.push_back(supply.vdd);
  checkInside("supply", "V", vdd, supplies, 0);

  Bracket across = bracket(supplies, vdd, false);
  double sum = 0;
  if (across.weight < 1)
    sum += (1 - across.weight) * residualAt(calibration.supplies[across.low], figure, slew, load, subtractCore);
  if (across.weight > 0)
    sum += across.weight * residualAt(calibration.supplies[across.high], figure, slew, load, subtractCore);
  return sum;
}

}  // namespace

double residual(const Calibration &calibration, Figure figure, double slew, double load, double vdd) {
  return acrossSupplies(calibration, figure, slew, load, vdd, true);
}

double plainInterpolation(const Calibration &calibration, Figure figure, double slew, double load, double vdd) {
  return acrossSupplies(calibration, figure, slew, load, vdd, false);
}

CalibratedAnswer calibratedAnswer(const Calibration &calibration, const ArcModel &model, const KitHeader &header,
                        Figure figure, double slew, double load, double vdd) {
  if (figure == Figure::CycleEnergy) return calibratedCycleEnergy(calibration, model, header, slew, load, vdd);
  auto edge = calibratedEdge(calibration, model, header, outputRises(figure), slew, load, vdd);
  switch (figure) {
    case Figure::DelayFall:
    case Figure::DelayRise: return edge.delay;
    case Figure::TransitionFall:
    case Figure::TransitionRise: return edge.transition;
    case Figure::CrowbarEnergyFall:
    case Figure::CrowbarEnergyRise: return edge.crowbarEnergy;
    default: return edge.crowbarPeak;
  }
}

double cycleCapacitance(const ArcModel &model, double load) { return load + model.rise.cpar; }

Prediction coreEdge(const ArcModel &model, const KitHeader &header, bool outputRises, double slew, double load,
                    double vdd, CoreNeeds needs) {
  auto prediction = predict(model, stimulusFor(header, vdd, slew, load, outputRises), outputRises, needs);
  if (!prediction.valid)
    throw std::invalid_argument(std::string("the core gives no ") + (outputRises ? "rising" : "falling") + " edge at " +
                                describe(vdd, slew, load));
  return prediction;
}

CalibratedAnswer calibratedFigure(const Calibration &calibration, Figure figure, double core, double slew,
                                  double load, double vdd) {
  CalibratedAnswer answer;
  answer.core = core;
  answer.residual = residual(calibration, figure, slew, load, vdd);
  answer.value = answer.core + answer.residual;
  checkWithinRecords(calibration, figure, answer.value);
  return answer;
}

void checkWithinRecords(const Calibration &calibration, Figure figure, double value) {
  double lowest = INFINITY, highest = -INFINITY, coreLow = INFINITY, coreHigh = -INFINITY;
  for (const auto &supply : calibration.supplies) {
    for (double simulated : supply.simulated[slot(figure)]) {
      lowest = std::min(lowest, simulated);
      highest = std::max(highest, simulated);
    }
    for (double core : supply.core[slot(figure)]) {
      coreLow = std::min(coreLow, core);
      coreHigh = std::max(coreHigh, core);
    }
  }
  double span = coreHigh - coreLow;
  if (std::isfinite(value) && value >= lowest - span && value <= highest + span) return;
  char text[240];
  std::snprintf(text, sizeof text,
                "the %s answer %.6g lies outside its records' %.6g to %.6g by more than its core's own span of %.6g",
                figureName(figure), value, lowest, highest, span);
  throw std::invalid_argument(text);
}

CalibratedEdge calibratedEdge(const Calibration &calibration, const ArcModel &model, const KitHeader &header,
                              bool outputRises, double slew, double load, double vdd) {
  Figure delay = outputRises ? Figure::DelayRise : Figure::DelayFall;
  Figure transition = outputRises ? Figure::TransitionRise : Figure::TransitionFall;
  Figure energy = outputRises ? Figure::CrowbarEnergyRise : Figure::CrowbarEnergyFall;
  Figure peak = outputRises ? Figure::CrowbarPeakRise : Figure::CrowbarPeakFall;
  // a point outside the fitted ranges is refused before the core runs
  residual(calibration, delay, slew, load, vdd);
  CalibratedEdge result;
  result.core = coreEdge(model, header, outputRises, slew, load, vdd);
  result.delay = calibratedFigure(calibration, delay, result.core.delay, slew, load, vdd);
  result.transition = calibratedFigure(calibration, transition, result.core.transition, slew, load, vdd);
  result.crowbarEnergy = calibratedFigure(calibration, energy, vdd * result.core.crowbarCharge, slew, load, vdd);
  result.crowbarPeak = calibratedFigure(calibration, peak, result.core.crowbarPeak, slew, load, vdd);
  return result;
}

CalibratedAnswer calibratedCycleEnergy(const Calibration &calibration, const ArcModel &model, const KitHeader &header,
                                       double slew, double load, double vdd) {
  // a point outside the fitted ranges is refused before the core runs
  residual(calibration, Figure::CycleEnergy, slew, load, vdd);
  auto fall = coreEdge(model, header, false, slew, load, vdd);
  auto rise = coreEdge(model, header, true, slew, load, vdd);
  return calibratedCycleEnergy(calibration, model, fall, rise, slew, load, vdd);
}

CalibratedAnswer calibratedCycleEnergy(const Calibration &calibration, const ArcModel &model, const Prediction &fall,
                                       const Prediction &rise, double slew, double load, double vdd) {
  return calibratedFigure(calibration, Figure::CycleEnergy, cycleEnergyOf(model, fall, rise, load, vdd), slew, load,
                          vdd);
}

// JSON

nlohmann::json calibrationToJson(const Calibration &calibration) {
  nlohmann::json supplies = nlohmann::json::array();
  for (const auto &supply : calibration.supplies) {
    nlohmann::json entry = {{"vdd", supply.vdd}, {"slews", supply.slews}, {"loads", supply.loads}};
    for (Figure figure : allFigures)
      entry[figureName(figure)] = {{"simulated", supply.simulated[slot(figure)]}, {"core", supply.core[slot(figure)]}};
    supplies.push_back(entry);
  }
  return {{"supplies", supplies}};
}

Calibration calibrationFromJson(const nlohmann::json &json) {
  Calibration calibration;
  const auto &supplies = member(json, "supplies", "calibration");
  if (!supplies.is_array() || supplies.empty())
    throw CalibrationError("calibration: supplies is not an array of at least one supply");

  for (size_t s = 0; s < supplies.size(); ++s) {
    std::string path = "supplies[" + std::to_string(s) + "]";
    const auto &entry = supplies[s];
    CalibratedSupply supply;
    supply.vdd = number(member(entry, "vdd", path), path + ".vdd");
    supply.slews = numbers(member(entry, "slews", path), path + ".slews");
    supply.loads = numbers(member(entry, "loads", path), path + ".loads");
    checkIndex(supply.slews, path + ".slews");
    checkIndex(supply.loads, path + ".loads");
    if (!(supply.vdd > 0) || (s > 0 && !(supply.vdd > calibration.supplies.back().vdd)))
      throw CalibrationError("calibration: " + path + ".vdd is not positive and above the supply before it");

    size_t size = supply.slews.size() * supply.loads.size();
    for (Figure figure : allFigures) {
      std::string figurePath = path + "." + figureName(figure);
      const auto &tables = member(entry, figureName(figure), path);
      supply.simulated[slot(figure)] = numbers(member(tables, "simulated", figurePath), figurePath + ".simulated");
      supply.core[slot(figure)] = numbers(member(tables, "core", figurePath), figurePath + ".core");
      if (supply.simulated[slot(figure)].size() != size || supply.core[slot(figure)].size() != size)
        throw CalibrationError("calibration: " + figurePath + " does not hold " + std::to_string(size) +
                               " values, one for each slew and load");
      double limit = plausibleLimit(figure);
      for (const auto *table : {&supply.simulated[slot(figure)], &supply.core[slot(figure)]})
        for (double value : *table)
          if (!(std::fabs(value) <= limit)) {
            char text[200];
            std::snprintf(text, sizeof text, "calibration: %s holds %.6g, beyond the %.6g that any record of it can hold",
                          figurePath.c_str(), value, limit);
            throw CalibrationError(text);
          }
    }
    calibration.supplies.push_back(supply);
  }
  return calibration;
}

// VERIFICATION

std::vector<size_t> checkedPoints(size_t slews, size_t loads, CoreCheck check) {
  std::vector<size_t> points;
  if (check == CoreCheck::EveryPoint) {
    for (size_t i = 0; i < slews * loads; ++i) points.push_back(i);
    return points;
  }
  if (slews == 0 || loads == 0) return points;
  std::set<size_t> rows = {0, slews / 2, slews - 1}, columns = {0, loads / 2, loads - 1};
  for (size_t row : rows)
    for (size_t column : columns) points.push_back(row * loads + column);
  return points;
}

void verifyCalibration(const Calibration &calibration, const ArcModel &model, const KitHeader &header,
                       CoreCheck check) {
  if (calibration.supplies.empty()) throw CalibrationError("the calibration holds no supply");
  std::vector<std::pair<const CalibratedSupply *, size_t>> points;
  for (const auto &supply : calibration.supplies) {
    size_t size = supply.slews.size() * supply.loads.size();
    if (size == 0) throw CalibrationError("a supply of the calibration has an empty grid");
    for (const auto &table : supply.core)
      if (table.size() != size) throw CalibrationError("a core table of the calibration does not match its grid");
    for (size_t i : checkedPoints(supply.slews.size(), supply.loads.size(), check)) points.emplace_back(&supply, i);
  }

  auto figureUnit = [](Figure figure) {
    switch (figure) {
      case Figure::CrowbarEnergyFall:
      case Figure::CrowbarEnergyRise:
      case Figure::CycleEnergy: return "J";
      case Figure::CrowbarPeakFall:
      case Figure::CrowbarPeakRise: return "A";
      default: return "s";
    }
  };
  // the points are independent, and this is most of what a question costs
  parallelFor(points.size(), [&](size_t index) {
    const CalibratedSupply &supply = *points[index].first;
    size_t i = points[index].second, columns = supply.loads.size();
    double slew = supply.slews[i / columns], load = supply.loads[i % columns];
    auto core = coreFigures(model, header, supply.vdd, slew, load);
    if (!core)
      throw CalibrationError("the core gives no edge at fit point " + describe(supply.vdd, slew, load) +
                             ", so the calibration was made with another core");
    for (Figure figure : allFigures) {
      double now = (*core)[slot(figure)], stored = supply.core[slot(figure)][i];
      double allowed = coreRelative * std::max(std::fabs(now), std::fabs(stored)) + coreAbsolute;
      if (std::fabs(now - stored) <= allowed) continue;
      char text[320];
      std::snprintf(text, sizeof text,
                    "%s at %s: the core gives %.17g %s but the calibration holds %.17g %s, so it was made with "
                    "another core",
                    figureName(figure), describe(supply.vdd, slew, load).c_str(), now, figureUnit(figure), stored,
                    figureUnit(figure));
      throw CalibrationError(text);
    }
  });
}

Estimate calibratedEstimate(const ArcModel &model, const Calibration &calibration, const KitHeader &header) {
  return [model, calibration, &header](const Target &t, bool rises) {
    auto core = predict(model, stimulusFor(header, t.vdd, t.slew, t.load, rises), rises);
    if (!core.valid) return EdgeEstimate{};
    Figure delay = rises ? Figure::DelayRise : Figure::DelayFall;
    Figure transition = rises ? Figure::TransitionRise : Figure::TransitionFall;
    return EdgeEstimate{true, core.delay + residual(calibration, delay, t.slew, t.load, t.vdd),
                        core.transition + residual(calibration, transition, t.slew, t.load, t.vdd)};
  };
}

SupplyEstimate coreSupplyEstimate(const ArcModel &model, const KitHeader &header) {
  return [model, &header](const Target &t) {
    auto figures = coreFigures(model, header, t.vdd, t.slew, t.load);
    if (!figures) return SupplyFigures{};
    const auto &f = *figures;
    return SupplyFigures{true,
                         f[slot(Figure::CrowbarEnergyFall)],
                         f[slot(Figure::CrowbarEnergyRise)],
                         f[slot(Figure::CrowbarPeakFall)],
                         f[slot(Figure::CrowbarPeakRise)],
                         f[slot(Figure::CycleEnergy)]};
  };
}

SupplyEstimate calibratedSupplyEstimate(const ArcModel &model, const Calibration &calibration,
                                        const KitHeader &header) {
  auto core = coreSupplyEstimate(model, header);
  return [core, calibration](const Target &t) {
    SupplyFigures figures = core(t);
    if (!figures.valid) return figures;
    auto add = [&](double &value, Figure figure) { value += residual(calibration, figure, t.slew, t.load, t.vdd); };
    add(figures.crowbarEnergyFall, Figure::CrowbarEnergyFall);
    add(figures.crowbarEnergyRise, Figure::CrowbarEnergyRise);
    add(figures.crowbarPeakFall, Figure::CrowbarPeakFall);
    add(figures.crowbarPeakRise, Figure::CrowbarPeakRise);
    add(figures.cycleEnergy, Figure::CycleEnergy);
    return figures;
  };
}

SupplyEstimate plainSupplyEstimate(const Calibration &calibration) {
  return [calibration](const Target &t) {
    auto value = [&](Figure figure) { return plainInterpolation(calibration, figure, t.slew, t.load, t.vdd); };
    return SupplyFigures{true,
                         value(Figure::CrowbarEnergyFall),
                         value(Figure::CrowbarEnergyRise),
                         value(Figure::CrowbarPeakFall),
                         value(Figure::CrowbarPeakRise),
                         value(Figure::CycleEnergy)};
  };
}

Estimate plainEstimate(const Calibration &calibration) {
  return [calibration](const Target &t, bool rises) {
    Figure delay = rises ? Figure::DelayRise : Figure::DelayFall;
    Figure transition = rises ? Figure::TransitionRise : Figure::TransitionFall;
    return EdgeEstimate{true, plainInterpolation(calibration, delay, t.slew, t.load, t.vdd),
                        plainInterpolation(calibration, transition, t.slew, t.load, t.vdd)};
  };
}

}  // namespace ixsat
