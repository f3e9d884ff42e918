#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

#include "kit.h"
#include "pending.h"
#include "thrown.h"

using namespace ixsat;

TEST(Pending, ReadsRowsAndSkipsComments) {
  auto rows = parsePending("# open items\n\nixsat:liberty:x/tt/present  not built yet\nspec:a:b  reason here\n", "p");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].key, "ixsat:liberty:x/tt/present");
  EXPECT_EQ(rows[1].reason, "reason here");
  EXPECT_EQ(rows[1].line, 4);
}

TEST(Pending, GarbledRowsFail) {
  EXPECT_THROW(parsePending("ixsat:liberty:x\n", "no reason"), KitError);
  EXPECT_THROW(parsePending("nokey reason\n", "no check"), KitError);
  EXPECT_THROW(parsePending(":arcs reason\n", "no name"), KitError);
}

TEST(Pending, AccuracyRowsAreFound) {
  auto rows = parsePending(
      "ixsat:reference  median missed\n"
      "ixsat:arcs:sky130_fd_sc_hd__inv_8/tt/delay/A-Y/fall  off\n"
      "ixsat:arcs:sky130_fd_sc_hd__inv_8/tt/slew/A-Y/rise  off\n"
      "ixsat:arcs  everything\n"
      "ixsat:arcs:sky130_fd_sc_hd__inv_8/tt/energy/Y  energy is ours to bound\n"
      "ixsat:liberty:sky130_fd_sc_hd__fa_1/tt/present  not built\n"
      "ixsat:goals:kit_median_error_tt_extracted_pct  missed\n",
      "p");
  auto accuracy = accuracyRows(rows);
  ASSERT_EQ(accuracy.size(), 5u);
  EXPECT_EQ(accuracy[0].line, 1);
  EXPECT_EQ(accuracy[4].line, 7);
}

TEST(Pending, CommittedListHoldsNoAccuracyRow) {
  std::ifstream file(IXSAT_SOURCE_DIR "/signoff/pending");
  ASSERT_TRUE(file.good());
  std::stringstream text;
  text << file.rdbuf();
  auto rows = parsePending(text.str(), "signoff/pending");
  EXPECT_FALSE(rows.empty());
  EXPECT_TRUE(accuracyRows(rows).empty());
}

// Issue 23, case 6: a wildcard over a cell's arcs would hold its delay and slew items open.
TEST(Pending, WildcardOverArcsOrReferenceNeedsAToolReason) {
  auto rows = parsePending(
      "ixsat:arcs:sky130_fd_sc_hd__inv_8/*  any reason\n"
      "ixsat:arcs:sky130_fd_sc_hd__ebufn_4/*  tool: signoff simulates the index on top of Z\n"
      "ixsat:reference:*  the median\n"
      "ixsat:reference:tt*  tool: the kit's tables are biased\n"
      "ixsat:arcs:sky130_fd_sc_hd__inv_8/tt/energy/Y  energy is ours to bound\n"
      "ixs*:arcs:sky130_fd_sc_hd__inv_8/tt/energy/Y  any reason\n",
      "p");
  ASSERT_EQ(rows.size(), 6u);
  auto accuracy = accuracyRows(rows);
  ASSERT_EQ(accuracy.size(), 3u);
  EXPECT_EQ(accuracy[0].line, 1);
  EXPECT_EQ(accuracy[1].line, 3);
  EXPECT_EQ(accuracy[2].line, 6);
  // 'tool:' only as the reason's start
  EXPECT_EQ(accuracyRows(parsePending("ixsat:arcs:x/*  not a tool: fault\n", "p")).size(), 1u);
}

TEST(Pending, RepeatedKeyAndEmptyPartFail) {
  EXPECT_TRUE(contains(thrown<KitError>([] { parsePending("spec:a:b  one\nspec:a:b  two\n", "p"); }),
                       "p:2: spec:a:b stands a second time (line 1)"));
  EXPECT_TRUE(contains(thrown<KitError>([] { parsePending("x::  reason\n", "p"); }), "has an empty part"));
  EXPECT_THROW(parsePending("x:a:  reason\n", "p"), KitError);
  EXPECT_THROW(parsePending("x:a::b  reason\n", "p"), KitError);
  EXPECT_EQ(parsePending("spec:a:b  one\nspec:a:c  two\n", "p").size(), 2u);
}

TEST(Pending, MissingRowOfACharacterisedCellIsFound) {
  auto rows = parsePending(
      "ixsat:liberty:sky130_fd_sc_hd__fa_1/tt/present  not characterised yet\n"
      "ixsat:liberty:sky130_fd_sc_hd__inv_8/tt/present  not characterised yet\n"
      "ixsat:liberty:sky130_fd_sc_hd__inv_8/tt/pins  not a missing cell\n",
      "p");
  auto present = presentRowsOf(rows, {"inv_8", "nand3_2"});
  ASSERT_EQ(present.size(), 1u);
  EXPECT_EQ(present[0].line, 2);
  EXPECT_EQ(presentRowsOf(rows, {"fa_1"}).size(), 1u);
  EXPECT_TRUE(presentRowsOf(rows, {"a21oi_1"}).empty());
}
