#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <string>

#include "fit.h"
#include "fitting.h"
#include "parked.h"
#include "thrown.h"

using namespace ixsat;

namespace {

// One hold-out point whose supply figures are given.
Target supplyTarget(double crowbarFall, double peakFall, double cycle) {
  Target target;
  target.id = "h0";
  target.vdd = 1.8;
  target.slew = 50e-12;
  target.load = 10e-15;
  target.crowbarEnergyFall = crowbarFall;
  target.crowbarEnergyRise = 30e-15;
  target.crowbarPeakFall = peakFall;
  target.crowbarPeakRise = 50e-6;
  target.supplyFall = 0;
  target.supplyRise = cycle;
  return target;
}

SupplyEstimate scaled(double energyFactor, double peakFactor) {
  return [=](const Target &t) {
    return SupplyFigures{true, t.crowbarEnergyFall * energyFactor, t.crowbarEnergyRise, t.crowbarPeakFall * peakFactor,
                         t.crowbarPeakRise, t.supplyFall + t.supplyRise};
  };
}

double worst(const std::vector<EdgeError> &errors, const std::string &figure, bool rises) {
  for (const auto &error : errors)
    if (error.figure == figure && error.outputRises == rises) return error.ratio;
  ADD_FAILURE() << "no " << figure;
  return NAN;
}

// A sweep at vdd whose current is a + b x level + c x level^2 at 1001 levels.
ParkedSweep sweep(double vdd, double a, double b, double c) {
  ParkedSweep result{vdd, {}};
  for (int k = 0; k <= 1000; ++k) {
    double level = k / 1000.0;
    result.current.push_back(a + b * level + c * level * level);
  }
  return result;
}

}  // namespace

// BOUNDS

TEST(SupplyLimits, JustPastTenPercentFailsJustUnderPasses) {
  std::vector<Target> targets = {supplyTarget(100e-15, 100e-6, 500e-15)};
  EXPECT_LE(worst(supplyErrors(scaled(1.0999, 1.0999), targets), "crowbar_energy", false), 1);
  EXPECT_GT(worst(supplyErrors(scaled(1.1001, 1.0), targets), "crowbar_energy", false), 1);
  EXPECT_GT(worst(supplyErrors(scaled(0.8999, 1.0), targets), "crowbar_energy", false), 1);
  EXPECT_LE(worst(supplyErrors(scaled(1.0, 0.9001), targets), "crowbar_peak", false), 1);
  EXPECT_GT(worst(supplyErrors(scaled(1.0, 1.1001), targets), "crowbar_peak", false), 1);
}

TEST(SupplyLimits, FloorsOfTwoFemtojouleAndOneMicroampere) {
  EXPECT_DOUBLE_EQ(energyBound(5e-15), 2e-15);
  EXPECT_DOUBLE_EQ(energyBound(-40e-15), 4e-15);
  EXPECT_DOUBLE_EQ(peakBound(3e-6), 1e-6);
  EXPECT_DOUBLE_EQ(peakBound(20e-6), 2e-6);
  // 5 fJ and 3 uA: 1.99 fJ and 0.99 uA off pass, 2.01 fJ and 1.01 uA fail
  std::vector<Target> targets = {supplyTarget(5e-15, 3e-6, 500e-15)};
  EXPECT_LE(worst(supplyErrors(scaled(6.99 / 5, 3.99 / 3), targets), "crowbar_energy", false), 1);
  EXPECT_LE(worst(supplyErrors(scaled(6.99 / 5, 3.99 / 3), targets), "crowbar_peak", false), 1);
  EXPECT_GT(worst(supplyErrors(scaled(7.01 / 5, 1), targets), "crowbar_energy", false), 1);
  EXPECT_GT(worst(supplyErrors(scaled(1, 4.01 / 3), targets), "crowbar_peak", false), 1);
  EXPECT_DOUBLE_EQ(parkedBound(4e-6), 1e-6);
  EXPECT_DOUBLE_EQ(parkedBound(-30e-6), 3e-6);
}

TEST(SupplyLimits, WorstErrorInBothOrders) {
  std::vector<Target> targets = {supplyTarget(100e-15, 100e-6, 500e-15), supplyTarget(200e-15, 100e-6, 500e-15)};
  targets[1].slew = 100e-12;
  // the estimate is off by 6 fJ at both points: 0.6 bounds at the first, 0.3 at the second
  SupplyEstimate off = [](const Target &t) {
    return SupplyFigures{true, t.crowbarEnergyFall + 6e-15, t.crowbarEnergyRise, t.crowbarPeakFall, t.crowbarPeakRise,
                         t.supplyFall + t.supplyRise};
  };
  for (bool reversed : {false, true}) {
    auto ordered = targets;
    if (reversed) std::swap(ordered[0], ordered[1]);
    auto errors = supplyErrors(off, ordered);
    EXPECT_NEAR(worst(errors, "crowbar_energy", false), 0.6, 1e-9);
    for (const auto &error : errors) {
      if (error.figure == "crowbar_energy" && !error.outputRises) {
        EXPECT_TRUE(contains(error.where, "slew 50 ps")) << error.where;
      }
    }
  }
  SupplyEstimate none = [](const Target &) { return SupplyFigures{}; };
  EXPECT_TRUE(std::isinf(worst(supplyErrors(none, targets), "cycle_energy", false)));
}

// PARKED CURRENT

// Corners that all differ: levels 0.4 and 0.6 at 1.62 and 1.8 V, and the current grows by a
// factor at the higher supply, so the answer between them follows the logarithm.
TEST(ParkedCurrent, InterpolationOffTheGridInLevelAndSupply) {
  ParkedState state{"inv_8", "A", {}, {sweep(1.62, 1e-6, 20e-6, 5e-6), sweep(1.8, 3e-6, 50e-6, 30e-6)}};
  // on the grid: the sweep's own value
  EXPECT_NEAR(parkedCurrent(state, 0.4, 1.8), 3e-6 + 50e-6 * 0.4 + 30e-6 * 0.16, 1e-15);
  // off the grid in level: linear between 0.4 and 0.401
  double between = parkedCurrent(state, 0.4005, 1.62);
  double low = 1e-6 + 20e-6 * 0.4 + 5e-6 * 0.16, high = 1e-6 + 20e-6 * 0.401 + 5e-6 * 0.401 * 0.401;
  EXPECT_NEAR(between, 0.5 * (low + high), 1e-15);
  // off the grid in supply: the logarithm is linear in supply
  double atLow = parkedCurrent(state, 0.6, 1.62), atHigh = parkedCurrent(state, 0.6, 1.8);
  EXPECT_NEAR(parkedCurrent(state, 0.6, 1.71), std::sqrt(atLow * atHigh), 1e-12 * atHigh);
  EXPECT_LT(parkedCurrent(state, 0.6, 1.71), 0.5 * (atLow + atHigh));
  // the last interval of the level axis, and a third of the way in supply
  double top = parkedCurrent(state, 0.9995, 1.68);
  double topLow = 0.5 * (state.sweeps[0].current[999] + state.sweeps[0].current[1000]);
  double topHigh = 0.5 * (state.sweeps[1].current[999] + state.sweeps[1].current[1000]);
  EXPECT_NEAR(top, std::exp(2.0 / 3 * std::log(topLow) + 1.0 / 3 * std::log(topHigh)), 1e-12 * top);
  EXPECT_NEAR(parkedCurrent(state, 1.0, 1.8), state.sweeps[1].current.back(), 1e-18);
}

TEST(ParkedCurrent, RefusedOutsideItsRanges) {
  ParkedState state{"inv_8", "A", {}, {sweep(1.62, 1e-6, 20e-6, 5e-6), sweep(1.8, 3e-6, 50e-6, 30e-6)}};
  EXPECT_THROW(parkedCurrent(state, 0.5, 1.801), std::invalid_argument);
  EXPECT_THROW(parkedCurrent(state, 0.5, 1.619), std::invalid_argument);
  EXPECT_THROW(parkedCurrent(state, 1.0001, 1.7), std::invalid_argument);
  EXPECT_THROW(parkedCurrent(state, -0.0001, 1.7), std::invalid_argument);
  ParkedState dead{"inv_8", "A", {}, {sweep(1.62, 0, 0, 0), sweep(1.8, 1e-6, 0, 0)}};
  EXPECT_TRUE(contains(thrown<std::invalid_argument>([&] { parkedCurrent(dead, 0.5, 1.7); }), "no current"));
}

TEST(ParkedCurrent, LargestSideStateInBothOrders) {
  ParkedState weak{"a21oi_1", "B1", {{"A1", false}, {"A2", false}}, {sweep(1.62, 1e-6, 0, 0), sweep(1.8, 2e-6, 0, 0)}};
  ParkedState strong{"a21oi_1", "B1", {{"A1", true}, {"A2", false}}, {sweep(1.62, 3e-6, 0, 0), sweep(1.8, 4e-6, 0, 0)}};
  for (bool reversed : {false, true}) {
    std::vector<ParkedState> states = reversed ? std::vector<ParkedState>{strong, weak}
                                               : std::vector<ParkedState>{weak, strong};
    auto answer = parkedAnswer(states, "a21oi_1", "B1", 0.5, 1.8);
    EXPECT_NEAR(answer.current, 4e-6, 1e-18);
    EXPECT_EQ(answer.state->label(), "A1=1 A2=0");
  }
  EXPECT_THROW(parkedAnswer({weak}, "a21oi_1", "A1", 0.5, 1.8), std::invalid_argument);
  EXPECT_THROW(parkedAnswer({weak}, "inv_8", "B1", 0.5, 1.8), std::invalid_argument);
}

namespace {

Record parkedRecord(const std::string &id, double vdd, unsigned role, const std::vector<double> &current) {
  Record record;
  record.point.id = id;
  record.point.kind = PointKind::Parked;
  record.point.related = "A";
  record.point.vdd = vdd;
  record.point.roles = role;
  record.point.steps = static_cast<int>(current.size()) - 1;
  record.fields["n"] = static_cast<double>(current.size());
  record.series["ipwr"] = current;
  return record;
}

CellSpec inverterCell() { return parseCellSpec("cell sky130_fd_sc_hd__inv_8\ninput A\noutput Y\nfunction Y !A\n", "inv_8"); }

}  // namespace

TEST(ParkedCurrent, StatesNeedEverySweepWhole) {
  auto full = sweep(1.8, 1e-6, 1e-6, 0).current;
  std::vector<Record> records = {parkedRecord("park0v0", 1.8, RoleFit, full),
                                 parkedRecord("park0v1", 1.62, RoleFit, sweep(1.62, 1e-6, 1e-6, 0).current)};
  auto states = parkedStates(records, inverterCell());
  ASSERT_EQ(states.size(), 1u);
  EXPECT_EQ(states[0].sweeps.size(), 2u);
  EXPECT_EQ(states[0].sweeps[0].vdd, 1.62);

  auto gap = records;
  gap[0].series["ipwr"].pop_back();
  EXPECT_THROW(parkedStates(gap, inverterCell()), RecordError);

  // a second state that lacks its sweep at one of the fitted supplies
  auto missing = records;
  missing.push_back(records[0]);
  missing.back().point.id = "park1v0";
  missing.back().point.levels = {{"B", true}};
  std::string message = thrown<RecordError>([&] { parkedStates(missing, inverterCell()); });
  EXPECT_TRUE(contains(message, "parked sweeps at 1 supplies where another state has 2")) << message;
  auto twice = records;
  twice.push_back(records[0]);
  EXPECT_THROW(parkedStates(twice, inverterCell()), RecordError);
}

TEST(ParkedCurrent, ErrorsOnTheHoldOutSweepsAndAMissingState) {
  ParkedState state{"inv_8", "A", {}, {sweep(1.62, 1e-6, 20e-6, 5e-6), sweep(1.8, 3e-6, 50e-6, 30e-6)}};
  double vdd = 1.71;
  std::vector<double> truth;
  for (int k = 0; k <= 1000; ++k) truth.push_back(parkedCurrent(state, k / 1000.0, vdd));
  std::vector<Record> records = {parkedRecord("park0v2", vdd, RoleHoldout, truth)};
  auto errors = parkedErrors({state}, records);
  ASSERT_EQ(errors.size(), 1u);
  EXPECT_EQ(errors[0].count, 4);
  EXPECT_NEAR(errors[0].ratio, 0, 1e-9);
  EXPECT_TRUE(parkedPasses(errors));

  // the sweep 12% higher at the peak level fails there
  auto raised = truth;
  raised.back() *= 1.12;
  records[0].series["ipwr"] = raised;
  errors = parkedErrors({state}, records);
  EXPECT_GT(errors[0].ratio, 1);
  EXPECT_TRUE(contains(errors[0].where, "level 1.0000")) << errors[0].where;
  EXPECT_FALSE(parkedPasses(errors));

  // a hold-out sweep of a state that params.json does not hold cannot be answered
  ParkedState other = state;
  other.levels = {{"B", true}};
  EXPECT_TRUE(std::isinf(parkedErrors({other}, records)[0].ratio));
  EXPECT_FALSE(parkedPasses({}));
}
