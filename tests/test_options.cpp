#include <gtest/gtest.h>

#include "options.h"

using namespace ixsat;

namespace {

const OptionSpec spec = {{"cell", Arity::One}, {"cells", Arity::Many}, {"vdd", Arity::One},
                         {"refine-only", Arity::Flag}, {"max-evaluations", Arity::One}};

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

TEST(Options, AbsentOptionIsNamed) {
  try {
    parse({}).get("cell");
    ADD_FAILURE();
  } catch (const OptionError &error) {
    EXPECT_NE(std::string(error.what()).find("--cell is needed"), std::string::npos);
  }
}
