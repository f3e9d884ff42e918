#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

#include "kit.h"
#include "pending.h"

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
