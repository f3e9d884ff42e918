#pragma once

#include <functional>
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
bool misses(double interpolated, double simulated, const RefineRule &rule);

// Every figure of a cell (each table of each arc) at one slew and load, as simulated; empty when
// the data holds no such point.
using FigureLookup = std::function<std::vector<double>(double slew, double load)>;

struct Refinement {
  bool complete = false;       // the data held every point the rounds needed
  std::vector<double> slew, load;   // the refined index, or the one reached when incomplete
  std::vector<int> slewRound, loadRound;   // the round that added each point
  int rounds = 0;              // rounds run, the last one splitting nothing when complete
  std::vector<std::pair<double, double>> missing;   // slew and load the next round needs
  std::vector<std::string> splits;                  // one line per split, with its reason
};

// Refinement from the kit's index. Round r runs on its own simulation of the dense grid (every
// point and geometric midpoint) of the grid that round r - 1 left, rounds[r - 1]. It checks, with
// linear interpolation in the index values as a timing tool does it, the geometric midpoint of
// every interval at every point of the other axis, and the centre of every cell against its four
// corners. An interval whose midpoint misses, or a cell whose centre misses, is split at the
// geometric midpoint, and the rounds repeat until one splits nothing. A round that lacks its
// simulation leaves the result incomplete; round maxRounds that would still split throws.
constexpr size_t refinementRoundLimit = 3;
Refinement refineIndex(const std::vector<double> &slews, const std::vector<double> &loads,
                       const std::vector<FigureLookup> &rounds, const RefineRule &rule,
                       int maxRounds = refinementRoundLimit);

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
  std::vector<int> slewRound{}, loadRound{};   // the refinement round that added each point, 0 for the kit's
  double ownCapacitance = 0;  // farad, of a three-state output; the load index includes it
};

// The grids that the refinement rounds ran on: the kit's, then the grid after each round that
// split, up to the refined one.
std::vector<Grid> refinementStages(const Grid &refined);

std::string writeGridCsv(const Grid &grid, const std::string &command);
Grid parseGridCsv(const std::string &text, const std::string &source);

}  // namespace ixsat
