#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "cell.h"
#include "kit.h"
#include "records.h"
#include "points.h"
#include "session.h"
#include "captured_session.h"
#include "real_kit.h"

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
