#include "session.h"

#include <openssl/evp.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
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
  std::string temporary = path + ".part";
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
                               unsigned roles) {
  std::vector<Point> points;
  int arcNumber = 0;
  for (const auto &entry : arcStates(cell)) {
    std::string base = prefix + std::to_string(arcNumber++);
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

std::vector<Point> leakagePoints(const CellSpec &cell, double vdd) {
  std::vector<Point> points;
  size_t count = cell.inputs.size();
  for (unsigned code = 0; code < (1u << count); ++code) {
    Point point;
    point.kind = PointKind::Leakage;
    point.id = "leak" + std::to_string(code);
    for (size_t bit = 0; bit < count; ++bit) point.levels[cell.inputs[bit]] = (code >> (count - 1 - bit)) & 1u;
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

// The netlist's content enters the key, not its path, so a copy of the project still hits.
std::string sessionKey(const std::string &deck, const std::string &netlistPath, const std::string &modelLibrary) {
  std::string keyDeck = deck;
  for (size_t at = keyDeck.find(netlistPath); at != std::string::npos; at = keyDeck.find(netlistPath, at))
    keyDeck.replace(at, netlistPath.size(), "@NETLIST@");
  return sha256Hex(keyDeck + spiceContentClosure(netlistPath) + spiceContentClosure(modelLibrary) + ngspiceVersion());
}

SessionResult runSession(const std::string &deck, const std::vector<Point> &points, const Kit &kit,
                         const std::string &netlistPath, const std::string &modelLibrary,
                         const std::string &runDir, const std::string &cacheDir) {
  SessionResult result;
  result.key = sessionKey(deck, netlistPath, modelLibrary);
  fs::path entry = fs::path(cacheDir) / result.key;
  fs::path cached = entry / "session.log";

  auto start = std::chrono::steady_clock::now();
  if (fs::exists(cached)) {
    try {
      result.records = parseLog(readFile(cached.string()), points, kit, cached.string());
      result.fromCache = true;
      return result;
    } catch (const RecordError &) {
      fs::remove_all(entry);
    }
  }

  fs::create_directories(runDir);
  std::string deckPath = (fs::path(runDir) / "session.sp").string();
  std::string logPath = (fs::path(runDir) / "session.log").string();
  writeFile(deckPath, deck);
  std::string command = "cd '" + runDir + "' && OMP_NUM_THREADS=1 ngspice -b session.sp > session.log 2>&1";
  int status = std::system(command.c_str());
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::string log = readFile(logPath);
  if (status != 0) throw RecordError(logPath + ": ngspice exited with status " + std::to_string(status));
  result.records = parseLog(log, points, kit, logPath);

  fs::create_directories(entry);
  writeFile((entry / "session.sp").string(), deck);
  writeFile((entry / "records.csv").string(), writeRecordsCsv(result.records));
  writeFile(cached.string(), log);
  return result;
}

}  // namespace ixsat
