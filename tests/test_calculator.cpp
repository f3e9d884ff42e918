#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>

#include "calculator.h"
#include "real_kit.h"

using namespace ixsat;

namespace {

const KitHeader &header() { return realKit().header; }

ArcModel inverter() {
  ArcModel model;
  model.fall = {{1.2e-3, 0.55, 1.6, 0.9}, 8e-15, 1.5e-15};
  model.rise = {{0.9e-3, -0.6, 1.5, 1.1}, 9e-15, 1.2e-15};
  return model;
}

// Fit points at 1.8 V and 1.62 V: the core's own values, the fall delay 2 ps late everywhere.
std::vector<Target> fitPoints() {
  std::vector<Target> targets;
  for (double vdd : {1.62, 1.8})
    for (double slew : {10e-12, 100e-12, 1e-9})
      for (double load : {1e-15, 20e-15, 400e-15}) {
        auto fall = predict(inverter(), stimulusFor(header(), vdd, slew, load, false), false);
        auto rise = predict(inverter(), stimulusFor(header(), vdd, slew, load, true), true);
        Target target;
        target.id = "f" + std::to_string(targets.size());
        target.vdd = vdd;
        target.slew = slew;
        target.load = load;
        target.delayFall = fall.delay + 2e-12;
        target.delayRise = rise.delay;
        target.transitionFall = fall.transition;
        target.transitionRise = rise.transition;
        targets.push_back(target);
      }
  return targets;
}

nlohmann::json params(bool droop = true) {
  nlohmann::json arc = {{"arc", "inv_8/A-Y"},
                        {"sense", "negative_unate"},
                        {"states", {0}},
                        {"cell", "inv_8"},
                        {"related", "A"},
                        {"output", "Y"},
                        {"stages", 1},
                        {"fall", edgeToJson(inverter().fall, 1)},
                        {"rise", edgeToJson(inverter().rise, 1)},
                        {"droop", droop},
                        {"calibration", calibrationToJson(buildCalibration(fitPoints(), inverter(), header()))}};
  return {{"arcs", {arc}}};
}

std::vector<LoadedArc> loaded(bool droop = true) { return loadParameters(params(droop), header(), "made up"); }

}  // namespace

TEST(Calculator, AnswerIsTheCorePlusTheResidual) {
  auto result = answer(loaded(), header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.8});
  EXPECT_EQ(result.arc, "inv_8/A-Y");
  auto core = predict(inverter(), stimulusFor(header(), 1.8, 50e-12, 10e-15, false), false);
  EXPECT_EQ(result.delay.core, core.delay);
  EXPECT_NEAR(result.delay.residual, 2e-12, 1e-18);
  EXPECT_NEAR(result.delay.value, core.delay + 2e-12, 1e-18);
  EXPECT_NEAR(result.transition.residual, 0, 1e-18);
  EXPECT_LT(result.core.boundLow, result.core.boundHigh);
  auto rise = answer(loaded(), header(), {"inv_8", "A", "", true, 50e-12, 10e-15, 1.8});
  EXPECT_NEAR(rise.delay.residual, 0, 1e-18);
}

TEST(Calculator, RefusesAnArcNotInTheParameters) {
  EXPECT_THROW(answer(loaded(), header(), {"nand3_2", "A", "", false, 50e-12, 10e-15, 1.8}), std::invalid_argument);
  EXPECT_THROW(answer(loaded(), header(), {"inv_8", "B", "", false, 50e-12, 10e-15, 1.8}), std::invalid_argument);
}

TEST(Calculator, RefusesAPointJustOutsideEachFittedRange) {
  auto arcs = loaded();
  EXPECT_NO_THROW(answer(arcs, header(), {"inv_8", "A", "", false, 1e-9, 400e-15, 1.62}));
  EXPECT_THROW(answer(arcs, header(), {"inv_8", "A", "", false, 1.001e-9, 10e-15, 1.8}), std::invalid_argument);
  EXPECT_THROW(answer(arcs, header(), {"inv_8", "A", "", false, 0.999e-11, 10e-15, 1.8}), std::invalid_argument);
  EXPECT_THROW(answer(arcs, header(), {"inv_8", "A", "", false, 50e-12, 401e-15, 1.8}), std::invalid_argument);
  EXPECT_THROW(answer(arcs, header(), {"inv_8", "A", "", false, 50e-12, 0.999e-15, 1.8}), std::invalid_argument);
  EXPECT_THROW(answer(arcs, header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.619}), std::invalid_argument);
  EXPECT_THROW(answer(arcs, header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.801}), std::invalid_argument);
}

TEST(Calculator, DroopMissRefusesBetweenTheFittedSupplies) {
  EXPECT_NO_THROW(answer(loaded(true), header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.71}));
  auto missed = loaded(false);
  EXPECT_THROW(answer(missed, header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.71}), std::invalid_argument);
  EXPECT_NO_THROW(answer(missed, header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.8}));
  EXPECT_NO_THROW(answer(missed, header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.62}));
}

// CR-5: a residual is valid only with the core that made it.
TEST(Calculator, ChangedStoredCoreValueIsRefused) {
  auto changed = params();
  auto &core = changed["arcs"][0]["calibration"]["supplies"][1]["delay_fall"]["core"];
  core[4] = core[4].get<double>() * (1 + 1e-6);
  EXPECT_THROW(loadParameters(changed, header(), "changed"), KitError);

  auto otherCore = params();
  otherCore["arcs"][0]["fall"]["alpha"] = 1.61;
  EXPECT_THROW(loadParameters(otherCore, header(), "other core"), KitError);
}

TEST(Calculator, GarbledParametersFail) {
  auto broken = params();
  broken["arcs"][0].erase("fall");
  EXPECT_THROW(loadParameters(broken, header(), "broken"), KitError);
  auto noDroop = params();
  noDroop["arcs"][0].erase("droop");
  EXPECT_THROW(loadParameters(noDroop, header(), "no droop"), KitError);
  EXPECT_THROW(loadParameters(nlohmann::json::object(), header(), "empty"), KitError);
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
