#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include "digest.h"
#include "files.h"
#include "params.h"
#include "thrown.h"

using namespace ixsat;

// The project's reader must give nlohmann's values and types to the last bit, on the whole of
// model/params.json and on every form of a JSON value.
TEST(Json, ReadsAsNlohmannDoes) {
  std::string text = readFile(IXSAT_SOURCE_DIR "/model/params.json");
  EXPECT_EQ(parseJson(text, "params.json").dump(), nlohmann::json::parse(text).dump());

  for (const std::string &valid :
       {std::string("{\"a\": [1, -2, 0, -0, 18446744073709551615, -9223372036854775808, 1e5, 1E+2, -1.5e-3, 0.0]}"),
        std::string("[true, false, null, \"\", \"\\u00e9\\n\\\"\", \"\xc3\xa9\"]"),
        std::string(" \t\r\n{\"b\":{}, \"c\":[]} \n"), std::string("18446744073709551616"),
        std::string("-9223372036854775809"), std::string("2.2250738585072014e-308"),
        std::string("1.7976931348623157e308"), std::string("0.30000000000000004")})
    EXPECT_EQ(parseJson(valid, "valid.json").dump(), nlohmann::json::parse(valid).dump()) << valid;
}

TEST(Json, GarbledTextFails) {
  for (const std::string &garbled :
       {std::string(""), std::string(" "), std::string("{"), std::string("[1,]"), std::string("{\"a\":1,}"),
        std::string("{,}"), std::string("01"), std::string("1."), std::string(".5"), std::string("-"),
        std::string("1e"), std::string("1e+"), std::string("+1"), std::string("NaN"), std::string("Infinity"),
        std::string("\"abc"), std::string("\"a\x01\""), std::string("\"\xff\""), std::string("\"\\x\""),
        std::string("tru"), std::string("nul"), std::string("truex"), std::string("[1 2]"),
        std::string("{\"a\" 1}"), std::string("{1: 2}"), std::string("1e400"), std::string("{} x"),
        std::string("[1]]"), std::string("\f1")}) {
    std::string message = thrown<KitError>([&] { parseJson(garbled, "garbled.json"); });
    EXPECT_TRUE(contains(message, "garbled.json")) << "'" << garbled << "': " << message;
    EXPECT_ANY_THROW(nlohmann::json::parse(garbled)) << "'" << garbled << "' is JSON to nlohmann";
  }
}

TEST(Json, NestingJustPastItsLimitFails) {
  auto nested = [](int depth) { return std::string(depth, '[') + std::string(depth, ']'); };
  EXPECT_NO_THROW(parseJson(nested(65), "deep.json"));
  EXPECT_TRUE(contains(thrown<KitError>([&] { parseJson(nested(66), "deep.json"); }), "nested deeper than 64"));
  EXPECT_TRUE(contains(thrown<KitError>([&] { parseJson(nested(100000), "deep.json"); }), "deep.json"));
}

TEST(Json, KeyTwiceIsRefusedAtAnyDepth) {
  EXPECT_TRUE(contains(thrown<KitError>([] { parseJson("{\"a\":1,\"a\":1}", "twice.json"); }), "\"a\" stands twice"));
  EXPECT_TRUE(contains(thrown<KitError>([] { parseJson("[{\"b\":{\"c\":1,\"c\":2}}]", "twice.json"); }),
                       "\"c\" stands twice"));
  EXPECT_NO_THROW(parseJson("{\"a\":{\"a\":1}}", "once.json"));
}

// Entries found by their brackets stand where the full reader finds them, strings and all.
TEST(Json, EntryPlacesHoldTheEntriesAsWritten) {
  std::string text = readFile(IXSAT_SOURCE_DIR "/model/params.json");
  auto full = nlohmann::json::parse(text);
  auto places = entryPlaces(text, "params.json");
  size_t arcs = 0, parked = 0;
  for (const auto &place : places) {
    auto entry = nlohmann::json::parse(text.substr(place.offset, place.size));
    const auto &list = full.at(place.parked ? "parked" : "arcs");
    size_t &index = place.parked ? parked : arcs;
    ASSERT_LT(index, list.size());
    EXPECT_EQ(entry, list[index]) << place.name;
    ++index;
  }
  EXPECT_EQ(arcs, full.at("arcs").size());
  EXPECT_EQ(parked, full.at("parked").size());

  std::string tricky = "{\"library\":\"a [ { \\\" ] }\",\"arcs\":[{\"arc\":\"x\",\"note\":\"]}\",\"v\":[[1],{\"w\":\"[\"}]}]}";
  auto found = entryPlaces(tricky, "tricky.json");
  ASSERT_EQ(found.size(), 1u);
  EXPECT_EQ(found[0].name, "x");
  EXPECT_EQ(nlohmann::json::parse(tricky.substr(found[0].offset, found[0].size)),
            nlohmann::json::parse(tricky).at("arcs")[0]);
  EXPECT_TRUE(contains(thrown<KitError>([] { entryPlaces("{\"arcs\":[{\"arc\":\"x\",\"v\":[1,[2]}]}", "open.json"); }),
                       "open.json"));
}

TEST(Digest, PartsHashAsTheirJoinedText) {
  EXPECT_EQ(sha256Hex({"ab", "", "cd"}), sha256Hex(std::string("abcd")));
  EXPECT_EQ(sha256Hex(std::string("")), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
  EXPECT_NE(sha256Hex({"ab", "c"}), sha256Hex({"ab", "d"}));
}

TEST(MappedFile, MapsARegularFileAndCountsItAsAnInput) {
  std::string path = ::testing::TempDir() + "ixsat_mapped.txt";
  writeFile(path, "mapped text");
  {
    MappedFile file(path);
    EXPECT_EQ(file.text(), "mapped text");
  }
  EXPECT_TRUE(contains(thrown<KitError>([&] { writeFile(path, "again"); }), "one of this command's inputs"));

  std::string empty = ::testing::TempDir() + "ixsat_mapped_empty.txt";
  writeFile(empty, "");
  EXPECT_EQ(MappedFile(empty).text(), "");
  EXPECT_TRUE(contains(thrown<KitError>([&] { MappedFile file(path + ".absent"); }), ".absent"));
  EXPECT_TRUE(contains(thrown<KitError>([&] { MappedFile file(::testing::TempDir()); }), "not a regular file"));
}
