#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include "holdout_check.h"

using namespace ixsat;

namespace {

nlohmann::json entry(double delay, double energy, double current) {
  return {{"calibration",
           {{"supplies",
             {{{"delay_fall", {{"simulated", {delay}}, {"core", {48e-12}}}},
               {"cycle_energy", {{"simulated", {energy}}, {"core", {0.9e-12}}}}}}}}},
          {"current", {current}},
          {"sha256", "one"}};
}

}  // namespace

// A timing figure must repeat to rounding, a figure measured from the supply to 1e-4.
TEST(SameJson, TimingToRoundingSupplyToTheSixthDigit) {
  auto committed = entry(50e-12, 1e-12, 1e-6);
  EXPECT_EQ(sameJson(committed, committed, ""), "");
  auto other = committed;
  other["sha256"] = "two";
  EXPECT_EQ(sameJson(other, committed, ""), "");

  EXPECT_EQ(sameJson(entry(50e-12 * (1 + 0.9e-9), 1e-12, 1e-6), committed, ""), "");
  EXPECT_NE(sameJson(entry(50e-12 * (1 + 1.1e-9), 1e-12, 1e-6), committed, "").find("delay_fall.simulated"),
            std::string::npos);
  EXPECT_EQ(sameJson(entry(50e-12, 1e-12 * (1 + 0.9e-4), 1e-6), committed, ""), "");
  EXPECT_NE(sameJson(entry(50e-12, 1e-12 * (1 + 1.1e-4), 1e-6), committed, "").find("cycle_energy.simulated"),
            std::string::npos);
  EXPECT_EQ(sameJson(entry(50e-12, 1e-12, 1e-6 * (1 - 0.9e-4)), committed, ""), "");
  EXPECT_NE(sameJson(entry(50e-12, 1e-12, 1e-6 * (1 - 1.1e-4)), committed, ""), "");

  // the core's values follow the code, so they must repeat to rounding too
  auto core = committed;
  core["calibration"]["supplies"][0]["cycle_energy"]["core"][0] = 0.9e-12 * (1 + 1e-6);
  EXPECT_NE(sameJson(core, committed, "").find("cycle_energy.core"), std::string::npos);
  auto missing = committed;
  missing.erase("current");
  EXPECT_NE(sameJson(missing, committed, ""), "");
}

// A measured current need agree only within ngspice's absolute current tolerance, 1 pA, where that
// is more than 1e-4 of it: a crowbar peak of a fraction of a pA, in both orders. A charge, a core
// value and a larger current keep their relative bound.
TEST(SameJson, MeasuredCurrentWithinNgspiceCurrentTolerance) {
  auto peak = [](double simulated, double core) {
    return nlohmann::json{{"calibration",
                           {{"supplies",
                             {{{"crowbar_peak_fall", {{"simulated", {simulated}}, {"core", {core}}}}}}}}}};
  };
  auto committed = peak(0.36496e-12, 1e-9);
  for (bool swap : {false, true}) {
    auto check = [&](const nlohmann::json &fresh) {
      return swap ? sameJson(committed, fresh, "") : sameJson(fresh, committed, "");
    };
    EXPECT_EQ(check(peak(0.36496e-12 + 0.99e-12, 1e-9)), "");
    EXPECT_NE(check(peak(0.36496e-12 + 1.01e-12, 1e-9)).find("crowbar_peak_fall.simulated"), std::string::npos);
    EXPECT_EQ(check(peak(0.36496e-12 - 0.99e-12, 1e-9)), "");
    EXPECT_NE(check(peak(0.36496e-12 - 1.01e-12, 1e-9)), "");
    // the core's value follows the code and repeats to rounding
    EXPECT_NE(check(peak(0.36496e-12, 1e-9 * (1 + 1.1e-9))).find("crowbar_peak_fall.core"), std::string::npos);
  }
  // a peak of 50 uA keeps 1e-4
  auto large = peak(50e-6, 1e-9);
  EXPECT_EQ(sameJson(peak(50e-6 * (1 + 0.9e-4), 1e-9), large, ""), "");
  EXPECT_NE(sameJson(peak(50e-6 * (1 + 1.1e-4), 1e-9), large, ""), "");
  EXPECT_NE(sameJson(large, peak(50e-6 * (1 + 1.1e-4), 1e-9), ""), "");
  // a charge of the same size in joules keeps its relative bound
  auto energy = [](double simulated) {
    return nlohmann::json{{"calibration", {{"supplies", {{{"crowbar_energy_fall", {{"simulated", {simulated}}}}}}}}}};
  };
  EXPECT_NE(sameJson(energy(0.36496e-15 * (1 + 1.1e-4)), energy(0.36496e-15), ""), "");
}
