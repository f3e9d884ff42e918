#include <gtest/gtest.h>

#include <algorithm>
#include <functional>

#include "liberty_reader.h"
#include "techmap.h"
#include "thrown.h"

using namespace ixsat;

namespace {

using Levels = std::map<std::string, bool>;

struct Truth {
  std::vector<std::string> inputs;
  std::function<bool(const Levels &)> value;
};

// The gate types as Yosys documents its internal cells, written apart from the unit's table.
const std::map<std::string, Truth> &truths() {
  static const std::map<std::string, Truth> table = {
      {"NOT", {{"A"}, [](const Levels &v) { return !v.at("A"); }}},
      {"NAND", {{"A", "B"}, [](const Levels &v) { return !(v.at("A") && v.at("B")); }}},
      {"NOR", {{"A", "B"}, [](const Levels &v) { return !(v.at("A") || v.at("B")); }}},
      {"ANDNOT", {{"A", "B"}, [](const Levels &v) { return v.at("A") && !v.at("B"); }}},
      {"ORNOT", {{"A", "B"}, [](const Levels &v) { return v.at("A") || !v.at("B"); }}},
      {"AOI3", {{"A", "B", "C"}, [](const Levels &v) { return !((v.at("A") && v.at("B")) || v.at("C")); }}},
      {"MUX", {{"A", "B", "S"}, [](const Levels &v) { return v.at("S") ? v.at("B") : v.at("A"); }}},
      {"NMUX", {{"A", "B", "S"}, [](const Levels &v) { return !(v.at("S") ? v.at("B") : v.at("A")); }}},
  };
  return table;
}

LibertyGroup committedLibrary() { return readLibertyFile(IXSAT_SOURCE_DIR "/liberty/ixsat_tt.lib"); }

// The cell's output function as the Liberty writes it, with every input taken from its tie.
bool tiedValue(const LibertyGroup &library, const CellUse &use, const Levels &levels) {
  const LibertyGroup *cell = library.child("cell", use.cell);
  if (!cell) throw std::logic_error("no cell " + use.cell);
  const std::string *function = nullptr;
  for (const auto *pin : cell->children("pin"))
    if (*pin->attribute("direction") == "output") function = pin->attribute("function");
  if (!function) throw std::logic_error(use.cell + " has no function");

  Levels pins;
  for (const auto &tie : use.ties)
    pins[tie.pin] = tie.source == "0" ? false : tie.source == "1" ? true : levels.at(tie.source);
  return Expression::parse(*function).evaluate(pins);
}

// Every combination of the gate's inputs, the gate against the tied cell and its inverter.
bool truthTableHolds(const LibertyGroup &library, const GateMapping &mapping) {
  const Truth &truth = truths().at(mapping.gate);
  size_t count = truth.inputs.size();
  for (unsigned code = 0; code < (1u << count); ++code) {
    Levels levels;
    for (size_t i = 0; i < count; ++i) levels[truth.inputs[i]] = (code >> i) & 1u;
    bool value = tiedValue(library, mapping.use, levels);
    if (mapping.inverter) value = tiedValue(library, *mapping.inverter, {{"A", value}});
    if (value != truth.value(levels)) return false;
  }
  return true;
}

std::string ties(const CellUse &use) {
  std::string text;
  for (const auto &tie : use.ties) text += (text.empty() ? "" : " ") + tie.pin + "=" + tie.source;
  return text;
}

const GateMapping &mappingOf(const std::vector<GateMapping> &mappings, const std::string &gate) {
  for (const auto &mapping : mappings)
    if (mapping.gate == gate) return mapping;
  throw std::logic_error("no mapping of " + gate);
}

void removeCell(LibertyGroup &library, const std::string &name) {
  auto &groups = library.groups;
  groups.erase(std::remove_if(groups.begin(), groups.end(),
                              [&](const LibertyGroup &group) { return group.type == "cell" && group.names.at(0) == name; }),
               groups.end());
}

const char *smallLibrary = R"(library (small) {
  cell (inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "%s";
    }
  }
}
)";

LibertyGroup smallLibraryWith(const std::string &function) {
  std::string text = smallLibrary;
  text.replace(text.find("%s"), 2, function);
  return parseLiberty(text, "small.lib");
}

}  // namespace

TEST(Techmap, EveryMappingHoldsOnItsTruthTable) {
  auto library = committedLibrary();
  auto cells = libraryCells(library);
  auto mappings = mapGates(cells, defaultTechmapGates());
  ASSERT_EQ(mappings.size(), truths().size());
  for (const auto &mapping : mappings) {
    EXPECT_TRUE(truthTableHolds(library, mapping)) << mappingText(mapping);
    EXPECT_TRUE(realises(mapping, yosysGate(mapping.gate), cells)) << mappingText(mapping);
  }

  EXPECT_EQ(mappingOf(mappings, "NOT").use.cell, "sky130_fd_sc_hd__inv_8");
  const auto &nand = mappingOf(mappings, "NAND");
  EXPECT_EQ(nand.use.cell, "sky130_fd_sc_hd__nand3_2");
  EXPECT_EQ(ties(nand.use), "A=A B=B C=1");
  const auto &nor = mappingOf(mappings, "NOR");
  EXPECT_EQ(nor.use.cell, "sky130_fd_sc_hd__a21oi_1");
  EXPECT_EQ(ties(nor.use), "A1=A A2=1 B1=B");
  EXPECT_FALSE(mappingOf(mappings, "NMUX").inverter);
  const auto &mux = mappingOf(mappings, "MUX");
  EXPECT_EQ(mux.use.cell, "sky130_fd_sc_hd__mux2i_1");
  ASSERT_TRUE(mux.inverter);
  EXPECT_EQ(mux.inverter->cell, "sky130_fd_sc_hd__inv_8");
  for (const auto &mapping : mappings)
    EXPECT_EQ(mapping.inverter.has_value(), mapping.gate == "MUX") << mappingText(mapping);
}

TEST(Techmap, FlippedTieFailsTheTruthTable) {
  auto library = committedLibrary();
  auto cells = libraryCells(library);
  int planted = 0;
  for (const auto &mapping : mapGates(cells, defaultTechmapGates()))
    for (size_t i = 0; i < mapping.use.ties.size(); ++i) {
      const std::string &source = mapping.use.ties[i].source;
      if (source != "0" && source != "1") continue;
      GateMapping wrong = mapping;
      wrong.use.ties[i].source = source == "0" ? "1" : "0";
      EXPECT_FALSE(truthTableHolds(library, wrong)) << mappingText(wrong);
      EXPECT_FALSE(realises(wrong, yosysGate(wrong.gate), cells)) << mappingText(wrong);
      ++planted;
    }
  EXPECT_GE(planted, 4);
}

TEST(Techmap, MissingCellFailsNamingTheGate) {
  auto withoutAoi = committedLibrary();
  removeCell(withoutAoi, "sky130_fd_sc_hd__a21oi_1");
  std::string message = thrown<KitError>([&] { mapGates(libraryCells(withoutAoi), defaultTechmapGates()); });
  EXPECT_TRUE(contains(message, "$_AOI3_")) << message;

  auto withoutMux = committedLibrary();
  removeCell(withoutMux, "sky130_fd_sc_hd__mux2i_1");
  message = thrown<KitError>([&] { mapGates(libraryCells(withoutMux), defaultTechmapGates()); });
  EXPECT_TRUE(contains(message, "$_ANDNOT_")) << message;

  auto inverterOnly = libraryCells(smallLibraryWith("!A"));
  EXPECT_NO_THROW(mapGates(inverterOnly, {}));
  message = thrown<KitError>([&] { mapGates(inverterOnly, {"NAND"}); });
  EXPECT_TRUE(contains(message, "$_NAND_")) << message;

  auto bufferOnly = libraryCells(smallLibraryWith("A"));
  message = thrown<KitError>([&] { mapGates(bufferOnly, {"NAND"}); });
  EXPECT_TRUE(contains(message, "$_NOT_")) << message;
}

TEST(Techmap, GarbledFunctionFails) {
  for (const char *function : {"(!A", "A # B", "!"}) {
    std::string message = thrown<KitError>([&] { libraryCells(smallLibraryWith(function)); });
    EXPECT_TRUE(contains(message, "inv pin Y")) << function << ": " << message;
  }
  std::string message = thrown<KitError>([] { libraryCells(smallLibraryWith("!B")); });
  EXPECT_TRUE(contains(message, "names B")) << message;
  EXPECT_THROW(mapGates(libraryCells(smallLibraryWith("!A")), {"NAND3"}), KitError);
}

TEST(Techmap, LeavesOutThreeStateAndTwoOutputCells) {
  auto names = [](const std::vector<LibraryCell> &cells) {
    std::vector<std::string> found;
    for (const auto &cell : cells) found.push_back(cell.name);
    return found;
  };
  auto cells = libraryCells(committedLibrary());
  EXPECT_EQ(names(cells), (std::vector<std::string>{"sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_2",
                                                     "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__mux2i_1"}));

  std::string text = R"(library (adder) {
  cell (fa) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (S) {
      direction : output;
      function : "A^B";
    }
    pin (C) {
      direction : output;
      function : "A&B";
    }
  }
}
)";
  EXPECT_TRUE(libraryCells(parseLiberty(text, "adder.lib")).empty());
}

TEST(Techmap, MapFileNamesItsGeneratorAndEveryGate) {
  auto cells = libraryCells(committedLibrary());
  auto mappings = mapGates(cells, defaultTechmapGates());
  std::string command = "ixsat techmap --liberty liberty/ixsat_tt.lib --out build/yosysmap/techmap.v";
  std::string text = writeTechmap(mappings, cells, command);
  EXPECT_EQ(text.substr(0, text.find('\n')), "// Generated by ixsat from the cell functions of a Liberty file: " + command);
  EXPECT_TRUE(contains(text, "abc -g NAND,NOR,ANDNOT,ORNOT,AOI3,MUX,NMUX.\n"));
  for (const auto &mapping : mappings)
    EXPECT_TRUE(contains(text, "module \\$_" + mapping.gate + "_ (")) << mapping.gate;
  EXPECT_TRUE(contains(text, "sky130_fd_sc_hd__nand3_2 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b1), .Y(Y));"));
  EXPECT_TRUE(contains(text, "sky130_fd_sc_hd__inv_8 _TECHMAP_REPLACE_ (.A(inverted), .Y(Y));"));

  std::string broken = writeTechmap(mappings, cells, "ixsat techmap --out a\nmodule");
  EXPECT_FALSE(contains(broken, "\nmodule\n"));
}
