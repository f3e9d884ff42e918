#include <gtest/gtest.h>

#include "cell.h"
#include "kit.h"

using namespace ixsat;

TEST(CellFunction, EvaluatesLibertyOperators) {
  auto function = Expression::parse("(A&!B) | (A' C) ^ 1");
  EXPECT_TRUE(function.evaluate({{"A", true}, {"B", false}, {"C", true}}));
  EXPECT_FALSE(function.evaluate({{"A", false}, {"B", true}, {"C", true}}));
  EXPECT_EQ(function.variables(), (std::vector<std::string>{"A", "B", "C"}));
}

TEST(CellFunction, GarbledExpressionFails) {
  EXPECT_THROW(Expression::parse("(A & B"), KitError);
  EXPECT_THROW(Expression::parse("A & "), KitError);
  EXPECT_THROW(Expression::parse("A # B"), KitError);
}

TEST(CellArcs, Nand3HasOneSensitisingStatePerInput) {
  auto cell = parseCellSpec("cell x\ninput A B C\noutput Y\nfunction Y (!A) | (!B) | (!C)\n", "x");
  auto arcs = cell.combinationalArcs();
  ASSERT_EQ(arcs.size(), 3u);
  for (const auto &arc : arcs) {
    EXPECT_EQ(arc.sense, Sense::Negative);
    ASSERT_EQ(arc.states.size(), 1u);
    for (const auto &[pin, level] : arc.states[0].levels) EXPECT_TRUE(level) << pin;
  }
}

TEST(CellArcs, A21oiB1HasThreeStatesAndXorIsNonUnate) {
  auto cell = parseCellSpec("cell x\ninput A1 A2 B1\noutput Y\nfunction Y (!A1&!B1) | (!A2&!B1)\n", "x");
  auto arcs = cell.combinationalArcs();
  ASSERT_EQ(arcs.size(), 3u);
  EXPECT_EQ(arcs[2].related, "B1");
  EXPECT_EQ(arcs[2].states.size(), 3u);
  EXPECT_EQ(arcs[0].states.size(), 1u);

  auto sum = parseCellSpec("cell s\ninput A B\noutput S\nfunction S A^B\n", "s");
  auto xorArcs = sum.combinationalArcs();
  ASSERT_EQ(xorArcs.size(), 2u);
  EXPECT_EQ(xorArcs[0].sense, Sense::NonUnate);
  EXPECT_EQ(xorArcs[0].states.size(), 2u);
}

TEST(CellArcs, ThreeStateArcsOnlyWhileEnabled) {
  auto cell = parseCellSpec("cell e\ninput A TE_B\noutput Z\nfunction Z (A)\nthree_state Z (TE_B)\n", "e");
  auto arcs = cell.combinationalArcs();
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs[0].related, "A");
  EXPECT_EQ(arcs[0].sense, Sense::Positive);
  ASSERT_EQ(arcs[0].states.size(), 1u);
  EXPECT_FALSE(arcs[0].states[0].levels.at("TE_B"));
}

TEST(CellSpecFile, MissingOrGarbledInputsFail) {
  EXPECT_THROW(parseCellSpec("input A\noutput Y\nfunction Y !A\n", "x"), KitError);
  EXPECT_THROW(parseCellSpec("cell x\ninput A\noutput Y\nfunction Y !Q\n", "x"), KitError);
  EXPECT_THROW(parseCellSpec("cell x\ninput A\noutput Y\n", "x"), KitError);
  EXPECT_THROW(parseCellSpec("cell x\ninput A\noutput Y\nfunction Z !A\n", "x"), KitError);
  EXPECT_THROW(parseCellSpec("cell x\ninput A\noutput Y\nfunktion Y !A\n", "x"), KitError);
  EXPECT_THROW(readCellSpec(IXSAT_SOURCE_DIR "/cells", "nokit_cell"), KitError);
}

TEST(CellSpecFile, CommittedCellsMatchTheKitFunctions) {
  for (const char *name : {"inv_8", "nand3_2", "a21oi_1", "mux2i_1", "ebufn_4", "fa_1"}) {
    auto cell = readCellSpec(IXSAT_SOURCE_DIR "/cells", name);
    EXPECT_EQ(cell.name, std::string("sky130_fd_sc_hd__") + name);
    EXPECT_FALSE(cell.combinationalArcs().empty()) << name;
  }
}

TEST(SlowestState, PicksTheLargerDelayInBothOrders) {
  EXPECT_EQ(slowestState({10e-12, 12e-12}), 1u);
  EXPECT_EQ(slowestState({12e-12, 10e-12}), 0u);
  EXPECT_EQ(slowestState({-3e-12, -5e-12, -4e-12}), 0u);
  EXPECT_THROW(slowestState({}), std::invalid_argument);
}

TEST(CellFile, FunctionErrorNamesFileAndLine) {
  try {
    parseCellSpec("cell x\ninput A B\noutput Y\nfunction Y (A & \n", "x", "cells/x");
    ADD_FAILURE() << "a garbled function was taken";
  } catch (const KitError &error) {
    EXPECT_NE(std::string(error.what()).find("cells/x:4:"), std::string::npos) << error.what();
  }
}
