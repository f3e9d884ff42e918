// Use case 2's crowbar against the supply: a record's crowbar energy against the charge that the
// rail of the same run delivers, less the rail's state charge.
#include <gtest/gtest.h>

#include <cmath>

#include "captured_session.h"
#include "crosscheck.h"
#include "real_kit.h"
#include "records.h"

using namespace ixsat;

namespace {

// tests/fixtures/ngspice/inv_8_rail.log is the session log of
//   ixsat simulate --cell inv_8 --netlist build/extract/sky130_fd_sc_hd__inv_8.spice
//     --slews 3.478550e-10 1.5e-9 --loads 5e-16 --run RUN --records RECORDS
// on the C-only extraction: A to Y at 1.8 V with 0.5 fF, at the grid's middle slew and its last.
std::vector<Record> railRecords() {
  auto cell = readCellSpec(IXSAT_SOURCE_DIR "/cells", "inv_8");
  auto points = sweepPoints(cell, {3.47855e-10, 1.5e-9}, {5e-16}, 1.8, "n", RoleRefine);
  auto leakage = leakagePoints(cell, 1.8);
  points.insert(points.end(), leakage.begin(), leakage.end());
  auto records = parseLog(projectText("tests/fixtures/ngspice/inv_8_rail.log"), points, realKit(), "captured");
  records.resize(2);
  return records;
}

// The bound of a row: 10% of the rail's figure or 2 fJ.
double bound(const CheckRow &row) { return std::max(0.10 * std::fabs(row.reference), 2e-15); }

}  // namespace

TEST(CrowbarRail, RecordsMeetTheRailOnBothEdgesInBothOrders) {
  auto records = railRecords();
  auto rows = crowbarRailRows("inv_8", records[0], records[1]);
  ASSERT_EQ(rows.size(), 2u);
  // the output falls first: VPWR's charge less its state charge, then VGND's on the rise
  EXPECT_NE(rows[0].what.find("falling output, against VPWR"), std::string::npos);
  EXPECT_NE(rows[1].what.find("rising output, against VGND"), std::string::npos);
  // at 347.9 ps and 0.5 fF the opposing devices carry more charge back than forward
  EXPECT_NEAR(rows[0].reference, -6.67e-15, 0.02e-15);
  EXPECT_NEAR(rows[1].reference, -6.51e-15, 0.02e-15);
  for (const auto &row : rows) {
    EXPECT_TRUE(row.pass) << row.what << ": " << row.value << " against " << row.reference;
    EXPECT_LT(std::fabs(row.value - row.reference), 0.01e-15);
  }
  for (const auto &row : crowbarRailRows("inv_8", records[1], records[0])) EXPECT_TRUE(row.pass) << row.what;
}

// The records before the crowbar took its direction: the opposing devices' current magnitude,
// 10.63 fJ at this point on the falling output.
TEST(CrowbarRail, MagnitudeOfTheDeviceCurrentFails) {
  auto records = railRecords();
  records[0].fields["qc_r"] = 10.63e-15 / 1.8;
  auto rows = crowbarRailRows("inv_8", records[0], records[1]);
  EXPECT_FALSE(rows[0].pass);
  EXPECT_TRUE(rows[1].pass);
}

TEST(CrowbarRail, JustPastTheBoundFailsOnEitherSide) {
  auto records = railRecords();
  auto rows = crowbarRailRows("inv_8", records[0], records[1]);
  for (double side : {1.0, -1.0})
    for (double share : {0.99, 1.01}) {
      auto moved = records;
      // qc_r is the falling output's crowbar charge here, whose row is first
      moved[0].fields["qc_r"] = (rows[0].reference + side * share * bound(rows[0])) / 1.8;
      auto again = crowbarRailRows("inv_8", moved[0], moved[1]);
      EXPECT_EQ(again[0].pass, share < 1) << side << " " << share;
    }
}

TEST(CrowbarRail, OtherPointsAndMissingFieldsAreRefused) {
  auto records = railRecords();
  EXPECT_THROW(crowbarRailRows("inv_8", records[0], records[0]), RecordError);
  auto other = records;
  other[1].point.vdd = 1.62;
  EXPECT_THROW(crowbarRailRows("inv_8", other[0], other[1]), RecordError);
  other = records;
  other[1].point.levels["B"] = true;
  EXPECT_THROW(crowbarRailRows("inv_8", other[0], other[1]), RecordError);
  other = records;
  other[0].fields.erase("qg_f");
  EXPECT_THROW(crowbarRailRows("inv_8", other[0], other[1]), RecordError);
  other = records;
  other[1].fields.erase("qc_r");
  EXPECT_THROW(crowbarRailRows("inv_8", other[0], other[1]), RecordError);
  other = records;
  other[1].point.kind = PointKind::Leakage;
  EXPECT_THROW(crowbarRailRows("inv_8", other[0], other[1]), RecordError);
}
