#include "sta_report.h"
#include "thrown.h"

#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

using namespace ixsat;

namespace {

std::string caseText(const std::string &name) {
  std::ifstream stream(std::string(IXSAT_SOURCE_DIR) + "/tests/cases/sta/" + name);
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

const std::string twoArcs = caseText("dcalc_ebufn_4.txt");

}  // namespace

TEST(DcalcReport, ReadsBothEdgesOfTheArc) {
  auto delays = parseDcalcReport(twoArcs, "dcalc");
  ASSERT_EQ(delays.size(), 2u);
  EXPECT_EQ(delays[0].from, "A");
  EXPECT_EQ(delays[0].to, "Z");
  EXPECT_TRUE(delays[0].fromRises && delays[0].toRises);
  EXPECT_DOUBLE_EQ(delays[0].delay, 0.10798);
  EXPECT_FALSE(delays[1].fromRises || delays[1].toRises);
  EXPECT_DOUBLE_EQ(delays[1].delay, 0.13164);
}

TEST(DcalcReport, ArcWithoutDelayFails) {
  std::string cut = twoArcs.substr(0, twoArcs.find("Delay = 0.131640"));
  EXPECT_TRUE(contains(thrown<KitError>([&] { parseDcalcReport(cut, "dcalc"); }), "arc without a delay"));
}

TEST(DcalcReport, DelayThatIsNoNumberFails) {
  std::string garbled = twoArcs;
  garbled.replace(garbled.find("0.107980"), 8, "0.10x980");
  EXPECT_TRUE(contains(thrown<KitError>([&] { parseDcalcReport(garbled, "dcalc"); }), "is not a number"));
}

TEST(DcalcReport, EmptyReportFails) {
  EXPECT_TRUE(contains(thrown<KitError>([] { parseDcalcReport("Error: no such pin\n", "dcalc"); }), "no arc"));
}

TEST(DcalcCompare, FivePercentOrTwoPicoseconds) {
  EXPECT_TRUE(compareDelay(true, 104.9e-12, 100e-12, 5, 2e-12).within);
  EXPECT_FALSE(compareDelay(true, 105.1e-12, 100e-12, 5, 2e-12).within);
  EXPECT_FALSE(compareDelay(true, 94.9e-12, 100e-12, 5, 2e-12).within);
  EXPECT_TRUE(compareDelay(false, 21.9e-12, 20e-12, 5, 2e-12).within);
  EXPECT_FALSE(compareDelay(false, 22.1e-12, 20e-12, 5, 2e-12).within);
}

// A rise and fall swapped on one side must fail: the two edges of the report differ by 22%.
TEST(DcalcCompare, SwappedEdgesFail) {
  auto delays = parseDcalcReport(twoArcs, "dcalc");
  EXPECT_FALSE(compareDelay(true, delays[1].delay * 1e-9, delays[0].delay * 1e-9, 5, 2e-12).within);
  EXPECT_FALSE(compareDelay(false, delays[0].delay * 1e-9, delays[1].delay * 1e-9, 5, 2e-12).within);
}
