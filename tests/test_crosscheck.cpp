#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "crosscheck.h"

using namespace ixsat;

TEST(StepConvergence, PercentLimitInBothOrders) {
  // 0.2% of 500 ps is 1 ps
  EXPECT_TRUE(stepConverged(500.99e-12, 500e-12));
  EXPECT_FALSE(stepConverged(501.01e-12, 500e-12));
  EXPECT_TRUE(stepConverged(499.01e-12, 500e-12));
  EXPECT_FALSE(stepConverged(498.99e-12, 500e-12));
}

TEST(StepConvergence, FloorAtSmallValues) {
  // 0.2% of 20 ps is 0.04 ps, so the 0.1 ps floor rules
  EXPECT_TRUE(stepConverged(20.099e-12, 20e-12));
  EXPECT_FALSE(stepConverged(20.101e-12, 20e-12));
  EXPECT_TRUE(stepConverged(-20.099e-12, -20e-12));
  EXPECT_FALSE(stepConverged(-20.101e-12, -20e-12));
  EXPECT_FALSE(stepConverged(NAN, 20e-12));
}

TEST(WithinPercent, JustInsideAndOutside) {
  EXPECT_TRUE(withinPercent(109.9, 100, 10));
  EXPECT_FALSE(withinPercent(110.1, 100, 10));
  EXPECT_TRUE(withinPercent(90.1, 100, 10));
  EXPECT_FALSE(withinPercent(89.9, 100, 10));
  EXPECT_TRUE(withinPercent(-109.9, -100, 10));
  EXPECT_FALSE(withinPercent(1, 0, 10));
  EXPECT_FALSE(withinPercent(NAN, 1, 10));
}

namespace {

Record record(const std::string &id, double delay) {
  Record result;
  result.point.id = id;
  result.point.related = "A";
  result.point.output = "Y";
  result.point.slew = 1e-11;
  result.point.load = 5e-16;
  result.fields = {{"d_r", delay}, {"d_f", 2 * delay}, {"s_r", delay / 2}, {"s_f", delay}};
  return result;
}

}  // namespace

TEST(StepConvergence, RowsNameTheEdgeAndFailOnAMiss) {
  auto rows = convergenceRows("x", {record("c0", 100e-12)}, {record("h0", 100.1e-12)});
  ASSERT_EQ(rows.size(), 4u);
  for (const auto &row : rows) EXPECT_TRUE(row.pass) << row.what;
  EXPECT_EQ(rows[0].what, "delay fall");

  auto off = convergenceRows("x", {record("c0", 100e-12)}, {record("h0", 101e-12)});
  EXPECT_FALSE(off[0].pass);
  EXPECT_THROW(convergenceRows("x", {record("c0", 1e-10)}, {}), RecordError);
  auto garbled = record("h0", 1e-10);
  garbled.fields.erase("s_f");
  EXPECT_THROW(convergenceRows("x", {record("c0", 1e-10)}, {garbled}), RecordError);
}

// A constant 10 uA through a 1.5 ns edge at any level is 15 fC; a triangle peaking at VDD/2 half
// of it.
TEST(SupplyCrosscheck, QuasiStaticChargeByHand) {
  EXPECT_NEAR(quasiStaticCharge(std::vector<double>(1001, 10e-6), 1.8, 1.5e-9), 15e-15, 1e-24);
  std::vector<double> triangle;
  for (int k = 0; k <= 1000; ++k) triangle.push_back(10e-6 * (1 - std::fabs(k - 500) / 500.0));
  EXPECT_NEAR(quasiStaticCharge(triangle, 1.8, 1.5e-9), 7.5e-15, 1e-24);
  EXPECT_THROW(quasiStaticCharge({1e-6}, 1.8, 1e-9), std::invalid_argument);
  EXPECT_THROW(quasiStaticCharge({}, 1.8, 1e-9), std::invalid_argument);
}

TEST(SupplyCrosscheck, PeakJustPastEitherEndOfItsBandFails) {
  EXPECT_TRUE(peakWithinDc(50e-6, 100e-6));
  EXPECT_TRUE(peakWithinDc(100e-6, 100e-6));
  EXPECT_FALSE(peakWithinDc(49.99e-6, 100e-6));
  EXPECT_FALSE(peakWithinDc(100.01e-6, 100e-6));
  EXPECT_FALSE(peakWithinDc(1e-6, 0));
}

// ENABLE FROM THE DISABLED STATE

namespace {

Record enable(double deckLoad, double transition, double begins = 1.8, bool rises = false) {
  Record result;
  result.point.id = "n" + std::to_string(deckLoad);
  result.point.kind = PointKind::Enable;
  result.point.related = "TE_B";
  result.point.output = "Z";
  result.point.outputRisesFirst = rises;
  result.point.slew = 282.3e-12;
  result.point.deckLoad = deckLoad;
  result.point.vdd = 1.8;
  result.fields = {{"d", 206.25e-12}, {"s", transition}, {"vz0", begins}};
  return result;
}

const std::map<std::string, double> hand = {{"d", 206.25e-12}, {"s", 21.1e-12}, {"vz0", 1.8}};

bool passes(const std::vector<CheckRow> &rows, const std::string &what) {
  bool found = false, pass = true;
  for (const auto &row : rows)
    if (row.what == what) {
      found = true;
      pass = pass && row.pass;
    }
  EXPECT_TRUE(found) << what;
  return found && pass;
}

}  // namespace

TEST(EnableCheck, StepJustPastTenPercentFailsInBothOrders) {
  std::string step = "fall transition at the next deck capacitor";
  // 10% of 21.1 ps is 2.11 ps
  EXPECT_TRUE(passes(enableRows("x", {enable(0.5e-15, 21.1e-12), enable(0.93e-15, 23.2e-12)}, "Z", hand, 206.1e-12, 21.1e-12), step));
  EXPECT_FALSE(passes(enableRows("x", {enable(0.5e-15, 21.1e-12), enable(0.93e-15, 23.22e-12)}, "Z", hand, 206.1e-12, 21.1e-12), step));
  EXPECT_TRUE(passes(enableRows("x", {enable(0.93e-15, 19.0e-12), enable(0.5e-15, 21.1e-12)}, "Z", hand, 206.1e-12, 21.1e-12), step));
  EXPECT_FALSE(passes(enableRows("x", {enable(0.93e-15, 18.98e-12), enable(0.5e-15, 21.1e-12)}, "Z", hand, 206.1e-12, 21.1e-12), step));
  // the step that the old transient history gave
  EXPECT_FALSE(passes(enableRows("x", {enable(0.5e-15, 224.4e-12), enable(0.93e-15, 33.7e-12)}, "Z", hand, 206.1e-12, 21.1e-12), step));
}

TEST(EnableCheck, OutputJustOffItsOldRailFails) {
  std::string rail = "output where the edge begins";
  EXPECT_TRUE(passes(enableRows("x", {enable(0.5e-15, 21.1e-12, 1.7821), enable(0.93e-15, 22e-12)}, "Z", hand, 206.1e-12, 21.1e-12), rail));
  EXPECT_FALSE(passes(enableRows("x", {enable(0.5e-15, 21.1e-12, 1.7819), enable(0.93e-15, 22e-12)}, "Z", hand, 206.1e-12, 21.1e-12), rail));
  EXPECT_FALSE(passes(enableRows("x", {enable(0.5e-15, 21.1e-12), enable(0.93e-15, 22e-12, 1.7819)}, "Z", hand, 206.1e-12, 21.1e-12), rail));
}

TEST(EnableCheck, HandDeckAndReferenceJustPastTheirBounds) {
  std::vector<Record> probe = {enable(0.5e-15, 21.1e-12), enable(0.93e-15, 22e-12)};
  auto handAt = [](double delay, double transition) {
    return std::map<std::string, double>{{"d", delay}, {"s", transition}, {"vz0", 1.8}};
  };
  // 0.2% of 206.25 ps is 0.41 ps; on 21.1 ps the 0.1 ps floor rules
  EXPECT_TRUE(passes(enableRows("x", probe, "Z", handAt(206.66e-12, 21.1e-12), 206.1e-12, 21.1e-12), "delay against the hand deck"));
  EXPECT_FALSE(passes(enableRows("x", probe, "Z", handAt(206.67e-12, 21.1e-12), 206.1e-12, 21.1e-12), "delay against the hand deck"));
  EXPECT_TRUE(passes(enableRows("x", probe, "Z", handAt(206.25e-12, 21.199e-12), 206.1e-12, 21.1e-12), "transition against the hand deck"));
  EXPECT_FALSE(passes(enableRows("x", probe, "Z", handAt(206.25e-12, 21.201e-12), 206.1e-12, 21.1e-12), "transition against the hand deck"));
  EXPECT_FALSE(passes(enableRows("x", probe, "Z", handAt(206.25e-12, 20.999e-12), 206.1e-12, 21.1e-12), "transition against the hand deck"));
  // 1% of the first DC-state run's figures
  EXPECT_TRUE(passes(enableRows("x", probe, "Z", hand, 208.3e-12, 21.1e-12), "delay against the first DC-state run"));
  EXPECT_FALSE(passes(enableRows("x", probe, "Z", hand, 208.34e-12, 21.1e-12), "delay against the first DC-state run"));
  EXPECT_FALSE(passes(enableRows("x", probe, "Z", hand, 206.1e-12, 20.88e-12), "transition against the first DC-state run"));
}

TEST(EnableCheck, MissingOrGarbledInputFails) {
  EXPECT_THROW(enableRows("x", {enable(0.5e-15, 21.1e-12)}, "Z", hand, 206.1e-12, 21.1e-12), RecordError);
  EXPECT_THROW(enableRows("x", {enable(0.5e-15, 21.1e-12), enable(0.93e-15, 22e-12, 1.8, true)}, "Z", hand, 206.1e-12, 21.1e-12), RecordError);
  auto other = enable(0.93e-15, 22e-12);
  other.point.slew = 1e-11;
  EXPECT_THROW(enableRows("x", {enable(0.5e-15, 21.1e-12), other}, "Z", hand, 206.1e-12, 21.1e-12), RecordError);
  EXPECT_THROW(enableRows("x", {enable(0.5e-15, 21.1e-12), enable(0.93e-15, 22e-12)}, "Z", {{"d", 2e-10}}, 206.1e-12, 21.1e-12), RecordError);
  auto garbled = enable(0.93e-15, 22e-12);
  garbled.fields.erase("vz0");
  EXPECT_THROW(enableRows("x", {enable(0.5e-15, 21.1e-12), garbled}, "Z", hand, 206.1e-12, 21.1e-12), RecordError);
}

TEST(EnableCheck, HandLogIsReadStrictly) {
  auto values = parseHandLog("Circuit: ebufn_4\nhand d=2.06252E-10 s=2.10966E-11 vz0=1.8\nngspice-45 done\n", "log");
  EXPECT_DOUBLE_EQ(values.at("d"), 2.06252e-10);
  EXPECT_DOUBLE_EQ(values.at("vz0"), 1.8);
  EXPECT_THROW(parseHandLog("ngspice-45 done\n", "log"), RecordError);
  EXPECT_THROW(parseHandLog("hand d=2e-10\nhand d=2e-10\n", "log"), RecordError);
  EXPECT_THROW(parseHandLog("hand d=2e-10ps\n", "log"), RecordError);
  EXPECT_THROW(parseHandLog("hand d=2e-10 d=3e-10\n", "log"), RecordError);
  EXPECT_THROW(parseHandLog("hand d\n", "log"), RecordError);
  EXPECT_THROW(parseHandLog("Error: measure d failed\nhand d=2e-10\n", "log"), RecordError);
  EXPECT_THROW(parseHandLog("", "log"), RecordError);
}

// THE CORE'S CROSS-CONDUCTION

// Equal networks cross at VDD/2; with the article's 0.86 mA/V^2 and 0.34 V at 3.3 V the current there
// is k (VDD/2 - VTH)^2 = 1.476 mA, the article's peak.
TEST(Crossover, SymmetricNetworksCrossAtHalfTheSupplyByHand) {
  Network down{0.86e-3, 0.34, 2, 1}, up{0.86e-3, -0.34, 2, 1};
  auto at = crossover(down, up, 3.3);
  ASSERT_TRUE(at.found);
  EXPECT_NEAR(at.level, 1.65, 1e-9);
  EXPECT_NEAR(at.current, 1.476e-3, 0.005 * 1.476e-3);
  // a pull-down four times as strong crosses where 2 (V - 0.34) = 3.3 - V - 0.34, at 1.3467 V
  Network strong{4 * 0.86e-3, 0.34, 2, 1};
  auto shifted = crossover(strong, up, 3.3);
  EXPECT_NEAR(shifted.level, (3.3 - 0.34 + 2 * 0.34) / 3, 1e-9);
  // the networks' own alpha, not the square: alpha 1.5 on both still crosses at VDD/2 with k 1.31^1.5
  Network down15{0.86e-3, 0.34, 1.5, 1}, up15{0.86e-3, -0.34, 1.5, 1};
  EXPECT_NEAR(crossover(down15, up15, 3.3).current, 0.86e-3 * std::pow(1.31, 1.5), 1e-12);
}

TEST(Crossover, NetworksThatNeverConductTogetherHaveNone) {
  EXPECT_FALSE(crossover({1e-3, 1.0, 2, 1}, {1e-3, -0.9, 2, 1}, 1.8).found);
  EXPECT_FALSE(crossover({1e-3, -0.4, 2, 1}, {1e-3, -0.4, 2, 1}, 1.8).found);
  EXPECT_FALSE(crossoverLevelWithin({}, {true, 0.8, 5e-5}, 1.8));
}

TEST(Crossover, SweepPeakInBothOrdersAndGarbledSweepFails) {
  std::vector<double> sweep = {0, 1e-6, 5e-6, 3e-6, 0};
  auto peak = sweepPeak(sweep, 1.8);
  EXPECT_DOUBLE_EQ(peak.level, 0.9);
  EXPECT_DOUBLE_EQ(peak.current, 5e-6);
  std::reverse(sweep.begin(), sweep.end());
  sweep[1] = 4e-6;
  EXPECT_DOUBLE_EQ(sweepPeak(sweep, 1.8).level, 0.9);
  EXPECT_THROW(sweepPeak({1e-6}, 1.8), std::invalid_argument);
  EXPECT_THROW(sweepPeak({0, NAN, 1e-6}, 1.8), std::invalid_argument);
}

TEST(Crossover, LevelJustPastFiveHundredthsOfTheSupplyFails) {
  // 0.05 of 1.8 V is 0.09 V
  Crossover sweep{true, 0.80, 55e-6};
  EXPECT_TRUE(crossoverLevelWithin({true, 0.8899, 60e-6}, sweep, 1.8));
  EXPECT_FALSE(crossoverLevelWithin({true, 0.8901, 60e-6}, sweep, 1.8));
  EXPECT_TRUE(crossoverLevelWithin({true, 0.7101, 60e-6}, sweep, 1.8));
  EXPECT_FALSE(crossoverLevelWithin({true, 0.7099, 60e-6}, sweep, 1.8));
}
