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

// The article's printed figure beside ours, where the figure is the article's.
void expectFigure(const char *figure, double value, double recomputed, double article = NAN) {
  if (std::isnan(article))
    std::printf("  %-34s %9.3f  (hand calculation %.3f)\n", figure, value, recomputed);
  else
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

// VELOCITY-SATURATED LAW

namespace {

// The article's quadratic law written out, from the network's own rail.
double quadratic(double k, double overdrive, double drain) {
  if (overdrive <= 0) return 0;
  if (drain >= overdrive) return k * overdrive * overdrive;
  return k * (2 * overdrive * drain - drain * drain);
}

// Closed form of a step discharge with no opposing network: saturated from V0 down to VDsat, then
// the law's lower branch, whose integral is (C VDsat / 2 Isat) ln(x / (2 - x)) in x = U / VDsat.
double stepDelay(double capacitance, double start, double isat, double vdsat, double vdd) {
  double saturated = capacitance * (start - vdsat) / isat;
  double lower = capacitance * vdsat / (2 * isat) * std::log(4 * vdsat / vdd - 1);
  return saturated + lower;
}

}  // namespace

TEST(Core, NeutralTermsGiveTheQuadraticLawAtFiveBiasPoints) {
  Network pullDownNetwork{k, vth, 2, 1};
  Network pullUpNetwork{k, -vth, 2, 1};
  const double bias[5][2] = {{3.3, 3.3}, {3.3, 0.4}, {1.2, 2.0}, {2.0, 1.0}, {0.5, 0.05}};
  for (const auto &point : bias) {
    double vin = point[0], vout = point[1];
    EXPECT_NEAR(pullDownCurrent(pullDownNetwork, vin, vout), quadratic(k, vin - vth, vout), 1e-15) << vin << " " << vout;
    // the mirrored bias on the pull-up: gate and drain measured down from VDD
    EXPECT_NEAR(pullUpCurrent(pullUpNetwork, vdd - vin, vdd - vout, vdd), quadratic(k, vin - vth, vout), 1e-15);
  }
}

TEST(Core, CurrentIsContinuousAtSaturation) {
  Network network{k, vth, 1.4, 0.7};
  double overdrive = 2.0;
  double vdsat = saturationVoltage(network, overdrive);
  EXPECT_NEAR(vdsat, 0.7 * std::pow(2.0, 0.7), 1e-12);
  double below = networkCurrent(network, pullDown, vth + overdrive, vdsat * (1 - 1e-9));
  double above = networkCurrent(network, pullDown, vth + overdrive, vdsat * (1 + 1e-9));
  EXPECT_NEAR(below, above, 1e-8 * above);
  EXPECT_NEAR(above, k * std::pow(2.0, 1.4), 1e-15);
}

TEST(Core, NoCurrentWithTheGateAtTheFarRail) {
  Network pullDownNetwork{k, vth, 1.3, 0.8};
  Network pullUpNetwork{k, -vth, 1.3, 0.8};
  EXPECT_EQ(pullDownCurrent(pullDownNetwork, 0, vdd), 0);
  EXPECT_EQ(pullDownCurrent(pullDownNetwork, vth, vdd), 0);
  EXPECT_EQ(pullUpCurrent(pullUpNetwork, vdd, 0, vdd), 0);
  EXPECT_EQ(pullUpCurrent(pullUpNetwork, vdd - vth, 0, vdd), 0);
  EXPECT_GT(pullUpCurrent(pullUpNetwork, vdd - vth - 1e-3, 0, vdd), 0);
}

// CR-1: through the fitter's mapping the pull-up carries 7.535 mA with its gate at 0 V and none at
// VDD; a pull-up VTH of the wrong sign gives about 11.4 mA and conducts at VDD.
TEST(Core, MirroredWorkedExampleThroughTheSignedLaw) {
  const Network &pullUpNetwork = mirrored().rise.network;
  double isat = pullUpCurrent(pullUpNetwork, 0, 0, vdd);
  expectFigure("pull-up Isat through the mapping, mA", isat * 1e3, 7.535, 7.55);
  EXPECT_EQ(pullUpCurrent(pullUpNetwork, vdd, 0, vdd), 0);
}

// alpha and Kv against the closed form of a step discharge: with alpha 1.4 and Kv 0.8 the
// example's device saturates at k V^1.4 and leaves saturation at Kv V^0.7. A doubled or dropped
// alpha or Kv moves the delay by far more than the 0.5% allowed.
TEST(ModelFixed, AlphaAndKvAgainstTheClosedForm) {
  ArcModel model = example();
  for (Network *network : {&model.fall.network, &model.rise.network}) {
    network->alpha = 1.4;
    network->kv = 0.8;
  }
  double overdrive = vdd - vth;
  double isat = k * std::pow(overdrive, 1.4);
  double vdsat = 0.8 * std::pow(overdrive, 0.7);
  double expected = stepDelay(load, vdd, isat, vdsat, vdd);
  auto fall = predict(model, step(load), false);
  auto rise = predict(model, step(load), true);
  ASSERT_TRUE(fall.valid && rise.valid);
  expectFigure("tpHL, alpha 1.4, Kv 0.8, ps", fall.delay * 1e12, expected * 1e12);
  expectFigure("tpLH, alpha 1.4, Kv 0.8, ps", rise.delay * 1e12, expected * 1e12);
  expectFigure("Isat, alpha 1.4, mA", fall.isat * 1e3, isat * 1e3);
  for (double wrongAlpha : {2.8, 2.0})
    EXPECT_GT(std::fabs(stepDelay(load, vdd, k * std::pow(overdrive, wrongAlpha), 0.8 * std::pow(overdrive, wrongAlpha / 2), vdd) - expected),
              0.05 * expected);
  for (double wrongKv : {1.6, 1.0})
    EXPECT_GT(std::fabs(stepDelay(load, vdd, isat, wrongKv * std::pow(overdrive, 0.7), vdd) - expected), 0.005 * expected);
}

// The Miller capacitance against a hand calculation: a step couples VDD Cm / (C + Cm) onto the
// output at once, and the discharge then runs from that level with C + Cm. At Cm = 40 fF a doubled
// or dropped Cm moves the delay by more than 10%.
TEST(ModelFixed, MillerCouplingAgainstAHandCalculation) {
  ArcModel model = example();
  model.fall.miller = model.rise.miller = 40e-15;
  double total = load + 40e-15;
  double start = vdd * (1 + 40e-15 / total);
  double overdrive = vdd - vth;
  double expected = stepDelay(total, start, k * overdrive * overdrive, overdrive, vdd);
  auto fall = predict(model, step(load), false);
  auto rise = predict(model, step(load), true);
  ASSERT_TRUE(fall.valid && rise.valid);
  expectFigure("tpHL with Cm 40 fF, ps", fall.delay * 1e12, expected * 1e12);
  expectFigure("tpLH with Cm 40 fF, ps", rise.delay * 1e12, expected * 1e12);
  double doubled = stepDelay(load + 80e-15, vdd * (1 + 80e-15 / (load + 80e-15)), k * overdrive * overdrive, overdrive, vdd);
  double dropped = stepDelay(load, vdd, k * overdrive * overdrive, overdrive, vdd);
  EXPECT_GT(std::fabs(doubled - expected), 0.1 * expected);
  EXPECT_GT(std::fabs(dropped - expected), 0.1 * expected);
}

// INTERNAL STAGE

namespace {

// The hand calculation of a strong last stage (k 1 A/V^2, 1 fF) behind an internal ramp.
double strongStageDelay(double internalDelay, double internalEdge) {
  double strong = 1.0, capacitance = 1e-15;
  double turnOn = internalEdge * vth / vdd;
  double discharge = std::cbrt(1.5 * capacitance * internalEdge * internalEdge / (strong * vdd));
  return internalDelay - 0.5 * internalEdge + turnOn + discharge;
}

// That last stage behind an internal stage of 80 ps delay and 100 ps edge time.
ArcModel strongTwoStage() {
  ArcModel model;
  model.stages = 2;
  model.fall.network = {1.0, vth};
  model.rise.network = {1.0, -vth};
  for (EdgeModel *edge : {&model.fall, &model.rise}) {
    edge->internalDelay = 80e-12;
    edge->internalEdge = 100e-12;
  }
  return model;
}

}  // namespace

// A two-stage arc with a strong last stage and 1 fF: the internal node ramps over e from
// d - e/2 after the input's step, the pull-down turns on at e VTH / VDD into the ramp, and the
// saturated current k (s t)^2, s = VDD / e, removes C VDD / 2 after t = (1.5 C e^2 / (k VDD))^(1/3).
// A doubled or dropped delay or edge time moves the answer by far more than the 0.5% allowed.
TEST(ModelFixed, InternalStageAgainstAHandCalculation) {
  ArcModel model = strongTwoStage();
  double expected = strongStageDelay(80e-12, 100e-12);
  auto fall = predict(model, step(1e-15), false);
  auto rise = predict(model, step(1e-15), true);
  ASSERT_TRUE(fall.valid && rise.valid);
  expectFigure("tpHL through an internal stage, ps", fall.delay * 1e12, expected * 1e12);
  expectFigure("tpLH through an internal stage, ps", rise.delay * 1e12, expected * 1e12);
  for (double wrong : {strongStageDelay(160e-12, 100e-12), strongStageDelay(80e-12, 200e-12), strongStageDelay(80e-12, 50e-12), strongStageDelay(0, 0)})
    EXPECT_GT(std::fabs(wrong - expected), 0.05 * expected);

  // without the internal stage the same networks answer almost at once
  model.stages = 1;
  auto direct = predict(model, step(1e-15), false);
  ASSERT_TRUE(direct.valid);
  EXPECT_LT(direct.delay, 0.1 * expected);
}

TEST(Model, InternalStageOnlyWithSensibleParameters) {
  ArcModel model = example();
  model.stages = 2;
  model.fall.internalDelay = model.rise.internalDelay = 10e-12;
  EXPECT_TRUE(predict(model, step(load), false).valid);
  // the internal node may cross before the input, as an inverter with a low trip point does
  model.fall.internalDelay = -10e-12;
  EXPECT_TRUE(predict(model, step(load), false).valid);
  model.fall.internalEdge = -1e-12;
  EXPECT_FALSE(predict(model, step(load), false).valid);
  model.fall.internalEdge = 0;
  model.stages = 4;
  EXPECT_FALSE(predict(model, step(load), false).valid);
}

// The internal stage's delay and edge time grow with the input ramp by their slopes; with a
// 200 ps input ramp the hand calculation above holds with d + 0.1 x 200 ps and e + 0.2 x 200 ps,
// measured from the input's 50% crossing. A doubled or dropped slope fails.
TEST(ModelFixed, InternalStageSlopesAgainstAHandCalculation) {
  ArcModel model = strongTwoStage();
  for (EdgeModel *edge : {&model.fall, &model.rise}) {
    edge->internalDelaySlope = 0.1;
    edge->internalEdgeSlope = 0.2;
  }
  Stimulus ramped = step(1e-15);
  ramped.ramp = 200e-12;
  double expected = strongStageDelay(80e-12 + 20e-12, 100e-12 + 40e-12);
  auto fall = predict(model, ramped, false);
  auto rise = predict(model, ramped, true);
  ASSERT_TRUE(fall.valid && rise.valid);
  expectFigure("tpHL, internal stage with slopes, 200 ps ramp, ps", fall.delay * 1e12, expected * 1e12);
  expectFigure("tpLH, internal stage with slopes, 200 ps ramp, ps", rise.delay * 1e12, expected * 1e12);
  for (double wrong : {strongStageDelay(80e-12 + 40e-12, 140e-12), strongStageDelay(80e-12, 140e-12), strongStageDelay(100e-12, 180e-12),
                       strongStageDelay(100e-12, 100e-12)})
    EXPECT_GT(std::fabs(wrong - expected), 0.05 * expected);
}

// CHAIN OF INTERNAL STAGES

namespace {

// The two-stage arc above with a second internal stage behind its first: 30 ps + 0.5 e1 of delay
// and 60 ps + 0.6 e1 of edge time, which is 80 ps and 120 ps behind the first stage's 100 ps.
ArcModel strongThreeStage() {
  ArcModel model = strongTwoStage();
  model.stages = 3;
  for (EdgeModel *edge : {&model.fall, &model.rise}) {
    edge->secondDelay = 30e-12;
    edge->secondEdge = 60e-12;
    edge->secondDelaySlope = 0.5;
    edge->secondEdgeSlope = 0.6;
  }
  return model;
}

// Every figure of two predictions, to the last bit.
void expectSamePrediction(const Prediction &a, const Prediction &b, const char *what) {
  EXPECT_EQ(a.valid, b.valid) << what;
  EXPECT_EQ(a.delay, b.delay) << what;
  EXPECT_EQ(a.transition, b.transition) << what;
  EXPECT_EQ(a.saturated, b.saturated) << what;
  EXPECT_EQ(a.isat, b.isat) << what;
  EXPECT_EQ(a.boundLow, b.boundLow) << what;
  EXPECT_EQ(a.boundHigh, b.boundHigh) << what;
  EXPECT_EQ(a.crowbarCharge, b.crowbarCharge) << what;
  EXPECT_EQ(a.crowbarPeak, b.crowbarPeak) << what;
  EXPECT_EQ(a.steps, b.steps) << what;
}

}  // namespace

// A three-stage arc with the strong last stage and a step: the first internal node's midpoint lies
// 80 ps after the step, the second's 80 ps after that, and the last stage answers the second
// node's 120 ps ramp as the hand calculation above does. A doubled delay or edge time of either
// internal stage, either stage dropped, or the second stage's slopes dropped miss by more than 5%.
TEST(ModelFixed, ChainOfInternalStagesAgainstAHandCalculation) {
  ArcModel model = strongThreeStage();
  double expected = 80e-12 + strongStageDelay(80e-12, 120e-12);
  auto fall = predict(model, step(1e-15), false);
  auto rise = predict(model, step(1e-15), true);
  ASSERT_TRUE(fall.valid && rise.valid);
  expectFigure("tpHL through two internal stages, ps", fall.delay * 1e12, expected * 1e12);
  expectFigure("tpLH through two internal stages, ps", rise.delay * 1e12, expected * 1e12);
  for (double wrong : {160e-12 + strongStageDelay(80e-12, 120e-12), 80e-12 + strongStageDelay(130e-12, 180e-12),
                       80e-12 + strongStageDelay(160e-12, 120e-12), 80e-12 + strongStageDelay(80e-12, 240e-12),
                       strongStageDelay(30e-12, 60e-12), strongStageDelay(80e-12, 100e-12),
                       80e-12 + strongStageDelay(30e-12, 60e-12)})
    EXPECT_GT(std::fabs(wrong - expected), 0.05 * expected);

  // the same chain with a 200 ps input ramp: the first stage's slopes move the first node, and the
  // second stage grows with the first node's longer edge
  for (EdgeModel *edge : {&model.fall, &model.rise}) {
    edge->internalDelaySlope = 0.1;
    edge->internalEdgeSlope = 0.2;
  }
  Stimulus ramped = step(1e-15);
  ramped.ramp = 200e-12;
  double slower = 100e-12 + strongStageDelay(30e-12 + 0.5 * 140e-12, 60e-12 + 0.6 * 140e-12);
  auto behindRamp = predict(model, ramped, false);
  ASSERT_TRUE(behindRamp.valid);
  expectFigure("tpHL through two internal stages, 200 ps ramp, ps", behindRamp.delay * 1e12, slower * 1e12);
}

TEST(Model, SecondInternalStageOnlyWithSensibleParameters) {
  ArcModel model = strongThreeStage();
  EXPECT_TRUE(predict(model, step(load), false).valid);
  model.fall.secondDelay = -60e-12;
  EXPECT_TRUE(predict(model, step(load), false).valid);
  model.fall.secondEdge = -61e-12;
  EXPECT_FALSE(predict(model, step(load), false).valid);
  model.fall.secondEdge = 60e-12;
  model.fall.secondDelay = NAN;
  EXPECT_FALSE(predict(model, step(load), false).valid);
}

// One- and two-stage arcs leave the second internal stage's values alone: with them set, every
// figure of both edges is the one without them, bit for bit, and a one-stage arc ignores the
// first internal stage as well.
TEST(Model, FewerThanThreeStagesIgnoreTheSecondInternalStage) {
  ArcModel twoStage = strongTwoStage();
  ArcModel oneStage = example();
  for (EdgeModel *edge : {&twoStage.fall, &twoStage.rise}) {
    edge->internalDelaySlope = 0.1;
    edge->internalEdgeSlope = 0.2;
  }
  ArcModel twoStageSet = twoStage, oneStageSet = oneStage;
  for (EdgeModel *edge : {&twoStageSet.fall, &twoStageSet.rise, &oneStageSet.fall, &oneStageSet.rise}) {
    edge->secondDelay = 30e-12;
    edge->secondEdge = 60e-12;
    edge->secondDelaySlope = 0.5;
    edge->secondEdgeSlope = 0.6;
  }
  for (EdgeModel *edge : {&oneStageSet.fall, &oneStageSet.rise}) {
    edge->internalDelay = 80e-12;
    edge->internalEdge = 100e-12;
  }
  for (double ramp : {0.0, 200e-12})
    for (bool rises : {false, true}) {
      Stimulus stimulus = step(load);
      stimulus.ramp = ramp;
      stimulus.opposing = true;
      stimulus.inputThresholdRise = 0.45;
      stimulus.inputThresholdFall = 0.55;
      expectSamePrediction(predict(twoStageSet, stimulus, rises), predict(twoStage, stimulus, rises), "two stages");
      expectSamePrediction(predict(oneStageSet, stimulus, rises), predict(oneStage, stimulus, rises), "one stage");
    }
}

// CROSS-CONDUCTION

// The article's forms for the symmetric case: peak k (VDD/2 - VTH)^2, energy
// (2/3) k (VDD/2 - VTH)^3 t_edge, and C VDD^2 for the load's charge.
TEST(WorkedExample, CrossConductionForms) {
  expectFigure("peak cross-conduction current, mA", articleCrowbarPeak(k, vth, vdd) * 1e3, 1.476, 1.48);
  expectFigure("cross-conduction energy, 30 ps edge, fJ", articleCrowbarEnergy(k, vth, vdd, 30e-12) * 1e15, 38.67, 39);
  expectFigure("cross-conduction energy, 1 ns edge, pJ", articleCrowbarEnergy(k, -vth, vdd, 1e-9) * 1e12, 1.289, 1.3);
  expectFigure("C VDD^2, pJ", load * vdd * vdd * 1e12, 1.459, 1.46);
  EXPECT_EQ(articleCrowbarPeak(k, 1.8, vdd), 0);
}

// The core integrates the opposing network's current. With the example's networks, a load small
// enough that the output follows its quasi-static level, and no opposing Miller term, the
// pull-down is saturated while the input is below VDD/2, so the core's crowbar is the article's:
// 38.67 fJ for a 30 ps edge, 1.289 pJ for 1 ns, and a peak of 1.476 mA at the input's midpoint.
// A dropped, doubled or swapped opposing current misses by far more than the 0.5% allowed.
TEST(ModelFixed, CrowbarOfTheQuasiStaticInverter) {
  struct Case {
    double edge, capacitance, energy;
  };
  for (const Case &c : {Case{30e-12, 1e-18, 38.67e-15}, Case{1e-9, 3e-17, 1.289e-12}})
    for (bool rises : {false, true}) {
      Stimulus ramp = step(c.capacitance);
      ramp.ramp = c.edge;
      ramp.opposing = true;
      auto result = predict(example(), ramp, rises);
      ASSERT_TRUE(result.valid);
      char figure[80];
      std::snprintf(figure, sizeof figure, "crowbar energy, %g ps edge, %s, fJ", c.edge * 1e12, rises ? "rise" : "fall");
      expectFigure(figure, result.crowbarCharge * vdd * 1e15, c.energy * 1e15);
      std::snprintf(figure, sizeof figure, "crowbar peak, %g ps edge, %s, mA", c.edge * 1e12, rises ? "rise" : "fall");
      expectFigure(figure, result.crowbarPeak * 1e3, 1.476);
    }

  // a stronger opposing network carries more, and none at all carries nothing
  ArcModel strong = example();
  strong.rise.network.k *= 2;
  Stimulus ramp = step(1e-17);
  ramp.ramp = 30e-12;
  ramp.opposing = true;
  auto stronger = predict(strong, ramp, false), plain = predict(example(), ramp, false);
  ASSERT_TRUE(stronger.valid && plain.valid);
  EXPECT_GT(stronger.crowbarCharge, 1.1 * plain.crowbarCharge);
  ramp.opposing = false;
  auto none = predict(example(), ramp, false);
  ASSERT_TRUE(none.valid);
  EXPECT_EQ(none.crowbarCharge, 0);
}

// The crowbar takes the opposing network's current with its direction. On an edge much faster than
// the output, the Miller charge holds the output beyond its rail while the opposing network is
// still on, so that network carries charge back into its rail and nothing forward: the charge is
// negative and the peak, the largest current in the crowbar direction, is none. Without the Miller
// term the same edge carries charge forward only.
TEST(ModelFixed, CrowbarCountsTheBackwardCurrentAgainstIt) {
  ArcModel model = example();
  model.fall.miller = model.rise.miller = 10e-15;
  Stimulus fast = step(1e-17);
  fast.ramp = 1e-12;
  fast.opposing = true;
  for (bool rises : {false, true}) {
    auto result = predict(model, fast, rises);
    ASSERT_TRUE(result.valid);
    EXPECT_LT(result.crowbarCharge, 0) << (rises ? "rise" : "fall");
    EXPECT_EQ(result.crowbarPeak, 0) << (rises ? "rise" : "fall");
  }
  model.fall.miller = model.rise.miller = 0;
  fast.ramp = 30e-12;
  for (bool rises : {false, true}) {
    auto result = predict(model, fast, rises);
    ASSERT_TRUE(result.valid);
    EXPECT_GT(result.crowbarCharge, 0) << (rises ? "rise" : "fall");
    EXPECT_GT(result.crowbarPeak, 0) << (rises ? "rise" : "fall");
  }
}
