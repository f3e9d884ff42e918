#include "session.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/file.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>

namespace ixsat {

namespace fs = std::filesystem;

// CACHE

namespace {

void closure(const fs::path &path, std::set<std::string> &seen, std::string &content) {
  std::string key = fs::weakly_canonical(path).string();
  if (seen.count(key)) return;
  seen.insert(key);
  std::string text = readFile(path.string());
  content += "\n#file " + path.filename().string() + "\n" + text;
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string keyword, target;
    words >> keyword;
    for (auto &c : keyword) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (keyword != ".include" && keyword != ".lib" && keyword != ".inc") continue;
    if (!(words >> target)) continue;
    if (target.size() >= 2 && (target.front() == '"' || target.front() == '\''))
      target = target.substr(1, target.size() - 2);
    // a .lib line with one word opens a section of this file
    std::string section;
    if (keyword == ".lib" && !(words >> section)) continue;
    fs::path next = fs::path(target).is_absolute() ? fs::path(target) : path.parent_path() / target;
    if (!fs::exists(next)) throw KitError(path.string() + " includes missing file " + target);
    closure(next, seen, content);
  }
}

}  // namespace

std::string spiceContentClosure(const std::string &path) {
  std::set<std::string> seen;
  std::string content;
  closure(fs::path(path), seen, content);
  return content;
}

std::string programOnPath(const std::string &name) {
  const char *path = std::getenv("PATH");
  std::istringstream folders(path ? path : "");
  std::string folder;
  while (std::getline(folders, folder, ':')) {
    if (folder.empty()) continue;
    // a folder that cannot be searched is passed over, as the shell passes over it
    std::error_code error;
    fs::path binary = fs::path(folder) / name;
    if (!fs::is_regular_file(binary, error) || ::access(binary.c_str(), X_OK) != 0) continue;
    return binary.string();
  }
  throw KitError(name + " is not on PATH");
}

std::string ngspiceBinary() { return programOnPath("ngspice"); }

int runProgram(const std::vector<std::string> &arguments, const std::string &folder, int output, int keep) {
  std::vector<char *> argv;
  for (const auto &argument : arguments) argv.push_back(const_cast<char *>(argument.c_str()));
  argv.push_back(nullptr);
  pid_t parent = getpid();
  pid_t child = fork();
  if (child < 0) return -1;
  if (child == 0) {
    // ngspice must not outlive a session that is killed, and holds the run folder's lock while it lives
    prctl(PR_SET_PDEATHSIG, SIGKILL);
    if (getppid() != parent) _exit(127);
    if (keep >= 0) fcntl(keep, F_SETFD, 0);
    if (!folder.empty() && chdir(folder.c_str()) != 0) _exit(127);
    if (output >= 0 && (dup2(output, 1) < 0 || dup2(output, 2) < 0)) _exit(127);
    setenv("OMP_NUM_THREADS", "1", 1);
    execv(argv[0], argv.data());
    _exit(127);
  }
  int status = 0;
  while (waitpid(child, &status, 0) < 0)
    if (errno != EINTR) return -1;
  return status;
}

std::string ngspiceVersion() {
  std::string binary = ngspiceBinary();
  int ends[2];
  if (pipe2(ends, O_CLOEXEC) != 0) throw KitError("ngspice --version: no pipe");
  // the version text is far smaller than the pipe, so the child never waits on it
  int status = runProgram({binary, "--version"}, "", ends[1], -1);
  close(ends[1]);
  std::string text;
  char buffer[256];
  for (ssize_t count; (count = read(ends[0], buffer, sizeof buffer)) != 0;) {
    if (count > 0) text.append(buffer, static_cast<size_t>(count));
    else if (errno != EINTR) break;
  }
  close(ends[0]);
  if (status != 0 || text.find("ngspice") == std::string::npos)
    throw KitError(binary + " --version " + exitText(status));
  return text;
}

// ngspice reads spinit from SPICE_LIB_DIR, else from the share folder beside its own binary.
std::string systemSpinit() {
  std::vector<fs::path> places;
  if (const char *library = std::getenv("SPICE_LIB_DIR")) places.push_back(fs::path(library) / "scripts" / "spinit");
  places.push_back(fs::canonical(ngspiceBinary()).parent_path().parent_path() / "share" / "ngspice" / "scripts" /
                   "spinit");
  for (const auto &place : places)
    if (fs::exists(place)) return place.string();
  throw KitError("the spinit that ngspice reads was not found (SPICE_LIB_DIR or the share folder beside ngspice)");
}

// The netlist's content enters the key, not its path, so a copy of the project still hits.
std::string sessionKey(const std::string &deck, const std::string &netlistPath, const std::string &modelLibrary) {
  std::string keyDeck = deck;
  for (size_t at = keyDeck.find(netlistPath); at != std::string::npos; at = keyDeck.find(netlistPath, at))
    keyDeck.replace(at, netlistPath.size(), "@NETLIST@");
  std::string version = ngspiceVersion();
  std::string spinit = readFile(systemSpinit());
  return sha256Hex(keyDeck + spiceContentClosure(netlistPath) + spiceContentClosure(modelLibrary) + version +
                   "\n#spinit\n" + spinit);
}

// RUN FOLDER LOCK

RunFolderLock::RunFolderLock(const std::string &runDir) : path_((fs::path(runDir) / "session.lock").string()) {
  fs::create_directories(runDir);
  descriptor_ = ::open(path_.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
  if (descriptor_ < 0) throw RecordError("cannot open the lock " + path_);
  if (::flock(descriptor_, LOCK_EX | LOCK_NB) != 0) {
    ::close(descriptor_);
    throw RecordError("run folder " + runDir + " is in use by another session (" + path_ + " is locked)");
  }
}

RunFolderLock::~RunFolderLock() {
  ::flock(descriptor_, LOCK_UN);
  ::close(descriptor_);
}

// CACHE ENTRIES

namespace {

std::string checksums(const std::string &log, const std::string &records) {
  return "session.log " + sha256Hex(log) + "\nrecords.csv " + sha256Hex(records) + "\n";
}

}  // namespace

std::string exitText(int status) {
  if (status == -1) return "could not be started";
  if (WIFSIGNALED(status)) return "was killed by signal " + std::to_string(WTERMSIG(status));
  if (WIFEXITED(status)) return "exited with code " + std::to_string(WEXITSTATUS(status));
  return "ended with wait status " + std::to_string(status);
}

std::vector<Record> readCacheEntry(const std::string &entry, const std::vector<Point> &points, const Kit &kit) {
  fs::path folder(entry);
  for (const char *name : {"session.log", "records.csv", "checksums"})
    if (!fs::exists(folder / name)) throw RecordError("cache entry " + entry + " has no " + name);
  std::string log = readFile((folder / "session.log").string());
  std::string records = readFile((folder / "records.csv").string());
  if (readFile((folder / "checksums").string()) != checksums(log, records))
    throw RecordError("cache entry " + entry + ": session.log or records.csv no longer matches its checksum");
  auto parsed = parseLog(log, points, kit, (folder / "session.log").string());
  if (writeRecordsCsv(parsed) != records)
    throw RecordError("cache entry " + entry + ": records.csv differs from its own session.log");
  return parsed;
}

std::vector<std::string> removeAbandonedStaging(const std::string &cacheDir) {
  static const std::regex staging(R"([0-9a-f]{64}\.part([0-9]+))");
  std::vector<std::string> removed;
  std::error_code error;
  if (!fs::is_directory(cacheDir, error)) return removed;
  for (const auto &item : fs::directory_iterator(cacheDir, error)) {
    std::smatch match;
    std::string name = item.path().filename().string();
    if (!std::regex_match(name, match, staging)) continue;
    long pid = std::strtol(match[1].str().c_str(), nullptr, 10);
    // a process that still lives, or one this process may not signal, keeps its folder
    if (pid <= 0 || ::kill(static_cast<pid_t>(pid), 0) == 0 || errno != ESRCH) continue;
    std::error_code ignored;
    fs::remove_all(item.path(), ignored);
    if (ignored) continue;
    std::cerr << "removed " << item.path().string() << ", the staging folder of a session that is gone\n";
    removed.push_back(item.path().string());
  }
  return removed;
}

SessionResult runSession(const std::string &deck, const std::vector<Point> &points, const Kit &kit,
                         const std::string &netlistPath, const std::string &modelLibrary,
                         const std::string &runDir, const std::string &cacheDir) {
  RunFolderLock lock(runDir);
  SessionResult result;
  result.key = sessionKey(deck, netlistPath, modelLibrary);
  fs::path entry = fs::path(cacheDir) / result.key;

  auto start = std::chrono::steady_clock::now();
  removeAbandonedStaging(cacheDir);
  std::error_code missing;
  if (fs::exists(entry, missing)) {
    // any entry that cannot be read is simulated again, whatever stands in the way
    try {
      result.records = readCacheEntry(entry.string(), points, kit);
      result.fromCache = true;
      return result;
    } catch (const std::exception &error) {
      std::cerr << "cache entry " << entry.string() << " cannot be used: " << error.what()
                << "\n  simulating again; the entry is replaced\n";
    }
  }

  // the cache must take the entry before ngspice runs, or a long session would be lost
  fs::path staging = fs::path(cacheDir) / (result.key + ".part" + std::to_string(getpid()));
  try {
    fs::remove_all(staging);
    writeFile((staging / "session.sp").string(), deck);
  } catch (const std::exception &error) {
    throw RecordError("the cache folder " + cacheDir + " cannot be written (" + error.what() +
                      "), so nothing was simulated");
  }

  std::string logPath = (fs::path(runDir) / "session.log").string();
  std::string text;
  try {
    writeFile((fs::path(runDir) / "session.sp").string(), deck);
    int log = ::open(logPath.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    if (log < 0) throw RecordError("cannot write " + logPath);
    // -n keeps a user's .spiceinit out of the run; spinit is read and is part of the key
    int status = runProgram({ngspiceBinary(), "-n", "-b", "session.sp"}, runDir, log, lock.descriptor());
    ::close(log);
    result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    if (status != 0) throw RecordError("ngspice " + exitText(status) + "; its log is " + logPath);
    text = readFile(logPath);
    result.records = parseLog(text, points, kit, logPath);
  } catch (...) {
    std::error_code ignored;
    fs::remove_all(staging, ignored);
    throw;
  }

  std::string records = writeRecordsCsv(result.records);
  try {
    writeFile((staging / "session.log").string(), text);
    writeFile((staging / "records.csv").string(), records);
    writeFile((staging / "checksums").string(), checksums(text, records));
    fs::remove_all(entry);
    fs::rename(staging, entry);
  } catch (const std::exception &error) {
    std::cerr << "the session's records were not cached in " << cacheDir << ": " << error.what() << "\n";
  }
  return result;
}

std::string runHandDeck(const std::string &deck, const std::string &runDir) {
  fs::create_directories(runDir);
  RunFolderLock lock(runDir);
  std::string logPath = (fs::path(runDir) / "hand.log").string();
  writeFile((fs::path(runDir) / "hand.sp").string(), deck);
  int log = ::open(logPath.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
  if (log < 0) throw RecordError("cannot write " + logPath);
  int status = runProgram({ngspiceBinary(), "-n", "-b", "hand.sp"}, runDir, log, lock.descriptor());
  ::close(log);
  if (status != 0) throw RecordError("ngspice " + exitText(status) + "; its log is " + logPath);
  return readFile(logPath);
}

}  // namespace ixsat
