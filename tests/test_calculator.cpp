#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>

#include "calculator.h"
#include "real_kit.h"

using namespace ixsat;

namespace {

const KitHeader &header() { return realKit().header; }

nlohmann::json params() {
  return nlohmann::json::parse(R"({"arcs": [{"cell": "inv_8", "related": "A", "output": "Y",
    "fall": {"k": 1.2e-3, "vth": 0.55, "cpar": 8e-15, "miller": 1.5e-15},
    "rise": {"k": 0.9e-3, "vth": -0.6, "cpar": 9e-15, "miller": 1.2e-15},
    "slew": [1e-11, 1.5e-9], "load": [5e-16, 1e-12], "vdd": [1.62, 1.8]}]})");
}

}  // namespace

TEST(Calculator, AnswersInsideTheRange) {
  auto result = answer(params(), header(), {"inv_8", "A", false, 50e-12, 10e-15, 1.8});
  EXPECT_EQ(result.arc, "inv_8/A-Y");
  EXPECT_GT(result.prediction.delay, 0);
  EXPECT_LT(result.prediction.boundLow, result.prediction.boundHigh);
  auto rise = answer(params(), header(), {"inv_8", "A", true, 50e-12, 10e-15, 1.8});
  EXPECT_NE(rise.prediction.delay, result.prediction.delay);
}

TEST(Calculator, RefusesAnArcNotInTheParameters) {
  EXPECT_THROW(answer(params(), header(), {"nand3_2", "A", false, 50e-12, 10e-15, 1.8}), std::invalid_argument);
  EXPECT_THROW(answer(params(), header(), {"inv_8", "B", false, 50e-12, 10e-15, 1.8}), std::invalid_argument);
}

TEST(Calculator, RefusesAPointOutsideTheRange) {
  EXPECT_THROW(answer(params(), header(), {"inv_8", "A", false, 2e-9, 10e-15, 1.8}), std::invalid_argument);
  EXPECT_THROW(answer(params(), header(), {"inv_8", "A", false, 50e-12, 2e-12, 1.8}), std::invalid_argument);
  EXPECT_THROW(answer(params(), header(), {"inv_8", "A", false, 50e-12, 10e-15, 1.5}), std::invalid_argument);
  EXPECT_THROW(answer(params(), header(), {"inv_8", "A", false, 50e-12, 10e-15, 1.81}), std::invalid_argument);
}

TEST(Calculator, GarbledParametersFail) {
  auto broken = params();
  broken["arcs"][0].erase("fall");
  EXPECT_ANY_THROW(answer(broken, header(), {"inv_8", "A", false, 50e-12, 10e-15, 1.8}));
  EXPECT_ANY_THROW(answer(nlohmann::json::object(), header(), {"inv_8", "A", false, 50e-12, 10e-15, 1.8}));
}

TEST(Calculator, GarbledParameterFileIsNamed) {
  std::string path = ::testing::TempDir() + "ixsat_garbled_params.json";
  {
    std::ofstream file(path);
    file << "{\"arcs\": [";
  }
  try {
    readJsonFile(path);
    ADD_FAILURE() << "a garbled file was read";
  } catch (const KitError &error) {
    EXPECT_NE(std::string(error.what()).find(path), std::string::npos) << error.what();
  }
  EXPECT_THROW(readJsonFile(path + ".absent"), KitError);
}
