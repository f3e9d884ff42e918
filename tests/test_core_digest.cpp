#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <sstream>

#include "calculator.h"
#include "core_digest.h"
#include "digest.h"
#include "files.h"
#include "fitting.h"
#include "holdout_check.h"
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

// Five slews and four loads, so the sample (rows 0, 2 and 4, columns 0, 2 and 3) leaves points out.
const std::vector<double> slews = {10e-12, 30e-12, 100e-12, 300e-12, 1e-9};
const std::vector<double> loads = {1e-15, 10e-15, 50e-15, 400e-15};

std::vector<Target> fitPoints() {
  std::vector<Target> targets;
  for (double vdd : {1.62, 1.8})
    for (double slew : slews)
      for (double load : loads) {
        auto fall = predict(inverter(), stimulusFor(header(), vdd, slew, load, false), false);
        auto rise = predict(inverter(), stimulusFor(header(), vdd, slew, load, true), true);
        Target target;
        target.id = "f" + std::to_string(targets.size());
        target.vdd = vdd;
        target.slew = slew;
        target.load = load;
        target.delayFall = fall.delay + 1e-12;
        target.delayRise = rise.delay;
        target.transitionFall = fall.transition;
        target.transitionRise = rise.transition;
        target.crowbarEnergyFall = vdd * fall.crowbarCharge;
        target.crowbarEnergyRise = vdd * rise.crowbarCharge;
        target.crowbarPeakFall = fall.crowbarPeak;
        target.crowbarPeakRise = rise.crowbarPeak;
        target.supplyFall = 0;
        target.supplyRise = (load + inverter().rise.cpar) * vdd * vdd + vdd * (fall.crowbarCharge + rise.crowbarCharge);
        targets.push_back(target);
      }
  return targets;
}

const nlohmann::json &sealedEntry() {
  static const nlohmann::json entry = [] {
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
                          {"droop", true},
                          {"supply", {{"crowbar_energy", true}, {"crowbar_peak", true}, {"cycle_energy", true}}},
                          {"supply_droop", {{"crowbar_energy", true}, {"crowbar_peak", true}, {"cycle_energy", true}}},
                          {"calibration", calibrationToJson(buildCalibration(fitPoints(), inverter(), header()))}};
    arc["sha256"] = arcChecksum(arc);
    return arc;
  }();
  return entry;
}

// The entry with the stored fall delay core value at one grid position of one supply moved by
// delta, sealed again so that the core check itself is what refuses.
nlohmann::json movedEntry(size_t supply, size_t position, double delta) {
  auto entry = sealedEntry();
  auto &core = entry["calibration"]["supplies"][supply]["delay_fall"]["core"];
  core[position] = core[position].get<double>() + delta;
  entry["sha256"] = arcChecksum(entry);
  return entry;
}

double storedDelay(size_t supply, size_t position) {
  return sealedEntry()["calibration"]["supplies"][supply]["delay_fall"]["core"][position].get<double>();
}

// The rounding that the check allows on a stored core value.
double allowed(double value) { return 1e-9 * std::fabs(value) + 1e-18; }

std::string fileText(const nlohmann::json &entry, const std::string &digest) {
  nlohmann::json file = {{"arcs", {entry}}};
  if (!digest.empty()) file[coreDigestKey] = digest;
  return file.dump();
}

const std::string otherDigest(64, 'a');

Calculator calculatorOf(const std::string &text) {
  std::string digest;
  auto stored = storedArcs(text, "digest.json", &digest);
  return Calculator(std::move(stored), header(), "digest.json", IXSAT_SOURCE_DIR "/cells", digest);
}

const Question question{"inv_8", "A", "", false, 50e-12, 10e-15, 1.8};

std::string refusal(const std::string &text) {
  return thrown<KitError>([&] { calculatorOf(text).answer(question); });
}

const size_t positions = slews.size() * loads.size();

bool sampled(size_t position) {
  auto points = checkedPoints(slews.size(), loads.size(), CoreCheck::Sample);
  return std::find(points.begin(), points.end(), position) != points.end();
}

}  // namespace

// DIGEST

TEST(CoreDigest, SourceDigestIsMadeFromTheCoreSourcesAlone) {
  std::string listing;
  for (const char *source : {"src/model.h", "src/model.cpp", "src/stimulus.h", "src/stimulus.cpp"})
    listing += std::string(source) + " " + sha256Hex(readFile(std::string(IXSAT_SOURCE_DIR "/") + source)) + "\n";
  EXPECT_EQ(coreSourceDigest(), sha256Hex(listing));
  EXPECT_TRUE(isDigest(coreSourceDigest()));
}

TEST(CoreDigest, FollowsEveryHeaderValueThatShapesTheInputEdge) {
  std::string digest = coreDigest(header());
  EXPECT_TRUE(isDigest(digest));
  EXPECT_EQ(coreDigest(KitHeader(header())), digest);

  std::vector<std::function<void(KitHeader &)>> changes = {
      [](KitHeader &h) { h.driverWaveform.times.at(3).at(2) *= 1 + 1e-12; },
      [](KitHeader &h) { h.driverWaveform.slews.at(2) *= 1 + 1e-12; },
      [](KitHeader &h) { h.driverWaveform.voltages.at(1) += 1e-9; },
      [](KitHeader &h) { h.driverWaveform.times.pop_back(); },
      [](KitHeader &h) { h.timeScale *= 1000; },
      [](KitHeader &h) { h.inputThresholdRise += 1; },
      [](KitHeader &h) { h.inputThresholdFall += 1; },
      [](KitHeader &h) { h.outputThresholdRise += 1; },
      [](KitHeader &h) { h.outputThresholdFall += 1; },
      [](KitHeader &h) { h.slewLowerRise += 1; },
      [](KitHeader &h) { h.slewUpperRise -= 1; },
      [](KitHeader &h) { h.slewLowerFall += 1; },
      [](KitHeader &h) { h.slewUpperFall -= 1; }};
  for (size_t i = 0; i < changes.size(); ++i) {
    KitHeader changed = header();
    changes[i](changed);
    EXPECT_NE(coreDigest(changed), digest) << "change " << i;
  }

  // the library's name and units outside the edge do not shape the core
  KitHeader renamed = header();
  renamed.libraryName = "another";
  EXPECT_EQ(coreDigest(renamed), digest);
}

TEST(CoreDigest, DigestHasSixtyFourLowerCaseHexDigits) {
  std::string digest(64, 'f');
  EXPECT_TRUE(isDigest(digest));
  EXPECT_FALSE(isDigest(digest.substr(1)));
  EXPECT_FALSE(isDigest(digest + "0"));
  EXPECT_FALSE(isDigest(std::string(64, 'F')));
  EXPECT_FALSE(isDigest(std::string(63, '0') + "g"));
  EXPECT_FALSE(isDigest(""));
}

TEST(CoreDigest, FitWritesTheDigestOfItsCore) {
  auto params = parameterFile({}, {}, header(), "ixsat fit", "");
  ASSERT_TRUE(params.contains(coreDigestKey));
  EXPECT_EQ(params.at(coreDigestKey), coreDigest(header()));
}

// SAMPLE

TEST(CheckedPoints, CornersAndTheMiddleOfEachAxis) {
  EXPECT_EQ(checkedPoints(5, 4, CoreCheck::Sample), (std::vector<size_t>{0, 2, 3, 8, 10, 11, 16, 18, 19}));
  EXPECT_EQ(checkedPoints(2, 2, CoreCheck::Sample), (std::vector<size_t>{0, 1, 2, 3}));
  EXPECT_EQ(checkedPoints(3, 1, CoreCheck::Sample), (std::vector<size_t>{0, 1, 2}));
  EXPECT_EQ(checkedPoints(1, 1, CoreCheck::Sample), (std::vector<size_t>{0}));
  EXPECT_TRUE(checkedPoints(0, 4, CoreCheck::Sample).empty());
  EXPECT_EQ(checkedPoints(5, 4, CoreCheck::EveryPoint).size(), 20u);
  EXPECT_EQ(checkedPoints(16, 22, CoreCheck::Sample).size(), 9u);
}

// THE CALCULATOR'S RULE

TEST(CoreDigestRule, SampleOnlyWithThisCoresDigest) {
  EXPECT_EQ(calculatorOf(fileText(sealedEntry(), coreDigest(header()))).coreCheck(), CoreCheck::Sample);
  EXPECT_EQ(calculatorOf(fileText(sealedEntry(), otherDigest)).coreCheck(), CoreCheck::EveryPoint);
  EXPECT_EQ(calculatorOf(fileText(sealedEntry(), "")).coreCheck(), CoreCheck::EveryPoint);
  EXPECT_NO_THROW(calculatorOf(fileText(sealedEntry(), coreDigest(header()))).answer(question));
  EXPECT_NO_THROW(calculatorOf(fileText(sealedEntry(), otherDigest)).answer(question));
}

// A point off the sample, where only a full check looks.
TEST(CoreDigestRule, OtherDigestRefusesAStaleValueAtAnyPoint) {
  for (const std::string &digest : {otherDigest, std::string()})
    for (size_t supply : {0u, 1u})
      for (size_t position = 0; position < positions; ++position) {
        double delta = 2 * allowed(storedDelay(supply, position));
        std::string message = refusal(fileText(movedEntry(supply, position, delta), digest));
        EXPECT_TRUE(contains(message, "inv_8/A-Y") && contains(message, "another core"))
            << "supply " << supply << ", point " << position << ": " << message;
      }
}

TEST(CoreDigestRule, EqualDigestRefusesAChangedSampleValue) {
  std::string digest = coreDigest(header());
  for (size_t supply : {0u, 1u})
    for (size_t position : checkedPoints(slews.size(), loads.size(), CoreCheck::Sample))
      for (double sign : {1.0, -1.0}) {
        double limit = allowed(storedDelay(supply, position));
        std::string message = refusal(fileText(movedEntry(supply, position, sign * 1.5 * limit), digest));
        EXPECT_TRUE(contains(message, "inv_8/A-Y") && contains(message, "another core"))
            << "supply " << supply << ", point " << position << ": " << message;
        EXPECT_EQ(refusal(fileText(movedEntry(supply, position, sign * 0.5 * limit), digest)), "")
            << "supply " << supply << ", point " << position << " within rounding";
      }
}

// The digest's promise: points off the sample are left to holdout-check, which CI runs.
TEST(CoreDigestRule, EqualDigestLeavesPointsOffTheSampleToTheHoldoutCheck) {
  std::string digest = coreDigest(header());
  size_t off = 1 * loads.size() + 1;
  ASSERT_FALSE(sampled(off));
  auto stale = movedEntry(1, off, 1e-15);
  EXPECT_EQ(refusal(fileText(stale, digest)), "");
  EXPECT_NE(refusal(fileText(stale, otherDigest)), "");
}

TEST(CoreDigestRule, GarbledDigestIsRefused) {
  for (const std::string &garbled : {std::string("\"abc\""), std::string("42"), std::string("null"),
                                     "\"" + std::string(64, 'A') + "\"", "\"" + std::string(63, 'a') + "\"",
                                     "\"" + std::string(65, 'a') + "\""}) {
    std::string text = "{\"arcs\":[" + sealedEntry().dump() + "],\"core_digest\":" + garbled + "}";
    std::string message = thrown<KitError>([&] { storedArcs(text, "garbled.json"); });
    EXPECT_TRUE(contains(message, "garbled.json")) << garbled << ": " << message;
    message = thrown<KitError>([&] { readParameters(nlohmann::json::parse(text), "garbled.json"); });
    EXPECT_TRUE(contains(message, "garbled.json") && contains(message, "core_digest")) << garbled << ": " << message;
  }
  std::string digest = "x";
  storedArcs(fileText(sealedEntry(), ""), "none.json", &digest);
  EXPECT_EQ(digest, "");
}

TEST(CoreDigestRule, MappedFileTakesTheSameRule) {
  std::string path = ::testing::TempDir() + "ixsat_digest_params.json";
  size_t off = 3 * loads.size() + 1;
  ASSERT_FALSE(sampled(off));
  writeFile(path, fileText(movedEntry(0, off, 1e-15), coreDigest(header())));
  Calculator equal(path, header(), IXSAT_SOURCE_DIR "/cells");
  EXPECT_EQ(equal.coreCheck(), CoreCheck::Sample);
  EXPECT_NO_THROW(equal.answer(question));

  std::string otherPath = ::testing::TempDir() + "ixsat_digest_params_other.json";
  writeFile(otherPath, fileText(movedEntry(0, off, 1e-15), otherDigest));
  Calculator other(otherPath, header(), IXSAT_SOURCE_DIR "/cells");
  std::string message = thrown<KitError>([&] { other.answer(question); });
  EXPECT_TRUE(contains(message, otherPath) && contains(message, "inv_8/A-Y")) << message;

  EXPECT_THROW(Calculator(path + ".absent", header()), KitError);
}

// HOLD-OUT CHECK

TEST(CoreDigestRule, HoldoutCheckLoadingRefusesAChangedValueAtAnyPoint) {
  std::string digest = coreDigest(header());
  for (size_t supply : {0u, 1u})
    for (size_t position = 0; position < positions; ++position) {
      double delta = 1.5 * allowed(storedDelay(supply, position));
      nlohmann::json file = nlohmann::json::parse(fileText(movedEntry(supply, position, delta), digest));
      std::string message = thrown<KitError>([&] { loadParameters(file, header(), "params.json"); });
      EXPECT_TRUE(contains(message, "inv_8/A-Y") && contains(message, "another core"))
          << "supply " << supply << ", point " << position << ": " << message;
    }
  nlohmann::json intact = nlohmann::json::parse(fileText(sealedEntry(), digest));
  EXPECT_NO_THROW(loadParameters(intact, header(), "params.json"));
}

TEST(CoreDigestRule, HoldoutCheckRefusesAStaleValueOffTheSample) {
  std::string path = ::testing::TempDir() + "ixsat_digest_holdout_params.json";
  size_t off = 3 * loads.size() + 1;
  ASSERT_FALSE(sampled(off));
  writeFile(path, fileText(movedEntry(1, off, 1e-15), coreDigest(header())));
  HoldoutCheckPlaces where;
  where.params = path;
  where.cells = {"inv_8"};
  where.cellsDir = IXSAT_SOURCE_DIR "/cells";
  where.recordsDir = ::testing::TempDir() + "ixsat_digest_no_records";
  where.holdoutList = IXSAT_SOURCE_DIR "/tests/cases/holdout.csv";
  where.pending = IXSAT_SOURCE_DIR "/signoff/pending";
  std::ostringstream out, err;
  std::string message = thrown<KitError>([&] { holdoutCheck(realKit(), where, out, err); });
  EXPECT_TRUE(contains(message, "inv_8/A-Y") && contains(message, "another core")) << message;
}
