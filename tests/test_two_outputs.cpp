#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "commands/commands.h"
#include "deck.h"
#include "files.h"
#include "netlist.h"
#include "points.h"
#include "real_kit.h"
#include "scratch.h"
#include "records.h"
#include "session.h"
#include "stages.h"

using namespace ixsat;
namespace fs = std::filesystem;

namespace {


// fa_1's SUM points where COUT holds (B equal to CIN), at 53 ps and 10 fF, run from the given deck
// template on the extracted fixture: each point's record.
std::vector<Record> sumWhereCoutHolds(const std::string &templ, const std::string &name) {
  const Kit &kit = realKit();
  CellSpec cell = readCellSpec(projectPath("cells"), "fa_1");
  fs::path folder = scratch("two_outputs_" + name);
  auto clean = cleanNetlist(readFile(projectPath("tests/fixtures/extract/" + cell.name + ".c.spice")), cell.name,
                            commands::portsToCheck(kit, cell));
  std::string netlist = (folder / (cell.name + ".spice")).string();
  writeFile(netlist, clean.text);

  DeckSettings settings;
  const char *root = std::getenv("PDK_ROOT");
  settings.modelLibrary = deviceModels(root ? root : "");
  settings.netlistPath = netlist;
  settings.ports = clean.ports;
  settings.crowbar = crowbarDevices(readStageGraph(netlist, cell), cell);

  std::vector<Point> points;
  for (auto point : sweepPoints(cell, {53.1329e-12}, {10e-15}, 1.8, "t", RoleLiberty)) {
    if (point.related != "A" || point.output != "SUM" || point.levels.at("B") != point.levels.at("CIN")) continue;
    // SUM's delay here is about 200 ps behind the input, its edges a few tens of ps
    point.expectLow = 20e-12;
    point.expectHigh = 100e-12;
    point.expectDelay = 400e-12;
    points.push_back(point);
  }
  EXPECT_EQ(points.size(), 2u);
  std::string deck = buildDeck(templ, kit, cell, points, settings);
  std::string log = runHandDeck(deck, (folder / "run").string());
  return parseLog(log, points, kit, name);
}

}  // namespace

// The deck loads an output that the related pin does not move with the template's cother. A second
// simulation with that load doubled moves SUM's delay by far less than the 5% or 2 ps bound of the
// arcs; the figure is in doc/model.rst, "Two outputs".
TEST(TwoOutputDeck, SumDelayBarelyMovesWithTheHeldOutputsLoadDoubled) {
  std::string templ = readFile(projectPath("decks/comb.sp"));
  const std::string line = "\n.param cother=5f\n";
  ASSERT_NE(templ.find(line), std::string::npos);
  std::string doubled = templ;
  doubled.replace(doubled.find(line), line.size(), "\n.param cother=10f\n");

  auto base = sumWhereCoutHolds(templ, "cother_5f");
  auto twice = sumWhereCoutHolds(doubled, "cother_10f");
  ASSERT_EQ(base.size(), 2u);
  ASSERT_EQ(twice.size(), 2u);
  double largest = 0;
  for (size_t k = 0; k < base.size(); ++k)
    for (const char *field : {"d_r", "d_f", "s_r", "s_f"}) {
      double a = base[k].field(field), b = twice[k].field(field);
      largest = std::max(largest, std::fabs(b - a) / std::fabs(a));
      EXPECT_GT(a, 10e-12) << base[k].point.id << " " << field;
      EXPECT_LT(std::fabs(b - a), std::max(0.05 * std::fabs(a), 2e-12) / 10)
          << base[k].point.id << " " << field << ": " << a << " and " << b;
    }
  std::printf("largest move of SUM's delay or transition: %.4f%%\n", 100 * largest);
}

// A hold-out-only session of fa_1 keeps the states that params.json names for the arcs it holds,
// none of an arc it leaves out, and every state of a cell it does not name at all.
TEST(HoldoutStates, NamedArcsKeepTheirStatesAndAnArcLeftOutKeepsNone) {
  CellSpec cell = readCellSpec(projectPath("cells"), "fa_1");
  auto count = [&](const StateFilter &keep, const std::string &related, const std::string &output) {
    size_t kept = 0;
    for (const auto &entry : arcStates(cell))
      if (entry.arc.related == related && entry.arc.output == output && keep(entry)) ++kept;
    return kept;
  };
  auto named = namedStateFilter({{"A-COUT", {1}}, {"CIN-SUM", {0, 2}}});
  EXPECT_EQ(count(named, "A", "COUT"), 1u);
  EXPECT_EQ(count(named, "CIN", "SUM"), 2u);
  EXPECT_EQ(count(named, "A", "SUM"), 0u);
  EXPECT_EQ(count(named, "B", "COUT"), 0u);
  auto none = namedStateFilter({});
  EXPECT_EQ(count(none, "A", "SUM"), 4u);
  EXPECT_EQ(count(none, "B", "COUT"), 2u);
}
