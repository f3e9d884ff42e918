#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "captured_session.h"
#include "path_files.h"
#include "sta_report.h"
#include "scratch.h"
#include "thrown.h"

#include <sys/wait.h>

using namespace ixsat;
namespace fs = std::filesystem;

namespace {




struct StaRun {
  int status = -1;
  std::string output;
};

// The environment is given whole, so a variable of the caller's shell cannot reach the script.
StaRun runSta(const std::string &script, const std::vector<std::pair<std::string, std::string>> &environment = {}) {
  std::string command = "env -i PATH=\"$PATH\"";
  for (const auto &[name, value] : environment) command += " " + name + "='" + value + "'";
  command += " timeout 300 sta -no_init -no_splash -exit '" + script + "' 2>&1";
  StaRun run;
  FILE *pipe = popen(command.c_str(), "r");
  if (!pipe) return run;
  char buffer[4096];
  for (size_t count; (count = fread(buffer, 1, sizeof buffer, pipe)) > 0;) run.output.append(buffer, count);
  int status = pclose(pipe);
  run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return run;
}

bool warned(const std::string &output) {
  static const std::regex complaint("warning|error", std::regex::icase);
  return std::regex_search(output, complaint);
}

// TWO CELLS
const std::string twoCells = R"(module ixsat_pair (a, b, c, y);
  input a, b, c;
  output y;
  wire n1;

  sky130_fd_sc_hd__inv_8 inverter (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand3_2 nand3 (.A(n1), .B(b), .C(c), .Y(y));
endmodule
)";

std::vector<SpefNet> twoCellNets() {
  return {{"a", 1.25e-15, {{"", "a"}, {"inverter", "A"}}},
          {"n1", 2.345e-15, {{"inverter", "Y"}, {"nand3", "A"}}},
          {"b", 0.5e-15, {{"", "b"}, {"nand3", "B"}}},
          {"c", 0.5e-15, {{"", "c"}, {"nand3", "C"}}},
          {"y", 3.125e-15, {{"nand3", "Y"}, {"", "y"}}}};
}

std::vector<SdfPath> twoCellDelays() {
  return {{"inverter", "sky130_fd_sc_hd__inv_8", "A", "Y", 31.25e-12, 27.5e-12},
          {"nand3", "sky130_fd_sc_hd__nand3_2", "A", "Y", 45.125e-12, 38e-12}};
}

// The netlist, its SPEF and SDF, and the side inputs held at 1, in a scratch folder.
struct TwoCellFiles {
  std::string folder, netlist, spef, sdf, cases;
};

TwoCellFiles twoCellFiles(const std::string &name) {
  TwoCellFiles files;
  files.folder = scratch(name);
  files.netlist = put(files.folder + "/ixsat_pair.v", twoCells);
  files.spef = put(files.folder + "/ixsat_pair.spef", writeSpef("ixsat_pair", twoCellNets()));
  files.sdf = put(files.folder + "/ixsat_pair.sdf", writeSdf("ixsat_pair", 1e-12, twoCellDelays()));
  files.cases = put(files.folder + "/cases.tcl", "set_case_analysis 1 [get_ports b]\nset_case_analysis 1 [get_ports c]\n");
  return files;
}

std::string readDesign(const TwoCellFiles &files) {
  return "read_liberty " + projectPath("liberty/ixsat_tt.lib") + "\nread_verilog " + files.netlist +
         "\nlink_design ixsat_pair\n";
}

// the wire capacitance line of report_net, in pF, with its min and max
std::vector<double> wireCapacitance(const std::string &output, const std::string &net) {
  std::regex line("Net " + net + R"(\n(?:.*\n)*? Wire capacitance: ([0-9.]+)(?:-([0-9.]+))?)");
  std::smatch match;
  if (!std::regex_search(output, match, line)) return {};
  std::vector<double> values{std::stod(match[1])};
  if (match[2].matched) values.push_back(std::stod(match[2]));
  return values;
}

const std::string capturedPath = projectText("tests/fixtures/sta/path_ixsat_pair_rise.txt");
const std::string capturedFields = projectText("tests/fixtures/sta/path_ixsat_pair_fields.txt");

}  // namespace

// SPEF
TEST(PathSpef, OpenStaReadsTheWrittenWireCapacitance) {
  auto files = twoCellFiles("spef");
  std::string script = put(files.folder + "/spef.tcl", readDesign(files) + "read_spef " + files.spef +
                                                           "\nreport_parasitic_annotation\n"
                                                           "report_net -digits 6 n1\nreport_net -digits 6 y\n");
  auto run = runSta(script);
  ASSERT_EQ(run.status, 0) << run.output;
  EXPECT_FALSE(warned(run.output)) << run.output;
  EXPECT_TRUE(contains(run.output, "Found 0 unannotated drivers.")) << run.output;
  EXPECT_TRUE(contains(run.output, "Found 0 partially unannotated drivers.")) << run.output;

  for (const auto &[net, picofarad] : {std::pair<std::string, double>{"n1", 0.002345}, {"y", 0.003125}}) {
    auto wire = wireCapacitance(run.output, net);
    ASSERT_FALSE(wire.empty()) << net << "\n" << run.output;
    for (double value : wire) EXPECT_NEAR(value, picofarad, 1e-9) << net;
  }
}

TEST(PathSpef, OneLumpedCapacitorOnTheDriver) {
  std::string text = writeSpef("ixsat_pair", twoCellNets());
  EXPECT_EQ(text, writeSpef("ixsat_pair", twoCellNets()));
  EXPECT_EQ(text.rfind("*SPEF \"IEEE 1481-1998\"\n*DESIGN \"ixsat_pair\"\n*DATE \"0\"\n", 0), 0u);
  for (const char *line : {"*DIVIDER /\n", "*DELIMITER :\n", "*BUS_DELIMITER [ ]\n", "*T_UNIT 1 PS\n", "*C_UNIT 1 FF\n",
                           "*R_UNIT 1 OHM\n", "*L_UNIT 1 HENRY\n", "\n*PORTS\n*1 I\n*5 I\n*6 I\n*7 O\n"})
    EXPECT_TRUE(contains(text, line)) << line;
  EXPECT_TRUE(contains(text, "*D_NET *3 2.345\n*CONN\n*I *2:Y O\n*I *4:A I\n*CAP\n1 *2:Y 2.345\n*RES\n1 *2:Y *4:A 0\n*END\n"))
      << text;
  EXPECT_TRUE(contains(text, "*D_NET *7 3.125\n*CONN\n*I *4:Y O\n*P *7 O\n*CAP\n1 *4:Y 3.125\n")) << text;
}

TEST(PathSpef, BadNetsFail) {
  auto refused = [](auto change) {
    auto nets = twoCellNets();
    change(nets[1]);
    return thrown<KitError>([&] { writeSpef("ixsat_pair", nets); });
  };
  EXPECT_TRUE(contains(refused([](SpefNet &net) { net.connections.clear(); }), "n1 has no connection"));
  EXPECT_TRUE(contains(refused([](SpefNet &net) { net.capacitance = -1e-15; }), "negative or not finite"));
  EXPECT_TRUE(contains(refused([](SpefNet &net) { net.capacitance = std::nan(""); }), "negative or not finite"));
  EXPECT_TRUE(contains(refused([](SpefNet &net) { net.capacitance = INFINITY; }), "negative or not finite"));
  EXPECT_TRUE(contains(refused([](SpefNet &net) { net.name = "n 1"; }), "holds a blank"));
  EXPECT_TRUE(contains(refused([](SpefNet &net) { net.connections[1].instance = "nand 3"; }), "holds a blank"));
  EXPECT_TRUE(contains(refused([](SpefNet &net) { net.connections[1].pin = ""; }), "is empty"));
  EXPECT_TRUE(contains(refused([](SpefNet &net) { net.name = "a"; }), "given twice"));
  EXPECT_TRUE(contains(thrown<KitError>([] { writeSpef("ixsat pair", twoCellNets()); }), "holds a blank"));
  EXPECT_TRUE(contains(thrown<KitError>([] { writeSpef("ixsat_pair", {}); }), "no net"));
}

// SDF
TEST(PathSdf, OpenStaReadsTheWrittenDelays) {
  auto files = twoCellFiles("sdf");
  std::string script = put(files.folder + "/sdf.tcl", readDesign(files) + "read_sdf " + files.sdf +
                                                         "\nreport_annotated_delay -cell -report_annotated\n"
                                                         "report_dcalc -from inverter/A -to inverter/Y -digits 6\n"
                                                         "report_dcalc -from nand3/A -to nand3/Y -digits 6\n");
  auto run = runSta(script);
  ASSERT_EQ(run.status, 0) << run.output;
  EXPECT_FALSE(warned(run.output)) << run.output;
  EXPECT_TRUE(std::regex_search(run.output, std::regex(R"(cell arcs\s+4\s+2\s+2)"))) << run.output;

  // report_dcalc prints the table's delay of each arc first and the annotated one below it
  auto delays = parseDcalcReport(run.output, "report_dcalc");
  ASSERT_EQ(delays.size(), 4u);
  std::vector<std::string> annotated;
  std::istringstream lines(run.output);
  for (std::string line; std::getline(lines, line);)
    if (line.rfind("Annotated value = ", 0) == 0) annotated.push_back(line.substr(18));
  EXPECT_EQ(annotated, (std::vector<std::string>{"0.027500", "0.031250", "0.038000", "0.045125"})) << run.output;
}

TEST(PathSdf, OneCellPerInstance) {
  auto paths = twoCellDelays();
  paths.push_back({"nand3", "sky130_fd_sc_hd__nand3_2", "B", "Y", 40e-12, 35e-12});
  std::string text = writeSdf("ixsat_pair", 10e-12, paths);
  EXPECT_EQ(text.rfind("(DELAYFILE\n  (SDFVERSION \"3.0\")\n  (DESIGN \"ixsat_pair\")\n", 0), 0u) << text;
  EXPECT_TRUE(contains(text, "  (DIVIDER /)\n  (TIMESCALE 10ps)\n")) << text;
  EXPECT_TRUE(contains(text, "    (CELLTYPE \"sky130_fd_sc_hd__nand3_2\")\n    (INSTANCE nand3)\n    (DELAY\n"
                             "      (ABSOLUTE\n"
                             "        (IOPATH A Y (4.5125:4.5125:4.5125) (3.8:3.8:3.8))\n"
                             "        (IOPATH B Y (4:4:4) (3.5:3.5:3.5))\n"))
      << text;
  size_t cells = 0;
  for (size_t at = text.find("(CELL\n"); at != std::string::npos; at = text.find("(CELL\n", at + 1)) ++cells;
  EXPECT_EQ(cells, 2u) << text;
}

TEST(PathSdf, BadEntriesFail) {
  auto refused = [](auto change) {
    auto paths = twoCellDelays();
    change(paths[1]);
    return thrown<KitError>([&] { writeSdf("ixsat_pair", 1e-12, paths); });
  };
  EXPECT_TRUE(contains(refused([](SdfPath &path) { path.rise = std::nan(""); }), "not finite"));
  EXPECT_TRUE(contains(refused([](SdfPath &path) { path.fall = -INFINITY; }), "not finite"));
  EXPECT_TRUE(contains(refused([](SdfPath &path) { path.instance = ""; }), "SDF instance is empty"));
  EXPECT_TRUE(contains(refused([](SdfPath &path) { path.to = "Y)"; }), "reads as syntax"));
  EXPECT_TRUE(contains(refused([](SdfPath &path) { path.instance = "inverter"; }), "is given as"));
  EXPECT_TRUE(contains(thrown<KitError>([] { writeSdf("ixsat_pair", 2e-12, twoCellDelays()); }), "timescale"));
  EXPECT_TRUE(contains(thrown<KitError>([] { writeSdf("ixsat_pair", 1e-12, {}); }), "no IOPATH"));
}

// REPORT
// Both fixtures are OpenSTA 3.1 output of sta/path.tcl on the two cells, the second with -fields.
TEST(PathReport, ReadsThePinLines) {
  auto report = parsePathReport(capturedPath, "path");
  EXPECT_EQ(report.startpoint, "a");
  EXPECT_EQ(report.endpoint, "y");
  EXPECT_DOUBLE_EQ(report.arrival, 0.0652);
  ASSERT_EQ(report.pins.size(), 4u);
  std::vector<std::string> names;
  for (const auto &pin : report.pins) names.push_back(pin.pin);
  EXPECT_EQ(names, (std::vector<std::string>{"a", "inverter/Y", "nand3/Y", "y"}));
  EXPECT_TRUE(report.pins[0].rises);
  EXPECT_FALSE(report.pins[1].rises);
  EXPECT_TRUE(report.pins[2].rises && report.pins[3].rises);
  EXPECT_DOUBLE_EQ(report.pins[1].delay, 0.0245);
  EXPECT_DOUBLE_EQ(report.pins[1].arrival, 0.0245);
  EXPECT_DOUBLE_EQ(report.pins[2].delay, 0.0407);
  EXPECT_DOUBLE_EQ(report.pins[2].arrival, 0.0652);
  EXPECT_DOUBLE_EQ(report.pins[3].delay, 0);
}

TEST(PathReport, ReadsTheInputPinsOfTheWiderTable) {
  auto report = parsePathReport(capturedFields, "fields");
  std::vector<std::string> names;
  for (const auto &pin : report.pins) names.push_back(pin.pin);
  EXPECT_EQ(names, (std::vector<std::string>{"a", "inverter/A", "inverter/Y", "nand3/A", "nand3/Y", "y"}));
  EXPECT_DOUBLE_EQ(report.pins[2].delay, 0.0245);
  EXPECT_DOUBLE_EQ(report.pins[4].arrival, 0.0652);
  EXPECT_DOUBLE_EQ(report.arrival, 0.0652);
}

TEST(PathReport, BrokenReportsFail) {
  std::string noArrival = std::regex_replace(capturedPath, std::regex(R"(.*data arrival time\n)"), "");
  EXPECT_TRUE(contains(thrown<KitError>([&] { parsePathReport(noArrival, "cut"); }), "cut:"));
  EXPECT_TRUE(contains(thrown<KitError>([&] { parsePathReport(noArrival, "cut"); }), "without data arrival time"));

  std::string garbled = capturedPath;
  garbled.replace(garbled.find("0.0245 v"), 8, "0.0245 x");
  std::string message = thrown<KitError>([&] { parsePathReport(garbled, "garbled"); });
  EXPECT_TRUE(contains(message, "garbled:")) << message;
  EXPECT_TRUE(contains(message, "cannot read the line")) << message;

  EXPECT_TRUE(contains(thrown<KitError>([] { parsePathReport("", "blank"); }), "blank: empty report"));
  EXPECT_TRUE(contains(thrown<KitError>([] { parsePathReport("No paths found.\n", "none"); }), "none:1: OpenSTA found no path"));
  EXPECT_TRUE(contains(thrown<KitError>([] { parsePathReport("pathcheck: done\n", "short"); }), "short: no path table"));
  EXPECT_TRUE(contains(thrown<KitError>([&] { parsePathReport(capturedPath + capturedPath, "twice"); }), "second path"));
}

// SCRIPT
TEST(PathScript, TimesTheTwoCellsOnTheSpef) {
  auto files = twoCellFiles("script_spef");
  auto run = runSta(projectPath("sta/path.tcl"),
                    {{"IXSAT_LIBERTY", projectPath("liberty/ixsat_tt.lib")}, {"IXSAT_NETLIST", files.netlist},
                     {"IXSAT_TOP", "ixsat_pair"}, {"IXSAT_SPEF", files.spef}, {"IXSAT_CASES", files.cases},
                     {"IXSAT_INPUT", "a"}, {"IXSAT_OUTPUT", "y"}, {"IXSAT_SLEW", "0.05"}, {"IXSAT_EDGE", "rise"}});
  ASSERT_EQ(run.status, 0) << run.output;
  EXPECT_FALSE(warned(run.output)) << run.output;
  EXPECT_TRUE(contains(run.output, "\npathcheck: done\n")) << run.output;

  auto report = parsePathReport(run.output, "sta/path.tcl");
  ASSERT_EQ(report.pins.size(), 4u);
  EXPECT_EQ(report.pins[2].pin, "nand3/Y");
  EXPECT_TRUE(report.pins[0].rises && !report.pins[1].rises && report.pins[2].rises);
  EXPECT_GT(report.arrival, 0.01);
  EXPECT_DOUBLE_EQ(report.arrival, report.pins.back().arrival);
}

TEST(PathScript, TimesTheTwoCellsOnTheSdf) {
  auto files = twoCellFiles("script_sdf");
  auto run = runSta(projectPath("sta/path.tcl"),
                    {{"IXSAT_LIBERTY", projectPath("liberty/ixsat_tt.lib")}, {"IXSAT_NETLIST", files.netlist},
                     {"IXSAT_TOP", "ixsat_pair"}, {"IXSAT_SDF", files.sdf}, {"IXSAT_INPUT", "a"},
                     {"IXSAT_OUTPUT", "y"}, {"IXSAT_SLEW", "0.05"}, {"IXSAT_EDGE", "fall"}});
  ASSERT_EQ(run.status, 0) << run.output;
  EXPECT_FALSE(warned(run.output)) << run.output;
  EXPECT_TRUE(contains(run.output, "\npathcheck: done\n")) << run.output;

  auto report = parsePathReport(run.output, "sta/path.tcl");
  ASSERT_EQ(report.pins.size(), 4u);
  EXPECT_FALSE(report.pins[0].rises);
  EXPECT_NEAR(report.pins[1].delay, 0.03125, 1e-4);
  EXPECT_NEAR(report.pins[2].delay, 0.038, 1e-4);
  EXPECT_NEAR(report.arrival, 0.06925, 1e-4);
}

TEST(PathScript, UnknownEdgeStopsBeforeTheEnd) {
  auto files = twoCellFiles("script_edge");
  auto run = runSta(projectPath("sta/path.tcl"),
                    {{"IXSAT_LIBERTY", projectPath("liberty/ixsat_tt.lib")}, {"IXSAT_NETLIST", files.netlist},
                     {"IXSAT_TOP", "ixsat_pair"}, {"IXSAT_SPEF", files.spef}, {"IXSAT_INPUT", "a"},
                     {"IXSAT_OUTPUT", "y"}, {"IXSAT_SLEW", "0.05"}, {"IXSAT_EDGE", "up"}});
  EXPECT_NE(run.status, 0) << run.output;
  EXPECT_TRUE(contains(run.output, "IXSAT_EDGE is 'up'")) << run.output;
  EXPECT_FALSE(contains(run.output, "pathcheck: done")) << run.output;
}
