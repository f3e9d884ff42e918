#include <gtest/gtest.h>

#include <filesystem>

#include <cstdlib>
#include <fstream>
#include <sstream>

#include "cell.h"
#include "captured_session.h"
#include "real_kit.h"
#include "session.h"
#include "thrown.h"

#include <sys/stat.h>
#include <sys/sysmacros.h>
#include <sys/wait.h>
#include <unistd.h>

using namespace ixsat;
namespace fs = std::filesystem;

namespace {

// A fixture file, written past the rules for outputs, which a test may write again after reading it.
void put(const std::string &path, const std::string &text) {
  fs::create_directories(fs::path(path).parent_path());
  std::ofstream file(path, std::ios::binary);
  file << text;
  if (!file) throw std::runtime_error("cannot write the fixture " + path);
}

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
    put(folder + "/cell.spice", text);
    put(folder + "/part.spice", "R1 A Y 1k\n");
  }
  auto deck = [](const std::string &folder) { return "* deck\n.include \"" + folder + "/cell.spice\"\n.end\n"; };
  std::string models = second + "/part.spice";
  EXPECT_EQ(sessionKey(deck(first), first + "/cell.spice", models),
            sessionKey(deck(second), second + "/cell.spice", models));

  put(second + "/part.spice", "R1 A Y 2k\n");
  EXPECT_NE(sessionKey(deck(first), first + "/cell.spice", first + "/part.spice"),
            sessionKey(deck(second), second + "/cell.spice", first + "/part.spice"));
  EXPECT_NE(sessionKey(deck(first) + "* changed\n", first + "/cell.spice", models),
            sessionKey(deck(first), first + "/cell.spice", models));
}

TEST(SessionKey, MissingIncludedFileFails) {
  std::string folder = scratch("c");
  put(folder + "/cell.spice", ".include \"gone.spice\"\n");
  EXPECT_THROW(sessionKey("* deck\n", folder + "/cell.spice", folder + "/cell.spice"), KitError);
}

TEST(SessionKey, Sha256OfAKnownString) {
  EXPECT_EQ(sha256Hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(SessionKey, FollowsTheSystemSpinit) {
  std::string folder = scratch("spinit");
  put(folder + "/cell.spice", "R1 A Y 1k\n");
  const char *before = std::getenv("SPICE_LIB_DIR");
  std::string saved = before ? before : "";
  put(folder + "/lib/scripts/spinit", "* spinit one\n");
  setenv("SPICE_LIB_DIR", (folder + "/lib").c_str(), 1);
  EXPECT_EQ(systemSpinit(), folder + "/lib/scripts/spinit");
  auto first = sessionKey("* deck\n", folder + "/cell.spice", folder + "/cell.spice");
  put(folder + "/lib/scripts/spinit", "* spinit two\n");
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
  put(entry + "/session.log", log);
  put(entry + "/records.csv", records);
  put(entry + "/checksums",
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
  put(entry + "/session.log", log);
  expectEntryRefused(entry, "no longer matches its checksum");
}

TEST(CacheEntry, EditedRecordsAreRefused) {
  std::string entry = cacheEntry("records");
  std::string records = projectText("tests/cases/records/good.csv");
  put(entry + "/records.csv", records + "\n");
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
  put(folder + "/part.spice", "R1 a 0 1k\n");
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
  put(folder + "/part.spice", "R1 a 0 1k\n");
  put(folder + "/blocked", "a file where the cache folder should be\n");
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
  put(folder + "/part.spice", "R1 a 0 1k\n");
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

// Issue 23, cases 3 to 5: an output replaces only a regular file that may be written and that this
// process has not read, and an input is a regular file of a stated size at most.
TEST(WrittenFile, OnlyANewOrWritableRegularFileIsReplaced) {
  std::string folder = scratch("outputs");
  std::string device = folder + "/null_twin";
  ASSERT_EQ(::mknod(device.c_str(), S_IFCHR | 0666, makedev(1, 3)), 0) << "the tests make a device node as root";
  EXPECT_TRUE(contains(thrown<KitError>([&] { writeFile(device, "text\n"); }), "is a device, a FIFO or a socket"));
  struct stat status;
  ASSERT_EQ(::stat(device.c_str(), &status), 0);
  EXPECT_TRUE(S_ISCHR(status.st_mode));

  std::string fifo = folder + "/fifo";
  ASSERT_EQ(::mkfifo(fifo.c_str(), 0644), 0);
  EXPECT_TRUE(contains(thrown<KitError>([&] { writeFile(fifo, "text\n"); }), "is a device, a FIFO or a socket"));

  std::string locked = folder + "/locked.csv";
  put(locked, "old\n");
  fs::permissions(locked, fs::perms::owner_read | fs::perms::group_read | fs::perms::others_read);
  EXPECT_TRUE(contains(thrown<KitError>([&] { writeFile(locked, "new\n"); }), "is read-only"));

  std::string plain = folder + "/plain.csv", link = folder + "/link.csv";
  put(plain, "old\n");
  fs::create_symlink(plain, link);
  EXPECT_TRUE(contains(thrown<KitError>([&] { writeFile(link, "new\n"); }), "is a link"));
  writeFile(plain, "new\n");
  std::ifstream check(plain);
  std::string line;
  std::getline(check, line);
  EXPECT_EQ(line, "new");
}

TEST(WrittenFile, AnInputIsNeverAnOutput) {
  std::string folder = scratch("input_output");
  put(folder + "/questions.csv", "cell,pin\n");
  readFile(folder + "/questions.csv");
  EXPECT_TRUE(contains(thrown<KitError>([&] { writeFile(folder + "/questions.csv", "answers\n"); }),
                       "is one of this command's inputs"));
  fs::create_directories(folder + "/sub");
  EXPECT_THROW(writeFile(folder + "/sub/../questions.csv", "answers\n"), KitError);
  writeFile(folder + "/answers.csv", "answers\n");
}

TEST(ReadFile, DevicesFifosAndHugeFilesAreRefused) {
  EXPECT_TRUE(contains(thrown<KitError>([] { readFile("/dev/zero"); }), "/dev/zero: it is not a regular file"));
  std::string folder = scratch("inputs");
  fs::create_symlink("/dev/zero", folder + "/zero.json");
  EXPECT_TRUE(contains(thrown<KitError>([&] { readFile(folder + "/zero.json", "parameter file"); }),
                       "parameter file " + folder + "/zero.json: it is not a regular file"));
  std::string fifo = folder + "/fifo.csv";
  ASSERT_EQ(::mkfifo(fifo.c_str(), 0644), 0);
  EXPECT_TRUE(contains(thrown<KitError>([&] { readFile(fifo); }), "not a regular file"));
  std::string huge = folder + "/huge.csv";
  put(huge, "");
  fs::resize_file(huge, static_cast<uintmax_t>(maxInputBytes) + 1);
  EXPECT_TRUE(contains(thrown<KitError>([&] { readFile(huge); }), "more than the"));
  fs::resize_file(huge, 16);
  EXPECT_EQ(readFile(huge).size(), 16u);
  EXPECT_TRUE(contains(thrown<KitError>([&] { readFile(folder + "/missing.csv"); }), "cannot read"));
}

// Issue 23, case 9: after kill -9 a session's staging folder stayed in the cache for good.
TEST(CacheEntry, StagingFolderOfAGoneSessionIsRemoved) {
  std::string cache = scratch("staging");
  std::string key(64, 'a');
  // a process that has ended, and this process, which lives
  pid_t child = fork();
  if (child == 0) _exit(0);
  ASSERT_GT(child, 0);
  waitpid(child, nullptr, 0);
  std::string gone = cache + "/" + key + ".part" + std::to_string(child);
  std::string living = cache + "/" + key + ".part" + std::to_string(getpid());
  std::string other = cache + "/" + key + ".partx";
  for (const auto &folder : {gone, living, other}) put(folder + "/session.sp", "* deck\n");
  auto removed = removeAbandonedStaging(cache);
  ASSERT_EQ(removed.size(), 1u);
  EXPECT_EQ(removed[0], gone);
  EXPECT_FALSE(fs::exists(gone));
  EXPECT_TRUE(fs::exists(living));
  EXPECT_TRUE(fs::exists(other));
  EXPECT_TRUE(removeAbandonedStaging(cache + "/missing").empty());
}
