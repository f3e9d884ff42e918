#include "kit.h"
#include "thrown.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <memory>

using namespace ixsat;

namespace {

std::string casePath(const std::string &name) {
  return std::string(IXSAT_SOURCE_DIR) + "/tests/cases/kit/" + name;
}

void eraseSimple(LibertyGroup &group, const std::string &name) {
  auto &simple = group.simple;
  simple.erase(std::remove_if(simple.begin(), simple.end(), [&](const auto &entry) { return entry.first == name; }),
               simple.end());
}

void setSimple(LibertyGroup &group, const std::string &name, const std::string &value) {
  for (auto &entry : group.simple)
    if (entry.first == name) entry.second = value;
}

const char *headerNumbers[] = {
    "input_threshold_pct_rise",      "input_threshold_pct_fall",      "output_threshold_pct_rise",
    "output_threshold_pct_fall",     "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
    "nom_voltage",                   "nom_temperature",               "nom_process",
};

const char *headerUnits[] = {"time_unit", "voltage_unit", "current_unit", "leakage_power_unit"};

// Every field of two headers, by name, so a test says which one differs.
void expectSameHeader(const KitHeader &a, const KitHeader &b) {
  EXPECT_EQ(a.libraryName, b.libraryName);
  EXPECT_EQ(a.timeUnit, b.timeUnit);
  EXPECT_EQ(a.voltageUnit, b.voltageUnit);
  EXPECT_EQ(a.currentUnit, b.currentUnit);
  EXPECT_EQ(a.leakagePowerUnit, b.leakagePowerUnit);
  EXPECT_EQ(a.capacitanceUnit, b.capacitanceUnit);
  EXPECT_EQ(a.capacitanceScale, b.capacitanceScale);
  EXPECT_EQ(a.timeScale, b.timeScale);
  EXPECT_EQ(a.capacitanceScaleFarad, b.capacitanceScaleFarad);
  EXPECT_EQ(a.voltageScale, b.voltageScale);
  EXPECT_EQ(a.currentScale, b.currentScale);
  EXPECT_EQ(a.leakageScale, b.leakageScale);
  EXPECT_EQ(a.inputThresholdRise, b.inputThresholdRise);
  EXPECT_EQ(a.inputThresholdFall, b.inputThresholdFall);
  EXPECT_EQ(a.outputThresholdRise, b.outputThresholdRise);
  EXPECT_EQ(a.outputThresholdFall, b.outputThresholdFall);
  EXPECT_EQ(a.slewLowerRise, b.slewLowerRise);
  EXPECT_EQ(a.slewUpperRise, b.slewUpperRise);
  EXPECT_EQ(a.slewLowerFall, b.slewLowerFall);
  EXPECT_EQ(a.slewUpperFall, b.slewUpperFall);
  EXPECT_EQ(a.slewDerate, b.slewDerate);
  EXPECT_EQ(a.nomVoltage, b.nomVoltage);
  EXPECT_EQ(a.nomTemperature, b.nomTemperature);
  EXPECT_EQ(a.nomProcess, b.nomProcess);
  EXPECT_EQ(a.driverWaveform.slews, b.driverWaveform.slews);
  EXPECT_EQ(a.driverWaveform.voltages, b.driverWaveform.voltages);
  EXPECT_EQ(a.driverWaveform.times, b.driverWaveform.times);
}

Kit tinyKit() {
  Kit kit;
  kit.name = "tiny";
  kit.library = readLibertyFile(casePath("tiny.lib"));
  kit.header = readHeader(kit.library);
  return kit;
}

}  // namespace

// LIBERTY PARSER

TEST(KitLiberty, ReadsGroupsAndAttributes) {
  LibertyGroup library = readLibertyFile(casePath("tiny.lib"));
  EXPECT_EQ(library.type, "library");
  ASSERT_EQ(library.names.size(), 1u);
  EXPECT_EQ(library.names[0], "tiny_lib");
  EXPECT_EQ(library.children("cell").size(), 2u);
  EXPECT_EQ(library.children("lu_table_template").size(), 2u);

  ASSERT_NE(library.complexAttribute("define"), nullptr);
  EXPECT_EQ(*library.complexAttribute("define"), (std::vector<std::string>{"cell_note", "cell", "string"}));
  ASSERT_NE(library.attribute("delay_model"), nullptr);
  EXPECT_EQ(*library.attribute("delay_model"), "table_lookup");
  ASSERT_NE(library.attribute("input_threshold_pct_fall"), nullptr);
  EXPECT_EQ(*library.attribute("input_threshold_pct_fall"), "60");
  EXPECT_EQ(*library.attribute("output_threshold_pct_fall"), "55.5");
  EXPECT_EQ(*library.attribute("time_unit"), "1ps");
  EXPECT_EQ(*library.complexAttribute("capacitive_load_unit"), (std::vector<std::string>{"1", "ff"}));

  const LibertyGroup *cell = library.child("cell", "tiny__inv_1");
  ASSERT_NE(cell, nullptr);
  ASSERT_NE(cell->attribute("cell_note"), nullptr);
  EXPECT_EQ(*cell->attribute("cell_note"), "spans two lines");
  EXPECT_EQ(cell->children("pg_pin").size(), 1u);
  EXPECT_EQ(cell->children("pin").size(), 2u);
  EXPECT_EQ(library.child("cell", "tiny__nand_1"), nullptr);
}

TEST(KitLiberty, SplitsQuotedListsOnCommas) {
  LibertyGroup group = parseLiberty("table (t) {\n  values(\"a, b\", \\\n    \"c,d\");\n  index_1(\"\");\n}\n", "inline");
  ASSERT_NE(group.complexAttribute("values"), nullptr);
  EXPECT_EQ(*group.complexAttribute("values"), (std::vector<std::string>{"a", "b", "c", "d"}));
  EXPECT_TRUE(group.complexAttribute("index_1")->empty());
}

TEST(KitLiberty, ReturnsNumbersAsDoubles) {
  LibertyGroup group = parseLiberty("t () { index_1(\"0.01, 1e-3, -2\"); words(\"1, x\"); }", "inline");
  EXPECT_EQ(group.numbers("index_1"), (std::vector<double>{0.01, 1e-3, -2}));
  EXPECT_THROW(group.numbers("words"), KitError);
  EXPECT_THROW(group.numbers("index_2"), KitError);
}

TEST(KitLiberty, SyntaxErrorsNameFileAndLine) {
  std::string brace = thrown<KitError>([] { readLibertyFile(casePath("syntax_brace.lib")); });
  EXPECT_TRUE(contains(brace, "syntax_brace.lib:")) << brace;
  EXPECT_TRUE(contains(brace, "not closed")) << brace;

  std::string semicolon = thrown<KitError>([] { readLibertyFile(casePath("syntax_semicolon.lib")); });
  EXPECT_TRUE(contains(semicolon, "syntax_semicolon.lib:19:")) << semicolon;
  EXPECT_TRUE(contains(semicolon, "nom_voltage")) << semicolon;

  std::string string = thrown<KitError>([] { readLibertyFile(casePath("syntax_string.lib")); });
  EXPECT_TRUE(contains(string, "syntax_string.lib:49:")) << string;
}

TEST(KitLiberty, RejectsMalformedText) {
  EXPECT_THROW(parseLiberty("", "inline"), KitError);
  EXPECT_THROW(parseLiberty("library (x) { }\n}\n", "inline"), KitError);
  EXPECT_THROW(parseLiberty("library (x) {\n  area 3;\n}\n", "inline"), KitError);
  EXPECT_THROW(parseLiberty("library (x) {\n  area : ;\n}\n", "inline"), KitError);
  EXPECT_THROW(parseLiberty("library (x) {\n  index_1(\"1\" \"2\");\n}\n", "inline"), KitError);
  EXPECT_THROW(parseLiberty("library (x) {\n  /* open comment\n}\n", "inline"), KitError);
  EXPECT_THROW(parseLiberty("library (x) {\n  a(1) b(2);\n}\n", "inline"), KitError);
  EXPECT_NO_THROW(parseLiberty("library (x) {\n  a(1)\n  b : 2\n  c () { }\n};\n", "inline"));
}

TEST(KitLiberty, MissingFileThrows) {
  EXPECT_THROW(readLibertyFile(casePath("absent.lib")), KitError);
}

// HEADER

TEST(KitHeader, ReadsMadeUpHeader) {
  KitHeader header = readHeader(readLibertyFile(casePath("tiny.lib")));
  EXPECT_EQ(header.libraryName, "tiny_lib");
  EXPECT_EQ(header.timeUnit, "1ps");
  EXPECT_DOUBLE_EQ(header.timeScale, 1e-12);
  EXPECT_DOUBLE_EQ(header.voltageScale, 1e-3);
  EXPECT_DOUBLE_EQ(header.currentScale, 1e-6);
  EXPECT_DOUBLE_EQ(header.leakageScale, 1e-12);
  EXPECT_EQ(header.capacitanceUnit, "ff");
  EXPECT_DOUBLE_EQ(header.capacitanceScale, 1);
  EXPECT_DOUBLE_EQ(header.capacitanceScaleFarad, 1e-15);
  EXPECT_DOUBLE_EQ(header.inputThresholdRise, 40);
  EXPECT_DOUBLE_EQ(header.inputThresholdFall, 60);
  EXPECT_DOUBLE_EQ(header.outputThresholdRise, 45.5);
  EXPECT_DOUBLE_EQ(header.outputThresholdFall, 55.5);
  EXPECT_DOUBLE_EQ(header.slewLowerRise, 10);
  EXPECT_DOUBLE_EQ(header.slewUpperRise, 90);
  EXPECT_DOUBLE_EQ(header.slewLowerFall, 15);
  EXPECT_DOUBLE_EQ(header.slewUpperFall, 85);
  EXPECT_DOUBLE_EQ(header.slewDerate, 0.5);
  EXPECT_DOUBLE_EQ(header.nomVoltage, 1.2);
  EXPECT_DOUBLE_EQ(header.nomTemperature, -40);
  EXPECT_DOUBLE_EQ(header.nomProcess, 2);

  const DriverWaveform &waveform = header.driverWaveform;
  EXPECT_EQ(waveform.slews, (std::vector<double>{2, 20, 200}));
  EXPECT_EQ(waveform.voltages, (std::vector<double>{0, 1}));
  ASSERT_EQ(waveform.times.size(), 3u);
  EXPECT_EQ(waveform.times[2], (std::vector<double>{0, 300}));
}

TEST(KitHeader, GarbledHeaderThrows) {
  LibertyGroup library = readLibertyFile(casePath("header_garbled.lib"));
  std::string message = thrown<KitError>([&] { readHeader(library); });
  EXPECT_TRUE(contains(message, "time_unit")) << message;
}

TEST(KitHeader, MissingFieldThrows) {
  LibertyGroup library = readLibertyFile(casePath("header_missing.lib"));
  std::string message = thrown<KitError>([&] { readHeader(library); });
  EXPECT_TRUE(contains(message, "time_unit")) << message;
}

TEST(KitHeader, EveryFieldIsRequired) {
  const LibertyGroup library = readLibertyFile(casePath("tiny.lib"));
  std::vector<std::string> fields(std::begin(headerNumbers), std::end(headerNumbers));
  fields.insert(fields.end(), std::begin(headerUnits), std::end(headerUnits));

  for (const std::string &field : fields) {
    LibertyGroup changed = library;
    eraseSimple(changed, field);
    std::string message = thrown<KitError>([&] { readHeader(changed); });
    EXPECT_TRUE(contains(message, field)) << field << ": " << message;
  }

  LibertyGroup noLoadUnit = library;
  noLoadUnit.complex.erase(std::find_if(noLoadUnit.complex.begin(), noLoadUnit.complex.end(),
                                        [](const auto &entry) { return entry.first == "capacitive_load_unit"; }));
  EXPECT_TRUE(contains(thrown<KitError>([&] { readHeader(noLoadUnit); }), "capacitive_load_unit"));

  LibertyGroup noWaveform = library;
  noWaveform.groups.erase(std::find_if(noWaveform.groups.begin(), noWaveform.groups.end(),
                                       [](const auto &group) { return group.type == "normalized_driver_waveform"; }));
  EXPECT_TRUE(contains(thrown<KitError>([&] { readHeader(noWaveform); }), "normalized_driver_waveform"));
}

TEST(KitHeader, NonNumericFieldThrows) {
  const LibertyGroup library = readLibertyFile(casePath("tiny.lib"));
  for (const std::string field : headerNumbers) {
    LibertyGroup changed = library;
    setSimple(changed, field, "high");
    std::string message = thrown<KitError>([&] { readHeader(changed); });
    EXPECT_TRUE(contains(message, field)) << field << ": " << message;
  }
  for (const std::string field : headerUnits) {
    LibertyGroup changed = library;
    setSimple(changed, field, "1xx");
    std::string message = thrown<KitError>([&] { readHeader(changed); });
    EXPECT_TRUE(contains(message, field)) << field << ": " << message;
  }
}

TEST(KitHeader, ShortWaveformTableThrows) {
  LibertyGroup library = readLibertyFile(casePath("tiny.lib"));
  for (LibertyGroup &group : library.groups)
    if (group.type == "normalized_driver_waveform")
      for (auto &entry : group.complex)
        if (entry.first == "values") entry.second.pop_back();
  EXPECT_TRUE(contains(thrown<KitError>([&] { readHeader(library); }), "normalized_driver_waveform"));
}

// The calculator reads the header alone (issue 13: the whole kit Liberty took 0.28 s a question).
TEST(KitHeader, HeaderAloneIsTheWholeFilesHeader) {
  LibertyGroup header = readLibertyHeader(casePath("tiny.lib"));
  EXPECT_TRUE(header.children("cell").empty());
  expectSameHeader(readHeader(header), readHeader(readLibertyFile(casePath("tiny.lib"))));
}

TEST(KitHeader, HeaderAloneOfAFileWithoutCellsIsTheWholeFile) {
  std::string path = ::testing::TempDir() + "ixsat_header_only.lib";
  {
    std::ifstream in(casePath("tiny.lib"));
    std::ofstream out(path);
    for (std::string line; std::getline(in, line);) {
      if (line.find("cell (") != std::string::npos) break;
      out << line << "\n";
    }
    out << "}\n";
  }
  expectSameHeader(readHeader(readLibertyHeader(path)), readHeader(readLibertyFile(casePath("tiny.lib"))));
}

TEST(KitHeader, GarbledHeaderAloneThrows) {
  std::string message = thrown<KitError>([&] { readHeader(readLibertyHeader(casePath("header_garbled.lib"))); });
  EXPECT_TRUE(contains(message, "time_unit")) << message;
  EXPECT_THROW(readLibertyHeader(casePath("syntax_semicolon.lib")), KitError);
  EXPECT_THROW(readLibertyHeader(casePath("absent.lib")), KitError);
}

// CELLS OF A MADE-UP KIT

TEST(KitTiny, DelayIndicesFromCellRise) {
  CellIndices indices = tinyKit().delayIndices("tiny__inv_1", "Y", "A");
  EXPECT_EQ(indices.slew, (std::vector<double>{6, 60}));
  EXPECT_EQ(indices.load, (std::vector<double>{0.6, 6, 60}));
}

TEST(KitTiny, DelayIndicesFollowTemplateOrder) {
  CellIndices indices = tinyKit().delayIndices("tiny__buf_1", "Y", "B");
  EXPECT_EQ(indices.slew, (std::vector<double>{8, 80}));
  EXPECT_EQ(indices.load, (std::vector<double>{0.7, 7, 70}));
}

TEST(KitTiny, MissingArcsThrow) {
  Kit kit = tinyKit();
  EXPECT_TRUE(contains(thrown<KitError>([&] { kit.delayIndices("tiny__nand_1", "Y", "A"); }), "tiny__nand_1"));
  EXPECT_TRUE(contains(thrown<KitError>([&] { kit.delayIndices("tiny__inv_1", "Z", "A"); }), "Z"));
  EXPECT_TRUE(contains(thrown<KitError>([&] { kit.delayIndices("tiny__inv_1", "Y", "B"); }), "no timing group"));
  EXPECT_TRUE(contains(thrown<KitError>([&] { kit.delayIndices("tiny__buf_1", "Y", "EN"); }), "no cell_rise"));
}

TEST(KitTiny, PinsInFileOrder) {
  Kit kit = tinyKit();
  EXPECT_EQ(kit.pins("tiny__buf_1"), (std::vector<std::string>{"Y", "B", "A", "EN"}));
  EXPECT_EQ(kit.pins("tiny__inv_1"), (std::vector<std::string>{"A", "Y"}));
  EXPECT_THROW(kit.pins("tiny__nand_1"), KitError);
}

// LEF

TEST(KitLef, AreaFromSize) {
  std::string lef =
      "MACRO cell_a\n  SIZE 1.5 BY 2.0 ;\nEND cell_a\n"
      "# MACRO cell_b\nMACRO cell_b\n  CLASS CORE ;\n  SIZE 0.460 BY 2.720 ;\nEND cell_b\n";
  EXPECT_NEAR(lefArea(lef, "cell_a"), 3.0, 1e-12);
  EXPECT_NEAR(lefArea(lef, "cell_b"), 1.2512, 1e-12);
}

TEST(KitLef, MissingMacroOrSizeThrows) {
  std::string lef = "MACRO cell_a\n  CLASS CORE ;\nEND cell_a\nMACRO cell_b\n  SIZE 1 BY ;\nEND cell_b\n";
  EXPECT_TRUE(contains(thrown<KitError>([&] { lefArea(lef, "cell_a"); }), "SIZE"));
  EXPECT_THROW(lefArea(lef, "cell_b"), KitError);
  EXPECT_TRUE(contains(thrown<KitError>([&] { lefArea(lef, "cell_c"); }), "cell_c"));
}

// OPENING A KIT

TEST(KitOpen, UnknownKitThrows) {
  std::string message = thrown<KitError>([] { openKit(casePath(""), "nokit"); });
  EXPECT_TRUE(contains(message, "nokit")) << message;
}

TEST(KitOpen, MissingFilesThrow) {
  std::string message = thrown<KitError>([] { openKit(casePath(""), "sky130_fd_sc_hd"); });
  EXPECT_TRUE(contains(message, "missing")) << message;
  EXPECT_THROW(openKit("", "sky130_fd_sc_hd"), KitError);
}

// THE INSTALLED KIT

class KitReal : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    const char *root = std::getenv("PDK_ROOT");
    if (!root || !*root) {
      loadError_ = "PDK_ROOT is not set";
      return;
    }
    try {
      kit_ = std::make_unique<Kit>(openKit(root, "sky130_fd_sc_hd"));
    } catch (const std::exception &error) {
      loadError_ = error.what();
    }
  }

  static void TearDownTestSuite() { kit_.reset(); }

  void SetUp() override {
    if (!kit_) FAIL() << loadError_;
  }

  const Kit &kit() const { return *kit_; }
  const KitHeader &header() const { return kit_->header; }

  static std::unique_ptr<Kit> kit_;
  static std::string loadError_;
};

std::unique_ptr<Kit> KitReal::kit_;
std::string KitReal::loadError_;

TEST_F(KitReal, PathsUnderPdkRoot) {
  std::string reference = std::string(std::getenv("PDK_ROOT")) + "/sky130A/libs.ref/sky130_fd_sc_hd/";
  EXPECT_EQ(kit().libertyPath, reference + "lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
  EXPECT_EQ(kit().lefPath, reference + "lef/sky130_fd_sc_hd.lef");
  EXPECT_EQ(kit().gdsPath, reference + "gds/sky130_fd_sc_hd.gds");
  EXPECT_EQ(header().libraryName, "sky130_fd_sc_hd__tt_025C_1v80");
}

TEST_F(KitReal, HeaderAloneEqualsTheWholeRead) {
  expectSameHeader(openKitHeader(std::getenv("PDK_ROOT"), "sky130_fd_sc_hd"), header());
  EXPECT_THROW(openKitHeader(std::getenv("PDK_ROOT"), "nokit"), KitError);
}

TEST_F(KitReal, HeaderUnits) {
  EXPECT_EQ(header().timeUnit, "1ns");
  EXPECT_EQ(header().voltageUnit, "1V");
  EXPECT_EQ(header().currentUnit, "1mA");
  EXPECT_EQ(header().leakagePowerUnit, "1nW");
  EXPECT_EQ(header().capacitanceUnit, "pf");
  EXPECT_DOUBLE_EQ(header().capacitanceScale, 1.0);
  EXPECT_DOUBLE_EQ(header().timeScale, 1e-9);
  EXPECT_DOUBLE_EQ(header().voltageScale, 1.0);
  EXPECT_DOUBLE_EQ(header().currentScale, 1e-3);
  EXPECT_DOUBLE_EQ(header().leakageScale, 1e-9);
  EXPECT_DOUBLE_EQ(header().capacitanceScaleFarad, 1e-12);
}

TEST_F(KitReal, HeaderThresholds) {
  EXPECT_DOUBLE_EQ(header().inputThresholdRise, 50);
  EXPECT_DOUBLE_EQ(header().inputThresholdFall, 50);
  EXPECT_DOUBLE_EQ(header().outputThresholdRise, 50);
  EXPECT_DOUBLE_EQ(header().outputThresholdFall, 50);
  EXPECT_DOUBLE_EQ(header().slewLowerRise, 20);
  EXPECT_DOUBLE_EQ(header().slewUpperRise, 80);
  EXPECT_DOUBLE_EQ(header().slewLowerFall, 20);
  EXPECT_DOUBLE_EQ(header().slewUpperFall, 80);
  EXPECT_DOUBLE_EQ(header().slewDerate, 1.0);
}

TEST_F(KitReal, HeaderNominalCorner) {
  EXPECT_DOUBLE_EQ(header().nomVoltage, 1.8);
  EXPECT_DOUBLE_EQ(header().nomTemperature, 25);
  EXPECT_DOUBLE_EQ(header().nomProcess, 1.0);
}

TEST_F(KitReal, DriverWaveform) {
  const DriverWaveform &waveform = header().driverWaveform;
  ASSERT_EQ(waveform.slews.size(), 8u);
  EXPECT_DOUBLE_EQ(waveform.slews.front(), 0.01);
  EXPECT_DOUBLE_EQ(waveform.slews.back(), 1.5);
  ASSERT_FALSE(waveform.voltages.empty());
  EXPECT_DOUBLE_EQ(waveform.voltages.front(), 0);
  EXPECT_DOUBLE_EQ(waveform.voltages.back(), 1);
  ASSERT_EQ(waveform.times.size(), 8u);
  for (const std::vector<double> &row : waveform.times) EXPECT_EQ(row.size(), waveform.voltages.size());
}

TEST_F(KitReal, DelayIndicesInv8) {
  CellIndices indices = kit().delayIndices("sky130_fd_sc_hd__inv_8", "Y", "A");
  ASSERT_EQ(indices.slew.size(), 7u);
  ASSERT_EQ(indices.load.size(), 7u);
  EXPECT_DOUBLE_EQ(indices.slew.front(), 0.01);
  EXPECT_DOUBLE_EQ(indices.slew.back(), 1.5);
  EXPECT_DOUBLE_EQ(indices.load.front(), 0.0005);
  EXPECT_NEAR(indices.load.back(), 1.03547, 1e-9);
  EXPECT_TRUE(std::is_sorted(indices.slew.begin(), indices.slew.end()));
  EXPECT_TRUE(std::is_sorted(indices.load.begin(), indices.load.end()));
}

TEST_F(KitReal, DelayIndicesNand3) {
  CellIndices indices = kit().delayIndices("sky130_fd_sc_hd__nand3_2", "Y", "A");
  ASSERT_EQ(indices.slew.size(), 7u);
  ASSERT_EQ(indices.load.size(), 7u);
  EXPECT_DOUBLE_EQ(indices.slew.front(), 0.01);
  EXPECT_DOUBLE_EQ(indices.slew.back(), 1.5);
  EXPECT_GT(indices.load.front(), 0);
  EXPECT_TRUE(std::is_sorted(indices.load.begin(), indices.load.end()));
}

TEST_F(KitReal, DelayIndicesThreeState) {
  CellIndices data = kit().delayIndices("sky130_fd_sc_hd__ebufn_4", "Z", "A");
  EXPECT_EQ(data.slew.size(), 7u);
  EXPECT_EQ(data.load.size(), 7u);

  CellIndices enable = kit().delayIndices("sky130_fd_sc_hd__ebufn_4", "Z", "TE_B");
  EXPECT_EQ(enable.slew.size(), 7u);
  EXPECT_EQ(enable.load.size(), 7u);
}

TEST_F(KitReal, PinsNand3) {
  EXPECT_EQ(kit().pins("sky130_fd_sc_hd__nand3_2"), (std::vector<std::string>{"A", "B", "C", "Y"}));
}

TEST_F(KitReal, AreaInv8) {
  EXPECT_NEAR(kit().area("sky130_fd_sc_hd__inv_8"), 11.2608, 1e-9);
  EXPECT_THROW(kit().area("sky130_fd_sc_hd__inv_99"), KitError);
}

TEST_F(KitReal, MissingCellThrows) {
  EXPECT_THROW(kit().delayIndices("sky130_fd_sc_hd__inv_99", "Y", "A"), KitError);
  EXPECT_THROW(kit().pins("sky130_fd_sc_hd__inv_99"), KitError);
}

TEST_F(KitReal, MissingTimingGroupThrows) {
  std::string message = thrown<KitError>([&] { kit().delayIndices("sky130_fd_sc_hd__inv_8", "Y", "B"); });
  EXPECT_TRUE(contains(message, "no timing group")) << message;
  EXPECT_THROW(kit().delayIndices("sky130_fd_sc_hd__inv_8", "A", "Y"), KitError);
}

TEST_F(KitReal, LibertyParsesQuickly) {
  auto start = std::chrono::steady_clock::now();
  LibertyGroup library = readLibertyFile(kit().libertyPath);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  RecordProperty("parse_seconds", std::to_string(seconds));
  std::cout << "[ parse    ] " << kit().libertyPath << " in " << seconds << " s\n";
  EXPECT_EQ(library.children("cell").size(), kit().library.children("cell").size());
#ifdef NDEBUG
  EXPECT_LT(seconds, 2.0);
#endif
}

TEST(KitRoot, OptionOverridesTheEnvironmentForModelsToo) {
  EXPECT_EQ(kitRoot("/opt/one", "/opt/two"), "/opt/one");
  EXPECT_EQ(kitRoot("", "/opt/two"), "/opt/two");
  EXPECT_THROW(kitRoot("", nullptr), KitError);
  EXPECT_THROW(kitRoot("", ""), KitError);
  EXPECT_EQ(deviceModels(kitRoot("/opt/one", "/opt/two")), "/opt/one/sky130A/libs.tech/combined/sky130.lib.spice");
}
