#include <gtest/gtest.h>

#include <sys/stat.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

#include "commands/commands.h"
#include "liberty_reader.h"
#include "liberty_writer.h"
#include "netlist.h"
#include "path.h"
#include "path_files.h"
#include "real_kit.h"
#include "session.h"
#include "scratch.h"
#include "thrown.h"

using namespace ixsat;
namespace fs = std::filesystem;

namespace {




StagePoint stagePoint(const std::string &instance, bool outputRises, double rise, double fall) {
  StagePoint point;
  point.stage = {instance, "inv_8", "A", "Y", 2e-15};
  point.outputRises = outputRises;
  point.rise = rise;
  point.fall = fall;
  return point;
}

PathRun pathRun(const std::vector<double> &delays) {
  PathRun run;
  run.stageDelay = delays;
  run.stageTransition.assign(delays.size(), 20e-12);
  for (double delay : delays) run.delay += delay;
  return run;
}

}  // namespace

// THE PER-STAGE SDF CHECK

TEST(PathSdfCheck, TenPercentOnEitherSide) {
  const double reference = 100e-12;
  for (double factor : {1.0999, 0.9001, 1.1001, 0.8999}) {
    bool within = factor > 0.9 && factor < 1.1;
    for (bool rises : {true, false}) {
      double value = reference * factor, other = 3 * reference;
      auto point = stagePoint("u1", rises, rises ? value : other, rises ? other : value);
      auto rows = sdfRows({point}, pathRun({reference}), 10);
      ASSERT_EQ(rows.size(), 1u);
      EXPECT_EQ(rows[0].pass, within) << factor << (rises ? " rise" : " fall");
      EXPECT_DOUBLE_EQ(rows[0].value, value);
      EXPECT_DOUBLE_EQ(rows[0].reference, reference);
    }
  }
  EXPECT_TRUE(totalRow("total", 109.99e-12, pathRun({reference}), 10).pass);
  EXPECT_FALSE(totalRow("total", 110.01e-12, pathRun({reference}), 10).pass);
  EXPECT_FALSE(totalRow("total", 89.99e-12, pathRun({reference}), 10).pass);
}

TEST(PathSdfCheck, SwappedRiseAndFallOnOneStageFails) {
  // the second stage's output rises in the run in 60 ps; its SDF pair is (rise 60, fall 100)
  auto run = pathRun({40e-12, 60e-12, 50e-12});
  std::vector<StagePoint> points = {stagePoint("u1", false, 70e-12, 40e-12), stagePoint("u2", true, 60e-12, 100e-12),
                                    stagePoint("u3", false, 80e-12, 50e-12)};
  for (const auto &row : sdfRows(points, run, 10)) EXPECT_TRUE(row.pass) << row.where;

  std::swap(points[1].rise, points[1].fall);
  auto rows = sdfRows(points, run, 10);
  EXPECT_TRUE(rows[0].pass);
  EXPECT_FALSE(rows[1].pass);
  EXPECT_TRUE(rows[2].pass);

  // and on a stage whose output falls
  std::swap(points[1].rise, points[1].fall);
  std::swap(points[2].rise, points[2].fall);
  rows = sdfRows(points, run, 10);
  EXPECT_TRUE(rows[1].pass);
  EXPECT_FALSE(rows[2].pass);
}

TEST(PathSdfCheck, RunOfAnotherLengthFails) {
  std::vector<StagePoint> points = {stagePoint("u1", true, 50e-12, 40e-12), stagePoint("u2", false, 50e-12, 40e-12)};
  EXPECT_THROW(sdfRows(points, pathRun({50e-12}), 10), RecordError);
}

// THE TRANSISTOR-LEVEL RUN'S MEASURES

TEST(PathRunLog, ReadsEachStageAndThePath) {
  auto run = parsePathRun("Circuit: x\npath d1=1.5e-11 s1=2e-11 d2=3e-11 s2=4e-11 dpath=4.5e-11\n", 2, "log");
  ASSERT_EQ(run.stageDelay.size(), 2u);
  EXPECT_DOUBLE_EQ(run.stageDelay[1], 3e-11);
  EXPECT_DOUBLE_EQ(run.stageTransition[0], 2e-11);
  EXPECT_DOUBLE_EQ(run.delay, 4.5e-11);
}

TEST(PathRunLog, MissingGarbledOrFailedMeasuresFail) {
  // ngspice prints an empty value where a measure failed
  EXPECT_TRUE(contains(thrown<RecordError>([] { parsePathRun("path d1=1e-11 s1=2e-11 d2= s2=4e-11 dpath=4e-11\n", 2, "log"); }),
                       "d2= is no measure"));
  EXPECT_TRUE(contains(thrown<RecordError>([] { parsePathRun("path d1=1e-11 s1=2e-11 s2=4e-11 dpath=4e-11\n", 2, "log"); }),
                       "the run gives no d2"));
  EXPECT_TRUE(contains(thrown<RecordError>([] { parsePathRun("path d1=1e-11 s1=2e-11 d2=3e-11 s2=4e-11\n", 2, "log"); }),
                       "the run gives no dpath"));
  EXPECT_TRUE(contains(thrown<RecordError>([] { parsePathRun("path d1=1e-11 s1=2e-11 d2=3e-11 s2=4e-11 dpath=4e-11\n", 1, "log"); }),
                       "another path"));
  EXPECT_TRUE(contains(thrown<RecordError>([] { parsePathRun("Circuit: x\n", 1, "log"); }), "did not finish"));
  EXPECT_THROW(parsePathRun("path d1=1e-11 s1=2e-11 dpath=1e-11\npath d1=1e-11 s1=2e-11 dpath=1e-11\n", 1, "log"), RecordError);
  EXPECT_THROW(parsePathRun("path d1=1x-11 s1=2e-11 dpath=1e-11\n", 1, "log"), RecordError);
  EXPECT_THROW(parsePathRun("Error: no such vector d1\npath d1=1e-11 s1=2e-11 dpath=1e-11\n", 1, "log"), RecordError);
}

// OPENSTA ON THE PATH

namespace {

// A stand-in for sta: a shell script that does what the test needs of it.
std::string fakeSta(const std::string &folder, const std::string &body) {
  std::string path = put(folder + "/sta", "#!/bin/sh\n" + body + "\n");
  ::chmod(path.c_str(), 0755);
  return path;
}

}  // namespace

TEST(PathSta, OnlyTheGivenVariablesReachTheScript) {
  std::string folder = scratch("path_sta_environment");
  ::setenv("IXSAT_PATH_TEST_LEAK", "leaked", 1);
  std::string sta = fakeSta(folder, "echo \"given=$IXSAT_GIVEN leak=$IXSAT_PATH_TEST_LEAK script=$4\"\necho 'pathcheck: done'");
  std::string text = runPathSta(sta, "path.tcl", {{"IXSAT_GIVEN", "yes"}}, folder + "/sta.log", 30);
  EXPECT_TRUE(contains(text, "given=yes leak= script=path.tcl")) << text;
  ::unsetenv("IXSAT_PATH_TEST_LEAK");
}

TEST(PathSta, TimeOutExitWarningAndShortOutputFail) {
  std::string folder = scratch("path_sta_failures");
  std::string log = folder + "/sta.log";
  std::string slow = fakeSta(folder, "sleep 30\necho 'pathcheck: done'");
  EXPECT_TRUE(contains(thrown<KitError>([&] { runPathSta(slow, "path.tcl", {}, log, 1); }), "did not finish within 1 s"));

  std::string failing = fakeSta(folder, "echo 'pathcheck: done'\nexit 3");
  EXPECT_TRUE(contains(thrown<KitError>([&] { runPathSta(failing, "path.tcl", {}, log, 30); }), "exited with code 3"));

  std::string warning = fakeSta(folder, "echo 'Warning: path.v line 3, module x not found.'\necho 'pathcheck: done'");
  EXPECT_TRUE(contains(thrown<KitError>([&] { runPathSta(warning, "path.tcl", {}, log, 30); }), "OpenSTA warned"));

  std::string error = fakeSta(folder, "echo 'Error: path.tcl, 12 unknown command'\necho 'pathcheck: done'");
  EXPECT_TRUE(contains(thrown<KitError>([&] { runPathSta(error, "path.tcl", {}, log, 30); }), "OpenSTA warned"));

  std::string cut = fakeSta(folder, "echo 'Startpoint: in (input port)'");
  EXPECT_TRUE(contains(thrown<KitError>([&] { runPathSta(cut, "path.tcl", {}, log, 30); }), "stopped before the end"));

  EXPECT_THROW(runPathSta(folder + "/missing", "path.tcl", {}, log, 30), KitError);
  EXPECT_THROW(runPathSta(cut, "path.tcl", {{"A=B", "1"}}, log, 30), KitError);
  EXPECT_THROW(runPathSta(cut, "path.tcl", {}, log, 0), KitError);
}

// THE TIES OF A STAGE

namespace {

const char *kMux2iA0 = "mux2i_1,A0,Y,negative_unate";

TableState tableState(const std::string &edge, double slew, double load, bool a1) {
  return {"mux2i_1", "A0", "Y", "negative_unate", edge, slew, load, {{"A1", a1}, {"S", false}}};
}

}  // namespace

TEST(PathTies, NearestGridPointInBothOrders) {
  // the point at 50 ps and 4 fF lies nearer to (55 ps, 5 fF) than to (20 ps, 1 fF) in log slew and log load
  std::vector<TableState> states = {tableState("rise", 20e-12, 1e-15, false), tableState("rise", 55e-12, 5e-15, true)};
  for (int order = 0; order < 2; ++order) {
    auto levels = nearestState(states, "mux2i_1", "A0", "Y", "negative_unate", true, 50e-12, 4e-15);
    EXPECT_TRUE(levels.at("A1")) << order;
    std::reverse(states.begin(), states.end());
  }
  EXPECT_THROW(nearestState(states, "mux2i_1", "A0", "Y", "negative_unate", false, 50e-12, 4e-15), KitError);
  EXPECT_THROW(nearestState(states, "mux2i_1", "A1", "Y", "negative_unate", true, 50e-12, 4e-15), KitError);
}

namespace {

// mux2i_1 A0 to Y at the two side states with S = 0, on the grid, with each state's output delays
// (rising and falling output), and a leakage record of every input state.
struct Mux2iA0 {
  CellSpec cell = readCellSpec(projectPath("cells"), "mux2i_1");
  Arc arc;
  std::vector<size_t> sensitising;
  Grid grid{{2e-11, 5e-11}, {1e-15, 4e-15}};
  Mux2iA0() {
    for (const auto &each : cell.combinationalArcs())
      if (each.related == "A0" && each.output == "Y") arc = each;
    for (size_t k = 0; k < arc.states.size(); ++k)
      if (!arc.states[k].levels.at("S")) sensitising.push_back(k);
  }
  std::vector<Record> records(const std::function<std::pair<double, double>(bool a1)> &delays) const {
    std::vector<Record> records;
    for (size_t state : sensitising) {
      auto [rise, fall] = delays(arc.states[state].levels.at("A1"));
      for (double slew : grid.slew)
        for (double load : grid.load) {
          Record record;
          record.point.id = "p" + std::to_string(state);
          record.point.related = "A0";
          record.point.output = "Y";
          record.point.state = state;
          record.point.levels = arc.states[state].levels;
          record.point.slew = slew;
          record.point.load = load;
          record.point.deckLoad = load;
          record.point.vdd = 1.8;
          record.point.outputRisesFirst = false;   // A0 rises first, Y falls
          record.fields = {{"d_r", fall}, {"d_f", rise}, {"s_r", 30e-12}, {"s_f", 40e-12},
                           {"q_r", -1e-15}, {"q_f", -2e-15}, {"t0", 2e-11}, {"t1", 1e-9}, {"tstop", 2e-9}};
          records.push_back(record);
        }
    }
    for (int a0 = 0; a0 < 2; ++a0)
      for (int a1 = 0; a1 < 2; ++a1)
        for (int s = 0; s < 2; ++s) {
          Record leak;
          leak.point.kind = PointKind::Leakage;
          leak.point.id = "leak" + std::to_string(a0) + std::to_string(a1) + std::to_string(s);
          leak.point.levels = {{"A0", a0 == 1}, {"A1", a1 == 1}, {"S", s == 1}};
          leak.point.vdd = 1.8;
          leak.fields = {{"il", 1e-11}, {"ib", 1e-12}};
          records.push_back(leak);
        }
    return records;
  }
};

}  // namespace

TEST(PathTies, SlowerSideStateOfEachOutputEdgeInBothOrders) {
  Mux2iA0 mux;
  ASSERT_EQ(mux.arc.related, "A0");
  ASSERT_EQ(mux.sensitising.size(), 2u);
  for (bool highIsSlowerRising : {true, false}) {
    // on the rising output one level of A1 is slower, on the falling output the other
    auto records = mux.records([&](bool a1) {
      return a1 == highIsSlowerRising ? std::make_pair(149e-12, 55e-12) : std::make_pair(119e-12, 64e-12);
    });
    for (int order = 0; order < 2; ++order) {
      CellLiberty liberty;
      liberty.spec = mux.cell;
      liberty.arcs.push_back(arcTables(records, mux.arc, mux.grid, mux.sensitising));
      auto states = parseStateTable(stateTable({liberty}, "test"), "test");
      for (double load : {1e-15, 3e-15}) {
        auto rising = nearestState(states, "mux2i_1", "A0", "Y", "negative_unate", true, 30e-12, load);
        auto falling = nearestState(states, "mux2i_1", "A0", "Y", "negative_unate", false, 30e-12, load);
        EXPECT_EQ(rising.at("A1"), highIsSlowerRising) << order;
        EXPECT_EQ(falling.at("A1"), !highIsSlowerRising) << order;
        EXPECT_FALSE(rising.at("S"));
        EXPECT_FALSE(falling.at("S"));
      }
      std::reverse(records.begin(), records.end());
    }
  }
}

TEST(PathTies, Mux2iA0InTheCommittedLibrary) {
  std::string path = projectPath("liberty/ixsat_tt.states.csv");
  auto states = parseStateTable(readFile(path), path);
  auto rising = nearestState(states, "mux2i_1", "A0", "Y", "negative_unate", true, 53e-12, 4e-15);
  auto falling = nearestState(states, "mux2i_1", "A0", "Y", "negative_unate", false, 53e-12, 4e-15);
  EXPECT_TRUE(rising.at("A1"));
  EXPECT_FALSE(falling.at("A1"));
  EXPECT_FALSE(rising.at("S"));
  EXPECT_FALSE(falling.at("S"));
}

namespace {

// The committed library's mux2i_1 alone on a 4 fF wire, run in ngspice from the extracted fixture
// for one input edge at 53 ps: the stage's SDF rows against the run.
std::vector<PathRow> mux2iStage(const std::string &statesText, bool inputRises, const std::string &name) {
  const Kit &kit = realKit();
  std::string folder = scratch("path_" + name);
  CellSpec spec = readCellSpec(projectPath("cells"), "mux2i_1");
  auto library = readLibertyFile(projectPath("liberty/ixsat_tt.lib"));
  std::map<std::string, PathCell> cells = {{"mux2i_1", {spec, readWrittenCell(library, spec.name)}}};
  auto clean = cleanNetlist(readFile(projectPath("tests/fixtures/extract/" + spec.name + ".c.spice")), spec.name,
                            commands::portsToCheck(kit, spec));
  std::string netlist = put(folder + "/" + spec.name + ".spice", clean.text);

  std::vector<PathStage> stages = {{"u4", "mux2i_1", "A0", "Y", 4e-15}};
  auto states = parseStateTable(statesText, name);
  auto points = propagatePath(stages, cells, states, inputRises, 53.1329e-12);
  const char *root = std::getenv("PDK_ROOT");
  auto deck = pathDeck(readFile(projectPath("decks/path.sp")), kit, points, {{"mux2i_1", clean.ports}},
                       {{"mux2i_1", netlist}}, deviceModels(root ? root : ""), 1.8);
  auto run = parsePathRun(runHandDeck(deck, folder + "/run"), 1, name);
  return sdfRows(points, run, 10);
}

// A copy of the committed tie table whose mux2i_1 A0 rows carry the other edge's state: a deliberate
// test bug, planted in the test's own copy.
std::string wrongEdgeTies(const std::string &text) {
  std::istringstream lines(text);
  std::string out;
  for (std::string line; std::getline(lines, line);) {
    if (line.rfind(kMux2iA0, 0) == 0) {
      std::string edge = std::string(kMux2iA0) + ",";
      std::string rest = line.substr(edge.size());
      if (rest.rfind("rise,", 0) == 0) rest = "fall," + rest.substr(5);
      else if (rest.rfind("fall,", 0) == 0) rest = "rise," + rest.substr(5);
      line = edge + rest;
    }
    out += line + "\n";
  }
  return out;
}

}  // namespace

TEST(PathTies, WrongEdgeTiesFailTheStageOnMux2i) {
  std::string committed = readFile(projectPath("liberty/ixsat_tt.states.csv"));
  std::string planted = wrongEdgeTies(committed);
  ASSERT_NE(planted, committed);
  for (bool inputRises : {true, false}) {
    std::string edge = inputRises ? "rise" : "fall";
    auto right = mux2iStage(committed, inputRises, "ties_right_" + edge);
    ASSERT_EQ(right.size(), 1u);
    EXPECT_TRUE(right[0].pass) << edge << ": " << right[0].value << " against " << right[0].reference;
    auto wrong = mux2iStage(planted, inputRises, "ties_wrong_" + edge);
    ASSERT_EQ(wrong.size(), 1u);
    EXPECT_FALSE(wrong[0].pass) << edge << ": " << wrong[0].value << " against " << wrong[0].reference;
  }
}

// A group of two side states whose tables took the same state at every point still has its rows, so
// the path ties that state (fa_1's A to SUM where B differs from CIN was such a group).
TEST(PathTies, OneStateAtEveryPointStillHasItsRows) {
  Mux2iA0 mux;
  ASSERT_EQ(mux.sensitising.size(), 2u);
  for (bool slowHigh : {true, false}) {
    // one level of A1 is slower on both output edges
    auto records = mux.records([&](bool a1) {
      double delay = a1 == slowHigh ? 150e-12 : 120e-12;
      return std::make_pair(delay, delay);
    });
    CellLiberty liberty;
    liberty.spec = mux.cell;
    liberty.arcs.push_back(arcTables(records, mux.arc, mux.grid, mux.sensitising));
    auto states = parseStateTable(stateTable({liberty}, "test"), "test");
    EXPECT_EQ(states.size(), 2 * mux.grid.slew.size() * mux.grid.load.size());
    for (bool rise : {true, false})
      EXPECT_EQ(nearestState(states, "mux2i_1", "A0", "Y", "negative_unate", rise, 30e-12, 2e-15).at("A1"), slowHigh);
  }
}
