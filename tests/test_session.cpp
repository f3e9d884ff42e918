#include <gtest/gtest.h>

#include <filesystem>

#include <cstdlib>
#include <fstream>
#include <sstream>

#include "cell.h"
#include "captured_session.h"
#include "real_kit.h"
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

TEST(SessionKey, FollowsTheSystemSpinit) {
  std::string folder = scratch("spinit");
  writeFile(folder + "/cell.spice", "R1 A Y 1k\n");
  const char *before = std::getenv("SPICE_LIB_DIR");
  std::string saved = before ? before : "";
  writeFile(folder + "/lib/scripts/spinit", "* spinit one\n");
  setenv("SPICE_LIB_DIR", (folder + "/lib").c_str(), 1);
  EXPECT_EQ(systemSpinit(), folder + "/lib/scripts/spinit");
  auto first = sessionKey("* deck\n", folder + "/cell.spice", folder + "/cell.spice");
  writeFile(folder + "/lib/scripts/spinit", "* spinit two\n");
  auto second = sessionKey("* deck\n", folder + "/cell.spice", folder + "/cell.spice");
  if (before) setenv("SPICE_LIB_DIR", saved.c_str(), 1);
  else unsetenv("SPICE_LIB_DIR");
  EXPECT_NE(first, second);
}

TEST(RunFolder, SecondSessionFailsAtOnce) {
  std::string folder = scratch("lock");
  {
    RunFolderLock first(folder);
    try {
      RunFolderLock second(folder);
      ADD_FAILURE() << "two sessions held one run folder";
    } catch (const RecordError &error) {
      EXPECT_NE(std::string(error.what()).find("in use by another session"), std::string::npos) << error.what();
    }
  }
  EXPECT_NO_THROW(RunFolderLock again(folder));
}

TEST(Ngspice, ExitStatusInWords) {
  EXPECT_EQ(exitText(35072), "exited with code 137");
  EXPECT_EQ(exitText(9), "was killed by signal 9");
  EXPECT_EQ(exitText(-1), "could not be started");
}

// CACHE ENTRIES

namespace {

// An entry laid out as runSession writes it, from the captured session.
std::string cacheEntry(const std::string &name) {
  std::string entry = scratch(name);
  std::string log = projectText("tests/fixtures/ngspice/inv_8_small.log");
  std::string records = writeRecordsCsv(parseLog(log, smallSession(), realKit(), "captured"));
  writeFile(entry + "/session.log", log);
  writeFile(entry + "/records.csv", records);
  writeFile(entry + "/checksums",
            "session.log " + sha256Hex(log) + "\nrecords.csv " + sha256Hex(records) + "\n");
  return entry;
}

void expectEntryRefused(const std::string &entry, const std::string &phrase) {
  try {
    readCacheEntry(entry, smallSession(), realKit());
    ADD_FAILURE() << entry << " was served";
  } catch (const RecordError &error) {
    EXPECT_NE(std::string(error.what()).find(phrase), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find(entry), std::string::npos) << "the entry is not named";
  }
}

}  // namespace

TEST(CacheEntry, IntactEntryIsServed) {
  auto records = readCacheEntry(cacheEntry("intact"), smallSession(), realKit());
  EXPECT_EQ(records.size(), 6u);
}

TEST(CacheEntry, EditedLogIsRefused) {
  std::string entry = cacheEntry("edited");
  std::string log = projectText("tests/fixtures/ngspice/inv_8_small.log");
  size_t at = log.find("d_r=1.09493E-11");
  ASSERT_NE(at, std::string::npos);
  log.replace(at, 15, "d_r=1.19493E-11");
  writeFile(entry + "/session.log", log);
  expectEntryRefused(entry, "no longer matches its checksum");
}

TEST(CacheEntry, EditedRecordsAreRefused) {
  std::string entry = cacheEntry("records");
  std::string records = projectText("tests/cases/records/good.csv");
  writeFile(entry + "/records.csv", records + "\n");
  expectEntryRefused(entry, "no longer matches its checksum");
}

TEST(CacheEntry, EntryWithoutChecksumsIsRefused) {
  std::string entry = cacheEntry("bare");
  std::filesystem::remove(entry + "/checksums");
  expectEntryRefused(entry, "has no checksums");
}

// RUNNING NGSPICE

namespace {

// A session of one operating point and no records, with nothing from the kit.
const char *tinyDeck =
    "* tiny session\n"
    "V1 a 0 1\n"
    "R1 a 0 1k\n"
    ".control\n"
    "echo \"session begin tiny\"\n"
    "op\n"
    "echo \"session end tiny\"\n"
    "quit\n"
    ".endc\n"
    ".end\n";

// Sets PATH for one scope.
class PathScope {
 public:
  explicit PathScope(const std::string &path) {
    const char *old = std::getenv("PATH");
    saved_ = old ? old : "";
    setenv("PATH", path.c_str(), 1);
  }
  ~PathScope() { setenv("PATH", saved_.c_str(), 1); }

 private:
  std::string saved_;
};

}  // namespace

// Issue 13, case 6: the run folder was pasted into sh -c, so a quote in it ran the rest.
TEST(Ngspice, RunFolderWithQuotesIsNotAShellCommand) {
  std::string folder = scratch("quotes");
  writeFile(folder + "/part.spice", "R1 a 0 1k\n");
  std::string run = folder + "/a';echo INJECTED>injected.txt;'b";
  auto result = runSession(tinyDeck, {}, realKit(), folder + "/part.spice", folder + "/part.spice", run,
                           folder + "/cache");
  EXPECT_TRUE(result.records.empty());
  EXPECT_TRUE(fs::exists(run + "/session.log"));
  EXPECT_FALSE(fs::exists("injected.txt"));
  EXPECT_FALSE(fs::exists(folder + "/injected.txt"));
  EXPECT_FALSE(fs::exists(run + "/injected.txt"));
  EXPECT_TRUE(fs::exists(folder + "/cache/" + result.key + "/records.csv"));
}

// Issue 13, case 8: a cache folder that could not be written lost the whole session.
TEST(Ngspice, CacheThatCannotBeWrittenFailsBeforeSimulating) {
  std::string folder = scratch("cache_blocked");
  writeFile(folder + "/part.spice", "R1 a 0 1k\n");
  writeFile(folder + "/blocked", "a file where the cache folder should be\n");
  try {
    runSession(tinyDeck, {}, realKit(), folder + "/part.spice", folder + "/part.spice", folder + "/run",
               folder + "/blocked/cache");
    ADD_FAILURE() << "the session ran without a cache";
  } catch (const RecordError &error) {
    EXPECT_NE(std::string(error.what()).find("cannot be written"), std::string::npos) << error.what();
  }
  EXPECT_FALSE(fs::exists(folder + "/run/session.log"));
}

// Issue 13, case 11: ngspice missing from PATH was reported as a missing spinit.
TEST(Ngspice, MissingFromPathIsNamed) {
  std::string folder = scratch("no_ngspice");
  writeFile(folder + "/part.spice", "R1 a 0 1k\n");
  PathScope path(folder);
  try {
    sessionKey("* deck\n", folder + "/part.spice", folder + "/part.spice");
    ADD_FAILURE() << "a key without ngspice";
  } catch (const KitError &error) {
    EXPECT_NE(std::string(error.what()).find("ngspice is not on PATH"), std::string::npos) << error.what();
  }
}

// Issue 13, case 11: a PATH folder that cannot be searched stopped a run that had ngspice later on
// PATH. The tests run as root, which searches any folder, so a name too long to look up stands in.
TEST(Ngspice, FolderThatCannotBeSearchedIsPassedOver) {
  std::string found = ngspiceBinary();
  std::string unusable = "/" + std::string(5000, 'x');
  PathScope path(unusable + ":" + fs::path(found).parent_path().string());
  EXPECT_EQ(ngspiceBinary(), found);
}

// Issue 13, case 11: --out naming a folder left a .part file behind.
TEST(WrittenFile, FolderAsTargetFailsAndLeavesNothing) {
  std::string folder = scratch("target_folder");
  fs::create_directories(folder + "/answers.csv");
  EXPECT_THROW(writeFile(folder + "/answers.csv", "text\n"), KitError);
  size_t entries = 0;
  for (const auto &entry : fs::directory_iterator(folder)) entries += entry.path().filename() == "answers.csv" ? 0 : 1;
  EXPECT_EQ(entries, 0u);
  writeFile(folder + "/plain.csv", "text\n");
  EXPECT_EQ(readFile(folder + "/plain.csv"), "text\n");
}
