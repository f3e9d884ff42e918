#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>

#include "fit.h"
#include "kit.h"
#include "real_kit.h"
#include "listed.h"
#include "params.h"
#include "thrown.h"

using namespace ixsat;

namespace {

const KitHeader &header() { return realKit().header; }

ArcModel inverter() {
  ArcModel model;
  model.fall = {{1.2e-3, 0.55, 1.6, 0.9}, 8e-15, 1.5e-15};
  model.rise = {{0.9e-3, -0.6, 1.5, 1.1}, 9e-15, 1.2e-15};
  return model;
}

// Targets that the model meets exactly.
Target exact(const ArcModel &model, double vdd, double slew, double load, const std::string &id) {
  auto fall = predict(model, stimulusFor(header(), vdd, slew, load, false), false);
  auto rise = predict(model, stimulusFor(header(), vdd, slew, load, true), true);
  EXPECT_TRUE(fall.valid && rise.valid);
  return {id, vdd, slew, load, fall.delay, rise.delay, fall.transition, rise.transition};
}

std::vector<Target> grid(const ArcModel &model, double vdd) {
  std::vector<Target> targets;
  int n = 0;
  for (double slew : {10e-12, 50e-12, 200e-12})
    for (double load : {1e-15, 10e-15, 50e-15}) targets.push_back(exact(model, vdd, slew, load, "t" + std::to_string(n++)));
  return targets;
}

const EdgeError &find(const std::vector<EdgeError> &errors, const std::string &figure, bool rises) {
  for (const auto &error : errors)
    if (error.figure == figure && error.outputRises == rises) return error;
  throw std::logic_error("no such error row");
}

}  // namespace

TEST(Fit, RecoversAKnownModel) {
  auto targets = grid(inverter(), 1.8);
  auto low = grid(inverter(), 1.62);
  targets.insert(targets.end(), low.begin(), low.end());
  auto result = fitArc(targets, header());
  ASSERT_TRUE(result.converged) << result.message;
  EXPECT_FALSE(result.stalled);
  EXPECT_LT(result.rms, 0.05);
  EXPECT_TRUE(passes(holdoutErrors(result.model, grid(inverter(), 1.71), header())));
}

// Eigen reports convergence on a small relative step even where the damping has only shrunk the
// step, so a run from the end point must no longer lower the rms by 1%.
TEST(Fit, StoppedFitIsRefusedAsStalled) {
  auto targets = grid(inverter(), 1.8);
  FitSettings settings;
  settings.maxEvaluations = 12;
  auto result = fitArc(targets, header(), settings);
  EXPECT_FALSE(result.converged);
  EXPECT_TRUE(result.stalled);
  EXPECT_NE(result.message.find("stalled"), std::string::npos) << result.message;
  EXPECT_GE(result.runs, 1 + settings.restarts);
  EXPECT_FALSE(fitArc({}, header()).converged);
}

TEST(Fit, MappingKeepsEachNetworkSign) {
  auto model = fromParameters(toParameters(inverter()));
  EXPECT_NEAR(model.fall.network.vth, 0.55, 1e-12);
  EXPECT_NEAR(model.rise.network.vth, -0.6, 1e-12);
  EXPECT_NEAR(model.rise.cpar, 9e-15, 1e-27);
}

TEST(Fit, RefusesAFitPointNearAHoldoutPoint) {
  std::vector<Target> fit = {{"f0", 1.8, 100e-12, 10e-15}};
  std::vector<Target> near = {{"h0", 1.8 * 1.009, 100e-12 * 0.991, 10e-15 * 1.009}};
  std::vector<Target> apart = {{"h1", 1.8, 100e-12 * 1.011, 10e-15}};
  EXPECT_THROW(checkSeparation(fit, near), std::invalid_argument);
  EXPECT_THROW(checkSeparation(near, fit), std::invalid_argument);
  EXPECT_NO_THROW(checkSeparation(fit, apart));
  EXPECT_NO_THROW(checkSeparation(apart, fit));
}

TEST(Holdout, JustPastFivePercentFails) {
  ArcModel model = inverter();
  Target target = exact(model, 1.8, 100e-12, 50e-15, "h");
  ASSERT_GT(target.delayFall, 40e-12);
  Target over = target, under = target;
  over.delayFall = target.delayFall / 1.0505;
  under.delayFall = target.delayFall / 1.0495;
  EXPECT_FALSE(passes(holdoutErrors(model, {over}, header())));
  EXPECT_TRUE(passes(holdoutErrors(model, {under}, header())));
  auto errors = holdoutErrors(model, {over}, header());
  EXPECT_GT(find(errors, "delay", false).ratio, 1);
}

TEST(Holdout, JustPastTwoPicosecondsFailsAtASmallDelay) {
  ArcModel model = inverter();
  Target target = exact(model, 1.8, 10e-12, 1e-15, "h");
  ASSERT_LT(target.transitionRise, 40e-12);
  Target over = target, under = target;
  over.transitionRise = target.transitionRise - 2.05e-12;
  under.transitionRise = target.transitionRise - 1.95e-12;
  EXPECT_FALSE(passes(holdoutErrors(model, {over}, header())));
  EXPECT_TRUE(passes(holdoutErrors(model, {under}, header())));
}

TEST(Holdout, WorstOfUnequalErrorsInBothOrders) {
  ArcModel model = inverter();
  Target small = exact(model, 1.8, 100e-12, 50e-15, "small");
  Target large = exact(model, 1.8, 200e-12, 50e-15, "large");
  small.delayRise *= 1.03;
  large.delayRise *= 1.045;
  for (auto targets : {std::vector<Target>{small, large}, std::vector<Target>{large, small}}) {
    auto errors = holdoutErrors(model, targets, header());
    const auto &error = find(errors, "delay", true);
    EXPECT_NEAR(std::fabs(error.percent), 100 * (1 - 1 / 1.045), 0.01);
    EXPECT_NE(error.where.find("slew 200 ps"), std::string::npos) << error.where;
  }
}

TEST(Holdout, SuppliesAreJudgedApart) {
  ArcModel model = inverter();
  auto errors = holdoutErrors(model, {exact(model, 1.8, 50e-12, 10e-15, "a"), exact(model, 1.62, 50e-12, 10e-15, "b")},
                              header());
  EXPECT_EQ(errors.size(), 8u);
}

TEST(Holdout, MissingOrGarbledRecordsFail) {
  EXPECT_FALSE(passes(holdoutErrors(inverter(), {}, header())));
  Target garbled = exact(inverter(), 1.8, 50e-12, 10e-15, "g");
  garbled.delayFall = NAN;
  EXPECT_FALSE(passes(holdoutErrors(inverter(), {garbled}, header())));
  Record record;
  record.point.id = "h0";
  record.point.related = "A";
  record.point.output = "Y";
  record.point.roles = RoleHoldout;
  record.fields = {{"d_r", 1e-11}};
  EXPECT_THROW(arcTargets({record}, "A", "Y", RoleHoldout), RecordError);
}

TEST(HoldoutList, EveryListedPointNeedsARecord) {
  std::vector<Target> records = {{"a", 1.8, 20e-12, 2e-15, 0, 0, 0, 0}, {"b", 1.62, 20e-12, 2e-15, 0, 0, 0, 0},
                                 {"c", 1.8, 90e-12, 2e-15, 0, 0, 0, 0}};
  std::vector<HoldoutPoint> listed = {{"inv_8", 20e-12, 2e-15, 1.0}, {"inv_8", 20e-12, 2e-15, 0.9},
                                      {"inv_8", 90e-12, 2e-15, 1.0}};
  EXPECT_NO_THROW(checkHoldoutComplete(records, listed, 1.8, "inv_8/A-Y"));

  records.pop_back();
  try {
    checkHoldoutComplete(records, listed, 1.8, "inv_8/A-Y");
    ADD_FAILURE() << "a missing hold-out record was taken";
  } catch (const std::invalid_argument &error) {
    EXPECT_NE(std::string(error.what()).find("1 of 3 listed hold-out points have no record"), std::string::npos)
        << error.what();
  }
  EXPECT_THROW(checkHoldoutComplete(records, {}, 1.8, "inv_8/A-Y"), std::invalid_argument);
  // the same slew and load at another supply is not the listed point
  std::vector<Target> wrongSupply = {{"a", 1.71, 20e-12, 2e-15, 0, 0, 0, 0}};
  EXPECT_THROW(checkHoldoutComplete(wrongSupply, {listed[0]}, 1.8, "inv_8/A-Y"), std::invalid_argument);
}

// USE-CASE GATE

TEST(Gate, FittedSuppliesAndDroopAreJudgedApart) {
  ArcModel model = inverter();
  Target nominal = exact(model, 1.8, 100e-12, 50e-15, "n");
  Target low = exact(model, 1.62, 100e-12, 50e-15, "l");
  Target droop = exact(model, 1.71, 100e-12, 50e-15, "d");
  ASSERT_GT(low.delayRise, 40e-12);
  ASSERT_GT(droop.delayFall, 40e-12);
  auto judge = [&](const Target &a, const Target &b, const Target &c, bool droopCase) {
    return passesUseCase(holdoutErrors(model, {a, b, c}, header()), 1.8, droopCase);
  };
  EXPECT_TRUE(judge(nominal, low, droop, false));
  EXPECT_TRUE(judge(nominal, low, droop, true));

  // just past 5% at the droop supply fails the droop question only
  Target off = droop;
  off.delayFall = droop.delayFall / 1.0505;
  EXPECT_TRUE(judge(nominal, low, off, false));
  EXPECT_FALSE(judge(nominal, low, off, true));
  // and just past it at 0.90 fails use case 1 only
  off = low;
  off.delayRise = low.delayRise / 1.0505;
  EXPECT_FALSE(judge(nominal, off, droop, false));
  EXPECT_TRUE(judge(nominal, off, droop, true));
  off.delayRise = low.delayRise / 1.0495;
  EXPECT_TRUE(judge(nominal, off, droop, false));

  // a use case with no figure to judge fails
  EXPECT_FALSE(passesUseCase(holdoutErrors(model, {nominal, low}, header()), 1.8, true));
  EXPECT_FALSE(passesUseCase({}, 1.8, false));
  EXPECT_TRUE(betweenFittedSupplies(1.71, 1.8));
  EXPECT_FALSE(betweenFittedSupplies(1.62, 1.8));
  EXPECT_FALSE(betweenFittedSupplies(1.8, 1.8));
}

// A two-stage arc: the internal stage's delay and edge time come back with the networks.
TEST(Fit, RecoversATwoStageModel) {
  ArcModel model = inverter();
  model.stages = 2;
  model.fall.internalDelay = 35e-12;
  model.fall.internalEdge = 30e-12;
  model.fall.internalDelaySlope = 0.05;
  model.fall.internalEdgeSlope = 0.3;
  model.rise.internalDelay = 45e-12;
  model.rise.internalEdge = 25e-12;
  model.rise.internalDelaySlope = -0.02;
  model.rise.internalEdgeSlope = 0.2;
  // the internal stage's slopes need more slews than the one-stage grid has
  std::vector<Target> targets;
  for (double vdd : {1.8, 1.62})
    for (double slew : {10e-12, 30e-12, 90e-12, 270e-12, 810e-12})
      for (double load : {1e-15, 5e-15, 25e-15, 125e-15})
        targets.push_back(exact(model, vdd, slew, load, "t" + std::to_string(targets.size())));
  auto result = fitArc(targets, header(), FitSettings{}, 2);
  ASSERT_TRUE(result.converged) << result.message;
  EXPECT_EQ(result.model.stages, 2);
  EXPECT_LT(result.rms, 0.05);
  EXPECT_TRUE(passes(holdoutErrors(result.model, grid(model, 1.71), header())));
  EXPECT_FALSE(fitArc(targets, header(), FitSettings{}, 4).converged);
}

// THREE-STAGE ARCS

namespace {

// The inverter behind two internal stages, each edge with its own values.
ArcModel threeStage() {
  ArcModel model = inverter();
  model.stages = 3;
  model.fall.internalDelay = 35e-12;
  model.fall.internalEdge = 30e-12;
  model.fall.internalDelaySlope = 0.05;
  model.fall.internalEdgeSlope = 0.3;
  model.fall.secondDelay = 25e-12;
  model.fall.secondEdge = 20e-12;
  model.fall.secondDelaySlope = 0.1;
  model.fall.secondEdgeSlope = 0.4;
  model.rise.internalDelay = 45e-12;
  model.rise.internalEdge = 25e-12;
  model.rise.internalDelaySlope = -0.02;
  model.rise.internalEdgeSlope = 0.2;
  model.rise.secondDelay = 30e-12;
  model.rise.secondEdge = 35e-12;
  model.rise.secondDelaySlope = -0.05;
  model.rise.secondEdgeSlope = 0.25;
  return model;
}

void expectRelative(double value, double expected, const char *what) {
  EXPECT_NEAR(value, expected, 1e-12 * std::fabs(expected)) << what;
}

}  // namespace

// Both internal stages of a three-stage edge come back from the fitter's parameters. A two-stage
// edge neither writes its second stage's values into the parameters nor reads them back.
TEST(Fit, MappingKeepsTheSecondInternalStage) {
  ArcModel model = threeStage();
  ArcModel mapped = fromParameters(toParameters(model), ArcShape(3));
  EXPECT_EQ(mapped.stages, 3);
  for (bool rises : {false, true}) {
    const EdgeModel &edge = rises ? model.rise : model.fall;
    const EdgeModel &back = rises ? mapped.rise : mapped.fall;
    expectRelative(back.network.vth, edge.network.vth, "VTH");
    expectRelative(back.internalDelay, edge.internalDelay, "internal delay");
    expectRelative(back.internalEdgeSlope, edge.internalEdgeSlope, "internal edge slope");
    expectRelative(back.secondDelay, edge.secondDelay, "second delay");
    expectRelative(back.secondEdge, edge.secondEdge, "second edge");
    expectRelative(back.secondDelaySlope, edge.secondDelaySlope, "second delay slope");
    expectRelative(back.secondEdgeSlope, edge.secondEdgeSlope, "second edge slope");
  }

  ArcModel twoStage = model;
  twoStage.stages = 2;
  ArcModel cleared = twoStage;
  for (EdgeModel *edge : {&cleared.fall, &cleared.rise})
    edge->secondDelay = edge->secondEdge = edge->secondDelaySlope = edge->secondEdgeSlope = 0;
  Eigen::VectorXd parameters = toParameters(twoStage);
  EXPECT_TRUE((parameters.array() == toParameters(cleared).array()).all());
  ArcModel dropped = fromParameters(toParameters(model), ArcShape(2));
  for (const EdgeModel *edge : {&dropped.fall, &dropped.rise}) {
    EXPECT_EQ(edge->secondDelay, 0);
    EXPECT_EQ(edge->secondEdgeSlope, 0);
    expectRelative(edge->internalDelay, edge == &dropped.rise ? 45e-12 : 35e-12, "internal delay");
  }
}

// A three-stage arc comes back from its own figures. The two internal stages add up along the
// chain, so the fit need not find each one's values, only the arc's delays and transitions.
TEST(Fit, RecoversAThreeStageModel) {
  ArcModel model = threeStage();
  std::vector<Target> targets;
  for (double vdd : {1.8, 1.62})
    for (double slew : {10e-12, 60e-12, 360e-12})
      for (double load : {1e-15, 8e-15, 64e-15})
        targets.push_back(exact(model, vdd, slew, load, "t" + std::to_string(targets.size())));
  auto result = fitArc(targets, header(), FitSettings{}, 3);
  ASSERT_TRUE(result.converged) << result.message;
  EXPECT_EQ(result.model.stages, 3);
  EXPECT_LT(result.rms, 0.05);
  EXPECT_TRUE(passes(holdoutErrors(result.model, grid(model, 1.71), header())));
}

// params.json keeps a three-stage edge's second internal stage under keys of its own. A value just
// inside its range loads, and the core is recomputed at every fit point; one just outside, or one
// left out, refuses the file.
TEST(Fit, ThreeStageEdgeLoadsOnlyWithinItsRanges) {
  ArcModel model = threeStage();
  model.rise.secondDelaySlope = -0.4999;
  std::vector<Target> targets;
  for (double vdd : {1.62, 1.8})
    for (double slew : {10e-12, 40e-12, 160e-12})
      for (double load : {1e-15, 8e-15, 64e-15})
        targets.push_back(exact(model, vdd, slew, load, "t" + std::to_string(targets.size())));
  nlohmann::json entry = {{"arc", "fa_1/A-SUM/negative"},
                          {"sense", "negative_unate"},
                          {"states", {0}},
                          {"holdout_states", {0}},
                          {"cell", "fa_1"},
                          {"related", "A"},
                          {"output", "SUM"},
                          {"stages", 3},
                          {"fall", edgeToJson(model.fall, 3)},
                          {"rise", edgeToJson(model.rise, 3)},
                          {"droop", true},
                          {"supply", {{"crowbar_energy", true}, {"crowbar_peak", true}, {"cycle_energy", true}}},
                          {"supply_droop", {{"crowbar_energy", true}, {"crowbar_peak", true}, {"cycle_energy", true}}},
                          {"calibration", calibrationToJson(buildCalibration(targets, model, header()))}};
  entry["sha256"] = arcChecksum(entry);
  EXPECT_EQ(entry["rise"]["second_delay_slope"], -0.4999);
  EXPECT_FALSE(edgeToJson(model.fall, 2).contains("second_delay"));

  std::vector<LoadedArc> arcs;
  ASSERT_NO_THROW(arcs = loadParameters({{"arcs", {entry}}}, header(), "three.json"));
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs[0].model.stages, 3);
  EXPECT_EQ(arcs[0].model.rise.secondDelaySlope, -0.4999);
  EXPECT_EQ(arcs[0].model.fall.secondEdge, model.fall.secondEdge);

  auto refusal = [&](const char *edge, const char *key, double value) {
    auto changed = entry;
    changed[edge][key] = value;
    changed["sha256"] = arcChecksum(changed);
    return thrown<KitError>([&] { readParameters({{"arcs", {changed}}}, "three.json"); });
  };
  EXPECT_TRUE(contains(refusal("rise", "second_delay_slope", -0.5001),
                       "rise edge's second delay slope -0.5001 lies outside -0.5 to 1"));
  EXPECT_TRUE(contains(refusal("fall", "second_edge", 1.0001e-8), "fall edge's second edge 1.0001e-08 lies outside"));
  EXPECT_TRUE(contains(refusal("fall", "second_edge_slope", 3.0001), "second edge slope 3.0001"));
  EXPECT_TRUE(contains(refusal("rise", "second_delay", -1.0001e-9), "second delay -1.0001e-09"));
  EXPECT_EQ(refusal("fall", "second_edge_slope", 2.9999), "");
  auto missing = entry;
  missing["fall"].erase("second_edge");
  missing["sha256"] = arcChecksum(missing);
  EXPECT_TRUE(contains(thrown<KitError>([&] { readParameters({{"arcs", {missing}}}, "three.json"); }), "second_edge"));
}

// JOINT FIT OF TIMING AND CROWBAR

namespace {

// The article's symmetric inverter (0.86 mA/V^2, 0.34 V) with a parasitic and a Miller coupling
ArcModel symmetric() {
  ArcModel model;
  model.fall = {{0.86e-3, 0.34, 2, 1}, 10e-15, 2e-15};
  model.rise = {{0.86e-3, -0.34, 2, 1}, 10e-15, 2e-15};
  return model;
}

// Timing and crowbar targets that the model meets exactly, at 3.3 V and 0.90 of it
std::vector<Target> jointGrid(const ArcModel &model) {
  std::vector<Target> targets;
  int n = 0;
  for (double vdd : {2.97, 3.3})
    for (double slew : {20e-12, 80e-12, 300e-12})
      for (double load : {30e-15, 134e-15, 400e-15}) {
        Target target = exact(model, vdd, slew, load, "j" + std::to_string(n++));
        auto fall = predict(model, stimulusFor(header(), vdd, slew, load, false), false);
        auto rise = predict(model, stimulusFor(header(), vdd, slew, load, true), true);
        target.crowbarEnergyFall = vdd * fall.crowbarCharge;
        target.crowbarEnergyRise = vdd * rise.crowbarCharge;
        target.crowbarPeakFall = fall.crowbarPeak;
        target.crowbarPeakRise = rise.crowbarPeak;
        targets.push_back(target);
      }
  return targets;
}

}  // namespace

TEST(JointFit, SymmetricInverterReturnsItsKAndVth) {
  auto targets = jointGrid(symmetric());
  auto timing = fitArc(targets, header());
  ASSERT_TRUE(timing.converged) << timing.message;
  auto joint = fitCrowbar(targets, header(), FitSettings{}, ArcShape{}, timing.model);
  ASSERT_TRUE(joint.converged) << joint.message;
  EXPECT_GT(joint.crowbarWeight, 0);
  for (const auto *network : {&joint.model.fall.network, &joint.model.rise.network}) {
    EXPECT_NEAR(network->k, 0.86e-3, 0.01 * 0.86e-3);
    EXPECT_NEAR(std::fabs(network->vth), 0.34, 0.01 * 0.34);
  }
  EXPECT_GT(joint.model.fall.network.vth, 0);
  EXPECT_LT(joint.model.rise.network.vth, 0);
}

// Started from networks moved off the ones that made the records, the joint fit must find them
// again. It stops with alpha and Kv taking up VTH's offset, so this case is a listed miss while its
// row stands in signoff/pending.
TEST(JointFit, FromNetworksMovedOffTheTimingFit) {
  auto targets = jointGrid(symmetric());
  auto timing = fitArc(targets, header());
  ASSERT_TRUE(timing.converged) << timing.message;
  ArcModel start = timing.model;
  start.fall.network.k *= 0.95;
  start.fall.network.vth = 0.36;
  start.rise.network.k *= 1.05;
  start.rise.network.vth = -0.32;
  auto joint = fitCrowbar(targets, header(), FitSettings{}, ArcShape{}, start);
  ASSERT_TRUE(joint.converged) << joint.message;
  bool found = true;
  for (const auto *network : {&joint.model.fall.network, &joint.model.rise.network})
    found = found && std::fabs(network->k - 0.86e-3) <= 0.01 * 0.86e-3 && std::fabs(std::fabs(network->vth) - 0.34) <= 0.01 * 0.34;
  std::printf("joint fit from moved networks: fall k %.4g A/V^2, VTH %.4g V; rise k %.4g A/V^2, VTH %.4g V; "
              "timing rms %.3f bounds\n",
              joint.model.fall.network.k, joint.model.fall.network.vth, joint.model.rise.network.k,
              joint.model.rise.network.vth, joint.rms);
  if (listedMiss("spec:model:joint_fit_from_moved_networks"))
    EXPECT_FALSE(found) << "the joint fit now finds the networks, so its pending row no longer holds";
  else
    EXPECT_TRUE(found);
}

TEST(JointFit, NoJointFitWithoutAnOpposingNetwork) {
  auto targets = jointGrid(symmetric());
  auto timing = fitArc(targets, header());
  ASSERT_TRUE(timing.converged) << timing.message;
  EXPECT_FALSE(fitCrowbar(targets, header(), FitSettings{}, ArcShape(1, 0, false), timing.model).converged);
  FitSettings none;
  none.crowbarShare = 0;
  EXPECT_FALSE(fitCrowbar(targets, header(), none, ArcShape{}, timing.model).converged);
}
