#include "cell.h"
#include "deck.h"
#include "kit.h"
#include "netlist.h"
#include "stages.h"
#include "thrown.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>
#include <sstream>

using namespace ixsat;

namespace {

std::string projectPath(const std::string &relative) { return std::string(IXSAT_SOURCE_DIR) + "/" + relative; }

std::string readText(const std::string &path) {
  std::ifstream stream(path, std::ios::binary);
  EXPECT_TRUE(stream) << path;
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

CellSpec kitCell(const std::string &shortName) { return readCellSpec(projectPath("cells"), shortName); }

std::string fixturePath(const CellSpec &cell) { return projectPath("tests/fixtures/extract/" + cell.name + ".c.spice"); }

// The fixture as ixsat netlist writes it
StageGraph extracted(const CellSpec &cell) {
  std::vector<std::string> pins = cell.inputs;
  for (const OutputPin &pin : cell.outputs) pins.push_back(pin.name);
  for (const char *supply : {"VPWR", "VGND", "VPB", "VNB"}) pins.push_back(supply);
  CleanNetlist clean = cleanNetlist(readText(fixturePath(cell)), cell.name, pins);
  return parseStageGraph(clean.text, cell, fixturePath(cell));
}

CellSpec handCell(const std::string &name, const std::string &function) {
  return parseCellSpec("cell " + name + "\ninput A\noutput Y\nfunction Y " + function + "\n", name);
}

StageGraph caseGraph(const std::string &file, const CellSpec &cell) {
  return readStageGraph(projectPath("tests/cases/extract/" + file), cell);
}

std::string stageFailure(const StageGraph &graph, const CellSpec &cell) {
  try {
    checkStages(graph, cell);
  } catch (const StageError &error) {
    return error.what();
  }
  return "";
}

std::string netlistFailure(const std::string &text, const CellSpec &cell) {
  try {
    parseStageGraph(text, cell, "edited.spice");
  } catch (const KitError &error) {
    return error.what();
  }
  return "";
}

std::string replaced(std::string text, const std::string &from, const std::string &to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

std::vector<std::string> names(const StageGraph &graph, const std::vector<int> &nets) {
  std::vector<std::string> result;
  for (int net : nets) result.push_back(graph.nets[net]);
  return result;
}

}  // namespace

// CHANNEL-CONNECTED GROUPS

TEST(StageGraph, Mux2iHasSelectInverterAndOutputGroup) {
  CellSpec cell = kitCell("mux2i_1");
  StageGraph graph = extracted(cell);
  EXPECT_EQ(graph.transistors.size(), 10u);
  ASSERT_EQ(graph.groups.size(), 2u);

  const ChannelGroup &inverter = graph.groups[graph.groupOf[graph.net("a_283_205#")]];
  const ChannelGroup &output = graph.groups[graph.groupOf[graph.net("Y")]];
  EXPECT_EQ(names(graph, inverter.nets), std::vector<std::string>{"a_283_205#"});
  EXPECT_EQ(names(graph, inverter.outputs), std::vector<std::string>{"a_283_205#"});
  EXPECT_EQ(output.nets.size(), 5u);
  EXPECT_EQ(names(graph, output.outputs), std::vector<std::string>{"Y"});

  for (const char *pin : {"VPWR", "VGND", "A0", "A1", "S"}) EXPECT_EQ(graph.groupOf[graph.net(pin)], -1) << pin;
}

TEST(StageGraph, ResistorNodesMergeIntoTheirPort) {
  CellSpec cell = handCell("stages_resistors", "!A");
  StageGraph graph = caseGraph("stages_resistors.spice", cell);
  EXPECT_EQ(graph.net("Y.n0"), graph.net("Y"));
  EXPECT_EQ(graph.net("A.n1"), graph.net("A"));
  ASSERT_EQ(graph.groups.size(), 1u);
  EXPECT_EQ(names(graph, graph.groups[0].outputs), std::vector<std::string>{"Y"});
  EXPECT_EQ(stageCount(graph, "A", "Y", {}), 1);
}

// KIT CELLS

TEST(StageCount, SingleStageCells) {
  for (const char *name : {"inv_8", "nand3_2", "a21oi_1"}) {
    CellSpec cell = kitCell(name);
    std::vector<ArcStages> arcs = arcStages(extracted(cell), cell);
    ASSERT_EQ(arcs.size(), cell.inputs.size()) << name;
    for (const ArcStages &arc : arcs) {
      ASSERT_EQ(arc.counts.size(), arc.arc.states.size());
      for (size_t index = 0; index < arc.counts.size(); ++index)
        EXPECT_EQ(arc.counts[index], 1) << name << " " << arc.arc.related << " at " << arc.arc.states[index].label();
    }
  }
}

TEST(StageCount, Mux2iSelectRunsThroughItsInverterWhenFollowing) {
  CellSpec cell = kitCell("mux2i_1");
  StageGraph graph = extracted(cell);

  StageTrace following = traceStages(graph, "S", "Y", {{"A0", true}, {"A1", false}});
  EXPECT_EQ(following.count, 2);
  EXPECT_TRUE(following.follows);
  StageTrace inverting = traceStages(graph, "S", "Y", {{"A0", false}, {"A1", true}});
  EXPECT_EQ(inverting.count, 1);
  EXPECT_FALSE(inverting.follows);

  std::vector<ArcStages> arcs = arcStages(graph, cell);
  ASSERT_EQ(arcs.size(), 3u);
  for (const ArcStages &arc : arcs) {
    ASSERT_EQ(arc.counts.size(), arc.arc.states.size());
    for (size_t index = 0; index < arc.counts.size(); ++index) {
      const SideState &state = arc.arc.states[index];
      bool selectFollows = arc.arc.related == "S" && state.levels.at("A0");
      EXPECT_EQ(arc.counts[index], selectFollows ? 2 : 1) << arc.arc.related << " at " << state.label();
    }
  }
  EXPECT_EQ(arcs[2].arc.related, "S");
  EXPECT_EQ(arcs[2].counts.size(), 2u);
}

TEST(StageCount, EvenCountOfABufferPasses) {
  CellSpec cell = handCell("stages_buffer", "A");
  StageGraph graph = caseGraph("stages_buffer.spice", cell);
  EXPECT_EQ(stageCount(graph, "A", "Y", {}), 2);
  EXPECT_NO_THROW(checkStages(graph, cell));
}

// THREE-STATE OUTPUT

namespace {

CellSpec threeStateCell(const std::string &name, const std::string &threeState) {
  return parseCellSpec("cell " + name + "\ninput A TE_B\noutput Z\nfunction Z (A)\nthree_state Z " + threeState + "\n",
                       name);
}

}  // namespace

TEST(StageCount, Ebufn4DataTakesTwoStagesAndFollows) {
  CellSpec cell = kitCell("ebufn_4");
  StageGraph graph = extracted(cell);

  StageTrace trace = traceStages(graph, "A", "Z", {{"TE_B", false}});
  EXPECT_EQ(trace.count, 2);
  EXPECT_TRUE(trace.follows);

  std::vector<ArcStages> arcs = arcStages(graph, cell);
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs[0].arc.related, "A");
  EXPECT_EQ(arcs[0].counts, std::vector<int>{2});
}

TEST(StageCount, Ebufn4EnableEdgesTakeDifferentCounts) {
  CellSpec cell = kitCell("ebufn_4");
  std::vector<EnableStages> edges = enableStages(extracted(cell), cell);
  ASSERT_EQ(edges.size(), 2u);

  const EnableStages &rise = edges[0], &fall = edges[1];
  EXPECT_EQ(rise.pin, "TE_B");
  EXPECT_EQ(rise.output, "Z");
  EXPECT_TRUE(rise.outputRises);
  EXPECT_EQ(rise.side, (std::map<std::string, bool>{{"A", true}}));
  EXPECT_EQ(rise.count, 1);
  EXPECT_FALSE(fall.outputRises);
  EXPECT_EQ(fall.side, (std::map<std::string, bool>{{"A", false}}));
  EXPECT_EQ(fall.count, 2);
}

TEST(StageCheck, EnableThatNeverTurnsTheOutputOnFails) {
  CellSpec cell = threeStateCell("stages_disabled", "(TE_B)");
  StageGraph graph = caseGraph("stages_disabled.spice", cell);
  std::string error = thrown<StageError>([&] { enableStages(graph, cell); });
  EXPECT_TRUE(contains(error, "stages_disabled TE_B to Z at A=1, Z rising on enable: Z is driven by no channel after "
                              "the edge, its load holds 0")) << error;
  EXPECT_TRUE(contains(error, "A=0, Z falling on enable: Z is driven by no channel")) << error;
}

TEST(StageCheck, EnableOfAPinOutsideTheNetlistFails) {
  CellSpec cell = kitCell("ebufn_4");
  cell.outputs[0].threeState = "(EN)";
  StageGraph graph = extracted(cell);
  std::string error = thrown<StageError>([&] { enableStages(graph, cell); });
  EXPECT_TRUE(contains(error, "sky130_fd_sc_hd__ebufn_4: three_state (EN) of Z names EN, which is not an input")) << error;

  cell.outputs[0].threeState = "(TE_B &";
  error = thrown<StageError>([&] { enableStages(graph, cell); });
  EXPECT_TRUE(contains(error, "sky130_fd_sc_hd__ebufn_4: three_state (TE_B & of Z: ")) << error;
}

// PLANTED NETLIST

TEST(StageCheck, MuxWithoutSelectInverterFails) {
  CellSpec cell = kitCell("mux2i_1");
  StageGraph graph = caseGraph("mux2i_1_no_select_inverter.spice", cell);

  StageTrace trace = traceStages(graph, "S", "Y", {{"A0", true}, {"A1", false}});
  EXPECT_EQ(trace.count, 1);
  EXPECT_FALSE(trace.follows);

  std::string error = stageFailure(graph, cell);
  EXPECT_TRUE(contains(error, "S to Y at A0=1 A1=0: Y falls as S rises (1 stage)")) << error;
}

// FAILED RUNS

TEST(StageCheck, OscillatingOutputFails) {
  CellSpec cell = handCell("stages_ring", "!A");
  std::string error = stageFailure(caseGraph("stages_ring.spice", cell), cell);
  EXPECT_TRUE(contains(error, "stages_ring A to Y, A rising: Y does not settle")) << error;
}

TEST(StageCheck, ShortedOutputFails) {
  CellSpec cell = handCell("stages_short", "!A");
  std::string error = stageFailure(caseGraph("stages_short.spice", cell), cell);
  EXPECT_TRUE(contains(error, "A rising: Y settles to X after the edge")) << error;
  EXPECT_FALSE(contains(error, "no path")) << error;
}

TEST(StageCheck, FloatingOutputFails) {
  CellSpec cell = handCell("stages_float", "!A");
  std::string error = stageFailure(caseGraph("stages_float.spice", cell), cell);
  EXPECT_TRUE(contains(error, "A rising: Y settles to X before the edge, with no path to either rail")) << error;
}

TEST(StageCheck, StuckOutputFails) {
  CellSpec cell = handCell("stages_stuck", "!A");
  std::string error = stageFailure(caseGraph("stages_stuck.spice", cell), cell);
  EXPECT_TRUE(contains(error, "A rising: Y does not change")) << error;
}

TEST(StageCheck, OutputAgainstTheFunctionFails) {
  CellSpec cell = handCell("stages_buffer", "!A");
  std::string error = stageFailure(caseGraph("stages_buffer.spice", cell), cell);
  EXPECT_TRUE(contains(error, "Y rises as A rises (2 stages) where the function has it fall")) << error;
}

TEST(StageCheck, EdgesWithDifferentCountsFail) {
  CellSpec cell = handCell("stages_uneven", "!A");
  std::string error = stageFailure(caseGraph("stages_uneven.spice", cell), cell);
  EXPECT_TRUE(contains(error, "A rising takes 3 stages and falling 1 stage")) << error;
}

TEST(StageCheck, OddCountOfAFollowingArcFails) {
  CellSpec cell = handCell("stages_pass", "A");
  StageGraph graph = caseGraph("stages_pass.spice", cell);
  StageTrace trace = traceStages(graph, "A", "Y", {});
  EXPECT_EQ(trace.count, 1);
  EXPECT_TRUE(trace.follows);

  std::string error = stageFailure(graph, cell);
  EXPECT_TRUE(contains(error, "1 stage (odd, inverting) where the function gives positive_unate")) << error;
}

// REJECTED NETLISTS

TEST(StageNetlist, MissingFileFails) {
  CellSpec cell = kitCell("mux2i_1");
  try {
    readStageGraph(projectPath("tests/cases/extract/no_such_netlist.spice"), cell);
    FAIL() << "no error";
  } catch (const KitError &error) {
    EXPECT_TRUE(contains(error.what(), "no_such_netlist.spice")) << error.what();
  }
}

TEST(StageNetlist, EmptyTextFails) {
  std::string error = netlistFailure("", kitCell("mux2i_1"));
  EXPECT_TRUE(contains(error, "edited.spice: no .subckt sky130_fd_sc_hd__mux2i_1")) << error;
}

TEST(StageNetlist, GarbledTransistorLineFails) {
  CellSpec cell = kitCell("mux2i_1");
  std::string text = replaced(readText(fixturePath(cell)), "X3 a_193_47# A1 Y VNB", "X3 a_193_47# A1 VNB");
  std::string error = netlistFailure(text, cell);
  EXPECT_TRUE(contains(error, "edited.spice:7: transistor X3 needs drain, gate, source, bulk and a model")) << error;
}

TEST(StageNetlist, ContinuedTransistorLineReads) {
  CellSpec cell = kitCell("mux2i_1");
  std::string text = replaced(readText(fixturePath(cell)), "X3 a_193_47# A1 Y VNB", "X3 a_193_47# A1\n* split\n+ Y VNB");
  StageGraph graph = parseStageGraph(text, cell, "edited.spice");
  EXPECT_EQ(graph.transistors.size(), 10u);
  EXPECT_EQ(graph.transistors[3].source, graph.net("Y"));
  EXPECT_EQ(stageCount(graph, "S", "Y", {{"A0", true}, {"A1", false}}), 2);
}

TEST(StageNetlist, UnknownElementFails) {
  CellSpec cell = kitCell("mux2i_1");
  std::string text = replaced(readText(fixturePath(cell)), "C0 A1 a_27_47# 0.01114f", "V0 A1 VGND 1.8");
  std::string error = netlistFailure(text, cell);
  EXPECT_TRUE(contains(error, "edited.spice:14: cannot read element V0")) << error;
}

TEST(StageNetlist, UnknownModelFails) {
  CellSpec cell = kitCell("mux2i_1");
  std::string text = replaced(readText(fixturePath(cell)), "VNB sky130_fd_pr__nfet_01v8", "VNB sky130_fd_pr__res_generic_po");
  std::string error = netlistFailure(text, cell);
  EXPECT_TRUE(contains(error, "edited.spice:5: unknown device model sky130_fd_pr__res_generic_po on X1")) << error;
}

TEST(StageNetlist, NoTransistorFails) {
  CellSpec cell = handCell("stages_empty", "!A");
  std::string error = netlistFailure(".subckt stages_empty VPWR VGND A Y\nC0 A Y 0.1f\n.ends\n", cell);
  EXPECT_TRUE(contains(error, "edited.spice:1: .subckt stages_empty has no transistor")) << error;
}

TEST(StageNetlist, PinThatIsNotAPortFails) {
  CellSpec cell = kitCell("mux2i_1");
  std::string text = replaced(readText(fixturePath(cell)), "A0 Y A1 S\n", "A0 Y A1\n");
  std::string error = netlistFailure(text, cell);
  EXPECT_TRUE(contains(error, "edited.spice:3: pin S of sky130_fd_sc_hd__mux2i_1 is not a port")) << error;
}

TEST(StageNetlist, MissingEndsFails) {
  CellSpec cell = kitCell("mux2i_1");
  std::string text = replaced(readText(fixturePath(cell)), ".ends", "");
  std::string error = netlistFailure(text, cell);
  EXPECT_TRUE(contains(error, "edited.spice:3: .subckt sky130_fd_sc_hd__mux2i_1 has no .ends")) << error;
}

// OUTPUT STAGE

namespace {

std::vector<std::string> deviceNames(const std::vector<const Transistor *> &devices) {
  std::vector<std::string> result;
  for (const auto *device : devices) result.push_back(device->name);
  std::sort(result.begin(), result.end());
  return result;
}

using Names = std::vector<std::string>;

}  // namespace

TEST(OpposingDevices, EveryPullUpFingerOfInv8) {
  auto graph = extracted(kitCell("inv_8"));
  auto falling = opposingDevices(graph, "Y", false);
  EXPECT_EQ(falling.size(), 8u);
  for (const auto *device : falling) EXPECT_TRUE(device->pfet) << device->name;
  auto rising = opposingDevices(graph, "Y", true);
  EXPECT_EQ(rising.size(), 8u);
  for (const auto *device : rising) EXPECT_FALSE(device->pfet) << device->name;
  EXPECT_EQ(falling.front()->model, "sky130_fd_pr__pfet_01v8_hvt");
}

TEST(OpposingDevices, ParallelPullUpsOfNand3) {
  auto graph = extracted(kitCell("nand3_2"));
  EXPECT_EQ(deviceNames(opposingDevices(graph, "Y", false)), (Names{"X1", "X10", "X3", "X4", "X7", "X8"}));
  EXPECT_EQ(deviceNames(opposingDevices(graph, "Y", true)), (Names{"X0", "X2"}));
}

// Each device's current is taken from its rail into the stage on the pull-up and from the stage
// into its rail on the pull-down, whichever of its channel terminals the netlist calls the drain:
// X0 has its drain on VGND and X2 its source. A port is the deck's node, any other net Xdut's.
TEST(CrowbarDevices, CurrentInTheCrowbarDirectionWhicheverTerminalIsTheDrain) {
  auto cell = kitCell("nand3_2");
  auto devices = crowbarDevices(extracted(cell), cell);
  const auto &up = devices.at("Y")[0], &down = devices.at("Y")[1];
  ASSERT_EQ(up.size(), 6u);
  ASSERT_EQ(down.size(), 2u);
  std::string node = "v(xdut.a_277_47#)";
  for (const auto &device : down) {
    EXPECT_EQ(device.signedCurrent, "abs(" + device.current + ") * ((" + node + " gt v(VGND)) - (" + node +
                                        " lt v(VGND)))");
  }
  EXPECT_EQ(down[0].current, "@m.xdut.x0.msky130_fd_pr__nfet_01v8[id]");
  EXPECT_EQ(down[1].current, "@m.xdut.x2.msky130_fd_pr__nfet_01v8[id]");
  for (const auto &device : up)
    EXPECT_EQ(device.signedCurrent, "abs(" + device.current + ") * ((v(VPWR) gt v(Y)) - (v(VPWR) lt v(Y)))");
}

TEST(OpposingDevices, OnlyTheRailEndOfASeriesStack) {
  auto graph = extracted(kitCell("a21oi_1"));
  EXPECT_EQ(deviceNames(opposingDevices(graph, "Y", false)), (Names{"X1", "X3"}));
  EXPECT_EQ(deviceNames(opposingDevices(graph, "Y", true)), (Names{"X2", "X5"}));
}

TEST(OpposingDevices, OutputStageOfMux2iWithoutTheSelectInverter) {
  auto graph = extracted(kitCell("mux2i_1"));
  EXPECT_EQ(deviceNames(opposingDevices(graph, "Y", false)), (Names{"X0", "X5"}));
  EXPECT_EQ(deviceNames(opposingDevices(graph, "Y", true)), (Names{"X7", "X8"}));
}

TEST(OpposingDevices, StageWithNoDeviceAtTheRailFails) {
  CellSpec cell = kitCell("a21oi_1");
  std::string text = readText(fixturePath(cell));
  text = replaced(text, "X1 a_113_297# A2 VPWR VPB", "X1 a_113_297# A2 VGND VPB");
  text = replaced(text, "X3 VPWR A1 a_113_297# VPB", "X3 VGND A1 a_113_297# VPB");
  auto graph = parseStageGraph(text, cell, "edited.spice");
  try {
    opposingDevices(graph, "Y", false);
    ADD_FAILURE() << "a stage with no pull-up at VPWR";
  } catch (const KitError &error) {
    EXPECT_TRUE(contains(error.what(), "sky130_fd_sc_hd__a21oi_1")) << error.what();
    EXPECT_TRUE(contains(error.what(), "VPWR")) << error.what();
  }
  EXPECT_NO_THROW(opposingDevices(graph, "Y", true));
}

// fa_1: SUM follows A through two stages where B equals CIN and inverts through three where they
// differ; COUT follows A through two.
TEST(StageCount, Fa1SumTakesThreeStagesWhereItInverts) {
  CellSpec cell = kitCell("fa_1");
  StageGraph graph = extracted(cell);
  for (bool b : {false, true})
    for (bool cin : {false, true}) {
      StageTrace sum = traceStages(graph, "A", "SUM", {{"B", b}, {"CIN", cin}});
      EXPECT_EQ(sum.count, b == cin ? 2 : 3) << "B=" << b << " CIN=" << cin;
      EXPECT_EQ(sum.follows, b == cin) << "B=" << b << " CIN=" << cin;
      if (b == cin) continue;
      StageTrace carry = traceStages(graph, "A", "COUT", {{"B", b}, {"CIN", cin}});
      EXPECT_EQ(carry.count, 2);
      EXPECT_TRUE(carry.follows);
    }
}
