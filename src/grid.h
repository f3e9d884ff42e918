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

struct Grid {
  std::vector<double> slew;   // seconds
  std::vector<double> load;   // farad, total net capacitance
};

std::string writeGridCsv(const Grid &grid, const std::string &command);
Grid parseGridCsv(const std::string &text, const std::string &source);

}  // namespace ixsat
