#pragma once

#include <string>
#include <vector>

namespace ixsat {

// A table on slew x load, row-major, as Liberty writes it.
struct Table {
  std::vector<double> slew;
  std::vector<double> load;
  std::vector<double> values;

  double at(size_t row, size_t column) const { return values.at(row * load.size() + column); }
  double interpolate(double slewValue, double loadValue) const;   // bilinear, extrapolates
};

std::vector<double> geometricMidpoints(const std::vector<double> &index);
std::vector<double> withMidpoints(const std::vector<double> &index);

// Refinement compares a simulation at an interval's midpoint with the line through its ends.
// A miss counts past 2% of the larger of the simulated value and floor.
struct RefineRule {
  double percent = 2.0;
  double floor = 40e-12;   // seconds; 2% of 40 ps is 0.8 ps
};

bool missesMidpoint(double low, double high, double simulated, const RefineRule &rule);

// One point inside each interval: a third of the way in even intervals and two thirds in odd
// ones, in log coordinates, where a midpoint split never lands.
std::vector<double> holdoutIndex(const std::vector<double> &index);

// Supplies of the fit and hold-out grids, as fractions of nominal.
constexpr double fitSupplyFraction = 0.90;
constexpr double holdoutSupplyFractions[] = {1.0, 0.90, 0.95};

struct HoldoutPoint {
  std::string cell;
  double slew = 0, load = 0, supply = 0;   // supply as a fraction of nominal
};

std::string writeHoldoutCsv(const std::vector<HoldoutPoint> &points, const std::string &command);
std::vector<HoldoutPoint> parseHoldoutCsv(const std::string &text, const std::string &source);

struct Grid {
  std::vector<double> slew;   // seconds
  std::vector<double> load;   // farad, total net capacitance
};

std::string writeGridCsv(const Grid &grid, const std::string &command);
Grid parseGridCsv(const std::string &text, const std::string &source);

}  // namespace ixsat
