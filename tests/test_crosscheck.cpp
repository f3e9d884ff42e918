#include <gtest/gtest.h>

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
