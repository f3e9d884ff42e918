#include "grid.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>

#include "error.h"

namespace ixsat {

namespace {

// Interval of value in index; the last interval serves values beyond it.
size_t lowerIndex(const std::vector<double> &index, double value) {
  if (index.size() < 2) throw std::invalid_argument("a table index needs two values");
  auto upper = std::upper_bound(index.begin(), index.end(), value);
  size_t position = upper == index.begin() ? 0 : static_cast<size_t>(upper - index.begin()) - 1;
  return std::min(position, index.size() - 2);
}

}  // namespace

double Table::interpolate(double slewValue, double loadValue) const {
  if (values.size() != slew.size() * load.size())
    throw std::invalid_argument("table size does not match its indices");
  size_t row = lowerIndex(slew, slewValue);
  size_t column = lowerIndex(load, loadValue);
  double u = (slewValue - slew[row]) / (slew[row + 1] - slew[row]);
  double v = (loadValue - load[column]) / (load[column + 1] - load[column]);
  return (1 - u) * (1 - v) * at(row, column) + (1 - u) * v * at(row, column + 1) +
         u * (1 - v) * at(row + 1, column) + u * v * at(row + 1, column + 1);
}

std::vector<double> geometricMidpoints(const std::vector<double> &index) {
  std::vector<double> middles;
  for (size_t i = 0; i + 1 < index.size(); ++i) middles.push_back(std::sqrt(index[i] * index[i + 1]));
  return middles;
}

std::vector<double> withMidpoints(const std::vector<double> &index) {
  std::vector<double> all = index;
  auto middles = geometricMidpoints(index);
  all.insert(all.end(), middles.begin(), middles.end());
  std::sort(all.begin(), all.end());
  return all;
}

bool misses(double interpolated, double simulated, const RefineRule &rule) {
  double scale = std::max(std::fabs(simulated), rule.floor);
  return !(std::fabs(interpolated - simulated) <= rule.percent / 100.0 * scale);
}

bool missesMidpoint(double low, double high, double simulated, const RefineRule &rule) {
  return misses(0.5 * (low + high), simulated, rule);
}

// REFINEMENT ROUNDS

namespace {

std::string pointText(double slew, double load) {
  char text[80];
  std::snprintf(text, sizeof text, "slew %.4g ps, load %.4g fF", slew * 1e12, load * 1e15);
  return text;
}

void merge(std::vector<double> &index, std::vector<int> &rounds, const std::vector<bool> &split, int round) {
  std::vector<double> values;
  std::vector<int> added;
  for (size_t i = 0; i < index.size(); ++i) {
    values.push_back(index[i]);
    added.push_back(rounds[i]);
    if (i + 1 < index.size() && split[i]) {
      values.push_back(std::sqrt(index[i] * index[i + 1]));
      added.push_back(round);
    }
  }
  index = values;
  rounds = added;
}

}  // namespace

Refinement refineIndex(const std::vector<double> &slews, const std::vector<double> &loads,
                       const std::vector<FigureLookup> &rounds, const RefineRule &rule, int maxRounds) {
  Refinement result;
  result.slew = slews;
  result.load = loads;
  result.slewRound.assign(slews.size(), 0);
  result.loadRound.assign(loads.size(), 0);
  if (slews.size() < 2 || loads.size() < 2) throw std::invalid_argument("refinement needs two slews and two loads");

  for (int round = 1;; ++round) {
    if (static_cast<int>(rounds.size()) < round) return result;
    const FigureLookup &lookup = rounds[round - 1];
    const auto &s = result.slew;
    const auto &l = result.load;
    std::vector<bool> splitSlew(s.size() - 1, false), splitLoad(l.size() - 1, false);
    std::map<std::pair<double, double>, std::vector<double>> seen;
    bool missing = false;
    auto value = [&](double slew, double load) -> const std::vector<double> * {
      auto key = std::make_pair(slew, load);
      auto found = seen.find(key);
      if (found == seen.end()) {
        found = seen.emplace(key, lookup(slew, load)).first;
        if (found->second.empty()) result.missing.push_back(key);
      }
      if (found->second.empty()) {
        missing = true;
        return nullptr;
      }
      return &found->second;
    };
    auto check = [&](const std::vector<const std::vector<double> *> &corners, const std::vector<double> &weights,
                     const std::vector<double> *middle) {
      for (const auto *corner : corners)
        if (!corner || corner->size() != middle->size())
          throw std::invalid_argument("refinement: the figures of two points do not match");
      for (size_t figure = 0; figure < middle->size(); ++figure) {
        double interpolated = 0;
        for (size_t c = 0; c < corners.size(); ++c) interpolated += weights[c] * (*corners[c])[figure];
        if (misses(interpolated, (*middle)[figure], rule)) return true;
      }
      return false;
    };

    for (size_t i = 0; i + 1 < s.size(); ++i) {
      double middle = std::sqrt(s[i] * s[i + 1]);
      double u = (middle - s[i]) / (s[i + 1] - s[i]);
      for (size_t j = 0; j < l.size(); ++j) {
        const auto *low = value(s[i], l[j]), *high = value(s[i + 1], l[j]), *at = value(middle, l[j]);
        if (!low || !high || !at || splitSlew[i] || !check({low, high}, {1 - u, u}, at)) continue;
        splitSlew[i] = true;
        result.splits.push_back("round " + std::to_string(round) + ": slew midpoint at " + pointText(middle, l[j]));
      }
    }
    for (size_t j = 0; j + 1 < l.size(); ++j) {
      double middle = std::sqrt(l[j] * l[j + 1]);
      double v = (middle - l[j]) / (l[j + 1] - l[j]);
      for (size_t i = 0; i < s.size(); ++i) {
        const auto *low = value(s[i], l[j]), *high = value(s[i], l[j + 1]), *at = value(s[i], middle);
        if (!low || !high || !at || splitLoad[j] || !check({low, high}, {1 - v, v}, at)) continue;
        splitLoad[j] = true;
        result.splits.push_back("round " + std::to_string(round) + ": load midpoint at " + pointText(s[i], middle));
      }
    }
    for (size_t i = 0; i + 1 < s.size(); ++i) {
      double slewMiddle = std::sqrt(s[i] * s[i + 1]);
      double u = (slewMiddle - s[i]) / (s[i + 1] - s[i]);
      for (size_t j = 0; j + 1 < l.size(); ++j) {
        double loadMiddle = std::sqrt(l[j] * l[j + 1]);
        double v = (loadMiddle - l[j]) / (l[j + 1] - l[j]);
        const auto *a = value(s[i], l[j]), *b = value(s[i], l[j + 1]), *c = value(s[i + 1], l[j]);
        const auto *d = value(s[i + 1], l[j + 1]), *at = value(slewMiddle, loadMiddle);
        if (!a || !b || !c || !d || !at) continue;
        if (!check({a, b, c, d}, {(1 - u) * (1 - v), (1 - u) * v, u * (1 - v), u * v}, at)) continue;
        splitSlew[i] = splitLoad[j] = true;
        result.splits.push_back("round " + std::to_string(round) + ": cell centre at " +
                                pointText(slewMiddle, loadMiddle));
      }
    }

    result.rounds = round;
    if (missing) return result;
    bool any = false;
    for (bool split : splitSlew) any = any || split;
    for (bool split : splitLoad) any = any || split;
    if (!any) {
      result.complete = true;
      return result;
    }
    if (round >= maxRounds)
      throw std::invalid_argument("refinement: round " + std::to_string(round) +
                                  " still splits, past the limit of " + std::to_string(maxRounds) + " rounds (" +
                                  result.splits.back() + ")");
    merge(result.slew, result.slewRound, splitSlew, round);
    merge(result.load, result.loadRound, splitLoad, round);
  }
}

std::vector<Grid> refinementStages(const Grid &refined) {
  if (refined.slewRound.size() != refined.slew.size() || refined.loadRound.size() != refined.load.size())
    throw std::invalid_argument("a refined grid needs the round of every point");
  int last = 0;
  for (int round : refined.slewRound) last = std::max(last, round);
  for (int round : refined.loadRound) last = std::max(last, round);
  std::vector<Grid> stages;
  for (int round = 0; round <= last; ++round) {
    Grid grid;
    for (size_t i = 0; i < refined.slew.size(); ++i)
      if (refined.slewRound[i] <= round) {
        grid.slew.push_back(refined.slew[i]);
        grid.slewRound.push_back(refined.slewRound[i]);
      }
    for (size_t j = 0; j < refined.load.size(); ++j)
      if (refined.loadRound[j] <= round) {
        grid.load.push_back(refined.load[j]);
        grid.loadRound.push_back(refined.loadRound[j]);
      }
    stages.push_back(grid);
  }
  return stages;
}

std::vector<double> holdoutIndex(const std::vector<double> &index) {
  std::vector<double> points;
  for (size_t i = 0; i + 1 < index.size(); ++i) {
    double fraction = i % 2 == 0 ? 1.0 / 3 : 2.0 / 3;
    points.push_back(std::exp(std::log(index[i]) + fraction * (std::log(index[i + 1]) - std::log(index[i]))));
  }
  return points;
}

// GRID FILES

std::string writeGridCsv(const Grid &grid, const std::string &command) {
  std::ostringstream text;
  text << "# generated by: " << command << "\n";
  text << "axis,index,value,round\n";
  char buffer[64];
  auto roundOf = [](const std::vector<int> &rounds, size_t i) { return i < rounds.size() ? rounds[i] : 0; };
  for (size_t i = 0; i < grid.slew.size(); ++i) {
    std::snprintf(buffer, sizeof buffer, "%.6e", grid.slew[i]);
    text << "slew_s," << i << "," << buffer << "," << roundOf(grid.slewRound, i) << "\n";
  }
  for (size_t i = 0; i < grid.load.size(); ++i) {
    std::snprintf(buffer, sizeof buffer, "%.6e", grid.load[i]);
    text << "load_f," << i << "," << buffer << "," << roundOf(grid.loadRound, i) << "\n";
  }
  if (grid.ownCapacitance > 0) {
    std::snprintf(buffer, sizeof buffer, "%.9e", grid.ownCapacitance);
    text << "own_capacitance_f,0," << buffer << ",0\n";
  }
  return text.str();
}

Grid parseGridCsv(const std::string &text, const std::string &source) {
  Grid grid;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  bool header = false;
  while (std::getline(lines, line)) {
    ++number;
    if (line.empty() || line[0] == '#') continue;
    if (!header) {
      if (line != "axis,index,value,round") throw KitError(source + ": header line missing");
      header = true;
      continue;
    }
    std::istringstream fields(line);
    std::string axis, index, value, round;
    if (!std::getline(fields, axis, ',') || !std::getline(fields, index, ',') ||
        !std::getline(fields, value, ',') || !std::getline(fields, round))
      throw KitError(source + ":" + std::to_string(number) + ": four fields expected");
    if (round.empty() || round.find_first_not_of("0123456789") != std::string::npos || round.size() > 2)
      throw KitError(source + ":" + std::to_string(number) + ": round '" + round + "' is not a count");
    char *end = nullptr;
    double number_value = std::strtod(value.c_str(), &end);
    if (end == value.c_str() || *end != '\0' || !std::isfinite(number_value) || !(number_value > 0))
      throw KitError(source + ":" + std::to_string(number) + ": '" + value + "' is not a finite positive number");
    if (axis == "own_capacitance_f") {
      if (index != "0" || grid.ownCapacitance > 0)
        throw KitError(source + ":" + std::to_string(number) + ": a second own capacitance");
      grid.ownCapacitance = number_value;
      continue;
    }
    std::vector<double> *target = axis == "slew_s" ? &grid.slew : axis == "load_f" ? &grid.load : nullptr;
    if (!target) throw KitError(source + ":" + std::to_string(number) + ": unknown axis " + axis);
    if (index != std::to_string(target->size()))
      throw KitError(source + ":" + std::to_string(number) + ": index out of order");
    target->push_back(number_value);
    (target == &grid.slew ? grid.slewRound : grid.loadRound).push_back(std::stoi(round));
  }
  if (grid.slew.size() < 2 || grid.load.size() < 2)
    throw KitError(source + ": a grid needs two slews and two loads");
  for (const auto *axis : {&grid.slew, &grid.load})
    for (size_t i = 1; i < axis->size(); ++i)
      if (!((*axis)[i] > (*axis)[i - 1]))
        throw KitError(source + ": " + (axis == &grid.slew ? "slew" : "load") + " index is not strictly ascending at entry " +
                       std::to_string(i));
  return grid;
}

std::string writeHoldoutCsv(const std::vector<HoldoutPoint> &points, const std::string &command) {
  std::ostringstream text;
  text << "# generated by: " << command << "\n";
  text << "cell,slew_s,load_f,supply_fraction\n";
  char buffer[160];
  for (const auto &point : points) {
    std::snprintf(buffer, sizeof buffer, "%s,%.6e,%.6e,%.4g\n", point.cell.c_str(), point.slew, point.load,
                  point.supply);
    text << buffer;
  }
  return text.str();
}

std::vector<HoldoutPoint> parseHoldoutCsv(const std::string &text, const std::string &source) {
  std::vector<HoldoutPoint> points;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  bool header = false;
  while (std::getline(lines, line)) {
    ++number;
    if (line.empty() || line[0] == '#') continue;
    std::string where = source + ":" + std::to_string(number);
    if (!header) {
      if (line != "cell,slew_s,load_f,supply_fraction") throw KitError(where + ": header line missing");
      header = true;
      continue;
    }
    std::istringstream fields(line);
    HoldoutPoint point;
    std::string slew, load, supply;
    if (!std::getline(fields, point.cell, ',') || !std::getline(fields, slew, ',') ||
        !std::getline(fields, load, ',') || !std::getline(fields, supply))
      throw KitError(where + ": four fields expected");
    for (auto [text_value, target] : {std::pair{&slew, &point.slew}, {&load, &point.load}, {&supply, &point.supply}}) {
      char *end = nullptr;
      *target = std::strtod(text_value->c_str(), &end);
      if (end == text_value->c_str() || *end != '\0' || !std::isfinite(*target) || !(*target > 0))
        throw KitError(where + ": '" + *text_value + "' is not a finite positive number");
    }
    points.push_back(point);
  }
  if (points.empty()) throw KitError(source + ": no hold-out point");
  return points;
}

}  // namespace ixsat
