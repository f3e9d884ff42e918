#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "deck.h"
#include "grid.h"
#include "liberty_writer.h"
#include "points.h"
#include "session.h"
#include "real_kit.h"
#include "thrown.h"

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

// A two-input cell on a 3 x 2 grid whose table entries are made up.
CellLiberty syntheticCell() {
  CellLiberty cell;
  cell.spec = parseCellSpec("cell sky130_fd_sc_hd__x_2\ninput A B\noutput Y\nfunction Y !(A&B)\n", "x_2");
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
  tables.riseTransition.values = {2e-11, 9e-11, 4e-11, 3e-10, 6e-10, 1.25e-9};
  tables.fallTransition.values = {1e-11, 8e-11, 3e-11, 2e-10, 1.75e-9, 9e-10};
  for (auto &value : tables.risePower.values) value *= 1e-15;
  for (auto &value : tables.fallPower.values) value *= -2e-15;
  cell.arcs.push_back(tables);
  cell.pins = {{"A", {2.5e-15, 2.25e-15}}, {"B", {3e-15, 3.5e-15}}};
  cell.leakage = {{{{"A", false}, {"B", true}}, 4.5e-12}, {{{"A", true}, {"B", true}}, 7e-12}};
  return cell;
}

const LibertyGroup &pin(const LibertyGroup &library, const std::string &cell, const std::string &name) {
  const LibertyGroup *group = library.child("cell", cell);
  if (!group) throw KitError("no cell " + cell);
  group = group->child("pin", name);
  if (!group) throw KitError("no pin " + name);
  return *group;
}

double attributeNumber(const LibertyGroup &group, const std::string &name) {
  const std::string *text = group.attribute(name);
  if (!text) throw KitError(group.type + " has no " + name);
  return std::stod(*text);
}

std::string replaced(std::string text, const std::string &from, const std::string &to) {
  size_t at = text.find(from);
  if (at == std::string::npos) throw std::invalid_argument("no " + from + " in the text");
  return text.replace(at, from.size(), to);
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
  arc.states = {SideState{{{"B", false}}}, SideState{{{"B", true}}}};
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
  auto text = writeLiberty("ixsat_test", kit, {syntheticCell()}, "a test");
  auto written = readWrittenCell(parseLiberty(text, "written"), "sky130_fd_sc_hd__x_2");
  EXPECT_NEAR(written.pins.at("A").rise, 2.5e-15, 1e-21);
  EXPECT_NEAR(written.pins.at("A").fall, 2.25e-15, 1e-21);
  EXPECT_NEAR(written.leakage.at("!A&B"), 4.5e-12, 1e-18);
  EXPECT_NEAR(written.leakage.at("A&B"), 7e-12, 1e-18);
  EXPECT_NEAR(written.risePower.at("A").at(2, 1), 6e-15, 1e-21);
  EXPECT_NEAR(written.fallPower.at("A").at(0, 0), -2e-15, 1e-21);
  EXPECT_NEAR(written.risePower.at("A").load[1], 1e-14, 1e-20);
  EXPECT_NEAR(written.risePower.at("A").slew[2], 1.5e-9, 1e-15);
  EXPECT_TRUE(written.inputPower.empty());
  EXPECT_THROW(readWrittenCell(parseLiberty(text, "written"), "sky130_fd_sc_hd__nokit"), KitError);
}

TEST(LibertyWriter, TemplatesCarryTheCellsOwnGrid) {
  const Kit &kit = realKit();
  const auto &h = kit.header;
  CellLiberty first = syntheticCell();
  CellLiberty second = syntheticCell();
  second.spec = parseCellSpec("cell sky130_fd_sc_hd__y_1\ninput A B\noutput Y\nfunction Y !(A&B)\n", "y_1");
  second.grid.load = {5e-16, 2e-14};
  for (auto &arc : second.arcs)
    for (Table *table : {&arc.cellRise, &arc.cellFall, &arc.riseTransition, &arc.fallTransition, &arc.risePower,
                         &arc.fallPower})
      table->load = second.grid.load;
  auto library = parseLiberty(writeLiberty("ixsat_test", kit, {first, second}, "a test"), "written");

  for (const auto *cell : {&first, &second}) {
    const std::string &name = cell->spec.shortName;
    const auto *delay = library.child("lu_table_template", "ixsat_delay_" + name);
    const auto *power = library.child("power_lut_template", "ixsat_power_" + name);
    const auto *input = library.child("power_lut_template", "ixsat_input_power_" + name);
    ASSERT_TRUE(delay && power && input) << name;
    for (const auto *group : {delay, power, input}) {
      auto slews = group->numbers("index_1");
      ASSERT_EQ(slews.size(), cell->grid.slew.size());
      for (size_t index = 0; index < slews.size(); ++index)
        EXPECT_NEAR(slews[index] * h.timeScale, cell->grid.slew[index], 1e-6 * cell->grid.slew[index]);
    }
    for (const auto *group : {delay, power}) {
      auto loads = group->numbers("index_2");
      ASSERT_EQ(loads.size(), cell->grid.load.size());
      for (size_t index = 0; index < loads.size(); ++index)
        EXPECT_NEAR(loads[index] * h.capacitanceScaleFarad, cell->grid.load[index], 1e-6 * cell->grid.load[index]);
    }
    EXPECT_EQ(input->complexAttribute("index_2"), nullptr);
    EXPECT_EQ(*input->attribute("variable_1"), "input_transition_time");

    const auto &output = pin(library, cell->spec.name, "Y");
    for (const auto *timing : output.children("timing"))
      for (const char *table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        EXPECT_EQ(timing->children(table).at(0)->names.at(0), "ixsat_delay_" + name);
    for (const auto *internal : output.children("internal_power"))
      for (const char *table : {"rise_power", "fall_power"})
        EXPECT_EQ(internal->children(table).at(0)->names.at(0), "ixsat_power_" + name);
  }
  EXPECT_EQ(library.children("lu_table_template").size(), 3u);   // two cells and the driver waveform
}

TEST(LibertyWriter, HeaderDependsOnTheGridsOnly) {
  const Kit &kit = realKit();
  CellLiberty cell = syntheticCell();
  CellLiberty other = syntheticCell();
  for (auto &value : other.arcs[0].cellRise.values) value *= 3;
  other.pins.at("A").rise = 9e-15;
  other.leakage.pop_back();
  other.inputPower["A"] = {cell.grid.slew, {1e-15, 2e-15, 3e-15}, {-1e-15, -2e-15, -3e-15}};

  auto header = [&](const CellLiberty &written) {
    std::string text = writeLiberty("ixsat_test", kit, {written}, "a test");
    return text.substr(0, text.find("\n  cell ("));
  };
  std::string expected = "/* Generated by ixsat from its own ngspice runs: a test */\n" +
                         libertyHeader("ixsat_test", kit, {{"x_2", cell.grid}});
  EXPECT_EQ(header(cell), expected);
  EXPECT_EQ(header(other), expected);

  other.grid.load.push_back(2e-14);
  for (Table *table : {&other.arcs[0].cellRise, &other.arcs[0].cellFall, &other.arcs[0].riseTransition,
                       &other.arcs[0].fallTransition, &other.arcs[0].risePower, &other.arcs[0].fallPower}) {
    table->load = other.grid.load;
    table->values.resize(other.grid.slew.size() * other.grid.load.size(), 1e-10);
  }
  EXPECT_NE(header(other), expected);

  EXPECT_THROW(libertyHeader("ixsat_test", kit, {}), std::invalid_argument);
  EXPECT_THROW(libertyHeader("ixsat_test", kit, {{"x_2", {{}, cell.grid.load}}}), std::invalid_argument);
}

TEST(LibertyWriter, LimitsFromTheGridAndTheTables) {
  const Kit &kit = realKit();
  const auto &h = kit.header;
  CellLiberty cell = syntheticCell();
  auto library = parseLiberty(writeLiberty("ixsat_test", kit, {cell}, "a test"), "written");

  EXPECT_NEAR(attributeNumber(library, "default_max_transition") * h.timeScale, 1.5e-9, 1e-15);
  for (const char *input : {"A", "B"})
    EXPECT_NEAR(attributeNumber(pin(library, cell.spec.name, input), "max_transition") * h.timeScale, 1.5e-9,
                1e-15);

  // the largest transition sits inside the fall table, not at its last entry
  const auto &output = pin(library, cell.spec.name, "Y");
  double largest = attributeNumber(output, "max_transition") * h.timeScale;
  EXPECT_NEAR(largest, 1.75e-9, 1e-15);
  auto fall = output.children("timing").at(0)->children("fall_transition").at(0)->numbers("values");
  EXPECT_NEAR(*std::max_element(fall.begin(), fall.end()) * h.timeScale, largest, 1e-15);
  EXPECT_NEAR(attributeNumber(output, "max_capacitance") * h.capacitanceScaleFarad, 1e-14, 1e-20);

  // a value just past the old largest moves the limit with it
  cell.arcs[0].riseTransition.values[2] = 1.76e-9;
  library = parseLiberty(writeLiberty("ixsat_test", kit, {cell}, "a test"), "written");
  EXPECT_NEAR(attributeNumber(pin(library, cell.spec.name, "Y"), "max_transition") * h.timeScale, 1.76e-9, 1e-15);

  cell.arcs.clear();
  EXPECT_THROW(writeLiberty("ixsat_test", kit, {cell}, "a test"), std::invalid_argument);
}

TEST(LibertyWriter, InputPowerReadsBackInSiUnits) {
  const Kit &kit = realKit();
  CellLiberty cell = syntheticCell();
  cell.inputPower["B"] = {cell.grid.slew, {1.25e-15, 1.5e-15, 4e-15}, {-0.5e-15, 0.25e-15, 2e-15}};
  std::string text = writeLiberty("ixsat_test", kit, {cell}, "a test");
  auto library = parseLiberty(text, "written");

  EXPECT_TRUE(pin(library, cell.spec.name, "A").children("internal_power").empty());
  const auto *internal = pin(library, cell.spec.name, "B").children("internal_power").at(0);
  EXPECT_EQ(internal->attribute("related_pin"), nullptr);
  EXPECT_EQ(internal->children("rise_power").at(0)->names.at(0), "ixsat_input_power_x_2");
  EXPECT_EQ(internal->children("fall_power").at(0)->names.at(0), "ixsat_input_power_x_2");

  auto written = readWrittenCell(library, cell.spec.name);
  ASSERT_EQ(written.inputPower.size(), 1u);
  const auto &power = written.inputPower.at("B");
  ASSERT_EQ(power.slew.size(), 3u);
  ASSERT_EQ(power.rise.size(), 3u);
  ASSERT_EQ(power.fall.size(), 3u);
  for (size_t index = 0; index < 3; ++index) {
    EXPECT_NEAR(power.slew[index], cell.grid.slew[index], 1e-6 * cell.grid.slew[index]);
    EXPECT_NEAR(power.rise[index], cell.inputPower["B"].rise[index], 1e-21);
    EXPECT_NEAR(power.fall[index], cell.inputPower["B"].fall[index], 1e-21);
  }

  // garbled on the way back: one value short, a table missing, a word among the numbers
  std::string risePower = "rise_power (\"ixsat_input_power_x_2\") {\n";
  std::string shortRow = replaced(text, "values (\"0.00125, 0.0015, 0.004\")", "values (\"0.00125, 0.0015\")");
  EXPECT_THROW(readWrittenCell(parseLiberty(shortRow, "short"), cell.spec.name), KitError);
  std::string noRise = replaced(text, risePower, "rise_power_missing (\"ixsat_input_power_x_2\") {\n");
  EXPECT_THROW(readWrittenCell(parseLiberty(noRise, "missing"), cell.spec.name), KitError);
  std::string word = replaced(text, "values (\"0.00125, 0.0015, 0.004\")", "values (\"0.00125, fast, 0.004\")");
  EXPECT_THROW(readWrittenCell(parseLiberty(word, "garbled"), cell.spec.name), KitError);

  // garbled on the way in: one entry short, or a pin that is not an input
  cell.inputPower["B"].fall.pop_back();
  EXPECT_THROW(writeLiberty("ixsat_test", kit, {cell}, "a test"), std::invalid_argument);
  cell.inputPower.erase("B");
  cell.inputPower["Y"] = {cell.grid.slew, {1e-15, 1e-15, 1e-15}, {1e-15, 1e-15, 1e-15}};
  EXPECT_THROW(writeLiberty("ixsat_test", kit, {cell}, "a test"), std::invalid_argument);
}

TEST(LibertyWriter, PinAndHeaderAttributesAsTheKitWritesThem) {
  const Kit &kit = realKit();
  CellLiberty cell = syntheticCell();
  std::string text = writeLiberty("ixsat_test", kit, {cell}, "a test");
  auto library = parseLiberty(text, "written");

  EXPECT_NE(text.find("  define(switching_power_split_model,library,string);\n"), std::string::npos);
  EXPECT_EQ(*library.attribute("switching_power_split_model"), "true");

  const auto *group = library.child("cell", cell.spec.name);
  EXPECT_EQ(*group->attribute("cell_footprint"), "sky130_fd_sc_hd__x");
  EXPECT_EQ(*group->child("pg_pin", "VPWR")->attribute("related_bias_pin"), "VPB");
  EXPECT_EQ(*group->child("pg_pin", "VGND")->attribute("related_bias_pin"), "VNB");
  for (const char *well : {"VPB", "VNB"})
    EXPECT_EQ(*group->child("pg_pin", well)->attribute("physical_connection"), "device_layer");

  const auto &output = pin(library, cell.spec.name, "Y");
  EXPECT_EQ(*output.attribute("power_down_function"), "(!VPWR + VGND)");
  EXPECT_NE(text.find("function : \"!(A&B)\";"), std::string::npos);
  EXPECT_EQ(*output.attribute("function"), "!(A&B)");

  auto threeState = parseCellSpec("cell sky130_fd_sc_hd__z_4\ninput A E\noutput Z\nfunction Z  A \t\n"
                                  "three_state Z   !E \n",
                                  "z_4");
  EXPECT_EQ(threeState.outputs[0].function.text(), "A");
  EXPECT_EQ(threeState.outputs[0].threeState, "!E");
  EXPECT_THROW(parseCellSpec("cell sky130_fd_sc_hd__z_4\ninput A\noutput Z\nfunction Z  \t\n", "z_4"), KitError);
}

TEST(CellFootprint, DropsTheDriveStrengthOnly) {
  EXPECT_EQ(cellFootprint("sky130_fd_sc_hd__nand3_2"), "sky130_fd_sc_hd__nand3");
  EXPECT_EQ(cellFootprint("sky130_fd_sc_hd__inv_8"), "sky130_fd_sc_hd__inv");
  EXPECT_EQ(cellFootprint("sky130_fd_sc_hd__ebufn_4"), "sky130_fd_sc_hd__ebufn");
  EXPECT_EQ(cellFootprint("sky130_fd_sc_hd__a21oi_1"), "sky130_fd_sc_hd__a21oi");
  EXPECT_EQ(cellFootprint("sky130_fd_sc_hd__fa"), "sky130_fd_sc_hd__fa");
  EXPECT_EQ(cellFootprint("sky130_fd_sc_hd__2"), "sky130_fd_sc_hd__2");
  EXPECT_EQ(cellFootprint("inv_"), "inv_");
  EXPECT_EQ(cellFootprint(""), "");
}

// INPUT POWER FROM RECORDS

namespace {

Record inputEnergy(const std::string &pin, bool side, double slew, double riseCharge, double fallCharge) {
  Record record;
  record.point.kind = PointKind::InputEnergy;
  record.point.id = "e" + pin + std::to_string(side) + std::to_string(slew);
  record.point.related = pin;
  record.point.output = "Y";
  record.point.levels = {{pin == "A" ? "B" : "A", side}};
  record.point.slew = slew;
  record.point.vdd = 1.8;
  record.point.outputRisesFirst = true;
  record.fields = {{"q_r", -riseCharge}, {"q_f", -fallCharge}, {"t0", 2e-11}, {"t1", 1e-9}, {"tstop", 2e-9}};
  return record;
}

}  // namespace

TEST(InputPower, EnergyOfTheStillEdgeLessLeakage) {
  auto cell = parseCellSpec("cell sky130_fd_sc_hd__x\ninput A B\noutput Y\nfunction Y !(A&B)\n", "x");
  Grid grid{{10e-12, 100e-12}, {1e-15, 10e-15}};
  std::vector<Record> records = {leakage(false, false), leakage(true, false), leakage(false, true),
                                 leakage(true, true)};
  for (double slew : grid.slew) {
    records.push_back(inputEnergy("A", false, slew, 2e-15, 0.5e-15));
    records.push_back(inputEnergy("B", false, slew, 3e-15, 0.25e-15));
  }
  auto powers = inputPowers(records, cell, grid);
  ASSERT_EQ(powers.size(), 2u);
  // A rises with B low: the state after the edge is A=1, B=0, whose leakage is 2e-11 A
  double rise = 1.8 * (2e-15 - 2e-11 * (1e-9 - 2e-11));
  double fall = 1.8 * (0.5e-15 - 1e-11 * (2e-9 - 1e-9));
  EXPECT_NEAR(powers.at("A").rise[1], rise, 1e-21);
  EXPECT_NEAR(powers.at("A").fall[0], fall, 1e-21);
  EXPECT_GT(powers.at("B").rise[0], powers.at("A").rise[0]);

  records.pop_back();
  EXPECT_THROW(inputPowers(records, cell, grid), RecordError);
}

// a21oi_1 B1 has three sensitising states (A1 A2 = 00, 01, 10); the table takes the slowest of
// each edge at each point, whatever the order of the records.
TEST(ArcTables, SlowestOfThreeSideStatesInBothOrders) {
  auto cell = parseCellSpec("cell sky130_fd_sc_hd__a21oi_1\ninput A1 A2 B1\noutput Y\nfunction Y (!A1&!B1) | (!A2&!B1)\n",
                            "a21oi_1");
  const Arc *b1 = nullptr;
  auto arcs = cell.combinationalArcs();
  for (const auto &arc : arcs)
    if (arc.related == "B1") b1 = &arc;
  ASSERT_TRUE(b1);
  ASSERT_EQ(b1->states.size(), 3u);
  Grid grid{{1e-11, 2e-11}, {1e-15, 2e-15}};
  // state 2 is slowest on the rising output and state 1 on the falling one
  const double rise[3] = {20e-12, 22e-12, 27e-12}, fall[3] = {31e-12, 36e-12, 33e-12};
  std::vector<Record> records;
  for (double slew : grid.slew)
    for (double load : grid.load)
      for (size_t state = 0; state < 3; ++state) {
        Record record = transition("b" + std::to_string(state), state, slew, load, rise[state], fall[state]);
        record.point.related = "B1";
        record.point.levels = b1->states[state].levels;
        records.push_back(record);
      }
  for (unsigned code = 0; code < 8; ++code) {
    Record leak;
    leak.point.kind = PointKind::Leakage;
    leak.point.id = "leak" + std::to_string(code);
    leak.point.levels = {{"A1", (code & 4) != 0}, {"A2", (code & 2) != 0}, {"B1", (code & 1) != 0}};
    leak.point.vdd = 1.8;
    leak.fields = {{"il", 1e-11}, {"ib", 1e-12}};
    records.push_back(leak);
  }
  for (int order = 0; order < 2; ++order) {
    auto tables = arcTables(records, *b1, grid);
    EXPECT_DOUBLE_EQ(tables.cellRise.at(1, 0), 27e-12);
    EXPECT_DOUBLE_EQ(tables.riseTransition.at(1, 0), 54e-12);
    EXPECT_DOUBLE_EQ(tables.cellFall.at(0, 1), 36e-12);
    std::reverse(records.begin(), records.end());
  }
  EXPECT_NO_THROW(checkSideStates(records, cell, "made up"));

  // A1 A2 = 11 holds Y low whatever B1 does, so it sensitises nothing
  records.front().point.levels = {{"A1", true}, {"A2", true}};
  EXPECT_THROW(checkSideStates(records, cell, "made up"), RecordError);
  records.front().point.levels = b1->states[0].levels;
  records.front().point.state = 3;
  EXPECT_THROW(checkSideStates(records, cell, "made up"), RecordError);
}

// ASSEMBLY

namespace {

const std::string xName = "sky130_fd_sc_hd__x_2";
const std::string yName = "sky130_fd_sc_hd__y_1";

CellLiberty otherCell() {
  CellLiberty cell = syntheticCell();
  cell.spec = parseCellSpec("cell sky130_fd_sc_hd__y_1\ninput A B\noutput Y\nfunction Y !(A&B)\n", "y_1");
  cell.area = 2.5;
  return cell;
}

std::string freshHeader(const std::vector<CellLiberty> &cells, const std::string &name = "ixsat_test") {
  std::vector<CellGrid> grids;
  for (const auto &cell : cells) grids.push_back({cell.spec.shortName, cell.grid});
  return libertyHeader(name, realKit(), grids);
}

std::string belowFirstLine(const std::string &text) { return text.substr(text.find('\n') + 1); }

template <typename Run>
std::string messageOf(Run run) {
  try {
    run();
  } catch (const KitError &error) {
    return error.what();
  }
  return "no KitError";
}

int lineOf(const std::string &text, size_t at) {
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
}

}  // namespace

TEST(LibertySplit, PiecesGiveTheFileBackByteForByte) {
  const Kit &kit = realKit();
  CellLiberty x = syntheticCell(), y = otherCell();
  std::string text = writeLiberty("ixsat_test", kit, {x, y}, "a test");
  auto sections = splitLiberty(text, "written.lib");

  EXPECT_EQ(sections.header, "/* Generated by ixsat from its own ngspice runs: a test */\n" + freshHeader({x, y}));
  ASSERT_EQ(sections.cells.size(), 2u);
  EXPECT_EQ(sections.cells[0].first, xName);
  EXPECT_EQ(sections.cells[1].first, yName);
  EXPECT_EQ(sections.cells[0].second, libertyCellGroup(kit, x));
  EXPECT_EQ(sections.cells[1].second, libertyCellGroup(kit, y));
  EXPECT_EQ(sections.closing, "}\n");
  std::string joined = sections.header;
  for (const auto &cell : sections.cells) joined += cell.second;
  EXPECT_EQ(joined + sections.closing, text);
}

TEST(LibertySplit, BracesInStringsAndCommentsDoNotCount) {
  const Kit &kit = realKit();
  std::string text = writeLiberty("ixsat_test", kit, {syntheticCell(), otherCell()}, "a test");
  std::string edited =
      replaced(text, "    area : 3.75;\n", "    area : 3.75;  /* a stray } */\n    note : \"{ and } \\\" }\";\n");
  auto sections = splitLiberty(edited, "edited.lib");
  ASSERT_EQ(sections.cells.size(), 2u);
  EXPECT_NE(sections.cells[0].second.find("a stray }"), std::string::npos);
  EXPECT_EQ(sections.cells[1].second, libertyCellGroup(kit, otherCell()));
}

TEST(LibertySplit, RefusesWhatItCannotDelimit) {
  const Kit &kit = realKit();
  std::string text = writeLiberty("ixsat_test", kit, {syntheticCell(), otherCell()}, "a test");
  auto sections = splitLiberty(text, "written.lib");
  std::string x = sections.cells[0].second, y = sections.cells[1].second;
  auto refused = [](const std::string &garbled) {
    return messageOf([&] { splitLiberty(garbled, "committed.lib"); });
  };

  // cut short: in the header, inside a cell, inside a quoted name, before the closing brace
  size_t second = text.find("  cell (\"" + yName);
  for (size_t cut : {text.find("  operating_conditions"), second - 40, second + 12, text.size() - 2})
    EXPECT_NE(refused(text.substr(0, cut)).find("committed.lib:"), std::string::npos) << cut;
  EXPECT_NE(refused(text.substr(0, text.size() - 2)).find("no closing brace"), std::string::npos);
  EXPECT_NE(refused(text.substr(0, second - 40)).find("ends inside cell " + xName), std::string::npos);

  std::string twice = sections.header + x + y + x + sections.closing;
  std::string message = refused(twice);
  EXPECT_NE(message.find("cell " + xName + " is written twice, first at line " +
                         std::to_string(lineOf(text, text.find("  cell (\"" + xName)))),
            std::string::npos)
      << message;

  EXPECT_NE(refused(sections.header + x + "  note : \"x\";\n" + y + sections.closing).find("attribute follows"),
            std::string::npos);
  EXPECT_NE(refused(text + "library (\"again\") {\n}\n").find("text follows"), std::string::npos);
  EXPECT_NE(refused(replaced(text, "    area : 3.75;\n", "    area : 3.75;\n  }\n")).find("committed.lib:"),
            std::string::npos);
  EXPECT_NE(refused(replaced(text, "  cell (\"" + yName + "\")", "  cell \"" + yName + "\"")).find("cannot delimit"),
            std::string::npos);
  EXPECT_NE(refused(replaced(text, "    area : 3.75;\n", "    /* area : 3.75;\n")).find("comment is not closed"),
            std::string::npos);
  EXPECT_NE(refused("").find("library group"), std::string::npos);
}

TEST(LibertyAssembly, CommittedGroupIsCopiedByteForByte) {
  const Kit &kit = realKit();
  CellLiberty x = syntheticCell(), y = otherCell(), committedY = otherCell();
  for (auto &value : committedY.arcs[0].cellRise.values) value *= 3;
  committedY.pins.at("A").rise = 9e-15;
  std::string committedGroup = libertyCellGroup(kit, committedY);
  ASSERT_NE(committedGroup, libertyCellGroup(kit, y));

  // the committed library holds both cells, and the fresh one's group is left out, as the verb does
  std::string committed = writeLiberty("ixsat_test", kit, {x, committedY}, "make all");
  auto sections = splitLiberty(committed, "committed.lib");
  sections.cells.erase(sections.cells.begin());
  std::string assembled = assembleLiberty(freshHeader({x, y}), {{xName, libertyCellGroup(kit, x)}}, sections,
                                          "committed.lib", {xName, yName}, "ixsat assemble");

  std::string expected = "/* Assembled by ixsat from fresh cell groups and from committed.lib: ixsat assemble */\n" +
                         freshHeader({x, y}) + libertyCellGroup(kit, x) + committedGroup + "}\n";
  EXPECT_EQ(assembled, expected);
  EXPECT_EQ(belowFirstLine(assembled), belowFirstLine(committed));
}

TEST(LibertyAssembly, EveryCellFreshIsTheWritersLibrary) {
  const Kit &kit = realKit();
  CellLiberty x = syntheticCell(), y = otherCell();
  std::string header = freshHeader({x, y});
  std::string committed = "/* Generated by ixsat from its own ngspice runs: make all */\n" + header + "}\n";
  std::map<std::string, std::string> fresh = {{xName, libertyCellGroup(kit, x)}, {yName, libertyCellGroup(kit, y)}};

  std::string assembled = assembleLiberty(header, fresh, committed, "committed.lib", {xName, yName}, "ixsat assemble");
  std::string written = writeLiberty("ixsat_test", kit, {x, y}, "a test");
  EXPECT_EQ(belowFirstLine(assembled), belowFirstLine(written));
  EXPECT_EQ(assembled.substr(0, assembled.find('\n')),
            "/* Assembled by ixsat from fresh cell groups and from committed.lib: ixsat assemble */");
  EXPECT_NO_THROW(parseLiberty(assembled, "assembled"));

  // a committed library without the comment line is compared whole
  EXPECT_EQ(assembleLiberty(header, fresh, header + "}\n", "committed.lib", {xName, yName}, "ixsat assemble"),
            assembled);
}

TEST(LibertyAssembly, EachCellFromExactlyOneSource) {
  const Kit &kit = realKit();
  CellLiberty x = syntheticCell(), y = otherCell();
  std::string header = freshHeader({x, y});
  std::string committed = "/* Generated by ixsat from its own ngspice runs: make all */\n" + header +
                          libertyCellGroup(kit, y) + "}\n";
  std::map<std::string, std::string> fresh = {{xName, libertyCellGroup(kit, x)}};
  auto refused = [&](const std::map<std::string, std::string> &cells, const std::vector<std::string> &order) {
    return messageOf([&] { assembleLiberty(header, cells, committed, "committed.lib", order, "ixsat assemble"); });
  };
  EXPECT_NO_THROW(assembleLiberty(header, fresh, committed, "committed.lib", {xName, yName}, "ixsat assemble"));

  std::string zName = "sky130_fd_sc_hd__z_1";
  EXPECT_EQ(refused(fresh, {xName, yName, zName}), zName + " is neither fresh nor in committed.lib");
  auto both = fresh;
  both[yName] = libertyCellGroup(kit, y);
  EXPECT_NE(refused(both, {xName, yName}).find(yName + " is fresh and also in committed.lib"), std::string::npos);
  EXPECT_NE(refused(fresh, {xName, yName, xName}).find("named twice"), std::string::npos);
  EXPECT_NE(refused(fresh, {yName}).find("fresh cell " + xName), std::string::npos);
  EXPECT_NE(refused(fresh, {xName}).find("committed.lib holds " + yName), std::string::npos);
}

TEST(LibertyAssembly, HeaderThatDiffersIsNamedByLine) {
  const Kit &kit = realKit();
  CellLiberty x = syntheticCell(), y = otherCell();
  std::map<std::string, std::string> fresh = {{xName, libertyCellGroup(kit, x)}};
  auto refused = [&](const std::string &committed) {
    return messageOf([&] {
      assembleLiberty(freshHeader({x, y}), fresh, committed, "committed.lib", {xName, yName}, "ixsat assemble");
    });
  };

  std::string renamed = "/* make all */\n" + freshHeader({x, y}, "ixsat_other") + libertyCellGroup(kit, y) + "}\n";
  EXPECT_EQ(refused(renamed), "committed.lib:2: the header differs from the fresh one, which has "
                              "\"library (\"ixsat_test\") {\" where this file has \"library (\"ixsat_other\") {\"");

  // another grid for y: the first line that differs is the load index of its delay template
  CellLiberty regridded = otherCell();
  regridded.grid.load = {5e-16, 2e-14};
  std::string committed = "/* make all */\n" + freshHeader({x, regridded}) + libertyCellGroup(kit, y) + "}\n";
  size_t index = committed.find("index_2", committed.find("\"ixsat_delay_y_1\""));
  std::string message = refused(committed);
  EXPECT_EQ(message.rfind("committed.lib:" + std::to_string(lineOf(committed, index)) + ": ", 0), 0u) << message;
  EXPECT_NE(message.find("\"0.0005, 0.02\""), std::string::npos) << message;

  // a header cut short ends where the fresh one goes on
  std::string shortHeader = freshHeader({x, y});
  shortHeader = shortHeader.substr(0, shortHeader.find("  lu_table_template"));
  EXPECT_NE(refused("/* make all */\n" + shortHeader + libertyCellGroup(kit, y) + "}\n").find("the end of the header"),
            std::string::npos);
}

TEST(LibertyAssembly, RefusesAGarbledCommittedLibrary) {
  const Kit &kit = realKit();
  CellLiberty x = syntheticCell(), y = otherCell();
  std::string committed = "/* make all */\n" + freshHeader({x, y}) + libertyCellGroup(kit, y) + "}\n";
  std::map<std::string, std::string> fresh = {{xName, libertyCellGroup(kit, x)}};
  auto refused = [&](const std::string &text) {
    return messageOf([&] {
      assembleLiberty(freshHeader({x, y}), fresh, text, "committed.lib", {xName, yName}, "ixsat assemble");
    });
  };

  std::string truncated = committed.substr(0, committed.rfind("      internal_power () {"));
  EXPECT_NE(refused(truncated).find("committed.lib:"), std::string::npos);
  EXPECT_NE(refused(truncated).find("ends inside cell " + yName), std::string::npos);
  EXPECT_NE(refused(committed.substr(0, committed.size() - 200)).find("committed.lib:"), std::string::npos);
  std::string twice = committed.substr(0, committed.size() - 2) + libertyCellGroup(kit, y) + "}\n";
  EXPECT_NE(refused(twice).find("cell " + yName + " is written twice"), std::string::npos);
  EXPECT_NE(messageOf([&] {
              assembleLiberty(freshHeader({x, y}), fresh, committed, "committed.lib", {xName, yName}, "a */ b");
            }).find("would close the first comment line"),
            std::string::npos);
}

// TWO TIMING GROUPS ON ONE PIN

// mux2i_1 S: A0 A1 = 01 inverts (state 0) and 10 follows (state 1). Each sense gets its own
// tables, whatever the order of the records, and the pin keeps one internal_power.
TEST(LibertyWriter, EachSenseOfANonUnateArcGetsItsOwnGroup) {
  auto cell = parseCellSpec("cell sky130_fd_sc_hd__mux2i_1\ninput A0 A1 S\noutput Y\nfunction Y (!A0&!S) | (!A1&S)\n",
                            "mux2i_1");
  const Arc *select = nullptr;
  auto arcs = cell.combinationalArcs();
  for (const auto &arc : arcs)
    if (arc.related == "S") select = &arc;
  ASSERT_TRUE(select);
  ASSERT_EQ(select->sense, Sense::NonUnate);
  ASSERT_EQ(select->stateSenses, (std::vector<Sense>{Sense::Negative, Sense::Positive}));

  Grid grid{{1e-11, 2e-11}, {1e-15, 2e-15}};
  std::vector<Record> records;
  for (double slew : grid.slew)
    for (double load : grid.load)
      for (size_t state = 0; state < 2; ++state) {
        bool follows = state == 1;
        double rise = follows ? 83e-12 : 38e-12, fall = follows ? 71e-12 : 29e-12;
        Record record = transition("s" + std::to_string(state), state, slew, load, rise, fall);
        record.point.related = "S";
        record.point.levels = select->states[state].levels;
        record.point.outputRisesFirst = follows;
        // the first edge is the input's rise, which the output follows in state 1
        record.fields["d_r"] = follows ? rise : fall;
        record.fields["d_f"] = follows ? fall : rise;
        record.fields["s_r"] = 2 * record.fields["d_r"];
        record.fields["s_f"] = 2 * record.fields["d_f"];
        records.push_back(record);
      }
  for (unsigned code = 0; code < 8; ++code) {
    Record leak;
    leak.point.kind = PointKind::Leakage;
    leak.point.id = "leak" + std::to_string(code);
    leak.point.levels = {{"A0", (code & 4) != 0}, {"A1", (code & 2) != 0}, {"S", (code & 1) != 0}};
    leak.point.vdd = 1.8;
    leak.fields = {{"il", 1e-11}, {"ib", 1e-12}};
    records.push_back(leak);
  }

  for (int order = 0; order < 2; ++order) {
    auto tables = timingAndPowerTables(records, *select, grid);
    ASSERT_EQ(tables.size(), 3u);
    int positive = -1, negative = -1, power = -1;
    for (size_t i = 0; i < tables.size(); ++i) {
      if (!tables[i].timing) power = static_cast<int>(i);
      else (tables[i].sense == Sense::Positive ? positive : negative) = static_cast<int>(i);
    }
    ASSERT_TRUE(positive >= 0 && negative >= 0 && power >= 0);
    EXPECT_FALSE(tables[positive].power);
    EXPECT_FALSE(tables[negative].power);
    EXPECT_DOUBLE_EQ(tables[positive].cellRise.at(1, 1), 83e-12);
    EXPECT_DOUBLE_EQ(tables[positive].cellFall.at(0, 0), 71e-12);
    EXPECT_DOUBLE_EQ(tables[negative].cellRise.at(1, 0), 38e-12);
    EXPECT_DOUBLE_EQ(tables[negative].fallTransition.at(0, 1), 58e-12);

    // the writer gives each group its sense and its own tables
    CellLiberty liberty = syntheticCell();
    liberty.spec = cell;
    liberty.grid = grid;
    liberty.arcs = tables;
    liberty.pins = {{"A0", {1e-15, 1e-15}}, {"A1", {1e-15, 1e-15}}, {"S", {2e-15, 2e-15}}};
    liberty.inputPower.clear();
    auto library = parseLiberty(writeLiberty("ixsat_test", realKit(), {liberty}, "test"), "written");
    const LibertyGroup *pin = library.child("cell", cell.name)->child("pin", "Y");
    ASSERT_TRUE(pin);
    int timings = 0, powers = 0;
    for (const auto *timing : pin->children("timing")) {
      if (*timing->attribute("related_pin") != "S") continue;
      ++timings;
      bool follows = *timing->attribute("timing_sense") == "positive_unate";
      EXPECT_TRUE(follows || *timing->attribute("timing_sense") == "negative_unate");
      auto rise = timing->children("cell_rise").at(0)->numbers("values");
      EXPECT_NEAR(rise.at(3), follows ? 0.083 : 0.038, 1e-9);
    }
    for (const auto *group : pin->children("internal_power")) powers += *group->attribute("related_pin") == "S";
    EXPECT_EQ(timings, 2);
    EXPECT_EQ(powers, 1);
    std::reverse(records.begin(), records.end());
  }
}

// The refinement keeps one lookup per round long after the records it was built from are gone.
TEST(FigureLookup, OutlivesTheRecordsItWasBuiltFrom) {
  auto cell = parseCellSpec("cell sky130_fd_sc_hd__x\ninput A B\noutput Y\nfunction Y !(A&B)\n", "x");
  FigureLookup lookup;
  {
    std::vector<Record> records;
    for (double slew : {1e-11, 2e-11})
      for (double load : {1e-15, 2e-15}) {
        Record a = transition("a", 0, slew, load, 10e-12, 30e-12);
        a.point.levels = {{"B", true}};
        Record b = transition("b", 0, slew, load, 12e-12, 31e-12);
        b.point.related = "B";
        b.point.levels = {{"A", true}};
        records.push_back(a);
        records.push_back(b);
      }
    lookup = figureLookup(records, cell, 1.8);
    records.assign(records.size(), Record{});
  }
  auto figures = lookup(2e-11, 1e-15);
  ASSERT_EQ(figures.size(), 8u);
  EXPECT_DOUBLE_EQ(figures[0], 10e-12);
  EXPECT_DOUBLE_EQ(figures[4], 12e-12);
  EXPECT_TRUE(lookup(3e-11, 1e-15).empty());
}

// THREE-STATE OUTPUT

namespace {

// Z's own capacitance with the driver off, as the charge records at the two data levels give it
const double ownRise[2] = {8.9e-15, 9.3e-15}, ownFall[2] = {8.78e-15, 8.38e-15};
const double ownRiseMean = 9.1e-15, ownFallMean = 8.58e-15, ownMean = 8.84e-15;

CellSpec ebufn() { return readCellSpec(IXSAT_SOURCE_DIR "/cells", "ebufn_4"); }

// Deck capacitors of 0.5 fF and 50 fF plus Z's own capacitance
Grid ebufnGrid() {
  Grid grid{{1e-11, 1e-10}, {0.5e-15 + ownMean, 50e-15 + ownMean}};
  grid.ownCapacitance = ownMean;
  return grid;
}

// Every record cellLiberty takes for ebufn_4 on that grid, the figures made up
std::vector<Record> ebufnRecords() {
  auto cell = ebufn();
  Grid grid = ebufnGrid();
  auto points = sweepPoints(cell, grid.slew, grid.load, 1.8, "n", RoleLiberty);
  shiftDeckLoads(points, cell, ownMean);
  auto threeState = threeStatePoints(cell, grid, 1.8, ownMean, 10e3);
  auto leakage = leakagePoints(cell, 1.8);
  points.insert(points.end(), threeState.begin(), threeState.end());
  points.insert(points.end(), leakage.begin(), leakage.end());

  std::vector<Record> records;
  size_t level = 0;
  for (const auto &point : points) {
    Record record;
    record.point = point;
    if (point.kind == PointKind::Transition)
      record.fields = {{"d_r", 40e-12}, {"d_f", 45e-12}, {"s_r", 30e-12},  {"s_f", 25e-12},
                       {"q_r", -20e-15}, {"q_f", -5e-15}, {"qin_r", -4e-15}, {"qin_f", 4e-15},
                       {"t0", 2e-11},    {"t1", 1e-9},    {"tstop", 2e-9}};
    else if (point.kind == PointKind::OutputCharge) {
      record.fields = {{"q_r", -ownRise[level] * 1.8}, {"q_f", ownFall[level] * 1.8}};
      ++level;
    } else if (point.kind == PointKind::Enable)
      record.fields = {{"d", 60e-12}, {"s", 35e-12}, {"q", -25e-15}, {"qin", 12e-15}, {"te", 2.6e-10}, {"tstop", 1.6e-9}};
    else if (point.kind == PointKind::Disable)
      record.fields = {{"d", 30e-12}, {"s", 95e-12}, {"qin", -12e-15}};
    else
      record.fields = {{"il", 2e-13}, {"ib", 1e-12}};
    records.push_back(record);
  }
  EXPECT_EQ(level, 2u);
  return records;
}

// The three-state records again as hold-out records on the grid, where the tables meet them exactly
LibertyGroup writtenEbufn(const std::vector<Record> &records) {
  Grid grid = ebufnGrid();
  std::vector<Record> holdout;
  for (auto record : records) {
    if (record.point.kind != PointKind::Enable && record.point.kind != PointKind::Disable) continue;
    record.point.roles = RoleHoldout;
    holdout.push_back(record);
  }
  auto liberty = cellLiberty(records, realKit(), ebufn(), grid, grid.slew[0], grid.load[0], holdout);
  return parseLiberty(writeLiberty("ixsat_test", realKit(), {liberty}, "a test"), "written");
}

}  // namespace

TEST(ThreeStateLiberty, FirstLoadIndexIsTheDeckCapacitorPlusTheOwnCapacitance) {
  auto records = ebufnRecords();
  auto library = writtenEbufn(records);
  const Point *first = nullptr;
  for (const auto &record : records)
    if (!first && record.point.kind == PointKind::Enable) first = &record.point;
  ASSERT_TRUE(first);
  double expected = first->deckLoad + ownCapacitances(records).at("Z").mean();
  EXPECT_NEAR(expected, 9.34e-15, 1e-21);

  // pF in this kit
  double scale = realKit().header.capacitanceScaleFarad;
  ASSERT_EQ(scale, 1e-12);
  auto templateLoads = library.child("lu_table_template", "ixsat_delay_ebufn_4")->numbers("index_2");
  EXPECT_NEAR(templateLoads.at(0) * scale, expected, 1e-6 * expected);
  auto timings = pin(library, ebufn().name, "Z").children("timing");
  ASSERT_EQ(timings.size(), 3u);   // combinational, enable and disable
  for (const auto *timing : timings) {
    auto loads = timing->children("cell_rise").at(0)->numbers("index_2");
    EXPECT_NEAR(loads.at(0) * scale, expected, 1e-6 * expected) << *timing->attribute("timing_type");
  }
}

TEST(ThreeStateLiberty, RecordOffTheOwnCapacitanceIsRefused) {
  auto records = ebufnRecords();
  EXPECT_NO_THROW(outputCapacitance(records, ebufn(), "Z", ebufnGrid()));
  for (auto &record : records)
    if (record.point.id == "dis0s1l0") record.point.deckLoad -= 0.1e-15;
  std::string message = thrown<RecordError>([&] { outputCapacitance(records, ebufn(), "Z", ebufnGrid()); });
  EXPECT_TRUE(contains(message, "dis0s1l0 has load index")) << message;
  EXPECT_TRUE(contains(message, "differ by other than the own capacitance")) << message;
}

// The two data levels give unequal rise and fall, so a swap of the measured pair shows
TEST(ThreeStateLiberty, OutputPinCapacitanceFromTheChargeRecords) {
  auto records = ebufnRecords();
  auto own = ownCapacitances(records).at("Z");
  EXPECT_NEAR(own.rise, ownRiseMean, 1e-21);
  EXPECT_NEAR(own.fall, ownFallMean, 1e-21);

  auto library = writtenEbufn(records);
  const auto &z = pin(library, ebufn().name, "Z");
  double scale = realKit().header.capacitanceScaleFarad;
  EXPECT_NEAR(attributeNumber(z, "capacitance") * scale, ownMean, 1e-6 * ownMean);
  // the deck capacitor of both edges is the index less the mean, so OpenSTA must add the mean
  EXPECT_EQ(z.attribute("rise_capacitance"), nullptr);
  EXPECT_EQ(z.attribute("fall_capacitance"), nullptr);
}

// THREE-STATE GATE

namespace {

// A 2 x 2 enable whose corners all differ, and one hold-out record of each output edge.
ThreeStateTables gateTables() {
  ThreeStateTables tables;
  tables.related = "TE_B";
  tables.output = "Z";
  for (Table *table : {&tables.cellRise, &tables.cellFall, &tables.riseTransition, &tables.fallTransition}) {
    table->slew = {10e-12, 100e-12};
    table->load = {10e-15, 50e-15};
  }
  tables.cellRise.values = {100e-12, 200e-12, 140e-12, 260e-12};
  tables.cellFall.values = {110e-12, 210e-12, 150e-12, 270e-12};
  tables.riseTransition.values = {50e-12, 150e-12, 70e-12, 190e-12};
  tables.fallTransition.values = {40e-12, 120e-12, 60e-12, 160e-12};
  return tables;
}

Record gateRecord(bool rises, double delay, double transition, double slew = 55e-12, double load = 30e-15) {
  Record record;
  record.point.kind = PointKind::Enable;
  record.point.id = rises ? "haen0s0l0" : "haen1s0l0";
  record.point.related = "TE_B";
  record.point.output = "Z";
  record.point.outputRisesFirst = rises;
  record.point.slew = slew;
  record.point.load = load;
  record.point.vdd = 1.8;
  record.point.roles = RoleHoldout;
  record.fields = {{"d", delay}, {"s", transition}};
  return record;
}

}  // namespace

// Off the grid in both axes: the rise delay table gives 175 ps and its transition 115 ps there.
TEST(ThreeStateGate, FivePercentOrTwoPicosecondsOffTheGrid) {
  auto tables = gateTables();
  double delay = tables.cellRise.interpolate(55e-12, 30e-15);
  double transition = tables.riseTransition.interpolate(55e-12, 30e-15);
  ASSERT_NEAR(delay, 175e-12, 1e-18);
  ASSERT_NEAR(transition, 115e-12, 1e-18);
  double fallDelay = tables.cellFall.interpolate(55e-12, 30e-15), fallTransition = tables.fallTransition.interpolate(55e-12, 30e-15);
  auto fall = gateRecord(false, fallDelay, fallTransition);

  EXPECT_TRUE(checkThreeStateTables(tables, {gateRecord(true, delay / 1.049, transition), fall}, 1.8).pass);
  EXPECT_FALSE(checkThreeStateTables(tables, {gateRecord(true, delay / 1.051, transition), fall}, 1.8).pass);
  EXPECT_TRUE(checkThreeStateTables(tables, {gateRecord(true, delay, transition / 0.951), fall}, 1.8).pass);
  EXPECT_FALSE(checkThreeStateTables(tables, {gateRecord(true, delay, transition / 0.949), fall}, 1.8).pass);
}

// In the last interval of both axes, where 5% of a small value is under the 2 ps floor
TEST(ThreeStateGate, TwoPicosecondFloorInTheLastInterval) {
  auto tables = gateTables();
  tables.fallTransition.values = {4e-12, 6e-12, 8e-12, 20e-12};
  double at = tables.fallTransition.interpolate(100e-12, 50e-15);
  ASSERT_NEAR(at, 20e-12, 1e-18);
  auto check = [&](double simulated) {
    return checkThreeStateTables(tables, {gateRecord(false, tables.cellFall.interpolate(90e-12, 45e-15), simulated, 90e-12, 45e-15)}, 1.8);
  };
  double inside = tables.fallTransition.interpolate(90e-12, 45e-15);
  EXPECT_TRUE(check(inside + 1.9e-12).pass);
  EXPECT_FALSE(check(inside + 2.1e-12).pass);
}

// The worst entry is the one reported, whichever edge comes first
TEST(ThreeStateGate, WorstEntryInBothOrders) {
  auto tables = gateTables();
  double rise = tables.cellRise.interpolate(55e-12, 30e-15), fall = tables.cellFall.interpolate(55e-12, 30e-15);
  auto small = gateRecord(true, rise * 1.10, tables.riseTransition.interpolate(55e-12, 30e-15));
  auto large = gateRecord(false, fall * 1.30, tables.fallTransition.interpolate(55e-12, 30e-15));
  for (const auto &order : {std::vector<Record>{small, large}, std::vector<Record>{large, small}}) {
    auto check = checkThreeStateTables(tables, order, 1.8);
    EXPECT_FALSE(check.pass);
    EXPECT_EQ(check.within, 2);
    EXPECT_EQ(check.count, 4);
    EXPECT_TRUE(contains(check.where, "fall delay")) << check.where;
  }
}

TEST(ThreeStateGate, NoHoldoutRecordOrOneOffTheTablesFails) {
  auto tables = gateTables();
  EXPECT_FALSE(checkThreeStateTables(tables, {}, 1.8).pass);
  auto other = gateRecord(true, 175e-12, 115e-12);
  other.point.vdd = 1.62;
  EXPECT_FALSE(checkThreeStateTables(tables, {other}, 1.8).pass);
  double delay = tables.cellRise.interpolate(100e-12, 50e-15) , transition = tables.riseTransition.interpolate(100e-12, 50e-15);
  auto outside = gateRecord(true, delay, transition, 150e-12, 50e-15);
  auto check = checkThreeStateTables(tables, {outside}, 1.8);
  EXPECT_FALSE(check.pass);
  EXPECT_TRUE(contains(check.where, "off the tables' range")) << check.where;
}

// Without hold-out records neither three-state group can show its tables between points, so only
// the combinational arc is written.
TEST(ThreeStateGate, GroupsWithoutHoldoutAreLeftOutOfTheLibrary) {
  auto records = ebufnRecords();
  Grid grid = ebufnGrid();
  auto liberty = cellLiberty(records, realKit(), ebufn(), grid, grid.slew[0], grid.load[0]);
  EXPECT_TRUE(liberty.threeState.empty());
  ASSERT_EQ(liberty.threeStateChecks.size(), 2u);
  auto library = parseLiberty(writeLiberty("ixsat_test", realKit(), {liberty}, "a test"), "written");
  auto timings = pin(library, ebufn().name, "Z").children("timing");
  ASSERT_EQ(timings.size(), 1u);
  EXPECT_EQ(*timings[0]->attribute("timing_type"), "combinational");
}

// The refinement judges every enable and disable edge beside A to Z, and a point that lacks one of
// them gives nothing.
TEST(FigureLookup, ThreeStateEdgesBesideTheArcs) {
  auto records = ebufnRecords();
  Grid grid = ebufnGrid();
  auto lookup = figureLookup(records, ebufn(), 1.8);
  auto figures = lookup(grid.slew[1], grid.load[1]);
  ASSERT_EQ(figures.size(), 12u);
  // A to Z rise and fall, then the enables (rise, fall) and the disables (rise, fall), delay and transition
  EXPECT_DOUBLE_EQ(figures[4], 60e-12);
  EXPECT_DOUBLE_EQ(figures[5], 35e-12);
  EXPECT_DOUBLE_EQ(figures[8], 30e-12);
  EXPECT_DOUBLE_EQ(figures[11], 95e-12);

  std::vector<Record> without;
  for (const auto &record : records)
    if (!(record.point.kind == PointKind::Disable && !record.point.outputRisesFirst && record.point.slew == grid.slew[1]))
      without.push_back(record);
  EXPECT_TRUE(figureLookup(without, ebufn(), 1.8)(grid.slew[1], grid.load[1]).empty());
  EXPECT_FALSE(figureLookup(without, ebufn(), 1.8)(grid.slew[0], grid.load[1]).empty());
  EXPECT_TRUE(figureLookup(records, ebufn(), 1.62)(grid.slew[1], grid.load[1]).empty());
}

// The three-state session of a full plan runs the refinement rounds of the frozen grid as the arc
// deck does, and only the last round's points on the frozen grid serve the Liberty and the fit.
TEST(ThreeStateSession, RefinementRoundsEndOnTheFrozenGrid) {
  Grid frozen{{1e-11, 3e-11, 1e-10}, {9.34e-15, 2e-14, 5e-14}, {0, 1, 0}, {0, 0, 0}, ownMean};
  SessionPlan plan;
  plan.frozen = frozen;
  plan.ownCapacitance = ownMean;
  plan.holdout = {{"ebufn_4", 2e-11, 1.2e-14, 1.0}};
  auto points = threeStateSessionPoints(ebufn(), plan, 1.8, 10e3);
  size_t first = 0, second = 0, liberty = 0, fit = 0, low = 0;
  for (const auto &point : points) {
    if (point.kind == PointKind::OutputCharge) continue;
    if (point.id.rfind("ra", 0) == 0) ++first;
    if (point.id.rfind("rb", 0) == 0) ++second;
    if (point.roles & RoleLiberty) {
      ++liberty;
      EXPECT_EQ(point.id.substr(0, 2), "rb") << point.id;
    }
    if ((point.roles & RoleFit) && point.vdd == 1.8) {
      ++fit;
      EXPECT_EQ(point.kind, PointKind::Enable) << point.id;
    }
    if ((point.roles & RoleFit) && point.vdd < 1.8) ++low;
    if (point.kind == PointKind::Enable || point.kind == PointKind::Disable) {
      EXPECT_NEAR(point.deckLoad, point.load - ownMean, 1e-24) << point.id;
    }
  }
  // round 1 on the dense grid of 2 x 3, round 2 on that of 3 x 3, four edges each
  EXPECT_EQ(first, 4u * 3 * 5);
  EXPECT_EQ(second, 4u * 5 * 5);
  EXPECT_EQ(liberty, 4u * 9);
  EXPECT_EQ(fit, 2u * 9);
  EXPECT_EQ(low, 2u * 9);
}

// TWO OUTPUTS

namespace {

CellSpec fullAdder() { return readCellSpec(IXSAT_SOURCE_DIR "/cells", "fa_1"); }

// Every transition and leakage record of fa_1 on a grid of two slews and two loads. A transient
// that moves both outputs gives both of its records the same supply charge; the figures are made up.
std::vector<Record> adderRecords(const Grid &grid) {
  auto cell = fullAdder();
  auto points = sweepPoints(cell, grid.slew, grid.load, 1.8, "n", RoleLiberty);
  auto leakage = leakagePoints(cell, 1.8);
  points.insert(points.end(), leakage.begin(), leakage.end());
  std::vector<Record> records;
  for (const auto &point : points) {
    Record record;
    record.point = point;
    if (point.kind == PointKind::Leakage) {
      record.fields = {{"il", 2e-11}, {"ib", 1e-12}};
    } else {
      // the transient's charge grows with the pin, the side levels, the slew and the load
      double seed = (point.related[0] - 'A' + 1) * 1e-15 + (point.levels.begin()->second ? 3e-15 : 0) +
                    (std::next(point.levels.begin())->second ? 5e-15 : 0) + point.slew * 1e-5 + point.load * 2;
      double delay = point.output == "SUM" ? 60e-12 : 50e-12;
      record.fields = {{"d_r", delay}, {"d_f", delay + 5e-12}, {"s_r", 30e-12}, {"s_f", 35e-12},
                       {"q_r", -seed}, {"q_f", -0.7 * seed}, {"qin_r", -2e-15}, {"qin_f", 2e-15},
                       {"t0", 2e-11},  {"t1", 1e-9},       {"tstop", 2e-9}};
    }
    records.push_back(record);
  }
  return records;
}

const Table &powerOf(const CellLiberty &liberty, const std::string &pin, const std::string &output, bool rise) {
  for (const auto &tables : liberty.arcs)
    if (tables.related == pin && tables.output == output && tables.power) return rise ? tables.risePower : tables.fallPower;
  throw std::logic_error("no power table");
}

}  // namespace

// R2-3: where A moves both outputs (B = 0, CIN = 1), COUT's and SUM's entries and the two loads'
// half C VDD^2 add up to the transient's energy; where only SUM moves, SUM's entry takes it all and
// COUT's nothing.
TEST(EnergySplit, TwoOutputsAddUpToTheCellsEnergy) {
  Grid grid{{1e-11, 1e-10}, {1e-15, 2e-14}};
  auto records = adderRecords(grid);
  auto liberty = cellLiberty(records, realKit(), fullAdder(), grid, grid.slew[0], grid.load[0]);
  double vdd = 1.8, load = grid.load[1], slew = grid.slew[1];
  auto find = [&](const std::string &output, bool b, bool cin) -> const Record & {
    for (const auto &record : records)
      if (record.point.kind == PointKind::Transition && record.point.output == output && record.point.related == "A" &&
          record.point.levels.at("B") == b && record.point.levels.at("CIN") == cin && record.point.slew == slew &&
          record.point.load == load)
        return record;
    throw std::logic_error("no record");
  };
  auto leak = [&](const Record &record, bool first) {
    return leakageCurrent(records, levelsAfter(record.point, first), vdd) *
           (first ? record.field("t1") - record.field("t0") : record.field("tstop") - record.field("t1"));
  };
  // A rising with B = 0, CIN = 1: COUT rises and SUM falls in one transient
  const Record &both = find("COUT", false, true);
  double measured = vdd * (-both.field("q_r") - leak(both, true));
  double split = powerOf(liberty, "A", "COUT", true).interpolate(slew, load) +
                 powerOf(liberty, "A", "SUM", false).interpolate(slew, load) + 2 * 0.5 * load * vdd * vdd;
  EXPECT_NEAR(split, measured, 0.01 * std::fabs(measured));
  // A rising with B = 0, CIN = 0: SUM rises alone, and its entry is that transient's energy
  const Record &alone = find("SUM", false, false);
  double aloneMeasured = vdd * (-alone.field("q_r") - leak(alone, true));
  EXPECT_NEAR(powerOf(liberty, "A", "SUM", true).interpolate(slew, load) + 0.5 * load * vdd * vdd, aloneMeasured,
              1e-9 * std::fabs(aloneMeasured));
}
