#include <gtest/gtest.h>

#include <string>

#include "commands/commands.h"
#include "thrown.h"

using namespace ixsat;
using namespace ixsat::commands;

namespace {

Options parseVerb(const std::string &name, const std::vector<std::string> &words) {
  const Verb *verb = findVerb(name);
  if (!verb) throw std::logic_error("no verb " + name);
  return Options::parse(words, verb->options, verb->name);
}

}  // namespace

// Issue 13, case 1: --help was an unknown option, and the usage named four verbs of eleven.
TEST(Verbs, UsageNamesEveryVerbInItsFirstLine) {
  std::string text = usage();
  std::string first = text.substr(0, text.find('\n'));
  ASSERT_GE(verbs().size(), 11u);
  for (const auto &verb : verbs()) {
    EXPECT_NE(first.find(verb.name), std::string::npos) << verb.name;
    EXPECT_NE(text.find(std::string("  ") + verb.name + " "), std::string::npos) << verb.name;
    std::string own = usage(&verb);
    EXPECT_EQ(own.substr(0, own.find('\n')), first);
    EXPECT_NE(own.find(std::string("  ") + verb.name + " "), std::string::npos) << verb.name;
  }
  EXPECT_EQ(findVerb("nokit"), nullptr);
}

// Issue 13, case 9: --step-divisor took 0 (an ngspice error naming no option) and 1e6 (still
// running after 120 s), and a negative probe slew went to ngspice.
TEST(Verbs, NumericOptionsStateTheirRange) {
  std::map<std::string, std::vector<std::string>> numeric = {
      {"simulate", {"step-divisor", "slews", "loads"}},
      {"pathcheck", {"slews"}},
      {"fit", {"max-evaluations"}},
      {"predict", {"slew", "load", "vdd"}}};
  for (const auto &[name, options] : numeric)
    for (const auto &option : options) {
      const auto &rule = findVerb(name)->options.at(option);
      EXPECT_TRUE(rule.ranged) << name << " --" << option;
      EXPECT_NE(usage(findVerb(name)).find("--" + option + " " + rangeText(rule)), std::string::npos);
    }

  for (const char *divisor : {"0", "1e6", "9.99", "200.1"}) {
    auto options = parseVerb("simulate", {"--step-divisor", divisor});
    std::string message = thrown<OptionError>([&] { options.number("step-divisor", 20); });
    EXPECT_NE(message.find("--step-divisor"), std::string::npos) << divisor << ": " << message;
    EXPECT_NE(message.find("10 to 200"), std::string::npos) << divisor << ": " << message;
  }
  EXPECT_EQ(parseVerb("simulate", {"--step-divisor", "10"}).number("step-divisor", 20), 10);
  EXPECT_EQ(parseVerb("simulate", {"--step-divisor", "200"}).number("step-divisor", 20), 200);
  EXPECT_NE(thrown<OptionError>([] { parseVerb("simulate", {"--slews", "5e-11", "-5e-11"}).numbers("slews"); }).find("--slews"),
            std::string::npos);
  EXPECT_NE(thrown<OptionError>([] { parseVerb("simulate", {"--loads", "0"}).numbers("loads"); }).find("--loads"),
            std::string::npos);
  EXPECT_NE(thrown<OptionError>([] { parseVerb("predict", {"--vdd", "18"}).number("vdd"); }).find("--vdd"), std::string::npos);
}

// Issue 23, case 11: a value just past a range printed rounded to its end ("--level 1 is outside its
// range 0 to 1"), and the usage left out options that the Makefile passes.
TEST(Verbs, ValueJustPastItsRangeIsPrintedAsGiven) {
  std::string message = thrown<OptionError>([] { parseVerb("predict", {"--level", "1.0000001"}).number("level"); });
  EXPECT_TRUE(contains(message, "--level 1.0000001 is outside its range 0 to 1")) << message;
  message = thrown<OptionError>([] { parseVerb("fit", {"--max-evaluations", "99"}).count("max-evaluations", 1); });
  EXPECT_TRUE(contains(message, "--max-evaluations 99 is outside")) << message;
}

TEST(Verbs, UsageNamesTheOptionsTheMakefilePasses) {
  std::map<std::string, std::vector<std::string>> passed = {
      {"fit", {"extract-dir", "records-commit", "holdout", "supply-report", "errors"}},
      {"simulate", {"models", "decks", "grids", "holdout", "params", "holdout-only"}},
      {"crosscheck", {"params"}}};
  for (const auto &[name, options] : passed)
    for (const auto &option : options) {
      EXPECT_TRUE(findVerb(name)->options.count(option)) << name << " --" << option;
      EXPECT_TRUE(contains(usage(findVerb(name)), "--" + option)) << name << " --" << option;
    }
}
