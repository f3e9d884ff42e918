#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "cell.h"
#include "kit.h"
#include "records.h"
#include "points.h"
#include "session.h"
#include "captured_session.h"
#include "real_kit.h"
#include "thrown.h"

using namespace ixsat;

namespace {

const Kit &kit() { return realKit(); }

std::string text(const std::string &relative) {
  EXPECT_TRUE(projectFileExists(relative)) << relative;
  return projectText(relative);
}

void expectFailure(const std::string &relative, const std::string &phrase) {
  try {
    parseLog(text(relative), smallSession(), kit(), relative);
    ADD_FAILURE() << relative << " was taken";
  } catch (const RecordError &error) {
    EXPECT_NE(std::string(error.what()).find(phrase), std::string::npos) << error.what();
  }
}

}  // namespace

TEST(RecordParser, CapturedSessionPasses) {
  auto records = parseLog(text("tests/fixtures/ngspice/inv_8_small.log"), smallSession(), kit(), "captured");
  ASSERT_EQ(records.size(), 6u);
  EXPECT_NEAR(records[0].field("d_r"), 10.95e-12, 0.05e-12);
  EXPECT_NEAR(records[1].field("cload"), 9.447513e-16, 1e-20);
  EXPECT_GT(records[4].field("il"), 0);
}

TEST(RecordParser, RecordRepeatedAtNewLoadFails) {
  expectFailure("tests/cases/ngspice/repeated_record.log", "load reads back");
}

TEST(RecordParser, AbortedTransientFails) {
  expectFailure("tests/cases/ngspice/aborted.log", "Timestep too small");
  expectFailure("tests/cases/ngspice/aborted.log", "session end missing");
  expectFailure("tests/cases/ngspice/aborted.log", "last time point");
}

TEST(RecordParser, MissingPointFails) { expectFailure("tests/cases/ngspice/missing_point.log", "n0s1l1 missing"); }

TEST(RecordParser, NonNumericFieldFails) { expectFailure("tests/cases/ngspice/non_numeric.log", "d_r is not a number"); }

TEST(RecordParser, MeasureFailureLineFails) { expectFailure("tests/cases/ngspice/measure_failed.log", "failed!"); }

TEST(RecordParser, PointPrintedTwiceFails) { expectFailure("tests/cases/ngspice/printed_twice.log", "printed twice"); }

TEST(RecordParser, UnsettledOutputFails) {
  expectFailure("tests/cases/ngspice/not_settled.log", "output before the second edge");
}

TEST(RecordParser, EmptyLogFails) { EXPECT_THROW(parseLog("", smallSession(), kit(), "empty"), RecordError); }

TEST(RecordFile, RoundTripKeepsPointsAndFields) {
  auto records = parseLog(text("tests/fixtures/ngspice/inv_8_small.log"), smallSession(), kit(), "captured");
  auto read = readRecordsCsv(writeRecordsCsv(records), "round");
  ASSERT_EQ(read.size(), records.size());
  EXPECT_EQ(read[3].point.id, "n0s1l1");
  EXPECT_EQ(read[5].point.kind, PointKind::Leakage);
  EXPECT_DOUBLE_EQ(read[2].field("d_f"), records[2].field("d_f"));
  EXPECT_THROW(readRecordsCsv("id,kind\nbad", "garbled"), RecordError);
  EXPECT_THROW(readRecordsCsv("nonsense\n", "header"), RecordError);
}

// Synthetic charges: the rising edge draws C VDD from VPWR, the falling edge none, no crowbar.
// Rise plus fall must be the cycle's supply energy less C VDD^2, which is zero here.
TEST(InternalPower, SplitConventionHandCalculation) {
  double load = 134e-15, vdd = 3.3;
  double rise = internalEnergyFromCharges(load * vdd, 0, load, vdd);
  double fall = internalEnergyFromCharges(0, 0, load, vdd);
  double cycle = load * vdd * vdd;
  EXPECT_NEAR(cycle, 1.459e-12, 0.0005e-12);
  EXPECT_NEAR(rise + fall, 0, 0.01 * cycle);
  EXPECT_NEAR(rise, 0.5 * cycle, 1e-18);
  EXPECT_NEAR(fall, -0.5 * cycle, 1e-18);
}

TEST(InternalPower, LeakageComesFromTheEndState) {
  auto records = parseLog(text("tests/fixtures/ngspice/inv_8_small.log"), smallSession(), kit(), "captured");
  const auto &point = records[0].point;
  EXPECT_EQ(levelsAfter(point, true).at("A"), true);
  EXPECT_EQ(levelsAfter(point, false).at("A"), false);
  double high = leakageCurrent(records, levelsAfter(point, true), 1.8);
  double low = leakageCurrent(records, levelsAfter(point, false), 1.8);
  EXPECT_NE(high, low);
  EXPECT_THROW(leakageCurrent(records, {{"A", true}}, 1.62), RecordError);
}

// RECORD FILE CASES

namespace {

void expectFileRefused(const std::string &name, const std::string &phrase) {
  std::string relative = "tests/cases/records/" + name;
  try {
    readRecordsCsv(text(relative), relative);
    ADD_FAILURE() << relative << " was taken";
  } catch (const RecordError &error) {
    EXPECT_NE(std::string(error.what()).find(phrase), std::string::npos) << error.what();
  }
}

}  // namespace

TEST(RecordFile, GoodFileIsTaken) {
  auto records = readRecordsCsv(text("tests/cases/records/good.csv"), "good");
  ASSERT_EQ(records.size(), 6u);
  EXPECT_DOUBLE_EQ(records[2].field("d_f"), 2.40372e-11);
}

TEST(RecordFile, NumberCutMidwayFails) {
  expectFileRefused("cut_number_at_end.csv", "cut short");
  expectFileRefused("cut_number_inside.csv", "has no field");
}

TEST(RecordFile, RowCutInsideTheFieldsFails) { expectFileRefused("cut_in_fields.csv", "n0s1l0 has no field"); }

TEST(RecordFile, SecondRowForOnePointFails) { expectFileRefused("two_rows.csv", "n0s0l1 has a second row"); }

TEST(RecordFile, EmptyAndHeaderOnlyFilesHaveTheirOwnMessages) {
  expectFileRefused("empty.csv", "is empty");
  expectFileRefused("header_only.csv", "holds a header and no record");
}

TEST(RecordFile, GarbledColumnsFail) {
  expectFileRefused("rises_first_yes.csv", "rises_first 'yes'");
  expectFileRefused("state_garbled.csv", "state '1x'");
  expectFileRefused("trailing_text.csv", "bad field d_f=1.2e-11ps");
}

// THREE-STATE SESSION CASES

namespace {

// The points of tests/cases/ngspice/ebufn_4_three_state.log: ebufn_4 at 10 ps and 9.32 fF, whose
// deck capacitor of 0.479861 fF is that load less Z's own capacitance, disables into 10 kohm.
std::vector<Point> threeStateSession(double resistance = 10e3) {
  auto cell = readCellSpec(IXSAT_SOURCE_DIR "/cells", "ebufn_4");
  return threeStatePoints(cell, Grid{{1e-11}, {9.32e-15}}, 1.8, 9.32e-15 - 4.79861e-16, resistance);
}

std::string threeStateText() { return text("tests/cases/ngspice/ebufn_4_three_state.log"); }

// The log with one field of one point line set to value, or dropped where value is empty.
std::string withField(std::string log, const std::string &id, const std::string &name, const std::string &value) {
  size_t line = log.find("point " + id + " ");
  size_t at = log.find(" " + name + "=", line);
  if (line == std::string::npos || at == std::string::npos || at > log.find('\n', line))
    throw std::invalid_argument("no field " + name + " on the line of " + id);
  size_t end = log.find_first_of(" \n", at + 1);
  return log.replace(at, end - at, value.empty() ? "" : " " + name + "=" + value);
}

std::string refusal(const std::string &log, const std::vector<Point> &points = threeStateSession()) {
  return thrown<RecordError>([&] { parseLog(log, points, kit(), "three-state"); });
}

}  // namespace

TEST(RecordParser, ThreeStateSessionPasses) {
  auto records = parseLog(threeStateText(), threeStateSession(), kit(), "three-state");
  ASSERT_EQ(records.size(), 6u);
  EXPECT_EQ(records[2].point.id, "en0s0l0");
  EXPECT_DOUBLE_EQ(records[2].field("d"), 4.73893e-11);
  EXPECT_DOUBLE_EQ(records[4].field("rp"), 10e3);
}

TEST(RecordParser, EnableWithoutOutputCrossingFails) {
  std::string noDelay = withField(threeStateText(), "en0s0l0", "d", "");
  EXPECT_TRUE(contains(refusal(noDelay), "point en0s0l0 has no number for d")) << refusal(noDelay);

  std::string failed = noDelay;
  failed.insert(failed.find("point en0s0l0"),
                " meas tran d trig v(TE_B) val=0.9 fall=1 targ v(Z) val=0.9 rise=1 failed!\n");
  EXPECT_TRUE(contains(refusal(failed), "rise=1 failed!")) << refusal(failed);
}

// 1% of 1.8 V is 18 mV: en0s0l0 enables Z rising from 0, en1s0l0 falling from 1.8 V
TEST(RecordParser, EnableMustBeginWithinOnePercentOfTheOldRail) {
  const std::string log = threeStateText();
  EXPECT_EQ(refusal(withField(log, "en0s0l0", "vz0", "0.01782")), "");
  EXPECT_TRUE(contains(refusal(withField(log, "en0s0l0", "vz0", "0.01818")),
                       "point en0s0l0 output when the enable begins reads back 0.01818, asked 0"));
  EXPECT_EQ(refusal(withField(log, "en1s0l0", "vz0", "1.78218")), "");
  EXPECT_TRUE(contains(refusal(withField(log, "en1s0l0", "vz0", "1.78182")),
                       "point en1s0l0 output when the enable begins reads back 1.78182, asked 1.8"));
}

TEST(RecordParser, DisableMustReadBackTheDecksPullResistor) {
  const std::string log = threeStateText();
  EXPECT_EQ(refusal(log), "");
  EXPECT_TRUE(contains(refusal(withField(log, "dis0s0l0", "rp", "10000.1")),
                       "point dis0s0l0 pull resistor reads back 10000.1, asked 10000"));
  std::string other = refusal(log, threeStateSession(20e3));
  EXPECT_TRUE(contains(other, "dis0s0l0 pull resistor") && contains(other, "dis1s0l0 pull resistor")) << other;
}

TEST(RecordParser, DisableLineWithoutPullResistorFails) {
  const std::string log = threeStateText();
  EXPECT_TRUE(contains(refusal(withField(log, "dis1s0l0", "rp", "")), "point dis1s0l0 has no number for rp"));
  EXPECT_TRUE(contains(refusal(withField(log, "dis1s0l0", "rp", "10k")), "dis1s0l0 field rp is not a number"));
}
