#include "session.h"

#include <fcntl.h>
#include <openssl/evp.h>
#include <sys/file.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

namespace ixsat {

namespace fs = std::filesystem;

std::string readFile(const std::string &path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw KitError("cannot read " + path);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

void writeFile(const std::string &path, const std::string &text) {
  fs::path target(path);
  if (target.has_parent_path()) fs::create_directories(target.parent_path());
  std::string temporary = path + ".part" + std::to_string(getpid());
  {
    std::ofstream file(temporary, std::ios::binary);
    if (!file) throw KitError("cannot write " + path);
    file << text;
    if (!file) throw KitError("cannot write " + path);
  }
  fs::rename(temporary, target);
}

// POINTS

std::vector<ArcState> arcStates(const CellSpec &cell) {
  std::vector<ArcState> list;
  for (const auto &arc : cell.combinationalArcs()) {
    const auto &function = cell.output(arc.output).function;
    for (size_t state = 0; state < arc.states.size(); ++state) {
      auto values = arc.states[state].levels;
      values[arc.related] = true;
      list.push_back({arc, state, function.evaluate(values)});
    }
  }
  return list;
}

std::vector<Point> sweepPoints(const CellSpec &cell, const std::vector<double> &slews,
                               const std::vector<double> &loads, double vdd, const std::string &prefix,
                               unsigned roles, const StateFilter &keep) {
  std::vector<Point> points;
  int arcNumber = 0;
  for (const auto &entry : arcStates(cell)) {
    std::string base = prefix + std::to_string(arcNumber++);
    if (keep && !keep(entry)) continue;
    for (size_t i = 0; i < slews.size(); ++i) {
      for (size_t j = 0; j < loads.size(); ++j) {
        Point point;
        point.id = base + "s" + std::to_string(i) + "l" + std::to_string(j);
        point.output = entry.arc.output;
        point.related = entry.arc.related;
        point.state = entry.state;
        point.levels = entry.arc.states[entry.state].levels;
        point.outputRisesFirst = entry.outputRisesFirst;
        point.slew = slews[i];
        point.load = loads[j];
        point.deckLoad = loads[j];
        point.vdd = vdd;
        point.roles = roles;
        if (j > 0) {
          point.neighbour = base + "s" + std::to_string(i) + "l" + std::to_string(j - 1);
          point.stretch = loads[j] / loads[j - 1];
        } else if (i > 0) {
          point.neighbour = base + "s" + std::to_string(i - 1) + "l0";
          point.stretch = slews[i] / slews[i - 1];
        }
        points.push_back(point);
      }
    }
  }
  return points;
}

void checkSideStates(const std::vector<Record> &records, const CellSpec &cell, const std::string &source) {
  auto arcs = cell.combinationalArcs();
  for (const auto &record : records) {
    const auto &p = record.point;
    if (p.kind != PointKind::Transition) continue;
    const Arc *arc = nullptr;
    for (const auto &candidate : arcs)
      if (candidate.related == p.related && candidate.output == p.output) arc = &candidate;
    if (!arc) throw RecordError(source + ": " + p.id + " is no arc of " + cell.name + " (" + p.related + " to " + p.output + ")");
    SideState at{p.levels};
    if (p.state >= arc->states.size() || arc->states[p.state].levels != p.levels)
      throw RecordError(source + ": " + p.id + " holds " + at.label() + ", which is not the sensitising state " +
                        std::to_string(p.state) + " of " + p.related + " to " + p.output);
  }
}

std::vector<Point> inputEnergyPoints(const CellSpec &cell, const std::vector<double> &slews, double load, double vdd,
                                     const std::string &prefix) {
  std::vector<Point> points;
  int number = 0;
  for (const auto &state : stillStates(cell)) {
    for (size_t i = 0; i < slews.size(); ++i) {
      Point point;
      point.kind = PointKind::InputEnergy;
      point.id = prefix + std::to_string(number) + "s" + std::to_string(i);
      point.related = state.pin;
      point.output = cell.outputs.front().name;
      point.levels = state.levels;
      point.outputRisesFirst = state.outputHigh;
      point.slew = slews[i];
      point.load = point.deckLoad = load;
      point.vdd = vdd;
      point.roles = RoleLiberty;
      points.push_back(point);
    }
    ++number;
  }
  return points;
}

std::vector<Point> leakagePoints(const CellSpec &cell, double vdd) {
  std::vector<Point> points;
  for (const auto &levels : sideLevels(cell.inputs, "")) {
    Point point;
    point.kind = PointKind::Leakage;
    point.id = "leak" + std::to_string(points.size());
    point.levels = levels;
    point.vdd = vdd;
    points.push_back(point);
  }
  return points;
}

Grid kitGrid(const Kit &kit, const CellSpec &cell) {
  auto arcs = cell.combinationalArcs();
  if (arcs.empty()) throw KitError(cell.name + " has no combinational arc");
  auto indices = kit.delayIndices(cell.name, arcs.front().output, arcs.front().related);
  Grid grid;
  for (double slew : indices.slew) grid.slew.push_back(slew * kit.header.timeScale);
  for (double load : indices.load) grid.load.push_back(load * kit.header.capacitanceScaleFarad);
  return grid;
}

// CACHE

std::string sha256Hex(const std::string &data) {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  EVP_MD_CTX *context = EVP_MD_CTX_new();
  if (!context || EVP_DigestInit_ex(context, EVP_sha256(), nullptr) != 1 ||
      EVP_DigestUpdate(context, data.data(), data.size()) != 1 ||
      EVP_DigestFinal_ex(context, digest, &length) != 1) {
    EVP_MD_CTX_free(context);
    throw std::runtime_error("SHA-256 failed");
  }
  EVP_MD_CTX_free(context);
  std::string hex;
  char buffer[3];
  for (unsigned int i = 0; i < length; ++i) {
    std::snprintf(buffer, sizeof buffer, "%02x", digest[i]);
    hex += buffer;
  }
  return hex;
}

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

std::string ngspiceVersion() {
  FILE *pipe = popen("ngspice --version 2>&1", "r");
  if (!pipe) throw KitError("ngspice cannot be started");
  std::string text;
  char buffer[256];
  while (fgets(buffer, sizeof buffer, pipe)) text += buffer;
  int status = pclose(pipe);
  if (status != 0 || text.find("ngspice") == std::string::npos)
    throw KitError("ngspice --version failed; is ngspice on PATH?");
  return text;
}

// ngspice reads spinit from SPICE_LIB_DIR, else from the share folder beside its own binary.
std::string systemSpinit() {
  std::vector<fs::path> places;
  if (const char *library = std::getenv("SPICE_LIB_DIR")) places.push_back(fs::path(library) / "scripts" / "spinit");
  if (const char *path = std::getenv("PATH")) {
    std::istringstream folders(path);
    std::string folder;
    while (std::getline(folders, folder, ':')) {
      fs::path binary = fs::path(folder) / "ngspice";
      if (folder.empty() || !fs::exists(binary)) continue;
      places.push_back(fs::canonical(binary).parent_path().parent_path() / "share" / "ngspice" / "scripts" / "spinit");
      break;
    }
  }
  for (const auto &place : places)
    if (fs::exists(place)) return place.string();
  throw KitError("the spinit that ngspice reads was not found (SPICE_LIB_DIR or the share folder beside ngspice)");
}

// The netlist's content enters the key, not its path, so a copy of the project still hits.
std::string sessionKey(const std::string &deck, const std::string &netlistPath, const std::string &modelLibrary) {
  std::string keyDeck = deck;
  for (size_t at = keyDeck.find(netlistPath); at != std::string::npos; at = keyDeck.find(netlistPath, at))
    keyDeck.replace(at, netlistPath.size(), "@NETLIST@");
  return sha256Hex(keyDeck + spiceContentClosure(netlistPath) + spiceContentClosure(modelLibrary) + ngspiceVersion() +
                   "\n#spinit\n" + readFile(systemSpinit()));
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

SessionResult runSession(const std::string &deck, const std::vector<Point> &points, const Kit &kit,
                         const std::string &netlistPath, const std::string &modelLibrary,
                         const std::string &runDir, const std::string &cacheDir) {
  RunFolderLock lock(runDir);
  SessionResult result;
  result.key = sessionKey(deck, netlistPath, modelLibrary);
  fs::path entry = fs::path(cacheDir) / result.key;

  auto start = std::chrono::steady_clock::now();
  if (fs::exists(entry)) {
    try {
      result.records = readCacheEntry(entry.string(), points, kit);
      result.fromCache = true;
      return result;
    } catch (const RecordError &error) {
      std::cerr << error.what() << "\n  simulating again; the entry is replaced\n";
    }
  }

  std::string deckPath = (fs::path(runDir) / "session.sp").string();
  std::string logPath = (fs::path(runDir) / "session.log").string();
  writeFile(deckPath, deck);
  // -n keeps a user's .spiceinit out of the run; spinit is read and is part of the key
  std::string command = "cd '" + runDir + "' && OMP_NUM_THREADS=1 ngspice -n -b session.sp > session.log 2>&1";
  int status = std::system(command.c_str());
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  if (status != 0) throw RecordError("ngspice " + exitText(status) + "; its log is " + logPath);
  std::string log = readFile(logPath);
  result.records = parseLog(log, points, kit, logPath);

  std::string records = writeRecordsCsv(result.records);
  fs::path staging = fs::path(cacheDir) / (result.key + ".part" + std::to_string(getpid()));
  fs::remove_all(staging);
  writeFile((staging / "session.sp").string(), deck);
  writeFile((staging / "session.log").string(), log);
  writeFile((staging / "records.csv").string(), records);
  writeFile((staging / "checksums").string(), checksums(log, records));
  fs::remove_all(entry);
  fs::rename(staging, entry);
  return result;
}

}  // namespace ixsat
