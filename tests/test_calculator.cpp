#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>

#include "calculator.h"
#include "cell.h"
#include "real_kit.h"
#include "thrown.h"

using namespace ixsat;

namespace {

const KitHeader &header() { return realKit().header; }

ArcModel inverter() {
  ArcModel model;
  model.fall = {{1.2e-3, 0.55, 1.6, 0.9}, 8e-15, 1.5e-15};
  model.rise = {{0.9e-3, -0.6, 1.5, 1.1}, 9e-15, 1.2e-15};
  return model;
}

// Fit points at 1.8 V and 1.62 V: the core's own values, the fall delay 2 ps late everywhere.
std::vector<Target> fitPoints() {
  std::vector<Target> targets;
  for (double vdd : {1.62, 1.8})
    for (double slew : {10e-12, 100e-12, 1e-9})
      for (double load : {1e-15, 20e-15, 400e-15}) {
        auto fall = predict(inverter(), stimulusFor(header(), vdd, slew, load, false), false);
        auto rise = predict(inverter(), stimulusFor(header(), vdd, slew, load, true), true);
        Target target;
        target.id = "f" + std::to_string(targets.size());
        target.vdd = vdd;
        target.slew = slew;
        target.load = load;
        target.delayFall = fall.delay + 2e-12;
        target.delayRise = rise.delay;
        target.transitionFall = fall.transition;
        target.transitionRise = rise.transition;
        // the crowbar energy of the fall 1 fJ above the core, the cycle 3 fJ
        target.crowbarEnergyFall = vdd * fall.crowbarCharge + 1e-15;
        target.crowbarEnergyRise = vdd * rise.crowbarCharge;
        target.crowbarPeakFall = fall.crowbarPeak;
        target.crowbarPeakRise = rise.crowbarPeak;
        target.supplyFall = 0;
        target.supplyRise = (load + inverter().rise.cpar) * vdd * vdd +
                            vdd * (fall.crowbarCharge + rise.crowbarCharge) + 3e-15;
        targets.push_back(target);
      }
  return targets;
}

nlohmann::json arcEntry(bool droop = true) {
  nlohmann::json arc = {{"arc", "inv_8/A-Y"},
                        {"sense", "negative_unate"},
                        {"states", {0}},
                        {"holdout_states", {0}},
                        {"cell", "inv_8"},
                        {"related", "A"},
                        {"output", "Y"},
                        {"stages", 1},
                        {"fall", edgeToJson(inverter().fall, 1)},
                        {"rise", edgeToJson(inverter().rise, 1)},
                        {"droop", droop},
                        {"supply", {{"crowbar_energy", true}, {"crowbar_peak", true}, {"cycle_energy", true}}},
                        {"supply_droop", {{"crowbar_energy", droop}, {"crowbar_peak", droop}, {"cycle_energy", droop}}},
                        {"calibration", calibrationToJson(buildCalibration(fitPoints(), inverter(), header()))}};
  arc["sha256"] = arcChecksum(arc);
  return arc;
}

nlohmann::json params(bool droop = true) { return {{"arcs", {arcEntry(droop)}}}; }

// The same arc under another cell's name, so a file holds two arcs.
nlohmann::json secondArc() {
  auto arc = arcEntry();
  arc["arc"] = "nand3_2/A-Y";
  arc["cell"] = "nand3_2";
  arc["sha256"] = arcChecksum(arc);
  return arc;
}

std::vector<LoadedArc> loaded(bool droop = true) { return loadParameters(params(droop), header(), "made up"); }

}  // namespace

TEST(Calculator, AnswerIsTheCorePlusTheResidual) {
  auto result = answer(loaded(), header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.8});
  EXPECT_EQ(result.arc, "inv_8/A-Y");
  auto core = predict(inverter(), stimulusFor(header(), 1.8, 50e-12, 10e-15, false), false);
  EXPECT_EQ(result.delay.core, core.delay);
  EXPECT_NEAR(result.delay.residual, 2e-12, 1e-18);
  EXPECT_NEAR(result.delay.value, core.delay + 2e-12, 1e-18);
  EXPECT_NEAR(result.transition.residual, 0, 1e-18);
  EXPECT_LT(result.core.boundLow, result.core.boundHigh);
  auto rise = answer(loaded(), header(), {"inv_8", "A", "", true, 50e-12, 10e-15, 1.8});
  EXPECT_NEAR(rise.delay.residual, 0, 1e-18);

  // the supply figures: core plus residual, with C VDD^2 from the load and the rising edge's Cpar
  EXPECT_TRUE(result.refused.empty());
  EXPECT_NEAR(result.crowbarEnergy.core, 1.8 * core.crowbarCharge, 1e-24);
  EXPECT_NEAR(result.crowbarEnergy.residual, 1e-15, 1e-21);
  EXPECT_NEAR(rise.crowbarEnergy.residual, 0, 1e-21);
  EXPECT_NEAR(result.crowbarPeak.core, core.crowbarPeak, 1e-15);
  EXPECT_NEAR(result.cycleEnergy.residual, 3e-15, 1e-21);
  EXPECT_NEAR(result.capacitance, 10e-15 + 9e-15, 1e-21);
  EXPECT_NEAR(result.articlePeak, articleCrowbarPeak(1.2e-3, 0.55, 1.8), 1e-12);
}

TEST(Calculator, SupplyAnswersOfAnArcThatMissedThemAreRefused) {
  auto missed = params();
  missed["arcs"][0]["supply"]["crowbar_peak"] = false;
  missed["arcs"][0]["sha256"] = arcChecksum(missed["arcs"][0]);
  auto result = answer(loadParameters(missed, header(), "missed"), header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.8});
  EXPECT_FALSE(result.answers("crowbar_peak"));
  EXPECT_TRUE(contains(result.refused.at("crowbar_peak"), "crowbar_peak missed")) << result.refused.at("crowbar_peak");
  EXPECT_TRUE(result.answers("crowbar_energy"));
  EXPECT_TRUE(result.answers("cycle_energy"));
  EXPECT_GT(result.delay.value, 0);

  auto droop = params(true);
  droop["arcs"][0]["supply_droop"]["cycle_energy"] = false;
  droop["arcs"][0]["sha256"] = arcChecksum(droop["arcs"][0]);
  auto arcs = loadParameters(droop, header(), "droop");
  EXPECT_FALSE(answer(arcs, header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.71}).answers("cycle_energy"));
  EXPECT_TRUE(answer(arcs, header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.71}).answers("crowbar_peak"));
  EXPECT_TRUE(answer(arcs, header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.62}).answers("cycle_energy"));
}

TEST(Calculator, RefusesAnArcNotInTheParameters) {
  EXPECT_THROW(answer(loaded(), header(), {"nand3_2", "A", "", false, 50e-12, 10e-15, 1.8}), std::invalid_argument);
  EXPECT_THROW(answer(loaded(), header(), {"inv_8", "B", "", false, 50e-12, 10e-15, 1.8}), std::invalid_argument);
}

TEST(Calculator, RefusesAPointJustOutsideEachFittedRange) {
  auto arcs = loaded();
  EXPECT_NO_THROW(answer(arcs, header(), {"inv_8", "A", "", false, 1e-9, 400e-15, 1.62}));
  EXPECT_THROW(answer(arcs, header(), {"inv_8", "A", "", false, 1.001e-9, 10e-15, 1.8}), std::invalid_argument);
  EXPECT_THROW(answer(arcs, header(), {"inv_8", "A", "", false, 0.999e-11, 10e-15, 1.8}), std::invalid_argument);
  EXPECT_THROW(answer(arcs, header(), {"inv_8", "A", "", false, 50e-12, 401e-15, 1.8}), std::invalid_argument);
  EXPECT_THROW(answer(arcs, header(), {"inv_8", "A", "", false, 50e-12, 0.999e-15, 1.8}), std::invalid_argument);
  EXPECT_THROW(answer(arcs, header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.619}), std::invalid_argument);
  EXPECT_THROW(answer(arcs, header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.801}), std::invalid_argument);
}

TEST(Calculator, DroopMissRefusesBetweenTheFittedSupplies) {
  EXPECT_NO_THROW(answer(loaded(true), header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.71}));
  auto missed = loaded(false);
  EXPECT_THROW(answer(missed, header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.71}), std::invalid_argument);
  EXPECT_NO_THROW(answer(missed, header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.8}));
  EXPECT_NO_THROW(answer(missed, header(), {"inv_8", "A", "", false, 50e-12, 10e-15, 1.62}));
}

// CR-5: a residual is valid only with the core that made it.
// The checksum is recomputed after each edit, so the core check itself is what refuses.
TEST(Calculator, ChangedStoredCoreValueIsRefused) {
  auto changed = params();
  auto &core = changed["arcs"][0]["calibration"]["supplies"][1]["delay_fall"]["core"];
  core[4] = core[4].get<double>() * (1 + 1e-6);
  changed["arcs"][0]["sha256"] = arcChecksum(changed["arcs"][0]);
  EXPECT_TRUE(contains(thrown<std::exception>([&] { loadParameters(changed, header(), "changed"); }), "another core"));

  auto otherCore = params();
  otherCore["arcs"][0]["fall"]["alpha"] = 1.61;
  otherCore["arcs"][0]["sha256"] = arcChecksum(otherCore["arcs"][0]);
  EXPECT_THROW(loadParameters(otherCore, header(), "other core"), KitError);
}

// Issue 13, case 4: one simulated value raised by 5% moved the answer there and loaded.
TEST(Calculator, EditedSimulatedValueIsRefused) {
  auto edited = params();
  auto &simulated = edited["arcs"][0]["calibration"]["supplies"][1]["delay_fall"]["simulated"];
  simulated[4] = simulated[4].get<double>() * 1.05;
  std::string message = thrown<std::exception>([&] { loadParameters(edited, header(), "edited.json"); });
  EXPECT_TRUE(contains(message, "sha256")) << message;
  EXPECT_TRUE(contains(message, "inv_8/A-Y")) << message;
  EXPECT_TRUE(contains(message, "edited.json")) << message;

  auto unsealed = params();
  unsealed["arcs"][0].erase("sha256");
  EXPECT_TRUE(contains(thrown<std::exception>([&] { readParameters(unsealed, "unsealed"); }), "sha256"));
  EXPECT_NO_THROW(loadParameters(params(), header(), "intact"));
}

// Issue 13, case 7: an arc held twice loaded, and predict then refused it for two senses.
TEST(Calculator, ArcHeldTwiceIsRefused) {
  nlohmann::json twice = {{"arcs", {arcEntry(), arcEntry()}}};
  std::string message = thrown<std::exception>([&] { readParameters(twice, "twice.json"); });
  EXPECT_TRUE(contains(message, "inv_8/A-Y twice")) << message;

  auto renamed = arcEntry();
  renamed["arc"] = "inv_8/A-Y/again";
  nlohmann::json sameArc = {{"arcs", {arcEntry(), renamed}}};
  message = thrown<std::exception>([&] { readParameters(sameArc, "same.json"); });
  EXPECT_TRUE(contains(message, "second arc of inv_8 A to Y")) << message;
  EXPECT_NO_THROW(readParameters(nlohmann::json{{"arcs", {arcEntry(), secondArc()}}}, "two arcs"));
}

// Issue 13, case 2: a question checks its own arc only.
TEST(Calculator, ChecksOnlyTheArcsThatAreAsked) {
  auto damaged = secondArc();
  damaged["calibration"]["supplies"][0]["delay_rise"]["simulated"][0] = 1.0;
  std::string text = nlohmann::json{{"arcs", {arcEntry(), damaged}}}.dump();
  Calculator calculator(storedArcs(text, "two.json"), header(), "two.json");
  EXPECT_NO_THROW(calculator.answer({"inv_8", "A", "", false, 50e-12, 10e-15, 1.8}));
  std::string message = thrown<std::exception>([&] { calculator.answer({"nand3_2", "A", "", false, 50e-12, 10e-15, 1.8}); });
  EXPECT_TRUE(contains(message, "nand3_2/A-Y")) << message;
  EXPECT_THROW(calculator.answer({"nand3_2", "A", "", false, 50e-12, 10e-15, 1.8}), KitError);
}

TEST(Calculator, CalculatorAnswersAsTheFunctionDoes) {
  Calculator calculator(storedArcs(params().dump(), "one.json"), header(), "one.json");
  Question question{"inv_8", "A", "", true, 70e-12, 30e-15, 1.7};
  auto byClass = calculator.answer(question);
  auto byFunction = answer(loaded(), header(), question);
  EXPECT_EQ(byClass.delay.value, byFunction.delay.value);
  EXPECT_EQ(byClass.transition.residual, byFunction.transition.residual);
  EXPECT_EQ(byClass.core.boundHigh, byFunction.core.boundHigh);
}

TEST(Calculator, StoredArcsAreTheEntriesAsWritten) {
  nlohmann::json file = {{"arcs", {arcEntry(), secondArc()}}, {"generated_by", "ixsat fit \"quoted\" [x]"}};
  auto arcs = storedArcs(file.dump(2), "pretty.json");
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].name, "inv_8/A-Y");
  EXPECT_EQ(arcs[1].name, "nand3_2/A-Y");
  EXPECT_EQ(nlohmann::json::parse(arcs[1].text), secondArc());

  // a reformatted file still passes its checksums, by the entry printed again
  Calculator pretty(storedArcs(file.dump(2), "pretty.json"), header(), "pretty.json");
  EXPECT_NO_THROW(pretty.answer({"nand3_2", "A", "", false, 50e-12, 10e-15, 1.8}));
  EXPECT_TRUE(storedArcs(nlohmann::json{{"arcs", nlohmann::json::array()}}.dump(), "none.json").empty());
}

TEST(Calculator, GarbledStoredArcsFail) {
  std::string text = params().dump();
  for (const std::string &garbled : {text.substr(0, text.size() / 2), std::string("{}"), std::string("[]"),
                                     std::string("{\"arcs\": [{\"cell\": \"inv_8\"}]}"), text + "x",
                                     std::string("{\"library\": \"x\"}"), std::string("")}) {
    std::string message = thrown<std::exception>([&] { storedArcs(garbled, "garbled.json"); });
    EXPECT_TRUE(contains(message, "garbled.json")) << garbled.substr(0, 60) << ": " << message;
  }
  std::string twice = nlohmann::json{{"arcs", {arcEntry(), arcEntry()}}}.dump();
  std::string message = thrown<std::exception>([&] { Calculator calculator(storedArcs(twice, "twice.json"), header(), "twice.json"); });
  EXPECT_TRUE(contains(message, "inv_8/A-Y twice")) << message;
}

TEST(Calculator, EditedEntryTextIsRefused) {
  std::string text = params().dump();
  size_t at = text.find("\"droop\":true");
  ASSERT_NE(at, std::string::npos);
  text.replace(at, 12, "\"droop\":false");
  Calculator calculator(storedArcs(text, "edited.json"), header(), "edited.json");
  std::string message = thrown<std::exception>([&] { calculator.answer({"inv_8", "A", "", false, 50e-12, 10e-15, 1.8}); });
  EXPECT_TRUE(contains(message, "sha256")) << message;
}

// Issue 13, case 11: a state out of range gave "108 of 108 ... no record" instead of its name.
TEST(Calculator, StateOutOfRangeIsNamed) {
  auto cell = readCellSpec(IXSAT_SOURCE_DIR "/cells", "inv_8");
  auto arcs = readParameters(params(), "params.json");
  EXPECT_NO_THROW(checkArcStates(arcs[0], cell, "params.json"));

  auto outOfRange = arcs[0];
  outOfRange.states = {0, 1};
  std::string message = thrown<std::exception>([&] { checkArcStates(outOfRange, cell, "params.json"); });
  EXPECT_TRUE(contains(message, "side state 1, but A to Y has 1 sensitising state")) << message;

  auto heldOut = arcs[0];
  heldOut.holdoutStates = {2};
  message = thrown<std::exception>([&] { checkArcStates(heldOut, cell, "params.json"); });
  EXPECT_TRUE(contains(message, "hold-out state 2")) << message;

  auto mux = readCellSpec(IXSAT_SOURCE_DIR "/cells", "mux2i_1");
  auto select = arcs[0];
  select.related = "S";
  select.states = {0};
  select.holdoutStates = {1};
  message = thrown<std::exception>([&] { checkArcStates(select, mux, "params.json"); });
  EXPECT_TRUE(contains(message, "hold-out state 1, which is not one of its own")) << message;
  select.states = {1, 0};
  EXPECT_NO_THROW(checkArcStates(select, mux, "params.json"));

  auto none = arcs[0];
  none.holdoutStates.clear();
  EXPECT_TRUE(contains(thrown<std::exception>([&] { checkArcStates(none, cell, "params.json"); }), "names no hold-out state"));
  auto otherPin = arcs[0];
  otherPin.related = "B";
  EXPECT_TRUE(contains(thrown<std::exception>([&] { checkArcStates(otherPin, cell, "params.json"); }), "is no arc of"));
}

// QUESTION FILES

TEST(Questions, EachLineIsAQuestionOrARefusal) {
  std::string text =
      "cell,pin,sense,edge,slew,load,supply,level\n"
      "inv_8,A,,fall,5e-11,1e-14,1.8,\n"
      "\n"
      "inv_8,A,negative_unate,rise,5e-11,1e-14,1.71\n"
      "inv_8,A,,up,5e-11,1e-14,1.8\n"
      "inv_8,A,,fall,50ps,1e-14,1.8\n"
      "inv_8,A,,fall,5e-11,1e-14\n"
      "inv_8,A,sideways,fall,5e-11,1e-14,1.8\n"
      "inv_8,A,,fall,5e-11,1e-14,1.8,0.9\n"
      "inv_8,A,,,,,1.71,0.45\n"
      "inv_8,A,,,,,1.71,half\n";
  auto questions = parseQuestions(text, "q.csv");
  ASSERT_EQ(questions.size(), 9u);
  EXPECT_EQ(questions[7].refused, "");
  EXPECT_TRUE(questions[7].question.parked);
  EXPECT_EQ(questions[7].question.level, 0.45);
  EXPECT_EQ(questions[7].question.vdd, 1.71);
  EXPECT_TRUE(contains(questions[8].refused, "half")) << questions[8].refused;
  EXPECT_EQ(questions[0].refused, "");
  EXPECT_EQ(questions[0].line, 2);
  EXPECT_FALSE(questions[0].question.outputRises);
  EXPECT_EQ(questions[0].question.slew, 5e-11);
  EXPECT_EQ(questions[1].refused, "");
  EXPECT_TRUE(questions[1].question.outputRises);
  EXPECT_EQ(questions[1].question.sense, "negative_unate");
  EXPECT_TRUE(contains(questions[2].refused, "edge 'up'")) << questions[2].refused;
  EXPECT_TRUE(contains(questions[3].refused, "50ps")) << questions[3].refused;
  EXPECT_TRUE(contains(questions[4].refused, "6 fields")) << questions[4].refused;
  EXPECT_TRUE(contains(questions[5].refused, "sideways")) << questions[5].refused;
  EXPECT_TRUE(contains(questions[6].refused, "parked-input")) << questions[6].refused;
}

TEST(Questions, FileWithoutItsHeaderFails) {
  EXPECT_THROW(parseQuestions("", "empty.csv"), KitError);
  EXPECT_THROW(parseQuestions("inv_8,A,,fall,5e-11,1e-14,1.8\n", "bare.csv"), KitError);
  EXPECT_THROW(parseQuestions("cell,pin,edge,slew,load,supply\ninv_8,A,fall,5e-11,1e-14,1.8\n", "short.csv"),
               KitError);
}

TEST(Questions, AnswerLineCarriesTheCoreResidualShareAndBounds) {
  auto questions = parseQuestions("cell,pin,sense,edge,slew,load,supply\ninv_8,A,,fall,5e-11,1e-14,1.8\n", "q.csv");
  auto result = answer(loaded(), header(), questions[0].question);
  std::string line = answerLine(questions[0], &result, nullptr, "");
  std::vector<std::string> fields;
  std::istringstream stream(line.substr(0, line.size() - 1));
  for (std::string field; std::getline(stream, field, ',');) fields.push_back(field);
  fields.resize(37);
  std::istringstream header(answerHeader());
  std::vector<std::string> names;
  for (std::string name; std::getline(header, name, ',');) names.push_back(name);
  ASSERT_EQ(names.size(), 37u);
  auto field = [&](const std::string &name) {
    auto at = std::find(names.begin(), names.end(), name);
    return std::stod(fields.at(static_cast<size_t>(at - names.begin())));
  };
  EXPECT_EQ(fields[8], "inv_8/A-Y");
  EXPECT_NEAR(field("delay"), result.delay.value, 1e-5 * result.delay.value);
  EXPECT_NEAR(field("delay_residual"), 2e-12, 1e-17);
  EXPECT_NEAR(field("delay_core_share"), result.delay.core / result.delay.value, 1e-5);
  EXPECT_NEAR(field("bound_low"), result.core.boundLow, 1e-5 * result.core.boundLow);
  EXPECT_NEAR(field("bound_high"), result.core.boundHigh, 1e-5 * result.core.boundHigh);
  EXPECT_NEAR(field("crowbar_energy"), result.crowbarEnergy.value, 1e-5 * result.crowbarEnergy.value);
  EXPECT_NEAR(field("crowbar_energy_residual"), 1e-15, 1e-20);
  EXPECT_NEAR(field("cycle_energy_residual"), 3e-15, 1e-20);
  EXPECT_NEAR(field("c_vdd2"), 19e-15 * 1.8 * 1.8, 1e-20);
  EXPECT_EQ(line.back(), '\n');

  std::string refused = answerLine(questions[0], nullptr, nullptr, "outside, the range");
  EXPECT_TRUE(contains(refused, ",outside; the range\n")) << refused;
}

TEST(Calculator, GarbledParametersFail) {
  auto broken = params();
  broken["arcs"][0].erase("fall");
  EXPECT_THROW(loadParameters(broken, header(), "broken"), KitError);
  auto noDroop = params();
  noDroop["arcs"][0].erase("droop");
  EXPECT_THROW(loadParameters(noDroop, header(), "no droop"), KitError);
  EXPECT_THROW(loadParameters(nlohmann::json::object(), header(), "empty"), KitError);
}

TEST(Calculator, GarbledParameterFileIsNamed) {
  std::string path = ::testing::TempDir() + "ixsat_garbled_params.json";
  {
    std::ofstream file(path);
    file << "{\"arcs\": [";
  }
  try {
    readJsonFile(path);
    ADD_FAILURE() << "a garbled file was read";
  } catch (const KitError &error) {
    EXPECT_NE(std::string(error.what()).find(path), std::string::npos) << error.what();
  }
  EXPECT_THROW(readJsonFile(path + ".absent"), KitError);
}

// Issue 23, case 7: with "arcs" twice predict answered from the first list and holdout-check kept
// the last, so a key that stands twice in one object is refused by both readers.
TEST(Calculator, KeyTwiceInOneObjectIsRefused) {
  std::string one = nlohmann::json{{"arcs", {arcEntry()}}}.dump();
  std::string twice = "{\"arcs\":[" + arcEntry().dump() + "],\"arcs\":[" + secondArc().dump() + "]}";
  EXPECT_TRUE(contains(thrown<KitError>([&] { storedArcs(twice, "twice.json"); }), "\"arcs\" twice at the top"));
  EXPECT_TRUE(contains(thrown<KitError>([&] { parseJson(twice, "twice.json"); }),
                       "twice.json: the key \"arcs\" stands twice in one object"));
  // inside an arc's entry, where the calculator parses it when the arc is asked
  std::string entry = arcEntry().dump();
  std::string doubled = "{\"arcs\":[" + entry.substr(0, entry.size() - 1) + ",\"droop\":false}]}";
  EXPECT_TRUE(contains(thrown<KitError>([&] { storedArcs(doubled, "doubled.json"); }), "\"droop\" twice in one entry"));
  std::string deep = one;
  size_t at = deep.find("\"vdd\":");
  ASSERT_NE(at, std::string::npos);
  deep.insert(at, "\"vdd\":1.0,");
  EXPECT_TRUE(contains(thrown<KitError>([&] { parseJson(deep, "deep.json"); }), "\"vdd\" stands twice"));
  Calculator calculator(storedArcs(deep, "deep.json"), header(), "deep.json");
  EXPECT_TRUE(contains(thrown<KitError>([&] { calculator.answer({"inv_8", "A", "", false, 50e-12, 10e-15, 1.8}); }),
                       "stands twice"));
  EXPECT_NO_THROW(parseJson(one, "one.json"));
}

// Issue 23, case 8: a stored value of 1e308 with its checksum made again was answered as a delay.
TEST(Calculator, StoredValueOutsideItsPlausibleRangeIsRefused) {
  auto huge = params();
  huge["arcs"][0]["calibration"]["supplies"][1]["delay_fall"]["simulated"][4] = 1e308;
  huge["arcs"][0]["sha256"] = arcChecksum(huge["arcs"][0]);
  EXPECT_TRUE(contains(thrown<KitError>([&] { readParameters(huge, "huge.json"); }), "beyond the 1e-06"));
  auto peak = params();
  peak["arcs"][0]["calibration"]["supplies"][0]["crowbar_peak_rise"]["core"][0] = 1.5;
  peak["arcs"][0]["sha256"] = arcChecksum(peak["arcs"][0]);
  EXPECT_TRUE(contains(thrown<KitError>([&] { readParameters(peak, "peak.json"); }), "crowbar_peak_rise"));

  auto network = [](const char *edge, const char *name, double value) {
    auto file = params();
    file["arcs"][0][edge][name] = value;
    file["arcs"][0]["sha256"] = arcChecksum(file["arcs"][0]);
    return thrown<KitError>([&] { readParameters(file, "edge.json"); });
  };
  EXPECT_TRUE(contains(network("fall", "k", 1e308), "fall edge's k 1e+308 lies outside"));
  EXPECT_TRUE(contains(network("rise", "alpha", 4.0001), "rise edge's alpha 4.0001 lies outside 0.5 to 4"));
  EXPECT_EQ(network("rise", "alpha", 3.9999), "");
  EXPECT_TRUE(contains(network("fall", "vth", -0.55), "VTH carries the other network's sign"));
  EXPECT_TRUE(contains(network("rise", "vth", -1.5001), "VTH 1.5001"));
  EXPECT_TRUE(contains(network("fall", "cpar", 0.9e-18), "Cpar"));
}

TEST(Calculator, AnswerBeyondItsRecordsByMoreThanTheCoreIsRefused) {
  Calibration calibration;
  CalibratedSupply supply;
  supply.vdd = 1.8;
  supply.slews = {1e-11, 1e-10};
  supply.loads = {1e-15, 1e-14};
  for (auto &table : supply.simulated) table = {10e-12, 20e-12, 30e-12, 40e-12};
  for (auto &table : supply.core) table = {12e-12, 15e-12, 25e-12, 17e-12};
  calibration.supplies.push_back(supply);
  // records 10 to 40 ps, the core's own span 13 ps: 3 ps to 53 ps may be answered
  EXPECT_NO_THROW(checkWithinRecords(calibration, Figure::DelayFall, 52.99e-12));
  EXPECT_THROW(checkWithinRecords(calibration, Figure::DelayFall, 53.01e-12), std::invalid_argument);
  EXPECT_NO_THROW(checkWithinRecords(calibration, Figure::DelayRise, -2.99e-12));
  EXPECT_THROW(checkWithinRecords(calibration, Figure::DelayRise, -3.01e-12), std::invalid_argument);
  EXPECT_THROW(checkWithinRecords(calibration, Figure::CycleEnergy, NAN), std::invalid_argument);
  EXPECT_THROW(checkWithinRecords(calibration, Figure::DelayFall, 1e308), std::invalid_argument);
}

// Issue 23, case 11: an output or a missing pin was "not characterised or missed its hold-out grid",
// an arc held twice under a new name got the message of a pin with two senses, and a question line
// with more fields than its header was answered.
TEST(Calculator, PinThatIsNoInputIsNamedForWhatItIs) {
  Calculator calculator(storedArcs(params().dump(), "one.json"), header(), "one.json", IXSAT_SOURCE_DIR "/cells");
  EXPECT_TRUE(contains(thrown<std::invalid_argument>([&] { calculator.answer({"inv_8", "Y", "", false, 50e-12, 10e-15, 1.8}); }),
                       "Y is an output of inv_8"));
  EXPECT_TRUE(contains(thrown<std::invalid_argument>([&] { calculator.answer({"inv_8", "Q", "", false, 50e-12, 10e-15, 1.8}); }),
                       "Q is no pin of inv_8, whose inputs are A"));
  EXPECT_TRUE(contains(thrown<std::invalid_argument>([&] { calculator.answer({"nokit", "A", "", false, 50e-12, 10e-15, 1.8}); }),
                       "no cell nokit"));
  EXPECT_TRUE(contains(thrown<std::invalid_argument>([&] { calculator.answer({"nand3_2", "B", "", false, 50e-12, 10e-15, 1.8}); }),
                       "not characterised or missed its hold-out grid"));
}

TEST(Calculator, ArcTwiceUnderANewNameIsNamedAsSuch) {
  auto renamed = arcEntry();
  renamed["arc"] = "inv_8/A-Y/again";
  renamed["sha256"] = arcChecksum(renamed);
  std::string text = nlohmann::json{{"arcs", {arcEntry(), renamed}}}.dump();
  Calculator calculator(storedArcs(text, "again.json"), header(), "again.json");
  std::string message = thrown<KitError>([&] { calculator.answer({"inv_8", "A", "", false, 50e-12, 10e-15, 1.8}); });
  EXPECT_TRUE(contains(message, "second arc of inv_8 A to Y negative_unate")) << message;
}

TEST(Questions, LineWithMoreFieldsThanTheHeaderIsRefused) {
  auto questions = parseQuestions("cell,pin,sense,edge,slew,load,supply\n"
                                  "inv_8,A,,fall,5e-11,1e-14,1.8\n"
                                  "inv_8,A,,fall,5e-11,1e-14,1.8,0.5\n",
                                  "q.csv");
  ASSERT_EQ(questions.size(), 2u);
  EXPECT_EQ(questions[0].refused, "");
  EXPECT_TRUE(contains(questions[1].refused, "8 fields where the header has 7")) << questions[1].refused;
  auto withLevel = parseQuestions("cell,pin,sense,edge,slew,load,supply,level\n"
                                  "inv_8,A,,,,,1.8,0.5\n"
                                  "inv_8,A,,,,,1.8,0.5,x\n",
                                  "q.csv");
  EXPECT_EQ(withLevel[0].refused, "");
  EXPECT_FALSE(withLevel[1].refused.empty());
}

namespace {

// The inverter's entry under fa_1's pin A to one output.
nlohmann::json adderArc(const std::string &output) {
  auto arc = arcEntry();
  arc["arc"] = "fa_1/A-" + output;
  arc["cell"] = "fa_1";
  arc["output"] = output;
  arc["sense"] = "positive_unate";
  arc["sha256"] = arcChecksum(arc);
  return arc;
}

}  // namespace

// fa_1's pin A reaches COUT and SUM: a question names the output, in either order of the file.
TEST(Calculator, PinOfTwoOutputsTakesTheNamedOne) {
  for (bool coutFirst : {true, false}) {
    nlohmann::json arcs = coutFirst ? nlohmann::json{adderArc("COUT"), adderArc("SUM")}
                                    : nlohmann::json{adderArc("SUM"), adderArc("COUT")};
    std::string text = nlohmann::json{{"arcs", arcs}}.dump();
    Calculator calculator(storedArcs(text, "adder.json"), header(), "adder.json");
    Question question{"fa_1", "A", "", false, 50e-12, 10e-15, 1.8};
    std::string message = thrown<std::invalid_argument>([&] { calculator.answer(question); });
    EXPECT_TRUE(contains(message, "name the output")) << message;
    question.output = "SUM";
    EXPECT_EQ(calculator.answer(question).arc, "fa_1/A-SUM");
    question.output = "COUT";
    EXPECT_EQ(calculator.answer(question).arc, "fa_1/A-COUT");
    question.output = "Y";
    message = thrown<std::invalid_argument>([&] { calculator.answer(question); });
    EXPECT_TRUE(contains(message, "no model for fa_1 pin A to Y")) << message;
  }
}

TEST(Questions, OutputColumnAfterTheLevel) {
  auto questions = parseQuestions("cell,pin,sense,edge,slew,load,supply,level,output\n"
                                  "fa_1,A,positive_unate,fall,5e-11,1e-14,1.8,,SUM\n"
                                  "inv_8,A,,fall,5e-11,1e-14,1.8\n"
                                  "fa_1,A,positive_unate,fall,5e-11,1e-14,1.8,,SUM,x\n",
                                  "q.csv");
  ASSERT_EQ(questions.size(), 3u);
  EXPECT_EQ(questions[0].refused, "");
  EXPECT_EQ(questions[0].question.output, "SUM");
  EXPECT_EQ(questions[1].refused, "");
  EXPECT_EQ(questions[1].question.output, "");
  EXPECT_FALSE(questions[2].refused.empty());
  EXPECT_THROW(parseQuestions("cell,pin,sense,edge,slew,load,supply,output\nfa_1,A,,fall,5e-11,1e-14,1.8,SUM\n", "q.csv"),
               KitError);
}
