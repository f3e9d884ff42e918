#include <gtest/gtest.h>

#include "fitting.h"
#include "thrown.h"

#include <cmath>
#include <limits>

using namespace ixsat;

namespace {

EdgeError error(const std::string &figure, bool rises, double vdd, double ratio) {
  EdgeError entry;
  entry.figure = figure;
  entry.outputRises = rises;
  entry.vdd = vdd;
  entry.ratio = ratio;
  return entry;
}

// Timing at two supplies and the supply figures at one, with unequal worsts on the two edges
ArcFit arcWith(double delayRise18, double energyFall18, double peak = 0.5) {
  ArcFit fit;
  fit.calibrated = {error("delay", false, 1.8, 0.20), error("delay", true, 1.8, delayRise18),
                    error("transition", false, 1.8, 0.10), error("delay", false, 1.62, 0.40)};
  fit.supplyCalibrated = {error("crowbar_energy", false, 1.8, energyFall18), error("crowbar_energy", true, 1.8, 0.05),
                          error("crowbar_peak", false, 1.8, peak), error("cycle_energy", false, 1.8, 0.07)};
  return fit;
}

}  // namespace

TEST(JointFitRefusal, WorstOfEachKindAndSupply) {
  auto worst = heldWorsts(arcWith(0.30, 0.09));
  EXPECT_DOUBLE_EQ(worst.at("timing at 1.8 V"), 0.30);
  EXPECT_DOUBLE_EQ(worst.at("timing at 1.62 V"), 0.40);
  EXPECT_DOUBLE_EQ(worst.at("crowbar_energy at 1.8 V"), 0.09);
  EXPECT_DOUBLE_EQ(worst.at("cycle_energy at 1.8 V"), 0.07);
  EXPECT_EQ(worst.count("crowbar_peak at 1.8 V"), 0u);
  // the other edge the worst, in the other order
  EXPECT_DOUBLE_EQ(heldWorsts(arcWith(0.10, 0.01)).at("timing at 1.8 V"), 0.20);
  EXPECT_DOUBLE_EQ(heldWorsts(arcWith(0.10, 0.01)).at("crowbar_energy at 1.8 V"), 0.05);
}

TEST(JointFitRefusal, JustPastTheTimingOnlyWorstIsRefused) {
  auto timing = arcWith(0.30, 0.09);
  EXPECT_EQ(raisedWorst(timing, arcWith(0.30, 0.09)), "");
  EXPECT_EQ(raisedWorst(timing, arcWith(0.29, 0.08, 3.0)), "");
  EXPECT_TRUE(contains(raisedWorst(timing, arcWith(0.3001, 0.09)), "timing at 1.8 V rises from 0.300 to 0.300"))
      << raisedWorst(timing, arcWith(0.3001, 0.09));
  EXPECT_TRUE(contains(raisedWorst(timing, arcWith(0.30, 0.0901)), "crowbar_energy at 1.8 V"));
  // a worst that rises where the other edge led before
  EXPECT_TRUE(contains(raisedWorst(arcWith(0.10, 0.01), arcWith(0.21, 0.01)), "timing at 1.8 V rises from 0.200"));
}

TEST(JointFitRefusal, MissingOrUnjudgedFigureIsRefused) {
  auto timing = arcWith(0.30, 0.09);
  auto joint = arcWith(0.30, 0.09);
  joint.supplyCalibrated.push_back(error("cycle_energy", false, 1.71, 0.01));
  EXPECT_TRUE(contains(raisedWorst(timing, joint), "cycle_energy at 1.71 V has no timing-only figure"));
  auto unjudged = arcWith(0.30, 0.09);
  unjudged.calibrated[1].ratio = std::numeric_limits<double>::infinity();
  EXPECT_FALSE(raisedWorst(timing, unjudged).empty());
  auto garbled = arcWith(0.30, 0.09);
  garbled.calibrated[1].ratio = NAN;
  EXPECT_FALSE(raisedWorst(timing, garbled).empty());
}
