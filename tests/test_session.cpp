#include <gtest/gtest.h>

#include <filesystem>

#include "session.h"

using namespace ixsat;
namespace fs = std::filesystem;

namespace {

std::string scratch(const std::string &name) {
  fs::path folder = fs::temp_directory_path() / ("ixsat_session_test_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

}  // namespace

TEST(SessionKey, FollowsContentNotPath) {
  std::string first = scratch("a"), second = scratch("b");
  std::string text = ".subckt cell A Y\n.include \"part.spice\"\n.ends\n";
  for (const auto &folder : {first, second}) {
    writeFile(folder + "/cell.spice", text);
    writeFile(folder + "/part.spice", "R1 A Y 1k\n");
  }
  auto deck = [](const std::string &folder) { return "* deck\n.include \"" + folder + "/cell.spice\"\n.end\n"; };
  std::string models = second + "/part.spice";
  EXPECT_EQ(sessionKey(deck(first), first + "/cell.spice", models),
            sessionKey(deck(second), second + "/cell.spice", models));

  writeFile(second + "/part.spice", "R1 A Y 2k\n");
  EXPECT_NE(sessionKey(deck(first), first + "/cell.spice", first + "/part.spice"),
            sessionKey(deck(second), second + "/cell.spice", first + "/part.spice"));
  EXPECT_NE(sessionKey(deck(first) + "* changed\n", first + "/cell.spice", models),
            sessionKey(deck(first), first + "/cell.spice", models));
}

TEST(SessionKey, MissingIncludedFileFails) {
  std::string folder = scratch("c");
  writeFile(folder + "/cell.spice", ".include \"gone.spice\"\n");
  EXPECT_THROW(sessionKey("* deck\n", folder + "/cell.spice", folder + "/cell.spice"), KitError);
}

TEST(SessionKey, Sha256OfAKnownString) {
  EXPECT_EQ(sha256Hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}
