#include <gtest/gtest.h>

#include <fstream>
#include <map>
#include <sstream>

#include "cell.h"
#include "deck.h"
#include "real_kit.h"
#include "points.h"
#include "session.h"
#include "files.h"
#include "thrown.h"

using namespace ixsat;

namespace {

CellSpec spec(const std::string &inputs, const std::string &function) {
  return parseCellSpec("cell sky130_fd_sc_hd__x\ninput " + inputs + "\noutput Y\nfunction Y " + function + "\n", "x");
}

DeckSettings settings(const CellSpec &cell) {
  DeckSettings deck;
  deck.modelLibrary = "models.spice";
  deck.netlistPath = "cell.spice";
  deck.ports = cell.inputs;
  deck.ports.push_back("Y");
  for (const char *supply : {"VGND", "VNB", "VPB", "VPWR"}) deck.ports.push_back(supply);
  deck.crowbar["Y"] = {std::vector<CrowbarDevice>{{"@m.xdut.x1.mpfet[id]", "up1"}, {"@m.xdut.x2.mpfet[id]", "up2"}},
                       std::vector<CrowbarDevice>{{"@m.xdut.x3.mnfet[id]", "down3"}}};
  return deck;
}

const std::string templ = "@WAVE_PARAMS@\n@LEVEL_PARAMS@\n@INPUT_SOURCES@\n@LOADS@\n@CONTROL@\n";

}  // namespace

// ngspice's default gmin of 1e-12 S puts a conductance across every junction, which swamps the
// device leakage, so every deck runs at 1e-15 S, as signoff does with its spice options.
TEST(Deck, EveryDeckRunsAtLowGmin) {
  auto cell = spec("A", "!A");
  for (const char *name : {"comb.sp", "pincap.sp"}) {
    std::ifstream file(std::string(IXSAT_SOURCE_DIR) + "/decks/" + name);
    std::stringstream text;
    text << file.rdbuf();
    ASSERT_FALSE(text.str().empty()) << name;
    auto deck = std::string(name) == "comb.sp"
                    ? buildDeck(text.str(), realKit(), cell, leakagePoints(cell, 1.8), settings(cell))
                    : buildPinDeck(text.str(), realKit(), cell, {}, settings(cell));
    EXPECT_NE(deck.find("\n.option gmin=1e-15\n"), std::string::npos) << name;
  }
}

TEST(StillStates, OnlyStatesThatHoldEveryOutput) {
  EXPECT_TRUE(stillStates(spec("A", "!A")).empty());

  auto nand = stillStates(spec("A B C", "(!A) | (!B) | (!C)"));
  int forA = 0;
  for (const auto &state : nand) {
    if (state.pin != "A") continue;
    ++forA;
    EXPECT_FALSE(state.levels.at("B") && state.levels.at("C"));
    EXPECT_TRUE(state.outputHigh);
  }
  EXPECT_EQ(forA, 3);
  EXPECT_EQ(nand.size(), 9u);

  // a21oi: A1 is still unless A2 = 1 and B1 = 0; with B1 = 1 the output holds low
  auto a21oi = stillStates(spec("A1 A2 B1", "(!A1&!B1) | (!A2&!B1)"));
  int forA1 = 0;
  for (const auto &state : a21oi) {
    if (state.pin != "A1") continue;
    ++forA1;
    EXPECT_FALSE(state.levels.at("A2") && !state.levels.at("B1"));
    EXPECT_EQ(state.outputHigh, !state.levels.at("B1"));
  }
  EXPECT_EQ(forA1, 3);
}

TEST(Deck, InputEnergyPointMeasuresChargeOnly) {
  auto cell = spec("A B", "!(A&B)");
  auto points = inputEnergyPoints(cell, {10e-12, 1.5e-9}, 0.5e-15, 1.8, "e");
  ASSERT_EQ(points.size(), 4u);
  EXPECT_EQ(points[0].kind, PointKind::InputEnergy);
  auto deck = buildDeck(templ, realKit(), cell, points, settings(cell));
  EXPECT_NE(deck.find("meas tran q_r integ i(vpwr)"), std::string::npos);
  EXPECT_EQ(deck.find("meas tran d_r"), std::string::npos);
}

// The hold-out points of one arc and state make the same deck lines whether the session holds
// every state or only that one, so a hold-out-only session gives the full session's records.
TEST(Deck, HoldoutBlockOfOneStateIsTheSameAlone) {
  auto cell = spec("A1 A2 B1", "(!A1&!B1) | (!A2&!B1)");
  std::vector<double> slews = {13e-12, 90e-12}, loads = {1e-15, 7e-15};
  auto full = sweepPoints(cell, slews, loads, 1.71, "hc", RoleHoldout);
  StateFilter keep = [](const ArcState &entry) { return entry.arc.related == "B1" && entry.state == 1; };
  auto alone = sweepPoints(cell, slews, loads, 1.71, "hc", RoleHoldout, keep);
  ASSERT_EQ(alone.size(), 4u);
  ASSERT_EQ(full.size(), 4u * (1 + 1 + 3));

  auto segments = [&](const std::vector<Point> &points) {
    auto deck = buildDeck(templ, realKit(), cell, points, settings(cell));
    std::map<std::string, std::string> byId;
    for (const auto &point : points) {
      size_t start = deck.find("\n* " + point.id + " ");
      size_t end = deck.find("destroy all\n", start);
      EXPECT_NE(start, std::string::npos) << point.id;
      byId[point.id] = deck.substr(start, end - start);
    }
    return byId;
  };
  auto fullSegments = segments(full), aloneSegments = segments(alone);
  for (const auto &[id, text] : aloneSegments) {
    ASSERT_TRUE(fullSegments.count(id)) << id;
    EXPECT_EQ(text, fullSegments.at(id)) << id;
  }
  // a point with a neighbour takes its step from that neighbour, which is in the block too
  for (const auto &point : alone) {
    if (!point.neighbour.empty()) {
      EXPECT_TRUE(aloneSegments.count(point.neighbour)) << point.neighbour;
    }
  }
}

// Each edge's crowbar is the current of the network that opposes it: the pull-up while the output
// falls. The devices are saved again after every reset, which forgets them.
TEST(Deck, CrowbarOfEachEdgeIsTheOpposingNetwork) {
  auto cell = spec("A", "!A");
  auto points = sweepPoints(cell, {13e-12, 90e-12}, {1e-15}, 1.8, "n", RoleRefine);
  auto deck = buildDeck(templ, realKit(), cell, points, settings(cell));
  EXPECT_NE(deck.find("reset\nsave all @m.xdut.x1.mpfet[id] @m.xdut.x2.mpfet[id] @m.xdut.x3.mnfet[id]\ntran"),
            std::string::npos);
  // the devices' currents in the crowbar direction are summed, and the peak takes only that direction
  EXPECT_NE(deck.find("let cb_up = up1 + up2\n"), std::string::npos);
  EXPECT_NE(deck.find("let cb_down = down3\n"), std::string::npos);
  EXPECT_NE(deck.find("let pk_up = (cb_up gt 0) * cb_up\n"), std::string::npos);
  // the inverter's output falls on the first edge, so the pull-up opposes it there
  EXPECT_NE(deck.find("meas tran qc_r integ cb_up from="), std::string::npos);
  EXPECT_NE(deck.find("meas tran qc_f integ cb_down from="), std::string::npos);
  EXPECT_NE(deck.find("meas tran pc_r max pk_up from="), std::string::npos);
  EXPECT_NE(deck.find("meas tran pc_f max pk_down from="), std::string::npos);
  // both rails' charges of each edge
  EXPECT_NE(deck.find("meas tran q_r integ i(vpwr) from="), std::string::npos);
  EXPECT_NE(deck.find("meas tran qg_f integ i(vgnd) from=$&t1 to=$&tstop\n"), std::string::npos);
  size_t saves = 0;
  for (size_t at = deck.find("save all"); at != std::string::npos; at = deck.find("save all", at + 1)) ++saves;
  EXPECT_EQ(saves, points.size());

  auto buffer = spec("A", "A");
  auto follow = sweepPoints(buffer, {13e-12}, {1e-15}, 1.8, "n", RoleRefine);
  auto bufferDeck = buildDeck(templ, realKit(), buffer, follow, settings(buffer));
  EXPECT_NE(bufferDeck.find("meas tran qc_r integ cb_down from="), std::string::npos);

  auto missing = settings(cell);
  missing.crowbar.clear();
  EXPECT_THROW(buildDeck(templ, realKit(), cell, points, missing), std::invalid_argument);
}

// A parked sweep steps VDD / 1000 from 0 to VDD; its half-step sweep starts half a step off the
// neighbour's peak and stays inside the rails.
TEST(Deck, ParkedSweepAndItsHalfSteps) {
  auto cell = spec("A B", "!(A&B)");
  auto points = parkedPoints(cell, 1.8);
  ASSERT_EQ(points.size(), 2u * 5u);
  EXPECT_EQ(points[0].kind, PointKind::Parked);
  EXPECT_EQ(points[1].kind, PointKind::ParkedHalf);
  EXPECT_EQ(points[1].neighbour, points[0].id);
  EXPECT_NEAR(points[4].vdd, 0.95 * 1.8, 1e-12);
  EXPECT_EQ(points[4].roles, unsigned(RoleHoldout));
  auto deck = buildDeck(templ, realKit(), cell, points, settings(cell));
  EXPECT_NE(deck.find("dc va $&lo $&hi 0.0018\n"), std::string::npos);
  EXPECT_NE(deck.find("let hi = 1.8\n"), std::string::npos);
  EXPECT_NE(deck.find("let lo = $lpk_park0v0 - 0.0081\n"), std::string::npos);
  EXPECT_NE(deck.find("let lo = (lo lt 0.0009) * 0.0009 + (lo ge 0.0009) * lo\n"), std::string::npos);
  EXPECT_NE(deck.find("let lo = (lo gt 1.7829) * 1.7829 + (lo le 1.7829) * lo\n"), std::string::npos);
  EXPECT_NE(deck.find("let hi = lo + 0.0162\n"), std::string::npos);
  EXPECT_NE(deck.find("set lpk_park0v0 = $&lpk\n"), std::string::npos);
}

// NAMES AND PATHS THAT REACH A DECK

namespace {

std::string deckRefusal(const CellSpec &cell, const DeckSettings &deck) {
  std::string message = thrown<KitError>([&] { buildDeck(templ, realKit(), cell, leakagePoints(cell, 1.8), deck); });
  EXPECT_EQ(message.find('\n'), std::string::npos) << "the message shows the newline: " << message;
  return message;
}

}  // namespace

TEST(DeckInjection, NetlistPathWithAQuoteAndANewlineIsRefused) {
  auto cell = spec("A", "!A");
  auto deck = settings(cell);
  deck.netlistPath = "x\"\n.control\nshell echo INJECTED > pwned.txt\n.endc\n*\"y";
  EXPECT_TRUE(contains(deckRefusal(cell, deck), "netlist 'x\"\\x0a.control")) << deckRefusal(cell, deck);
  deck.netlistPath = "cell'.spice";
  EXPECT_TRUE(contains(deckRefusal(cell, deck), "holds a quote or a control character"));
  deck.netlistPath = "a\tb.spice";
  EXPECT_TRUE(contains(deckRefusal(cell, deck), "netlist"));
  deck = settings(cell);
  deck.modelLibrary = "models.spice\" tt\n.control";
  EXPECT_TRUE(contains(deckRefusal(cell, deck), "device model library"));
  // a path with blanks and dots is a path
  deck = settings(cell);
  deck.netlistPath = "/tmp/my cells/../x.spice";
  EXPECT_EQ(deckRefusal(cell, deck), "");
}

TEST(DeckInjection, CellAndPinNamesArePlainIdentifiers) {
  std::string dir = std::string(IXSAT_SOURCE_DIR) + "/cells";
  EXPECT_TRUE(contains(thrown<KitError>([&] { readCellSpec(dir, "../cells/inv_8"); }), "is not a plain name"));
  EXPECT_TRUE(contains(thrown<KitError>([&] { readCellSpec(dir, "x\"\nshell echo INJECTED2\necho \"y"); }),
                       "cell 'x\"\\x0ashell"));
  EXPECT_EQ(thrown<KitError>([&] { readCellSpec(dir, "inv_8"); }), "");
  auto refused = [](const std::string &text) {
    return thrown<KitError>([&] { parseCellSpec(text, "x"); });
  };
  EXPECT_TRUE(contains(refused("cell sky130_fd_sc_hd__x\"y\ninput A\noutput Y\nfunction Y !A\n"), "cell"));
  EXPECT_TRUE(contains(refused("cell sky130_fd_sc_hd__x\ninput A\"\noutput Y\nfunction Y !A\n"), "input"));
  EXPECT_TRUE(contains(refused("cell sky130_fd_sc_hd__x\ninput A\noutput Y;shell\nfunction Y !A\n"), "output"));
  EXPECT_TRUE(contains(refused("cell 1x\ninput A\noutput Y\nfunction Y !A\n"), "not a plain name"));
  EXPECT_EQ(refused("cell sky130_fd_sc_hd__x\ninput A_N B1\noutput Y\nfunction Y !(A_N&B1)\n"), "");
}

TEST(DeckInjection, DeviceNamesWithAQuoteAreRefused) {
  Transistor device;
  device.name = "X0\"";
  device.model = "sky130_fd_pr__nfet_01v8";
  EXPECT_THROW(deviceCurrent(device), KitError);
  device.name = "X0";
  EXPECT_EQ(deviceCurrent(device), "@m.xdut.x0.msky130_fd_pr__nfet_01v8[id]");
}
