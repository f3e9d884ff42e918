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
