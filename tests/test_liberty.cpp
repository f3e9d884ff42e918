#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "deck.h"
#include "grid.h"
#include "liberty.h"
#include "real_kit.h"

using namespace ixsat;

namespace {

// A made-up waveform whose rows all differ: not a straight ramp, not proportional to the slew.
DriverWaveform waveform() {
  DriverWaveform wave;
  wave.slews = {0.01, 0.1, 1.0};
  wave.voltages = {0, 0.5, 1};
  wave.times = {{0, 0.007, 0.02}, {0, 0.05, 0.15}, {0, 0.6, 1.4}};
  return wave;
}

Record transition(const std::string &id, size_t state, double slew, double load, double delayRise,
                   double delayFall) {
  Record record;
  record.point.id = id;
  record.point.related = "A";
  record.point.output = "Y";
  record.point.state = state;
  record.point.levels = {{"B", state == 1}};
  record.point.slew = slew;
  record.point.load = load;
  record.point.deckLoad = load;
  record.point.vdd = 1.8;
  record.point.outputRisesFirst = false;
  // input rises first, so the output falls on the first edge
  record.fields = {{"d_r", delayFall}, {"d_f", delayRise}, {"s_r", 2 * delayFall}, {"s_f", 2 * delayRise},
                   {"q_r", -1e-15}, {"q_f", -2e-15}, {"t0", 2e-11}, {"t1", 1e-9}, {"tstop", 2e-9}};
  return record;
}

Record leakage(bool a, bool b) {
  Record record;
  record.point.kind = PointKind::Leakage;
  record.point.id = std::string("leak") + (a ? "1" : "0") + (b ? "1" : "0");
  record.point.levels = {{"A", a}, {"B", b}};
  record.point.vdd = 1.8;
  record.fields = {{"il", 1e-11 * (1 + a + 2 * b)}, {"ib", 1e-12}};
  return record;
}

}  // namespace

TEST(DriverWaveform, OffTheGridInSlewAndInTheLastInterval) {
  auto wave = waveform();
  auto middle = waveformTimes(wave, 1e-9, 0.055e-9);
  double u = (0.055 - 0.01) / (0.1 - 0.01);
  EXPECT_NEAR(middle[1], ((1 - u) * 0.007 + u * 0.05) * 1e-9, 1e-18);
  EXPECT_NEAR(middle[2], ((1 - u) * 0.02 + u * 0.15) * 1e-9, 1e-18);
  auto last = waveformTimes(wave, 1e-9, 0.4e-9);
  double v = (0.4 - 0.1) / (1.0 - 0.1);
  EXPECT_NEAR(last[2], ((1 - v) * 0.15 + v * 1.4) * 1e-9, 1e-18);
  auto exact = waveformTimes(wave, 1e-9, 1e-9);
  EXPECT_NEAR(exact[1], 0.6e-9, 1e-18);
}

TEST(DriverWaveform, OffTheGridInVoltage) {
  auto wave = waveform();
  // 20% to 80% at slew 0.1: 0.2 lies two fifths into the first interval, 0.8 three fifths into the second
  double expected = (0.05 + 0.6 * (0.15 - 0.05)) - 0.4 * 0.05;
  EXPECT_NEAR(waveformSlew(wave, 1e-9, 0.1e-9, 0.2, 0.8), expected * 1e-9, 1e-18);
  EXPECT_THROW(waveformSlew(wave, 1e-9, 0.1e-9, 0.2, 1.2), std::invalid_argument);
}

TEST(DriverWaveform, KitRampGivesItsOwnSlewBack) {
  const auto &header = realKit().header;
  for (double slew : {0.01e-9, 0.0531329e-9, 1.5e-9})
    EXPECT_NEAR(waveformSlew(header.driverWaveform, header.timeScale, slew, 0.2, 0.8), slew, 1e-6 * slew);
}

TEST(HoldoutIndex, ThirdsOfAlternateIntervals) {
  auto points = holdoutIndex({1, 8, 64, 512});
  ASSERT_EQ(points.size(), 3u);
  EXPECT_NEAR(points[0], 2, 1e-12);
  EXPECT_NEAR(points[1], 32, 1e-9);
  EXPECT_NEAR(points[2], 128, 1e-9);
}

TEST(ArcTables, SlowestStateInBothOrders) {
  Arc arc;
  arc.related = "A";
  arc.output = "Y";
  arc.states.resize(2);
  Grid grid{{1e-11, 2e-11}, {1e-15, 2e-15}};
  std::vector<Record> records;
  for (double slew : grid.slew)
    for (double load : grid.load) {
      // state 1 is slower on the rising output, state 0 on the falling one
      records.push_back(transition("a", 0, slew, load, 10e-12, 30e-12));
      records.push_back(transition("b", 1, slew, load, 20e-12, 25e-12));
    }
  for (const auto &leak : {leakage(0, 0), leakage(0, 1), leakage(1, 0), leakage(1, 1)}) records.push_back(leak);

  for (int order = 0; order < 2; ++order) {
    auto tables = arcTables(records, arc, grid);
    EXPECT_DOUBLE_EQ(tables.cellRise.at(1, 1), 20e-12);
    EXPECT_DOUBLE_EQ(tables.riseTransition.at(1, 1), 40e-12);
    EXPECT_DOUBLE_EQ(tables.cellFall.at(0, 0), 30e-12);
    EXPECT_DOUBLE_EQ(tables.fallTransition.at(0, 0), 60e-12);
    std::reverse(records.begin(), records.end());
  }
  records.pop_back();
  EXPECT_THROW(arcTables({records.begin(), records.begin() + 3}, arc, grid), RecordError);
}

TEST(LibertyWriter, ReadsBackInItsOwnUnits) {
  const Kit &kit = realKit();
  CellLiberty cell;
  cell.spec = parseCellSpec("cell sky130_fd_sc_hd__x\ninput A B\noutput Y\nfunction Y !(A&B)\n", "x");
  cell.area = 3.75;
  cell.grid = {{1e-11, 5e-11, 1.5e-9}, {5e-16, 1e-14}};
  ArcTables tables;
  tables.related = "A";
  tables.output = "Y";
  for (Table *table : {&tables.cellRise, &tables.cellFall, &tables.riseTransition, &tables.fallTransition,
                       &tables.risePower, &tables.fallPower}) {
    table->slew = cell.grid.slew;
    table->load = cell.grid.load;
    table->values = {1, 2, 3, 4, 5, 6};
  }
  for (auto &value : tables.risePower.values) value *= 1e-15;
  for (auto &value : tables.fallPower.values) value *= -2e-15;
  cell.arcs.push_back(tables);
  cell.pins = {{"A", {2.5e-15, 2.25e-15}}, {"B", {3e-15, 3.5e-15}}};
  cell.leakage = {{{{"A", false}, {"B", true}}, 4.5e-12}, {{{"A", true}, {"B", true}}, 7e-12}};

  auto text = writeLiberty("ixsat_test", kit, {cell}, "a test");
  auto written = readWrittenCell(parseLiberty(text, "written"), "sky130_fd_sc_hd__x");
  EXPECT_NEAR(written.pins.at("A").rise, 2.5e-15, 1e-21);
  EXPECT_NEAR(written.pins.at("A").fall, 2.25e-15, 1e-21);
  EXPECT_NEAR(written.leakage.at("!A&B"), 4.5e-12, 1e-18);
  EXPECT_NEAR(written.leakage.at("A&B"), 7e-12, 1e-18);
  EXPECT_NEAR(written.risePower.at("A").at(2, 1), 6e-15, 1e-21);
  EXPECT_NEAR(written.fallPower.at("A").at(0, 0), -2e-15, 1e-21);
  EXPECT_NEAR(written.risePower.at("A").load[1], 1e-14, 1e-20);
  EXPECT_NEAR(written.risePower.at("A").slew[2], 1.5e-9, 1e-15);
  EXPECT_THROW(readWrittenCell(parseLiberty(text, "written"), "sky130_fd_sc_hd__nokit"), KitError);
}
