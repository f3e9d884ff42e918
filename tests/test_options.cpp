#include <gtest/gtest.h>

#include "options.h"

using namespace ixsat;

namespace {

const OptionSpec spec = {{"cell", Arity::One},
                         {"cells", Arity::Many},
                         {"vdd", {Arity::One, 0.5, 5, "V"}},
                         {"slews", {Arity::Many, 1e-12, 1e-8, "s"}},
                         {"refine-only", Arity::Flag},
                         {"max-evaluations", {Arity::One, 100, 100000}}};

Options parse(const std::vector<std::string> &words) { return Options::parse(words, spec, "predict"); }

void expectRefused(const std::vector<std::string> &words, const std::string &phrase) {
  try {
    parse(words);
    ADD_FAILURE() << "taken: " << phrase;
  } catch (const OptionError &error) {
    EXPECT_NE(std::string(error.what()).find(phrase), std::string::npos) << error.what();
  }
}

}  // namespace

TEST(Options, TakesDeclaredOptions) {
  auto options = parse({"--cell", "inv_8", "--cells", "inv_8", "nand3_2", "--refine-only", "--vdd", "1.62"});
  EXPECT_EQ(options.get("cell"), "inv_8");
  EXPECT_EQ(options.all("cells").size(), 2u);
  EXPECT_TRUE(options.has("refine-only"));
  EXPECT_DOUBLE_EQ(options.number("vdd"), 1.62);
  EXPECT_EQ(options.count("max-evaluations", 2000), 2000);
}

TEST(Options, UnknownOptionFails) { expectRefused({"--temp", "125"}, "unknown option --temp"); }

TEST(Options, RepeatedOptionFails) { expectRefused({"--cell", "inv_8", "--cell", "nand3_2"}, "--cell is given twice"); }

TEST(Options, MissingValueFails) {
  expectRefused({"--cell"}, "--cell needs a value");
  expectRefused({"--cell", "--vdd", "1.8"}, "--cell needs a value");
}

TEST(Options, ExtraValueFails) { expectRefused({"--cell", "inv_8", "nand3_2"}, "'nand3_2' is extra"); }

TEST(Options, FlagTakesNoValue) { expectRefused({"--refine-only", "yes"}, "unexpected argument 'yes'"); }

TEST(Options, NumberWithTrailingTextFails) {
  for (const char *text : {"1.8V", "50ps", "1.8 ", "", "nan", "inf", "1e999"}) {
    auto options = parse({"--vdd", text});
    try {
      options.number("vdd");
      ADD_FAILURE() << text << " was read as a number";
    } catch (const OptionError &error) {
      EXPECT_NE(std::string(error.what()).find("--vdd"), std::string::npos) << error.what();
    }
  }
}

TEST(Options, CountMustBeAWholePositiveNumber) {
  EXPECT_EQ(parse({"--max-evaluations", "1500"}).count("max-evaluations", 1), 1500);
  for (const char *text : {"15.5", "0", "-3", "2k"})
    EXPECT_THROW(parse({"--max-evaluations", text}).count("max-evaluations", 1), OptionError) << text;
}

// Issue 13, case 9: --step-divisor took 0 and 1e6, and a negative slew went to ngspice.
TEST(Options, NumberJustPastEachEndOfItsRangeIsRefused) {
  EXPECT_DOUBLE_EQ(parse({"--vdd", "0.5"}).number("vdd"), 0.5);
  EXPECT_DOUBLE_EQ(parse({"--vdd", "5"}).number("vdd"), 5);
  for (const char *text : {"0.4999", "5.001", "0", "-1.8"}) {
    try {
      parse({"--vdd", text}).number("vdd");
      ADD_FAILURE() << text << " was taken";
    } catch (const OptionError &error) {
      EXPECT_NE(std::string(error.what()).find("--vdd " + std::string(text) + " is outside its range 0.5 to 5 V"),
                std::string::npos)
          << error.what();
    }
  }
  EXPECT_EQ(parse({"--max-evaluations", "100"}).count("max-evaluations", 1), 100);
  EXPECT_THROW(parse({"--max-evaluations", "99"}).count("max-evaluations", 1), OptionError);
  EXPECT_THROW(parse({"--max-evaluations", "100001"}).count("max-evaluations", 1), OptionError);
  EXPECT_EQ(parse({"--slews", "1e-12", "1e-8"}).numbers("slews").size(), 2u);
  EXPECT_THROW(parse({"--slews", "5e-11", "-5e-11"}).numbers("slews"), OptionError);
  EXPECT_THROW(parse({"--slews", "1.01e-8"}).numbers("slews"), OptionError);
}

TEST(Options, NumberWithoutAStatedRangeIsAProgramError) {
  EXPECT_THROW(parse({"--cell", "3"}).number("cell"), std::logic_error);
  EXPECT_EQ(rangeText(spec.at("vdd")), "0.5 to 5 V");
  EXPECT_EQ(rangeText(spec.at("max-evaluations")), "100 to 100000");
  EXPECT_EQ(rangeText(spec.at("cell")), "");
}

TEST(Options, AbsentOptionIsNamed) {
  try {
    parse({}).get("cell");
    ADD_FAILURE();
  } catch (const OptionError &error) {
    EXPECT_NE(std::string(error.what()).find("--cell is needed"), std::string::npos);
  }
}
