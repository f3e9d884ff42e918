#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <sstream>

#include "calibration.h"
#include "captured_session.h"
#include "deck.h"
#include "files.h"
#include "fit.h"
#include "grid.h"
#include "params.h"
#include "playback.h"
#include "playback_check.h"
#include "real_kit.h"
#include "records.h"
#include "thrown.h"

using namespace ixsat;
namespace fs = std::filesystem;

namespace {

std::string scratch(const std::string &name) {
  fs::path folder = fs::temp_directory_path() / ("ixsat_playback_test_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

std::string templateText() { return projectText("decks/playback.sp"); }

// The reference article's inverter: 3.3 V, k 0.86 mA/V^2, VTH 0.34 V, 134 fF.
ArcModel articleInverter() {
  ArcModel model;
  model.fall.network = {0.86e-3, 0.34};
  model.rise.network = {0.86e-3, -0.34};
  model.opposed = false;
  return model;
}

// A near step: the input swings over one femtosecond.
PlaybackPoint stepPoint(const std::string &id, bool outputRises, double vdd, double load) {
  PlaybackPoint point;
  point.id = id;
  point.outputRises = outputRises;
  point.stimulus.vdd = vdd;
  point.stimulus.ramp = 1e-15;
  point.stimulus.load = load;
  point.stimulus.lowFraction = 0.1;
  point.stimulus.highFraction = 0.9;
  point.stimulus.opposing = false;
  point.waveTimes = {0, 1e-15};
  point.waveVoltages = {0, 1};
  point.slew = 0.6e-15;
  return point;
}

std::vector<PlaybackMeasure> play(const std::vector<PlaybackArc> &arcs, const std::vector<PlaybackPoint> &points,
                                  const std::string &name) {
  PlaybackSettings settings;
  std::string run = scratch(name);
  std::string log = runPlaybackDeck(buildPlaybackDeck(templateText(), arcs, points, settings), run);
  return parsePlaybackLog(log, arcs, points, settings, run + "/playback.log");
}

LoadedArc committedArc(const std::string &name) {
  for (auto &arc : readParameters(readJsonFile("model/params.json"), "model/params.json"))
    if (arc.name() == name) return arc;
  throw std::runtime_error(name + " is not in model/params.json");
}

// The listed hold-out points of a cell as targets, without records.
std::vector<Target> listedTargets(const std::string &cell) {
  double nominal = realKit().header.nomVoltage * realKit().header.voltageScale;
  std::vector<Target> targets;
  for (const auto &point : parseHoldoutCsv(projectText("tests/cases/holdout.csv"), "tests/cases/holdout.csv"))
    if (point.cell == cell) {
      Target target;
      target.vdd = point.supply * nominal;
      target.slew = point.slew;
      target.load = point.load;
      targets.push_back(target);
    }
  return targets;
}

// The ratio of the playback to the C++ core's bound, the worse of delay and transition.
double integrationRatio(const Prediction &core, const PlaybackMeasure &played) {
  return std::max(std::fabs(played.delay - core.delay) / integrationBound(core.delay),
                  std::fabs(played.transition - core.transition) / integrationBound(core.transition));
}

}  // namespace

// THE LAW

// The template's law in ngspice against the C++ law at four operating points of each region for
// both polarities, with the operating point given as overdrive V and drain voltage U.
TEST(PlaybackLaw, BSourceMatchesTheCoreInEveryRegion) {
  struct Case {
    double polarity;
    Network network;
    double overdrive, drain;
    const char *region;
  };
  const Network down{0.52e-3, 0.45, 1.6, 1.3}, up{0.41e-3, -0.5, 1.4, 0.9};
  const double vdd = 1.8;
  std::vector<Case> cases;
  for (auto [polarity, network] : {std::pair{pullDown, down}, std::pair{pullUp, up}}) {
    for (auto [v, u] : {std::pair{-0.6, 0.9}, std::pair{-0.05, 0.3}, std::pair{0.0, 1.2}, std::pair{-1.1, -0.2}})
      cases.push_back({polarity, network, v, u, "off"});
    for (auto [v, u] : {std::pair{1.35, 1.8}, std::pair{0.9, 1.4}, std::pair{0.3, 0.9}, std::pair{0.05, 0.2}})
      cases.push_back({polarity, network, v, u, "saturated"});
    for (auto [v, u] : {std::pair{1.35, 0.1}, std::pair{1.35, 1.0}, std::pair{0.75, 0.3}, std::pair{0.45, 0.05}})
      cases.push_back({polarity, network, v, u, "linear"});
    for (auto [v, u] : {std::pair{1.35, -0.1}, std::pair{1.35, -0.5}, std::pair{0.55, -0.05}, std::pair{0.25, -0.3}})
      cases.push_back({polarity, network, v, u, "reverse"});
  }
  // a pull-up whose VTH carries the pull-down's sign conducts with its gate at VDD, as in the core
  Network wrongSign{0.86e-3, 0.34, 2, 1};
  cases.push_back({pullUp, wrongSign, pullUp * (0 - wrongSign.vth), pullUp * (0 - vdd), "wrong sign"});

  std::ostringstream deck;
  deck << "* ixsat playback law probe\n" << playbackLaw(templateText());
  deck << "Vrail_up rail_up 0 " << vdd << "\n";
  std::vector<double> expected;
  for (size_t i = 0; i < cases.size(); ++i) {
    const Case &c = cases[i];
    double vgs = c.network.vth + c.polarity * c.overdrive, vds = c.polarity * c.drain;
    double vdsat = saturationVoltage(c.network, c.overdrive);
    std::string region = c.overdrive <= 0 ? "off" : c.drain < 0 ? "reverse" : c.drain >= vdsat ? "saturated" : "linear";
    if (std::string(c.region) != "wrong sign") {
      ASSERT_EQ(region, c.region) << "case " << i;
    }
    // the current from the output into the network's rail, as the subcircuits write it
    expected.push_back(c.polarity * networkCurrent(c.network, c.polarity, vgs, vds));
    std::string rail = c.polarity > 0 ? "0" : "rail_up";
    double railLevel = c.polarity > 0 ? 0 : vdd;
    char line[400];
    std::snprintf(line, sizeof line,
                  "Vg%zu g%zu 0 %.17g\nVd%zu d%zu 0 %.17g\nB%zu d%zu %s I=ixsat_network(%g, v(g%zu, %s), v(d%zu, %s), "
                  "%.17g, %.17g, %.17g, %.17g)\n",
                  i, i, railLevel + vgs, i, i, railLevel + vds, i, i, rail.c_str(), c.polarity, i, rail.c_str(), i,
                  rail.c_str(), c.network.k, c.network.vth, c.network.alpha, c.network.kv);
    deck << line;
  }
  deck << ".control\nset num_threads=1\nop\nset numdgt=15\n";
  for (size_t i = 0; i < cases.size(); ++i) deck << "print i(vd" << i << ")\n";
  deck << "quit\n.endc\n.end\n";

  std::string log = runPlaybackDeck(deck.str(), scratch("law"));
  std::map<size_t, double> read;
  std::istringstream lines(log);
  std::string line;
  while (std::getline(lines, line)) {
    EXPECT_FALSE(isFailureLine(line)) << line;
    size_t index = 0;
    char value[64];
    if (std::sscanf(line.c_str(), "i(vd%zu) = %63s", &index, value) == 2) read[index] = std::stod(value);
  }
  ASSERT_EQ(read.size(), cases.size()) << log;
  for (size_t i = 0; i < cases.size(); ++i) {
    // the source's current flows out of its positive node into the network
    double played = -read[i];
    EXPECT_LE(std::fabs(played - expected[i]), 1e-6 * std::fabs(expected[i]))
        << cases[i].region << " case " << i << ": " << played << " against " << expected[i];
    if (std::string(cases[i].region) == "off") EXPECT_EQ(expected[i], 0);
    else EXPECT_NE(expected[i], 0) << cases[i].region << " case " << i;
  }
}

// THE WORKED EXAMPLE

TEST(PlaybackWorkedExample, SymmetricInverterFromAStep) {
  std::vector<PlaybackArc> arcs = {{"article/A-Y", articleInverter()}};
  std::vector<PlaybackPoint> points = {stepPoint("p0", false, 3.3, 134e-15), stepPoint("p1", true, 3.3, 134e-15)};
  auto measures = play(arcs, points, "worked");
  std::printf("  tpHL played back %.3f ps, tpLH %.3f ps (recomputed 31.07 ps, article 31.0 ps)\n",
              measures[0].delay * 1e12, measures[1].delay * 1e12);
  EXPECT_NEAR(measures[0].delay, 31.07e-12, 0.01 * 31.07e-12);
  EXPECT_NEAR(measures[1].delay, 31.07e-12, 0.01 * 31.07e-12);
  EXPECT_NEAR(measures[0].transition, 74.65e-12, 0.01 * 74.65e-12);
  EXPECT_EQ(measures[0].crowbarCharge, 0);
}

// TWO STAGES (FR-5)

// mux2i_1 S to Y positive at the fastest hold-out slew: the rise edge's internal ramp begins
// before the input's, Cm couples the internal node, and the playback meets the 1% bound.
TEST(PlaybackTwoStages, Mux2iSelectAtTheFastestHoldoutSlew) {
  const KitHeader &header = realKit().header;
  LoadedArc arc = committedArc("mux2i_1/S-Y/positive");
  ASSERT_EQ(arc.model.stages, 2);
  ASSERT_LT(arc.model.rise.internalDelay, 0);
  EXPECT_TRUE(contains(playbackSubcircuit(arc.name(), arc.model, true), "\nCm gate out "));
  EXPECT_FALSE(contains(playbackSubcircuit(arc.name(), arc.model, true), "\nCm in out "));

  auto all = playbackPoints(header, {listedTargets("mux2i_1")});
  double fastest = INFINITY;
  for (const auto &point : all) fastest = std::min(fastest, point.slew);
  std::vector<PlaybackPoint> points;
  for (const auto &point : all)
    if (point.slew == fastest) points.push_back(point);
  ASSERT_EQ(points.size(), 36u);

  PlaybackSettings settings;
  int delayed = 0;
  for (const auto &point : points) {
    auto timing = playbackTiming(arc.model, point, settings);
    EXPECT_GE(timing.gateStart, settings.start - 1e-18) << point.id;
    if (point.outputRises && timing.inputStart > settings.start) ++delayed;
  }
  EXPECT_EQ(delayed, 18) << "the input starts late for every rising point";

  std::vector<PlaybackArc> arcs = {{arc.name(), arc.model}};
  auto measures = play(arcs, points, "two_stages");
  double worst = 0;
  for (size_t i = 0; i < points.size(); ++i) {
    auto core = predict(arc.model, points[i].stimulus, points[i].outputRises);
    ASSERT_TRUE(core.valid) << points[i].id;
    double ratio = integrationRatio(core, measures[i]);
    worst = std::max(worst, ratio);
    EXPECT_LE(ratio, 1) << points[i].id << (points[i].outputRises ? " rise" : " fall") << ": delay "
                        << measures[i].delay << " against " << core.delay << ", transition " << measures[i].transition
                        << " against " << core.transition;
    EXPECT_LE(std::fabs(measures[i].crowbarCharge - core.crowbarCharge), crowbarChargeBound(core.crowbarCharge))
        << points[i].id;
  }
  std::printf("  worst of 36 points against the C++ core: %.3f bounds\n", worst);
}

TEST(PlaybackTwoStages, ZeroInternalEdgeIsRefused) {
  ArcModel model = articleInverter();
  model.stages = 2;
  model.fall.internalDelay = 10e-12;
  model.fall.internalEdge = 0;
  model.fall.internalEdgeSlope = 0;
  PlaybackPoint point = playbackPoint(realKit().header, 0, false, 1.8, 50e-12, 5e-15);
  point.id = "p0";
  EXPECT_TRUE(contains(thrown<std::invalid_argument>([&] { playbackTiming(model, point, {}); }), "internal edge time"));
  // an edge shortened to zero by its slope is refused too
  model.fall.internalEdge = 1e-12;
  model.fall.internalEdgeSlope = -1e-12 / point.stimulus.ramp;
  EXPECT_TRUE(contains(thrown<std::invalid_argument>([&] { playbackTiming(model, point, {}); }), "internal edge time"));
  model.fall.internalEdgeSlope = 0;
  EXPECT_EQ(thrown<std::invalid_argument>([&] { playbackTiming(model, point, {}); }), "");
}

// A three-stage edge chains its second internal node behind the first, as the core does.
TEST(PlaybackThreeStages, SecondNodeDrivesTheLastStage) {
  ArcModel model = articleInverter();
  model.stages = 3;
  model.opposed = true;
  for (EdgeModel *edge : {&model.fall, &model.rise}) {
    edge->cpar = 2e-15;
    edge->miller = 0.5e-15;
    edge->internalDelay = 30e-12;
    edge->internalEdge = 40e-12;
    edge->internalDelaySlope = 0.1;
    edge->internalEdgeSlope = 0.2;
    edge->secondDelay = 25e-12;
    edge->secondEdge = 20e-12;
    edge->secondDelaySlope = 0.3;
    edge->secondEdgeSlope = 0.5;
  }
  std::string text = playbackSubcircuit("made/A-Y", model, true);
  EXPECT_TRUE(contains(text, ".param gate_middle={first_middle + (2.5000000000000001e-11) + (0.29999999999999999) * first_edge}"))
      << text;
  EXPECT_TRUE(contains(text, "Cm gate out ")) << text;

  std::vector<PlaybackArc> arcs = {{"made/A-Y", model}};
  std::vector<PlaybackPoint> points;
  for (bool rises : {false, true}) {
    points.push_back(playbackPoint(realKit().header, 0, rises, 1.8, 80e-12, 10e-15));
    points.back().id = rises ? "p1" : "p0";
  }
  auto measures = play(arcs, points, "three_stages");
  for (size_t i = 0; i < points.size(); ++i) {
    auto core = predict(model, points[i].stimulus, points[i].outputRises);
    ASSERT_TRUE(core.valid);
    EXPECT_LE(integrationRatio(core, measures[i]), 1) << points[i].id;
  }
}

// THE GATE CATCHES A FAULT

// A second integration of the same equations: a doubled k, swapped edges or a pull-up VTH of the
// wrong sign in the deck's model must fail against the C++ core of the right one.
TEST(PlaybackGate, FaultsOfTheDeckModelFail) {
  LoadedArc arc = committedArc("inv_8/A-Y");
  std::vector<Target> targets;
  for (double slew : {13.21e-12, 213.7e-12})
    for (double load : {0.7642e-15, 53.15e-15}) {
      Target target;
      target.vdd = 1.8;
      target.slew = slew;
      target.load = load;
      targets.push_back(target);
    }
  auto points = playbackPoints(realKit().header, {targets});
  ArcModel doubled = arc.model, swapped = arc.model, signed_ = arc.model;
  doubled.fall.network.k *= 2;
  doubled.rise.network.k *= 2;
  std::swap(swapped.fall, swapped.rise);
  signed_.rise.network.vth = -signed_.rise.network.vth;
  for (auto [name, model] : {std::pair{"doubled", doubled}, std::pair{"swapped", swapped}, std::pair{"sign", signed_}}) {
    std::vector<PlaybackArc> arcs = {{arc.name(), model}};
    std::vector<PlaybackMeasure> measures;
    try {
      measures = play(arcs, points, std::string("fault_") + name);
    } catch (const RecordError &error) {
      // a fault that leaves an edge unfinished fails on its measures, which is a failure too
      EXPECT_TRUE(contains(error.what(), "is not taken")) << name << ": " << error.what();
      continue;
    }
    std::vector<PlaybackRow> rows;
    for (size_t i = 0; i < points.size(); ++i) {
      PlaybackRow row;
      row.arc = arc.name();
      row.outputRises = points[i].outputRises;
      row.core = predict(arc.model, points[i].stimulus, points[i].outputRises);
      row.playback = measures[i];
      rows.push_back(row);
    }
    bool anyMiss = false;
    for (const auto &edge : judgePlayback(rows)) anyMiss = anyMiss || !(edge.integration.ratio <= 1);
    EXPECT_TRUE(anyMiss) << name;
  }
}

// JUDGEMENT

namespace {

// A point where the playback, the C++ core, the residual and the records all agree.
PlaybackRow agreeing(double delay, double transition, double charge) {
  PlaybackRow row;
  row.arc = "cell/A-Y";
  row.vdd = 1.8;
  row.slew = 50e-12;
  row.load = 5e-15;
  row.core.valid = true;
  row.core.delay = delay;
  row.core.transition = transition;
  row.core.crowbarCharge = charge;
  row.playback = {delay, transition, charge};
  row.simulated = true;
  row.answered = true;
  row.simulatedDelay = delay + 1e-12;
  row.simulatedTransition = transition - 1e-12;
  row.residualDelay = 1e-12;
  row.residualTransition = -1e-12;
  return row;
}

bool judgedPass(const PlaybackRow &row) {
  auto edges = judgePlayback({row});
  EXPECT_EQ(edges.size(), 1u);
  return edges.front().passes() && playbackMisses(edges).empty();
}

}  // namespace

TEST(PlaybackGate, AgreeingFiguresPass) { EXPECT_TRUE(judgedPass(agreeing(200e-12, 150e-12, 100e-15))); }

TEST(PlaybackGate, DelayAndTransitionOnePercent) {
  for (double PlaybackMeasure::*figure : {&PlaybackMeasure::delay, &PlaybackMeasure::transition}) {
    auto row = agreeing(200e-12, 200e-12, 100e-15);
    row.playback.*figure = 202.02e-12;
    EXPECT_FALSE(judgedPass(row)) << "1.01% past";
    row.playback.*figure = 197.98e-12;
    EXPECT_FALSE(judgedPass(row)) << "1.01% under";
    row.playback.*figure = 201.98e-12;
    EXPECT_TRUE(judgedPass(row)) << "0.99% past";
  }
}

TEST(PlaybackGate, DelayAndTransitionHalfPicosecondFloor) {
  for (double PlaybackMeasure::*figure : {&PlaybackMeasure::delay, &PlaybackMeasure::transition}) {
    auto row = agreeing(20e-12, 20e-12, 100e-15);
    row.playback.*figure = 20.51e-12;
    EXPECT_FALSE(judgedPass(row)) << "0.51 ps past";
    row.playback.*figure = 20.49e-12;
    EXPECT_TRUE(judgedPass(row)) << "0.49 ps past";
  }
  // a negative delay, as a slow input gives, takes the floor by its magnitude
  auto row = agreeing(-30e-12, 20e-12, 100e-15);
  row.simulatedDelay = -29e-12;
  row.playback.delay = -30.51e-12;
  EXPECT_FALSE(judgedPass(row));
  row.playback.delay = -30.49e-12;
  EXPECT_TRUE(judgedPass(row));
}

TEST(PlaybackGate, CrowbarChargeTwoPercentOrHalfFemtocoulomb) {
  auto row = agreeing(200e-12, 150e-12, 100e-15);
  row.playback.crowbarCharge = 102.01e-15;
  EXPECT_FALSE(judgedPass(row));
  row.playback.crowbarCharge = 101.99e-15;
  EXPECT_TRUE(judgedPass(row));
  row = agreeing(200e-12, 150e-12, 10e-15);
  row.playback.crowbarCharge = 10.51e-15;
  EXPECT_FALSE(judgedPass(row));
  row.playback.crowbarCharge = 10.49e-15;
  EXPECT_TRUE(judgedPass(row));
}

TEST(PlaybackGate, CalibratedFivePercentOrTwoPicoseconds) {
  auto row = agreeing(200e-12, 150e-12, 100e-15);
  row.simulatedDelay = 200e-12;
  row.residualDelay = 10.01e-12;
  EXPECT_FALSE(judgedPass(row)) << "5.005% past";
  row.residualDelay = 9.99e-12;
  EXPECT_TRUE(judgedPass(row)) << "4.995% past";
  row = agreeing(20e-12, 30e-12, 100e-15);
  row.simulatedTransition = 30e-12;
  row.residualTransition = -2.01e-12;
  EXPECT_FALSE(judgedPass(row)) << "2.01 ps under";
  row.residualTransition = -1.99e-12;
  EXPECT_TRUE(judgedPass(row)) << "1.99 ps under";
}

// The core alone against the records is reported and gates nothing.
TEST(PlaybackGate, CoreAloneIsNoGate) {
  auto row = agreeing(200e-12, 150e-12, 100e-15);
  row.simulatedDelay = 300e-12;
  row.residualDelay = 100e-12;
  auto edges = judgePlayback({row});
  EXPECT_GT(edges.front().alone.ratio, 1);
  EXPECT_TRUE(edges.front().passes());
}

TEST(PlaybackGate, WorstIsTakenInEitherOrder) {
  auto small = agreeing(200e-12, 150e-12, 100e-15), large = small;
  small.playback.delay = 200.6e-12;   // 0.3 bounds
  large.playback.delay = 201.6e-12;   // 0.8 bounds
  large.slew = 80e-12;
  for (auto rows : {std::vector<PlaybackRow>{small, large}, std::vector<PlaybackRow>{large, small}}) {
    auto edges = judgePlayback(rows);
    ASSERT_EQ(edges.size(), 1u);
    EXPECT_NEAR(edges.front().integration.ratio, 0.8, 1e-9);
    EXPECT_EQ(edges.front().integration.slew, 80e-12);
    EXPECT_EQ(edges.front().integration.count, 4);
  }
  // the crowbar and the records' worsts likewise
  small = agreeing(200e-12, 150e-12, 100e-15);
  large = small;
  small.playback.crowbarCharge = 100.6e-15;
  large.playback.crowbarCharge = 101.6e-15;
  small.residualTransition = 2e-12;   // 0.40 bounds against the records
  large.residualTransition = 1e-12;   // 0.83
  large.simulatedTransition = 145e-12;
  large.load = 40e-15;
  for (auto rows : {std::vector<PlaybackRow>{small, large}, std::vector<PlaybackRow>{large, small}}) {
    auto edge = judgePlayback(rows).front();
    EXPECT_NEAR(edge.crowbar.ratio, 0.8, 1e-9);
    EXPECT_EQ(edge.crowbar.load, 40e-15);
    EXPECT_EQ(edge.calibrated.load, 40e-15);
    EXPECT_EQ(edge.alone.load, 40e-15);
  }
}

TEST(PlaybackGate, MissingOrUnfinishedFiguresFail) {
  auto row = agreeing(200e-12, 150e-12, 100e-15);
  row.playback.transition = NAN;
  EXPECT_FALSE(judgedPass(row));
  row = agreeing(200e-12, 150e-12, 100e-15);
  row.core.valid = false;
  EXPECT_FALSE(judgedPass(row));
  // an edge without records to judge has no third figure
  row = agreeing(200e-12, 150e-12, 100e-15);
  row.simulated = false;
  auto edges = judgePlayback({row});
  EXPECT_FALSE(edges.front().passes());
  ASSERT_EQ(playbackMisses(edges).size(), 1u);
  EXPECT_TRUE(contains(playbackMisses(edges).front(), "no point to judge"));
}

TEST(PlaybackGate, ReportNamesEachMiss) {
  auto row = agreeing(200e-12, 150e-12, 100e-15);
  row.playback.delay = 202.02e-12;
  auto report = playbackReport(judgePlayback({row}), "`a run` on commit x", {});
  EXPECT_TRUE(contains(report, "Made by `a run` on commit x.")) << report;
  EXPECT_TRUE(contains(report, "cell/A-Y fall: the playback against the C++ core misses by delay +1.010%")) << report;
  EXPECT_TRUE(contains(report, "| cell/A-Y | fall | 1.010 | 0.000 | 0.201 | 0.134 | miss |")) << report;
  auto passing = playbackReport(judgePlayback({agreeing(200e-12, 150e-12, 100e-15)}), "`a run`", {});
  EXPECT_TRUE(contains(passing, "Every arc and edge meets the three gates.")) << passing;
}

TEST(PlaybackGate, PendingRowsListAMissAndRefuseAStaleOne) {
  auto missing = agreeing(200e-12, 150e-12, 100e-15);
  missing.playback.delay = 210e-12;
  auto edges = judgePlayback({missing});
  auto rows = parsePending("spec:playback:cell/A-Y  misses in a test\n", "pending");
  std::vector<std::string> listed;
  EXPECT_TRUE(playbackFailures(edges, rows, "pending", listed).empty());
  EXPECT_EQ(listed.size(), 1u);
  listed.clear();
  EXPECT_EQ(playbackFailures(edges, {}, "pending", listed).size(), 1u);
  EXPECT_TRUE(listed.empty());
  auto stale = playbackFailures(judgePlayback({agreeing(200e-12, 150e-12, 100e-15)}), rows, "pending", listed);
  ASSERT_EQ(stale.size(), 1u);
  EXPECT_TRUE(contains(stale.front(), "is listed, but the arc passes")) << stale.front();
}

// THE LOG

namespace {

struct LogCase {
  std::vector<PlaybackArc> arcs;
  std::vector<PlaybackPoint> points;
  PlaybackSettings settings;
  std::vector<PlaybackTiming> timings;

  LogCase() {
    ArcModel unopposed = articleInverter();
    ArcModel opposed = unopposed;
    opposed.opposed = true;
    arcs = {{"article/A-Y", opposed}, {"enable/A-Y", unopposed}};
    points.push_back(playbackPoint(realKit().header, 0, false, 1.8, 50e-12, 5e-15));
    points.push_back(playbackPoint(realKit().header, 1, true, 1.62, 200e-12, 20e-15));
    points[0].id = "p0";
    points[1].id = "p1";
    for (const auto &point : points) timings.push_back(playbackTiming(arcs[point.arc].model, point, settings));
  }

  std::string line(size_t i, const std::map<std::string, std::string> &changed = {}) const {
    const auto &point = points[i];
    char number[40];
    auto text = [&](double value) {
      std::snprintf(number, sizeof number, "%g", value);
      return std::string(number);
    };
    std::vector<std::pair<std::string, std::string>> fields = {
        {"d", text(31e-12)}, {"s", text(40e-12)}, {"sin", text(point.slew)}, {"vdd", text(point.stimulus.vdd)},
        {"cload", text(point.stimulus.load)}, {"last", text(timings[i].stop)}};
    if (arcs[point.arc].model.opposed) fields.insert(fields.begin() + 2, {"q", text(2e-15)});
    std::string result = "playback " + point.id;
    for (auto &[name, value] : fields) {
      auto found = changed.find(name);
      if (found != changed.end() && found->second == "") continue;
      result += " " + name + "=" + (found != changed.end() ? found->second : value);
    }
    return result + "\n";
  }

  std::string log(const std::string &first, const std::string &second) const {
    return "session begin playback\n" + first + second + "session end playback\n";
  }

  std::string parsed(const std::string &text) const {
    return thrown<RecordError>([&] { parsePlaybackLog(text, arcs, points, settings, "case.log"); });
  }
};

}  // namespace

TEST(PlaybackLog, WholeLogIsTaken) {
  LogCase c;
  auto measures = parsePlaybackLog(c.log(c.line(0), c.line(1)), c.arcs, c.points, c.settings, "case.log");
  ASSERT_EQ(measures.size(), 2u);
  EXPECT_EQ(measures[0].delay, 31e-12);
  EXPECT_EQ(measures[0].crowbarCharge, 2e-15);
  EXPECT_EQ(measures[1].crowbarCharge, 0) << "an unopposed edge measures no crowbar";
}

TEST(PlaybackLog, GarbledLogIsRefused) {
  LogCase c;
  EXPECT_TRUE(contains(c.parsed(c.log(c.line(0, {{"d", "3.1e-11ps"}}), c.line(1))), "is not name=number"));
  EXPECT_TRUE(contains(c.parsed(c.log(c.line(0, {{"d", "nan"}}), c.line(1))), "nan"));
  EXPECT_TRUE(contains(c.parsed(c.log(c.line(0, {{"q", ""}}), c.line(1))), "has no field q"));
  EXPECT_TRUE(contains(c.parsed(c.log(c.line(0), "")), "no record of point p1"));
  EXPECT_TRUE(contains(c.parsed(c.log(c.line(0) + c.line(0), c.line(1))), "a second time"));
  EXPECT_TRUE(contains(c.parsed(c.log(c.line(0), c.line(1) + "playback p7 d=1\n")), "unexpected point p7"));
  EXPECT_TRUE(contains(c.parsed(c.log(c.line(0), "Error: measure d failed\n" + c.line(1))), "Error: measure"));
  EXPECT_TRUE(contains(c.parsed(c.log(c.line(0), "Warning : voltage source vin has non-increasing PWL time points.\n" +
                                                    c.line(1))),
                       "non-increasing"));
  EXPECT_TRUE(contains(c.parsed("session begin playback\n" + c.line(0) + c.line(1)), "did not end"));
  EXPECT_TRUE(contains(c.parsed(c.line(0) + c.line(1) + "session end playback\n"), "never began"));
  EXPECT_TRUE(contains(c.parsed(""), "never began"));
}

TEST(PlaybackLog, ReadBacksJustPastTheirLimits) {
  LogCase c;
  auto text = [](double value) {
    char number[40];
    std::snprintf(number, sizeof number, "%.9g", value);
    return std::string(number);
  };
  double load = c.points[0].stimulus.load, slew = c.points[0].slew, stop = c.timings[0].stop;
  struct Limit {
    const char *field, *message;
    double past, within;
  };
  for (const Limit &limit : {Limit{"cload", "read back load", load * (1 + 1.01e-4), load * (1 + 0.99e-4)},
                             Limit{"vdd", "read back supply", 1.8 - 1.01e-4, 1.8 - 0.99e-4},
                             Limit{"sin", "read back input slew", slew * 1.0101, slew * 1.0099},
                             Limit{"last", "read back last time point", stop * (1 - 1.01e-5), stop * (1 - 0.99e-5)}}) {
    EXPECT_TRUE(contains(c.parsed(c.log(c.line(0, {{limit.field, text(limit.past)}}), c.line(1))), limit.message))
        << limit.field;
    EXPECT_EQ(c.parsed(c.log(c.line(0, {{limit.field, text(limit.within)}}), c.line(1))), "") << limit.field;
  }
  // the input slew's floor of 0.05 ps at a fast edge
  LogCase fast;
  fast.points[0] = playbackPoint(realKit().header, 0, false, 1.8, 2e-12, 5e-15);
  fast.points[0].id = "p0";
  fast.timings[0] = playbackTiming(fast.arcs[0].model, fast.points[0], fast.settings);
  EXPECT_TRUE(contains(fast.parsed(fast.log(fast.line(0, {{"sin", text(2.051e-12)}}), fast.line(1))), "input slew"));
  EXPECT_EQ(fast.parsed(fast.log(fast.line(0, {{"sin", text(2.049e-12)}}), fast.line(1))), "");
}

// THE SUBCIRCUITS

TEST(PlaybackSubcircuit, OneStageCouplesTheInputAndAnEnableHasNoOpposingNetwork) {
  ArcModel model = articleInverter();
  model.fall.miller = model.rise.miller = 1e-15;
  model.fall.cpar = model.rise.cpar = 2e-15;
  model.opposed = true;
  auto fall = playbackSubcircuit("inv_8/A-Y", model, false);
  EXPECT_TRUE(contains(fall, ".subckt ixsat_inv_8_A_Y_fall in out vpwr vgnd\n")) << fall;
  EXPECT_TRUE(contains(fall, "\nCm in out 1.0000000000000001e-15\n")) << fall;
  EXPECT_TRUE(contains(fall, "\nBpull_down out vgnd I=ixsat_network(1, v(in, vgnd), v(out, vgnd), ")) << fall;
  EXPECT_TRUE(contains(fall, "\nBpull_up out vpwr I=ixsat_network(-1, v(in, vpwr), v(out, vpwr), ")) << fall;
  model.opposed = false;
  auto enable = playbackSubcircuit("ebufn_4/TE_B-Z/enable", model, false);
  EXPECT_TRUE(contains(enable, "ixsat_ebufn_4_TE_B_Z_enable_fall")) << enable;
  EXPECT_TRUE(contains(enable, "Bpull_down")) << enable;
  EXPECT_FALSE(contains(enable, "Bpull_up")) << enable;
}

TEST(PlaybackSubcircuit, WrittenFileNamesItsCommand) {
  auto arcs = readParameters(readJsonFile("model/params.json"), "model/params.json");
  std::string text = playbackFile(templateText(), arcs, "mux2i_1", "ixsat playback --cell mux2i_1 --write x.sp",
                                  "model/params.json");
  EXPECT_EQ(text.substr(0, text.find('\n')),
            "* Generated by `ixsat playback --cell mux2i_1 --write x.sp` from model/params.json; regenerate it rather "
            "than edit it.");
  EXPECT_TRUE(contains(text, ".func ixsat_network("));
  EXPECT_TRUE(contains(text, ".subckt ixsat_mux2i_1_S_Y_positive_rise in out vpwr vgnd params: vdd=1 tcross=0 ramp=0"));
  EXPECT_FALSE(contains(text, "inv_8"));
  EXPECT_TRUE(contains(thrown<KitError>([&] { playbackFile(templateText(), arcs, "xor2_1", "c", "p"); }), "no arc of xor2_1"));
  EXPECT_TRUE(contains(thrown<KitError>([&] { playbackLaw("* no law here\n"); }), "THE SIGNED LAW"));
}

TEST(PlaybackSubcircuit, TwoArcsOfOneNameAreRefused) {
  std::vector<PlaybackArc> arcs = {{"cell/A-Y", articleInverter()}, {"cell/A_Y", articleInverter()}};
  std::vector<PlaybackPoint> points = {stepPoint("p0", false, 3.3, 134e-15)};
  EXPECT_TRUE(contains(thrown<std::invalid_argument>([&] { buildPlaybackDeck(templateText(), arcs, points, {}); }),
                       "same subcircuit names"));
}

// THE CHECK ON RECORDS

namespace {

// Hold-out records of inv_8 at two listed points, each figure the calculator's answer, so the
// playback must meet every gate on them.
struct RecordsCase {
  std::string folder;
  PlaybackPlaces where;

  explicit RecordsCase(const std::string &name, size_t kept) : folder(scratch(name)) {
    const KitHeader &header = realKit().header;
    LoadedArc arc = committedArc("inv_8/A-Y");
    auto listed = listedTargets("inv_8");
    listed.resize(2);
    std::string holdout = "cell,slew_s,load_f,supply_fraction\n";
    std::vector<Record> records;
    auto estimate = calibratedEstimate(arc.model, arc.calibration, header);
    for (size_t i = 0; i < listed.size(); ++i) {
      const Target &target = listed[i];
      char line[120];
      std::snprintf(line, sizeof line, "inv_8,%.6e,%.6e,1\n", target.slew, target.load);
      holdout += line;
      if (i >= kept) continue;
      Record record;
      Point &p = record.point;
      p.id = "h" + std::to_string(i);
      p.output = "Y";
      p.related = "A";
      p.slew = target.slew;
      p.load = p.deckLoad = target.load;
      p.vdd = target.vdd;
      p.roles = RoleHoldout;
      auto fall = estimate(target, false), rise = estimate(target, true);
      for (const auto &name : requiredFields(p)) record.fields[name] = 0;
      record.fields["d_r"] = fall.delay;
      record.fields["s_r"] = fall.transition;
      record.fields["d_f"] = rise.delay;
      record.fields["s_f"] = rise.transition;
      records.push_back(record);
    }
    writeFile(folder + "/holdout.csv", holdout);
    writeFile(folder + "/run/inv_8/records.csv", writeRecordsCsv(records));
    where.params = "model/params.json";
    where.cells = {"inv_8"};
    where.recordsDir = folder + "/run";
    where.holdoutList = folder + "/holdout.csv";
    where.runDir = folder + "/playback";
    where.report = folder + "/playback.md";
    where.run = "`a test`";
  }
};

}  // namespace

TEST(PlaybackCheck, CompleteRecordsPass) {
  RecordsCase c("complete", 2);
  std::ostringstream out, err;
  EXPECT_EQ(playbackCheck(realKit().header, c.where, {}, out, err), 0) << err.str();
  EXPECT_TRUE(contains(out.str(), "1 arc(s), 4 transients")) << out.str();
  EXPECT_TRUE(contains(readFile(c.where.report), "Every arc and edge meets the three gates."));
}

TEST(PlaybackCheck, MissingRecordOfAListedPointFails) {
  RecordsCase c("missing", 1);
  std::ostringstream out, err;
  auto message = thrown<std::invalid_argument>([&] { playbackCheck(realKit().header, c.where, {}, out, err); });
  EXPECT_TRUE(contains(message, "inv_8/A-Y: 1 of 2 listed hold-out points have no record")) << message;
  EXPECT_FALSE(fs::exists(c.where.runDir + "/playback.log")) << "nothing is simulated";
}
