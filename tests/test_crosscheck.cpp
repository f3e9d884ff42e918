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
