#include "kit.h"
#include "netlist.h"
#include "thrown.h"

#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

using namespace ixsat;

namespace {

const std::string cell = "sky130_fd_sc_hd__a21oi_1";
const std::vector<std::string> kitPins = {"A1", "A2", "B1", "Y", "VPWR", "VGND", "VPB", "VNB"};
const std::vector<std::string> magicPorts = {"VPWR", "VGND", "VPB", "VNB", "A2", "A1", "B1", "Y"};

std::string readText(const std::string &relative) {
  std::ifstream stream(std::string(IXSAT_SOURCE_DIR) + "/tests/" + relative, std::ios::binary);
  EXPECT_TRUE(stream) << relative;
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

std::string fixture() { return readText("fixtures/extract/" + cell + ".c.spice"); }

std::string extractCase(const std::string &name) { return readText("cases/extract/" + name); }

std::string errorOf(const std::string &raw, const std::string &name = cell) {
  try {
    cleanNetlist(raw, name, kitPins);
  } catch (const KitError &error) {
    return error.what();
  }
  return "";
}

std::vector<std::string> linesStarting(const std::string &text, char first) {
  std::istringstream stream(text);
  std::vector<std::string> result;
  std::string line;
  while (std::getline(stream, line))
    if (!line.empty() && line[0] == first) result.push_back(line);
  return result;
}

}  // namespace

// MAGIC OUTPUT

TEST(Netlist, MagicOutputKeepsPortOrder) {
  std::string raw = fixture();
  ASSERT_TRUE(contains(raw, "**FLOATING"));

  CleanNetlist clean = cleanNetlist(raw, cell, kitPins);
  EXPECT_EQ(clean.ports, magicPorts);
  EXPECT_FALSE(contains(clean.text, "FLOATING"));
  EXPECT_TRUE(contains(clean.text, "\nC39 a_113_297# VNB 0.034f\n"));
  EXPECT_EQ(linesStarting(clean.text, 'X'), linesStarting(raw, 'X'));
  EXPECT_EQ(linesStarting(clean.text, 'C').size(), 40u);
  EXPECT_TRUE(contains(clean.text, "\n.ends\n"));
}

TEST(Netlist, CleaningTwiceChangesNothing) {
  CleanNetlist once = cleanNetlist(fixture(), cell, kitPins);
  CleanNetlist twice = cleanNetlist(once.text, cell, kitPins);
  EXPECT_EQ(twice.text, once.text);
  EXPECT_EQ(twice.ports, once.ports);
}

// MARKERS AND CONTINUATIONS

TEST(Netlist, FloatingMarkersGo) {
  std::string raw = extractCase("floating.spice");
  CleanNetlist clean = cleanNetlist(raw, cell, kitPins);
  EXPECT_FALSE(contains(clean.text, "FLOATING"));
  EXPECT_FALSE(contains(clean.text, "$"));
  EXPECT_TRUE(contains(clean.text, "\nC2 A2 a_113_297# 0.04762f\n"));
  EXPECT_TRUE(contains(clean.text, "\nC35 A2 VNB 0.11067f\n"));
  EXPECT_TRUE(contains(clean.text, "\nC36 A1 VNB 0.06492f\n"));
  EXPECT_EQ(linesStarting(clean.text, 'C').size(), linesStarting(raw, 'C').size());
  EXPECT_EQ(clean.ports, magicPorts);
}

TEST(Netlist, PortsContinueOnPlusLines) {
  CleanNetlist clean = cleanNetlist(extractCase("continuation.spice"), cell, kitPins);
  EXPECT_EQ(clean.ports, magicPorts);
}

// REJECTED NETLISTS

TEST(Netlist, MissingKitPinFails) {
  std::string error = errorOf(extractCase("missing_pin.spice"));
  EXPECT_TRUE(contains(error, "B1")) << error;
}

TEST(Netlist, MissingSubcircuitFails) {
  std::string error = errorOf(extractCase("no_subckt.spice"));
  EXPECT_TRUE(contains(error, ".subckt " + cell)) << error;
}

TEST(Netlist, OtherCellFails) {
  std::string error = errorOf(fixture(), "sky130_fd_sc_hd__a21oi_2");
  EXPECT_TRUE(contains(error, "sky130_fd_sc_hd__a21oi_2")) << error;
}

TEST(Netlist, GarbledWithoutEndsFails) {
  std::string error = errorOf(extractCase("garbled.spice"));
  EXPECT_TRUE(contains(error, ".ends")) << error;
}
