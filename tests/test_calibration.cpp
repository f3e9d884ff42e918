#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <cstdio>
#include <string>

#include "calibration.h"
#include "grid.h"
#include "real_kit.h"

using namespace ixsat;

namespace {

const KitHeader &header() { return realKit().header; }
double nominal() { return header().nomVoltage; }
double lowSupply() { return fitSupplyFraction * nominal(); }

ArcModel inverter() {
  ArcModel model;
  model.fall = {{1.2e-3, 0.55}, 8e-15, 1.5e-15};
  model.rise = {{0.9e-3, -0.6}, 9e-15, 1.2e-15};
  return model;
}

constexpr Figure timing[] = {Figure::DelayFall, Figure::DelayRise, Figure::TransitionFall, Figure::TransitionRise};
constexpr Figure figures[] = {Figure::DelayFall,         Figure::DelayRise,         Figure::TransitionFall,
                              Figure::TransitionRise,    Figure::CrowbarEnergyFall, Figure::CrowbarEnergyRise,
                              Figure::CrowbarPeakFall,   Figure::CrowbarPeakRise,   Figure::CycleEnergy};

// TEST GRID

const std::vector<double> slews = {10e-12, 40e-12, 160e-12};
const std::vector<double> loads = {1e-15, 8e-15, 64e-15};

// Residuals in ps, row-major slew x load. The four corners of every cell differ, and no
// bilinear function of log slew and log load passes through all nine values.
using Offsets = std::array<double, 9>;
const Offsets nominalOffsets = {1, 3, 2, 5, 4, 9, 2, 8, 6};
const Offsets lowOffsets = {-2, 1, 7, 0.5, -3, 4, 6, 2.5, -1};

// Each figure carries its own multiple of the table, so a mixed-up figure shows.
// A peak's residuals are in microampere and an energy's in femtojoule, so that each stands out of
// the rounding of its own simulated values.
double scale(Figure figure) {
  bool peak = figure == Figure::CrowbarPeakFall || figure == Figure::CrowbarPeakRise;
  bool energy = figure == Figure::CrowbarEnergyFall || figure == Figure::CrowbarEnergyRise || figure == Figure::CycleEnergy;
  return (peak ? 1e-6 : energy ? 1e-15 : 1e-12) * (1 + 0.25 * static_cast<int>(figure));
}

// The cycle energy is the two edges' VPWR energy together, so it moves with the rising one.
double &field(Target &target, Figure figure) {
  switch (figure) {
    case Figure::DelayFall: return target.delayFall;
    case Figure::DelayRise: return target.delayRise;
    case Figure::TransitionFall: return target.transitionFall;
    case Figure::TransitionRise: return target.transitionRise;
    case Figure::CrowbarEnergyFall: return target.crowbarEnergyFall;
    case Figure::CrowbarEnergyRise: return target.crowbarEnergyRise;
    case Figure::CrowbarPeakFall: return target.crowbarPeakFall;
    case Figure::CrowbarPeakRise: return target.crowbarPeakRise;
    case Figure::CycleEnergy: break;
  }
  return target.supplyRise;
}

// The inverter's own values on the test grid, moved off by the offsets.
std::vector<Target> gridTargets(double vdd, const Offsets &offsets) {
  std::vector<Target> targets;
  for (size_t i = 0; i < slews.size(); ++i)
    for (size_t j = 0; j < loads.size(); ++j) {
      auto fall = predict(inverter(), stimulusFor(header(), vdd, slews[i], loads[j], false), false);
      auto rise = predict(inverter(), stimulusFor(header(), vdd, slews[i], loads[j], true), true);
      EXPECT_TRUE(fall.valid && rise.valid);
      Target target{"f" + std::to_string(targets.size()), vdd, slews[i], loads[j],
                    fall.delay, rise.delay, fall.transition, rise.transition};
      target.crowbarEnergyFall = vdd * fall.crowbarCharge;
      target.crowbarEnergyRise = vdd * rise.crowbarCharge;
      target.crowbarPeakFall = fall.crowbarPeak;
      target.crowbarPeakRise = rise.crowbarPeak;
      target.supplyRise = cycleCapacitance(inverter(), loads[j]) * vdd * vdd +
                          vdd * (fall.crowbarCharge + rise.crowbarCharge);
      for (Figure figure : figures) field(target, figure) += offsets[i * loads.size() + j] * scale(figure);
      targets.push_back(target);
    }
  return targets;
}

// Nominal comes first so that the supplies have to be sorted.
std::vector<Target> bothSupplies() {
  auto targets = gridTargets(nominal(), nominalOffsets);
  auto low = gridTargets(lowSupply(), lowOffsets);
  targets.insert(targets.end(), low.begin(), low.end());
  return targets;
}

const Calibration &calibration() {
  static const Calibration built = buildCalibration(bothSupplies(), inverter(), header());
  return built;
}

template <typename Error, typename Action>
std::string thrown(Action action) {
  try {
    action();
  } catch (const Error &error) {
    return error.what();
  }
  ADD_FAILURE() << "nothing was thrown";
  return "";
}

bool contains(const std::string &text, const std::string &part) { return text.find(part) != std::string::npos; }

}  // namespace

// FIT POINTS

TEST(Calibration, AnswerAtEveryFitPointIsTheSimulation) {
  const auto &built = calibration();
  ASSERT_EQ(built.supplies.size(), 2u);
  EXPECT_EQ(built.supplies[0].vdd, lowSupply());
  EXPECT_EQ(built.supplies[1].vdd, nominal());
  EXPECT_EQ(built.supplies[1].slews, slews);
  EXPECT_EQ(built.supplies[1].loads, loads);

  for (Target target : bothSupplies())
    for (Figure figure : figures) {
      double simulated = field(target, figure);
      auto result = calibratedAnswer(built, inverter(), header(), figure, target.slew, target.load, target.vdd);
      EXPECT_EQ(result.residual, simulated - result.core) << figureName(figure) << " at " << target.id;
      EXPECT_NEAR(result.value, simulated, 1e-15 * std::fabs(result.core)) << figureName(figure) << " at " << target.id;
    }
}

TEST(Calibration, NegativeSimulatedDelayIsKept) {
  auto targets = gridTargets(nominal(), nominalOffsets);
  ASSERT_EQ(targets[6].slew, 160e-12);
  ASSERT_EQ(targets[6].load, 1e-15);
  targets[6].delayRise = -3e-12;
  auto built = buildCalibration(targets, inverter(), header());

  auto result = calibratedAnswer(built, inverter(), header(), Figure::DelayRise, 160e-12, 1e-15, nominal());
  EXPECT_LT(result.value, 0);
  EXPECT_EQ(result.residual, -3e-12 - result.core);
  EXPECT_NEAR(result.value, -3e-12, 1e-26);
}

// INTERPOLATION

TEST(Calibration, InterpolatesInLogSlewAndLogLoad) {
  const auto &built = calibration();
  for (Figure figure : figures) {
    double unit = scale(figure);
    auto at = [&](double slew, double load) { return residual(built, figure, slew, load, nominal()); };

    // last cell, t = ln 2.5 / ln 4 and u = ln 2.5 / ln 8, corners 4, 9, 8, 6
    EXPECT_NEAR(at(100e-12, 20e-15), 6.808326811859041 * unit, 1e-12 * unit);
    // first cell, t = 1/2 and u = 1/3, corners 1, 3, 5, 4
    EXPECT_NEAR(at(20e-12, 2e-15), 19.0 / 6 * unit, 1e-12 * unit);
    // on a grid slew or on the last load only
    EXPECT_NEAR(at(40e-12, 20e-15), 6.203213491478937 * unit, 1e-12 * unit);
    EXPECT_NEAR(at(100e-12, 64e-15), 7.0171078576689565 * unit, 1e-12 * unit);
  }

  auto result = calibratedAnswer(built, inverter(), header(), Figure::DelayFall, 100e-12, 20e-15, nominal());
  auto core = predict(inverter(), stimulusFor(header(), nominal(), 100e-12, 20e-15, false), false);
  EXPECT_EQ(result.core, core.delay);
  EXPECT_NEAR(result.residual, 6.808326811859041e-12, 1e-24);
  EXPECT_EQ(result.value, result.core + result.residual);
}

TEST(Calibration, InterpolatesLinearlyBetweenSupplies) {
  const auto &built = calibration();
  double middle = 0.5 * (lowSupply() + nominal());
  double quarter = lowSupply() + 0.25 * (nominal() - lowSupply());
  for (Figure figure : figures) {
    double unit = scale(figure);
    EXPECT_NEAR(residual(built, figure, 40e-12, 8e-15, middle), 0.5 * unit, 1e-12 * unit);
    EXPECT_NEAR(residual(built, figure, 40e-12, 8e-15, quarter), -1.25 * unit, 1e-12 * unit);
    EXPECT_NEAR(residual(built, figure, 100e-12, 20e-15, middle), 3.735006828388935 * unit, 1e-12 * unit);

    EXPECT_NEAR(residual(built, figure, 10e-12, 64e-15, lowSupply()), 7 * unit, 1e-12 * unit);
    EXPECT_NEAR(residual(built, figure, 10e-12, 64e-15, nominal()), 2 * unit, 1e-12 * unit);
    EXPECT_NEAR(residual(built, figure, 100e-12, 20e-15, lowSupply()), 0.6616868449188289 * unit, 1e-12 * unit);
  }
}

// The simulated values alone in the last cell: the same log-log weights on the simulated corners.
TEST(Calibration, PlainInterpolationOfTheSimulatedValues) {
  const auto &built = calibration();
  double t = std::log(2.5) / std::log(4.0), u = std::log(2.5) / std::log(8.0);
  auto simulated = [&](double slew, double load, Figure figure) {
    auto core = predict(inverter(), stimulusFor(header(), nominal(), slew, load, figure == Figure::DelayRise ||
                                                                                   figure == Figure::TransitionRise),
                        figure == Figure::DelayRise || figure == Figure::TransitionRise);
    double value = figure == Figure::DelayFall || figure == Figure::DelayRise ? core.delay : core.transition;
    size_t row = slew == 40e-12 ? 1 : 2, column = load == 8e-15 ? 1 : 2;
    return value + nominalOffsets[row * 3 + column] * scale(figure);
  };
  for (Figure figure : timing) {
    double expected = (1 - t) * (1 - u) * simulated(40e-12, 8e-15, figure) + (1 - t) * u * simulated(40e-12, 64e-15, figure) +
                      t * (1 - u) * simulated(160e-12, 8e-15, figure) + t * u * simulated(160e-12, 64e-15, figure);
    EXPECT_NEAR(plainInterpolation(built, figure, 100e-12, 20e-15, nominal()), expected, 1e-22);
    EXPECT_NEAR(plainInterpolation(built, figure, 160e-12, 64e-15, nominal()), simulated(160e-12, 64e-15, figure), 1e-24);
  }
  EXPECT_THROW(plainInterpolation(built, Figure::DelayFall, 200e-12, 20e-15, nominal()), std::invalid_argument);
}

// RANGES

TEST(Calibration, RefusesQuestionsOutsideTheFittedRanges) {
  const auto &built = calibration();
  auto ask = [&](double slew, double load, double vdd) { return residual(built, Figure::DelayFall, slew, load, vdd); };
  double slew = 40e-12, load = 8e-15, vdd = nominal();

  for (double sign : {-1.0, 1.0}) {
    double slewEnd = sign < 0 ? slews.front() : slews.back();
    double loadEnd = sign < 0 ? loads.front() : loads.back();
    double supplyEnd = sign < 0 ? lowSupply() : nominal();

    std::string message = thrown<std::invalid_argument>([&] { ask(slewEnd * (1 + sign * 2e-9), load, vdd); });
    EXPECT_TRUE(contains(message, "slew") && contains(message, "outside the fitted range 1e-11 to 1.6e-10 s"))
        << message;
    message = thrown<std::invalid_argument>([&] { ask(slew, loadEnd * (1 + sign * 2e-9), vdd); });
    EXPECT_TRUE(contains(message, "load") && contains(message, "outside the fitted range 1e-15 to 6.4e-14 F"))
        << message;
    message = thrown<std::invalid_argument>([&] { ask(slew, load, supplyEnd * (1 + sign * 2e-9)); });
    EXPECT_TRUE(contains(message, "supply") && contains(message, "outside the fitted range")) << message;

    EXPECT_NO_THROW(ask(slewEnd, load, vdd));
    EXPECT_NO_THROW(ask(slew, loadEnd, vdd));
    EXPECT_NO_THROW(ask(slew, load, supplyEnd));
    EXPECT_NO_THROW(ask(slewEnd * (1 + sign * 0.5e-9), loadEnd * (1 + sign * 0.5e-9), supplyEnd * (1 + sign * 0.5e-9)));
  }

  EXPECT_THROW(calibratedAnswer(built, inverter(), header(), Figure::DelayRise, 200e-12, load, vdd), std::invalid_argument);
  EXPECT_THROW(ask(NAN, load, vdd), std::invalid_argument);
  EXPECT_THROW(residual(Calibration{}, Figure::DelayFall, slew, load, vdd), std::invalid_argument);
}

// GRID CHECKS

TEST(Calibration, IncompleteOrRepeatedGridFails) {
  auto targets = bothSupplies();
  EXPECT_NO_THROW(buildCalibration(targets, inverter(), header()));

  auto missing = targets;
  missing.erase(missing.begin() + 4);
  std::string message = thrown<CalibrationError>([&] { buildCalibration(missing, inverter(), header()); });
  EXPECT_TRUE(contains(message, "no point at slew 40 ps, load 8 fF at 1.8 V")) << message;

  auto repeated = targets;
  repeated.push_back(targets[4]);
  repeated.back().id = "again";
  message = thrown<CalibrationError>([&] { buildCalibration(repeated, inverter(), header()); });
  EXPECT_TRUE(contains(message, "twice") && contains(message, "again")) << message;

  // a repeat that differs only by rounding is still the same point
  repeated.back().slew *= 1 + 1e-8;
  EXPECT_THROW(buildCalibration(repeated, inverter(), header()), CalibrationError);

  // one point off the grid leaves its slew without the other loads
  auto stray = targets;
  stray.push_back(targets[4]);
  stray.back().slew = 80e-12;
  message = thrown<CalibrationError>([&] { buildCalibration(stray, inverter(), header()); });
  EXPECT_TRUE(contains(message, "no point at slew 80 ps, load 1 fF")) << message;

  auto garbled = targets;
  garbled[2].transitionFall = NAN;
  EXPECT_THROW(buildCalibration(garbled, inverter(), header()), CalibrationError);
  EXPECT_THROW(buildCalibration({}, inverter(), header()), CalibrationError);

  ArcModel dead = inverter();
  dead.fall.network.vth = 2.5;
  message = thrown<CalibrationError>([&] { buildCalibration(targets, dead, header()); });
  EXPECT_TRUE(contains(message, "no edge at fit point slew 10 ps, load 1 fF")) << message;
}

// Issue 13, case 11: a fit record removed failed only after the fit, 13 s later.
TEST(Calibration, FitGridWithAPointMissingIsNamed) {
  auto targets = bothSupplies();
  EXPECT_NO_THROW(checkFitGrid(targets));
  auto missing = targets;
  missing.erase(missing.begin() + 13);
  std::string message = thrown<CalibrationError>([&] { checkFitGrid(missing); });
  EXPECT_TRUE(contains(message, "no point at slew 40 ps, load 8 fF at 1.62 V")) << message;
  auto repeated = targets;
  repeated.push_back(targets[0]);
  EXPECT_THROW(checkFitGrid(repeated), CalibrationError);
  EXPECT_THROW(checkFitGrid({}), CalibrationError);
}

// JSON

TEST(Calibration, JsonRoundTrip) {
  const auto &built = calibration();
  auto back = calibrationFromJson(nlohmann::json::parse(calibrationToJson(built).dump()));
  ASSERT_EQ(back.supplies.size(), built.supplies.size());
  for (size_t s = 0; s < built.supplies.size(); ++s) {
    EXPECT_EQ(back.supplies[s].vdd, built.supplies[s].vdd);
    EXPECT_EQ(back.supplies[s].slews, built.supplies[s].slews);
    EXPECT_EQ(back.supplies[s].loads, built.supplies[s].loads);
    EXPECT_EQ(back.supplies[s].simulated, built.supplies[s].simulated);
    EXPECT_EQ(back.supplies[s].core, built.supplies[s].core);
  }
  EXPECT_NO_THROW(verifyCalibration(back, inverter(), header()));
  EXPECT_EQ(residual(back, Figure::TransitionRise, 100e-12, 20e-15, 1.7),
            residual(built, Figure::TransitionRise, 100e-12, 20e-15, 1.7));
}

TEST(Calibration, GarbledJsonFails) {
  const auto good = calibrationToJson(calibration());
  EXPECT_NO_THROW(calibrationFromJson(good));
  auto refused = [](const nlohmann::json &json) {
    return thrown<CalibrationError>([&] { calibrationFromJson(json); });
  };

  auto json = good;
  json.erase("supplies");
  EXPECT_TRUE(contains(refused(json), "calibration.supplies is missing"));

  json = good;
  json["supplies"][1]["delay_rise"].erase("core");
  EXPECT_TRUE(contains(refused(json), "supplies[1].delay_rise.core is missing"));

  json = good;
  json["supplies"][0].erase("vdd");
  EXPECT_TRUE(contains(refused(json), "supplies[0].vdd is missing"));

  json = good;
  json["supplies"][0]["slews"][1] = "fast";
  EXPECT_TRUE(contains(refused(json), "supplies[0].slews[1] is not a number"));

  // a NaN is written as null
  json = good;
  json["supplies"][1]["transition_fall"]["simulated"][3] = nullptr;
  EXPECT_TRUE(contains(refused(json), "supplies[1].transition_fall.simulated[3] is not a number"));

  json = good;
  json["supplies"][0]["transition_fall"]["core"].erase(8);
  EXPECT_TRUE(contains(refused(json), "does not hold 9 values"));

  json = good;
  std::swap(json["supplies"][0], json["supplies"][1]);
  EXPECT_TRUE(contains(refused(json), "supplies[1].vdd"));

  json = good;
  std::swap(json["supplies"][0]["loads"][0], json["supplies"][0]["loads"][1]);
  EXPECT_TRUE(contains(refused(json), "supplies[0].loads is not positive and ascending"));

  json = good;
  json["supplies"] = nlohmann::json::array();
  refused(json);
  refused(nlohmann::json::array());
}

// VERIFICATION

TEST(Calibration, VerifyRefusesAnotherCore) {
  EXPECT_NO_THROW(verifyCalibration(calibration(), inverter(), header()));

  auto changed = calibration();
  double &stored = changed.supplies[1].core[static_cast<int>(Figure::TransitionRise)][5];
  const double original = stored;
  stored = original * (1 + 1e-6);
  std::string message = thrown<CalibrationError>([&] { verifyCalibration(changed, inverter(), header()); });
  EXPECT_TRUE(contains(message, "transition_rise at slew 40 ps, load 64 fF at 1.8 V")) << message;
  char values[80];
  std::snprintf(values, sizeof values, "%.17g s", stored);
  EXPECT_TRUE(contains(message, values)) << message;
  std::snprintf(values, sizeof values, "%.17g s", original);
  EXPECT_TRUE(contains(message, values)) << message;

  // the limit is 1e-9 relative plus 1e-18 s
  double allowed = 1e-9 * std::fabs(original) + 1e-18;
  stored = original + 1.01 * allowed;
  EXPECT_THROW(verifyCalibration(changed, inverter(), header()), CalibrationError);
  stored = original - 1.01 * allowed;
  EXPECT_THROW(verifyCalibration(changed, inverter(), header()), CalibrationError);
  stored = original + 0.99 * allowed;
  EXPECT_NO_THROW(verifyCalibration(changed, inverter(), header()));
  stored = original - 0.99 * allowed;
  EXPECT_NO_THROW(verifyCalibration(changed, inverter(), header()));

  ArcModel other = inverter();
  other.fall.network.k *= 1.01;
  EXPECT_THROW(verifyCalibration(calibration(), other, header()), CalibrationError);

  auto truncated = calibration();
  truncated.supplies[0].core[0].pop_back();
  EXPECT_THROW(verifyCalibration(truncated, inverter(), header()), CalibrationError);
  EXPECT_THROW(verifyCalibration(Calibration{}, inverter(), header()), CalibrationError);
}
