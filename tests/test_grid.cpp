#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <sstream>

#include "grid.h"
#include "kit.h"

using namespace ixsat;

namespace {

// Corners all differ, and the surface is not bilinear, so a wrong axis or cell shows.
Table cornerTable() {
  Table table;
  table.slew = {1, 2, 4};
  table.load = {10, 20, 40, 80};
  for (double s : table.slew)
    for (double l : table.load) table.values.push_back(3 * s + 0.5 * l + 0.25 * s * l + (s == 4 ? 7 : 0));
  return table;
}

}  // namespace

TEST(Interpolation, ExactOnTheGrid) {
  Table table = cornerTable();
  EXPECT_DOUBLE_EQ(table.interpolate(2, 20), table.at(1, 1));
  EXPECT_DOUBLE_EQ(table.interpolate(4, 80), table.at(2, 3));
  EXPECT_DOUBLE_EQ(table.interpolate(1, 10), table.at(0, 0));
}

TEST(Interpolation, OffTheGridInBothAxes) {
  Table table = cornerTable();
  // slew 1.5 and load 15, inside the first cell
  double low = 0.5 * (table.at(0, 0) + table.at(0, 1));
  double high = 0.5 * (table.at(1, 0) + table.at(1, 1));
  EXPECT_NEAR(table.interpolate(1.5, 15), 0.5 * (low + high), 1e-12);
  // a quarter of the way in slew and three quarters in load
  double expected = 0.75 * (0.25 * table.at(0, 1) + 0.75 * table.at(0, 2)) +
                    0.25 * (0.25 * table.at(1, 1) + 0.75 * table.at(1, 2));
  EXPECT_NEAR(table.interpolate(1.25, 35), expected, 1e-12);
}

TEST(Interpolation, LastIntervalInBothAxes) {
  Table table = cornerTable();
  double u = (3.0 - 2) / 2, v = (60.0 - 40) / 40;
  double expected = (1 - u) * (1 - v) * table.at(1, 2) + (1 - u) * v * table.at(1, 3) + u * (1 - v) * table.at(2, 2) +
                    u * v * table.at(2, 3);
  EXPECT_NEAR(table.interpolate(3, 60), expected, 1e-12);
  // beyond the last index the last interval extends
  double beyond = table.interpolate(5, 80);
  EXPECT_NEAR(beyond, table.at(2, 3) + 0.5 * (table.at(2, 3) - table.at(1, 3)), 1e-12);
}

TEST(Interpolation, MismatchedTableFails) {
  Table table = cornerTable();
  table.values.pop_back();
  EXPECT_THROW(table.interpolate(1.5, 15), std::invalid_argument);
}

TEST(Refinement, GeometricMidpoints) {
  auto middles = geometricMidpoints({1e-12, 4e-12, 16e-12});
  ASSERT_EQ(middles.size(), 2u);
  EXPECT_NEAR(middles[0], 2e-12, 1e-24);
  EXPECT_NEAR(middles[1], 8e-12, 1e-24);
  EXPECT_EQ(withMidpoints({1, 4, 16}).size(), 5u);
}

TEST(Refinement, JustPastTwoPercentSplitsJustUnderDoesNot) {
  RefineRule rule;
  // line through 100 ps and 200 ps gives 150 ps at the midpoint
  EXPECT_TRUE(missesMidpoint(100e-12, 200e-12, 150e-12 / 1.0205, rule));
  EXPECT_FALSE(missesMidpoint(100e-12, 200e-12, 150e-12 / 1.0195, rule));
  EXPECT_TRUE(missesMidpoint(100e-12, 200e-12, 150e-12 * 1.0205, rule));
  EXPECT_FALSE(missesMidpoint(100e-12, 200e-12, 150e-12 * 1.0195, rule));
}

TEST(Refinement, SmallValuesUseTheFloor) {
  RefineRule rule;
  // 2% of the 40 ps floor is 0.8 ps
  EXPECT_FALSE(missesMidpoint(1e-12, 3e-12, 2.79e-12, rule));
  EXPECT_TRUE(missesMidpoint(1e-12, 3e-12, 2.81e-12, rule));
  EXPECT_TRUE(missesMidpoint(-1e-12, 3e-12, 1.81e-12, rule));
}

TEST(GridFile, RoundTripAndGarbledInputs) {
  Grid grid{{1e-11, 2e-11}, {5e-16, 1e-15, 2e-15}, {0, 0}, {0, 1, 0}};
  Grid read = parseGridCsv(writeGridCsv(grid, "ixsat refine --cell x"), "round");
  EXPECT_EQ(read.slew.size(), 2u);
  EXPECT_EQ(read.load.size(), 3u);
  EXPECT_NEAR(read.load[2], 2e-15, 1e-21);
  EXPECT_EQ(read.loadRound, (std::vector<int>{0, 1, 0}));
  EXPECT_THROW(parseGridCsv("", "empty"), KitError);
  EXPECT_THROW(parseGridCsv("axis,index,value,round\nslew_s,0,1e-11,0\nslew_s,1,x,0\n", "garbled"), KitError);
  EXPECT_THROW(parseGridCsv("axis,index,value,round\nslew_s,0,2e-11,0\nslew_s,1,1e-11,0\nload_f,0,1,0\nload_f,1,2,0\n",
                            "order"),
               KitError);
  EXPECT_THROW(parseGridCsv("axis,index,value,round\nslew_s,0,1e-11,0\nload_f,0,1e-15,0\n", "short"), KitError);
  EXPECT_THROW(parseGridCsv("axis,index,value,round\nslew_s,0,1e-11,0\nslew_s,1,2e-11,x\nload_f,0,1,0\nload_f,1,2,0\n",
                            "garbled round"),
               KitError);
  EXPECT_THROW(parseGridCsv("axis,index,value\nslew_s,0,1e-11\nslew_s,1,2e-11\nload_f,0,1\nload_f,1,2\n", "old"),
               KitError);
}

TEST(GridFile, FrozenGridsParse) {
  for (const char *name : {"inv_8", "nand3_2"}) {
    std::string path = std::string(IXSAT_SOURCE_DIR "/tests/cases/grids/") + name + ".csv";
    FILE *file = std::fopen(path.c_str(), "r");
    ASSERT_NE(file, nullptr) << path;
    std::string text;
    char buffer[4096];
    size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, file)) > 0) text.append(buffer, count);
    std::fclose(file);
    Grid grid = parseGridCsv(text, path);
    EXPECT_GE(grid.slew.size(), 7u);
    EXPECT_GE(grid.load.size(), 7u);
  }
}

TEST(GridFile, IndexMustBeFiniteAndStrictlyAscending) {
  for (const char *name : {"inf_load.csv", "nan_load.csv", "repeated_slew.csv", "descending_load.csv"}) {
    std::string path = std::string(IXSAT_SOURCE_DIR) + "/tests/cases/grid/" + name;
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    ASSERT_FALSE(text.str().empty()) << path;
    EXPECT_THROW(parseGridCsv(text.str(), path), KitError) << name;
  }
}

TEST(HoldoutFile, InfiniteValueFails) {
  EXPECT_THROW(parseHoldoutCsv("cell,slew_s,load_f,supply_fraction\ninv_8,inf,1e-15,1\n", "x"), KitError);
  EXPECT_THROW(parseHoldoutCsv("cell,slew_s,load_f,supply_fraction\ninv_8,1e-11,1e-15,nan\n", "x"), KitError);
}

// Between the fitted supplies the committed hold-out list reaches the end of the fitted slew
// range, 1.5 ns, at each hold-out load of every cell, where a21oi_1 B1 to Y's droop miss shows; the
// fitted supplies hold no point at a grid slew.
TEST(HoldoutFile, DroopPointsReachTheLastSlew) {
  std::ifstream file(IXSAT_SOURCE_DIR "/tests/cases/holdout.csv");
  std::stringstream text;
  text << file.rdbuf();
  ASSERT_FALSE(text.str().empty());
  auto points = parseHoldoutCsv(text.str(), "tests/cases/holdout.csv");
  for (const char *cell : {"inv_8", "nand3_2", "a21oi_1", "mux2i_1", "ebufn_4", "fa_1"}) {
    int last = 0, loads = 0;
    for (const auto &point : points) {
      if (point.cell != cell) continue;
      bool atLast = std::fabs(point.slew - 1.5e-9) < 1e-6 * 1.5e-9;
      if (point.supply == 0.95 && atLast) ++last;
      if (point.supply == 0.95 && std::fabs(point.slew - points.front().slew) < 1e-6 * point.slew) ++loads;
      if (point.supply != 0.95) EXPECT_FALSE(atLast) << cell << " at " << point.supply;
    }
    EXPECT_GT(loads, 0) << cell;
    EXPECT_EQ(last, loads) << cell;
  }
}

// REFINEMENT ROUNDS

namespace {

const std::vector<double> kitSlews = {10e-12, 40e-12, 160e-12};
const std::vector<double> kitLoads = {1e-15, 5e-15, 25e-15};

// Bilinear in the index values, so every edge midpoint and centre interpolates exactly, with two
// figures that differ; bump multiplies both at one point.
FigureLookup bilinearWith(double bumpSlew, double bumpLoad, double bump) {
  return [=](double slew, double load) {
    double base = 50e-12 + 0.8 * slew + 2e3 * load + 1e13 * slew * load;
    double other = 20e-12 + 0.3 * slew + 4e3 * load;
    bool at = std::fabs(slew - bumpSlew) < 1e-6 * slew && std::fabs(load - bumpLoad) < 1e-6 * load;
    double factor = at ? bump : 1.0;
    return std::vector<double>{base * factor, other * factor};
  };
}

// The same surface simulated for each of three rounds.
std::vector<FigureLookup> everyRound(const FigureLookup &lookup) { return {lookup, lookup, lookup}; }

double centreSlew() { return std::sqrt(10e-12 * 40e-12); }
double centreLoad() { return std::sqrt(5e-15 * 25e-15); }

}  // namespace

TEST(RefinementRounds, LinearInTheIndexNeverSplits) {
  auto result = refineIndex(kitSlews, kitLoads, everyRound(bilinearWith(0, 0, 1)), RefineRule{});
  EXPECT_TRUE(result.complete);
  EXPECT_EQ(result.rounds, 1);
  EXPECT_EQ(result.slew, kitSlews);
  EXPECT_EQ(result.load, kitLoads);
}

TEST(RefinementRounds, CentreJustPastTwoPercentSplitsBothAxes) {
  auto result = refineIndex(kitSlews, kitLoads, everyRound(bilinearWith(centreSlew(), centreLoad(), 1.0205)), RefineRule{});
  ASSERT_TRUE(result.complete);
  EXPECT_EQ(result.rounds, 2);
  ASSERT_EQ(result.slew.size(), 4u);
  ASSERT_EQ(result.load.size(), 4u);
  EXPECT_NEAR(result.slew[1], 20e-12, 1e-24);
  EXPECT_NEAR(result.load[2], centreLoad(), 1e-27);
  EXPECT_EQ(result.slewRound, (std::vector<int>{0, 1, 0, 0}));
  EXPECT_EQ(result.loadRound, (std::vector<int>{0, 0, 1, 0}));
  ASSERT_FALSE(result.splits.empty());
  EXPECT_NE(result.splits.front().find("cell centre"), std::string::npos) << result.splits.front();
}

TEST(RefinementRounds, CentreJustUnderTwoPercentDoesNotSplit) {
  auto result = refineIndex(kitSlews, kitLoads, everyRound(bilinearWith(centreSlew(), centreLoad(), 1.0195)), RefineRule{});
  EXPECT_TRUE(result.complete);
  EXPECT_EQ(result.rounds, 1);
  EXPECT_EQ(result.slew.size(), 3u);
  EXPECT_EQ(result.load.size(), 3u);
}

TEST(RefinementRounds, EdgeMidpointSplitsItsAxisOnly) {
  double middle = std::sqrt(40e-12 * 160e-12);
  auto result = refineIndex(kitSlews, kitLoads, everyRound(bilinearWith(middle, 25e-15, 0.975)), RefineRule{});
  ASSERT_TRUE(result.complete);
  EXPECT_EQ(result.slew.size(), 4u);
  EXPECT_NEAR(result.slew[2], middle, 1e-24);
  EXPECT_EQ(result.load, kitLoads);
}

TEST(RefinementRounds, ThirdRoundThatStillSplitsFails) {
  FigureLookup steep = [](double slew, double load) { return std::vector<double>{1e18 * slew * slew * slew + load}; };
  EXPECT_THROW(refineIndex({1e-12, 1e-9}, {1e-15, 2e-15}, everyRound(steep), RefineRule{}), std::invalid_argument);
  // the same surface gets by with more rounds allowed only if it settles, which it does not in four
  EXPECT_THROW(refineIndex({1e-12, 1e-9}, {1e-15, 2e-15}, std::vector<FigureLookup>(4, steep), RefineRule{}, 4), std::invalid_argument);
}

TEST(RefinementRounds, MissingPointLeavesItIncomplete) {
  auto full = bilinearWith(0, 0, 1);
  FigureLookup gap = [&](double slew, double load) {
    if (std::fabs(slew - centreSlew()) < 1e-6 * slew && std::fabs(load - centreLoad()) < 1e-6 * load)
      return std::vector<double>{};
    return full(slew, load);
  };
  auto result = refineIndex(kitSlews, kitLoads, everyRound(gap), RefineRule{});
  EXPECT_FALSE(result.complete);
  ASSERT_EQ(result.missing.size(), 1u);
  EXPECT_NEAR(result.missing[0].first, centreSlew(), 1e-24);
}

TEST(RefinementRounds, GarbledFiguresFail) {
  FigureLookup garbled = [](double slew, double) {
    return slew > 20e-12 ? std::vector<double>{1e-11} : std::vector<double>{1e-11, 2e-11};
  };
  EXPECT_THROW(refineIndex(kitSlews, kitLoads, everyRound(garbled), RefineRule{}), std::invalid_argument);
  EXPECT_THROW(refineIndex({1e-11}, kitLoads, everyRound(bilinearWith(0, 0, 1)), RefineRule{}), std::invalid_argument);
}

TEST(RefinementRounds, RoundWithoutItsSweepIsIncomplete) {
  auto bumped = bilinearWith(centreSlew(), centreLoad(), 1.0205);
  auto result = refineIndex(kitSlews, kitLoads, {bumped}, RefineRule{});
  EXPECT_FALSE(result.complete);
  EXPECT_TRUE(result.missing.empty());
  EXPECT_EQ(result.rounds, 1);
  // the grid that round 2 must run on
  EXPECT_EQ(result.slew.size(), 4u);
  EXPECT_EQ(result.load.size(), 4u);
}

TEST(RefinementRounds, StagesFromTheRoundsOfTheFrozenGrid) {
  Grid grid{{1, 1.5, 2, 4}, {1, 2, 3}, {0, 2, 1, 0}, {0, 0, 0}};
  auto stages = refinementStages(grid);
  ASSERT_EQ(stages.size(), 3u);
  EXPECT_EQ(stages[0].slew, (std::vector<double>{1, 4}));
  EXPECT_EQ(stages[1].slew, (std::vector<double>{1, 2, 4}));
  EXPECT_EQ(stages[2].slew, grid.slew);
  EXPECT_EQ(stages[2].load, grid.load);
  grid.loadRound.pop_back();
  EXPECT_THROW(refinementStages(grid), std::invalid_argument);
}
