#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

#include "fit.h"
#include "model.h"

using namespace ixsat;

namespace {

// The reference article's inverter: 3.3 V, k 0.86 mA/V^2, VTH 0.34 V, 134 fF.
constexpr double vdd = 3.3, k = 0.86e-3, vth = 0.34, load = 134e-15;

ArcModel example() {
  ArcModel model;
  model.fall.network = {k, vth};
  model.rise.network = {k, -vth};
  return model;
}

// The pull-up goes through the fitter's parameter mapping and back.
ArcModel mirrored() { return fromParameters(toParameters(example())); }

Stimulus step(double capacitance, double low = 0.2, double high = 0.8) {
  Stimulus stimulus;
  stimulus.vdd = vdd;
  stimulus.load = capacitance;
  stimulus.lowFraction = low;
  stimulus.highFraction = high;
  stimulus.opposing = false;
  return stimulus;
}

void expectFigure(const char *figure, double value, double recomputed, double article) {
  std::printf("  %-34s %9.3f  (recomputed %.3f, article %.3f)\n", figure, value, recomputed, article);
  EXPECT_NEAR(value, recomputed, 0.005 * recomputed) << figure;
}

}  // namespace

TEST(WorkedExample, FallingOutput) {
  auto result = predict(example(), step(load, 0.1, 0.9), false);
  ASSERT_TRUE(result.valid);
  expectFigure("Isat, mA", result.isat * 1e3, 7.535, 7.55);
  expectFigure("saturated segment, ps", result.saturated * 1e12, 6.05, 6.0);
  expectFigure("tpHL, ps", result.delay * 1e12, 31.07, 31.0);
  expectFigure("0.5 C VDD / Isat, ps", result.boundLow * 1e12, 29.34, 29.2);
  expectFigure("ln2 C VDD / Isat, ps", result.boundHigh * 1e12, 40.68, 40.5);
  expectFigure("fall time 90% to 10%, ps", result.transition * 1e12, 74.65, 74);
  auto heavy = predict(example(), step(525e-15), false);
  ASSERT_TRUE(heavy.valid);
  expectFigure("tpHL at 525 fF, ps", heavy.delay * 1e12, 121.7, 122);
}

TEST(WorkedExample, MirroredOntoThePullUp) {
  auto result = predict(mirrored(), step(load, 0.1, 0.9), true);
  ASSERT_TRUE(result.valid);
  expectFigure("Isat, mA", result.isat * 1e3, 7.535, 7.55);
  expectFigure("saturated segment, ps", result.saturated * 1e12, 6.05, 6.0);
  expectFigure("tpLH, ps", result.delay * 1e12, 31.07, 31.0);
  expectFigure("rise time 10% to 90%, ps", result.transition * 1e12, 74.65, 74);
  auto heavy = predict(mirrored(), step(525e-15), true);
  ASSERT_TRUE(heavy.valid);
  expectFigure("tpLH at 525 fF, ps", heavy.delay * 1e12, 121.7, 122);
}

// Cpar enters beside the load: at 0.5 fF of load the example's 134 fF sits in Cpar.
TEST(ModelFixed, ParasiticAtTheSmallestLoad) {
  ArcModel model = example();
  model.fall.cpar = model.rise.cpar = 133.5e-15;
  auto fall = predict(model, step(0.5e-15), false);
  auto rise = predict(model, step(0.5e-15), true);
  ASSERT_TRUE(fall.valid && rise.valid);
  expectFigure("tpHL at 0.5 fF with Cpar 133.5 fF, ps", fall.delay * 1e12, 31.07, 31.0);
  expectFigure("tpLH at 0.5 fF with Cpar 133.5 fF, ps", rise.delay * 1e12, 31.07, 31.0);
}

TEST(Model, PullUpCarriesNoCurrentWithItsGateAtVdd) {
  Network pullUp{k, -vth};
  EXPECT_EQ(pullUpCurrent(pullUp, vdd, 0, vdd), 0);
  EXPECT_EQ(pullUpCurrent(pullUp, vdd - vth + 1e-6, 0, vdd), 0);
  EXPECT_GT(pullUpCurrent(pullUp, vdd - vth - 1e-3, 0, vdd), 0);
  EXPECT_NEAR(pullUpCurrent(pullUp, 0, 0, vdd), 7.535e-3, 0.005 * 7.535e-3);
  Network pullDown{k, vth};
  EXPECT_EQ(pullDownCurrent(pullDown, 0, vdd), 0);
  EXPECT_NEAR(pullDownCurrent(pullDown, vdd, vdd), 7.535e-3, 0.005 * 7.535e-3);
}

TEST(Model, StepReducesToTheClosedForm) {
  // saturated until VDD - VTH, then the ohmic discharge to VDD/2
  double isat = k * (vdd - vth) * (vdd - vth);
  double saturated = load * vth / isat;
  double ohmic = load / (2 * k * (vdd - vth)) * std::log(3 - 4 * vth / vdd);
  auto result = predict(example(), step(load), false);
  ASSERT_TRUE(result.valid);
  EXPECT_NEAR(result.delay, saturated + ohmic, 0.002 * (saturated + ohmic));
  EXPECT_NEAR(result.saturated, saturated, 0.01 * saturated);
}

TEST(Model, RampJustSlowerThanTheDelayIsSlowerThanAStep) {
  auto stepped = predict(example(), step(load), false);
  Stimulus ramped = step(load);
  ramped.ramp = 1.1 * stepped.delay;
  auto result = predict(example(), ramped, false);
  ASSERT_TRUE(stepped.valid && result.valid);
  EXPECT_GT(result.delay, stepped.delay);
}

TEST(Model, OpposingNetworkSlowsTheEdge) {
  Stimulus ramped = step(load);
  ramped.ramp = 100e-12;
  auto alone = predict(example(), ramped, false);
  ramped.opposing = true;
  auto fighting = predict(example(), ramped, false);
  ASSERT_TRUE(alone.valid && fighting.valid);
  EXPECT_GT(fighting.delay, alone.delay);
}

TEST(Model, InvalidParametersGiveNoPrediction) {
  ArcModel model = example();
  model.fall.network.k = 0;
  EXPECT_FALSE(predict(model, step(load), false).valid);
  model = example();
  model.fall.network.vth = vdd + 0.1;
  EXPECT_FALSE(predict(model, step(load), false).valid);
}
