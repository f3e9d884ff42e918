#include "path_files.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include "deck.h"
#include "files.h"
#include "session.h"

namespace ixsat {

namespace {

std::string number(double value) { return deckNumber(value); }

// Names enter SPEF and SDF unquoted, so a blank, a quote, SDF's brackets, a backslash, SPEF's '*' of
// the name map and ':' of its pin delimiter would each change what the file says.
void checkName(const std::string &name, const std::string &what) {
  if (name.empty()) throw KitError(what + " is empty");
  for (unsigned char c : name)
    if (c <= ' ' || c >= 127 || std::string("\"()*:\\").find(c) != std::string::npos)
      throw KitError(what + " '" + name + "' holds a blank or a character that SPEF or SDF reads as syntax");
}

std::string sdfTimescale(double seconds) {
  static const std::pair<const char *, double> units[] = {{"fs", 1e-15}, {"ps", 1e-12}, {"ns", 1e-9},
                                                           {"us", 1e-6},  {"ms", 1e-3},  {"s", 1}};
  if (std::isfinite(seconds) && seconds > 0)
    for (const auto &[unit, scale] : units)
      for (int multiple : {1, 10, 100})
        if (std::fabs(seconds - multiple * scale) <= 1e-9 * multiple * scale) return std::to_string(multiple) + unit;
  throw KitError("SDF timescale " + number(seconds) + " s is not 1, 10 or 100 of fs, ps, ns, us, ms or s");
}

std::vector<std::string> words(const std::string &line) {
  std::istringstream stream(line);
  std::vector<std::string> tokens;
  for (std::string token; stream >> token;) tokens.push_back(token);
  return tokens;
}

bool readNumber(const std::string &token, double &value) {
  char *end = nullptr;
  value = std::strtod(token.c_str(), &end);
  return end != token.c_str() && *end == '\0' && std::isfinite(value);
}

}  // namespace

std::string writeSpef(const std::string &design, const std::vector<SpefNet> &nets) {
  checkName(design, "SPEF design name");
  if (nets.empty()) throw KitError("SPEF of " + design + ": no net");

  // checks and the name map
  std::map<std::string, int> index;
  std::vector<std::string> mapped;
  auto indexOf = [&](const std::string &name) {
    auto [entry, added] = index.emplace(name, int(mapped.size()) + 1);
    if (added) mapped.push_back(name);
    return "*" + std::to_string(entry->second);
  };
  std::set<std::string> netNames;
  std::map<std::string, char> ports;
  for (const auto &net : nets) {
    checkName(net.name, "SPEF net name");
    if (!netNames.insert(net.name).second) throw KitError("SPEF net " + net.name + " is given twice");
    if (!std::isfinite(net.capacitance) || net.capacitance < 0)
      throw KitError("SPEF net " + net.name + ": capacitance " + number(net.capacitance) + " F is negative or not finite");
    if (net.connections.empty()) throw KitError("SPEF net " + net.name + " has no connection");
    std::set<std::pair<std::string, std::string>> seen;
    indexOf(net.name);
    for (size_t i = 0; i < net.connections.size(); ++i) {
      const auto &connection = net.connections[i];
      checkName(connection.pin, "SPEF pin of net " + net.name);
      if (!connection.instance.empty()) {
        checkName(connection.instance, "SPEF instance of net " + net.name);
        indexOf(connection.instance);
      } else {
        if (!ports.emplace(connection.pin, i == 0 ? 'I' : 'O').second)
          throw KitError("SPEF port " + connection.pin + " is given twice");
        indexOf(connection.pin);
      }
      if (!seen.insert({connection.instance, connection.pin}).second)
        throw KitError("SPEF net " + net.name + " names a connection twice");
    }
  }

  // header
  std::ostringstream out;
  out << "*SPEF \"IEEE 1481-1998\"\n"
      << "*DESIGN \"" << design << "\"\n"
      << "*DATE \"0\"\n"
      << "*VENDOR \"ixsat\"\n"
      << "*PROGRAM \"ixsat\"\n"
      << "*VERSION \"0\"\n"
      << "*DESIGN_FLOW \"PIN_CAP NONE\"\n"
      << "*DIVIDER /\n"
      << "*DELIMITER :\n"
      << "*BUS_DELIMITER [ ]\n"
      << "*T_UNIT 1 PS\n"
      << "*C_UNIT 1 FF\n"
      << "*R_UNIT 1 OHM\n"
      << "*L_UNIT 1 HENRY\n";

  out << "\n*NAME_MAP\n";
  for (size_t i = 0; i < mapped.size(); ++i) out << "*" << i + 1 << " " << mapped[i] << "\n";

  // the grammar wants at least one entry after *PORTS
  if (!ports.empty()) {
    out << "\n*PORTS\n";
    for (const auto &name : mapped)
      if (auto port = ports.find(name); port != ports.end()) out << indexOf(name) << " " << port->second << "\n";
  }

  // nets
  for (const auto &net : nets) {
    std::string femtofarad = number(net.capacitance * 1e15);
    std::vector<std::string> nodes;
    out << "\n*D_NET " << indexOf(net.name) << " " << femtofarad << "\n*CONN\n";
    for (size_t i = 0; i < net.connections.size(); ++i) {
      const auto &connection = net.connections[i];
      bool driver = i == 0;
      if (connection.instance.empty()) {
        nodes.push_back(indexOf(connection.pin));
        out << "*P " << nodes.back() << (driver ? " I" : " O") << "\n";
      } else {
        nodes.push_back(indexOf(connection.instance) + ":" + connection.pin);
        out << "*I " << nodes.back() << (driver ? " O" : " I") << "\n";
      }
    }
    out << "*CAP\n1 " << nodes.front() << " " << femtofarad << "\n";

    // Every load hangs on the driver through 0 ohm. OpenSTA 3.1 leaves a pin that no resistor
    // reaches out of the net's network and then counts that pin's capacitance inside the total.
    if (nodes.size() > 1) {
      out << "*RES\n";
      for (size_t i = 1; i < nodes.size(); ++i) out << i << " " << nodes.front() << " " << nodes[i] << " 0\n";
    }
    out << "*END\n";
  }
  return out.str();
}

std::string writeSdf(const std::string &design, double timescale, const std::vector<SdfPath> &paths) {
  checkName(design, "SDF design name");
  std::string unit = sdfTimescale(timescale);
  if (paths.empty()) throw KitError("SDF of " + design + ": no IOPATH");

  // checks and the cells in order of first use
  std::vector<std::string> instances;
  std::map<std::string, std::string> cellTypes;
  for (const auto &path : paths) {
    checkName(path.instance, "SDF instance");
    checkName(path.cellType, "SDF cell type of " + path.instance);
    checkName(path.from, "SDF pin of " + path.instance);
    checkName(path.to, "SDF pin of " + path.instance);
    if (!std::isfinite(path.rise) || !std::isfinite(path.fall))
      throw KitError("SDF IOPATH " + path.instance + " " + path.from + " " + path.to + ": delay is not finite");
    auto [entry, added] = cellTypes.emplace(path.instance, path.cellType);
    if (added) instances.push_back(path.instance);
    else if (entry->second != path.cellType)
      throw KitError("SDF instance " + path.instance + " is given as " + entry->second + " and as " + path.cellType);
  }

  auto triple = [&](double seconds) {
    std::string value = number(seconds / timescale);
    return "(" + value + ":" + value + ":" + value + ")";
  };

  std::ostringstream out;
  out << "(DELAYFILE\n"
      << "  (SDFVERSION \"3.0\")\n"
      << "  (DESIGN \"" << design << "\")\n"
      << "  (VENDOR \"ixsat\")\n"
      << "  (PROGRAM \"ixsat\")\n"
      << "  (DIVIDER /)\n"
      << "  (TIMESCALE " << unit << ")\n";
  for (const auto &instance : instances) {
    out << "  (CELL\n"
        << "    (CELLTYPE \"" << cellTypes[instance] << "\")\n"
        << "    (INSTANCE " << instance << ")\n"
        << "    (DELAY\n"
        << "      (ABSOLUTE\n";
    for (const auto &path : paths)
      if (path.instance == instance)
        out << "        (IOPATH " << path.from << " " << path.to << " " << triple(path.rise) << " " << triple(path.fall)
            << ")\n";
    out << "      )\n"
        << "    )\n"
        << "  )\n";
  }
  out << ")\n";
  return out.str();
}

PathReport parsePathReport(const std::string &text, const std::string &source) {
  if (text.find_first_not_of(" \t\r\n") == std::string::npos) throw KitError(source + ": empty report");

  static const std::regex pinText(R"(^(\S+) \((\S+)\)$)");
  enum class Place { Before, Header, Table, After } place = Place::Before;
  PathReport report;
  bool arrived = false;
  int tableLine = 0, number = 0;
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    ++number;
    auto tokens = words(line);
    std::string where = source + ":" + std::to_string(number) + ": ";
    if (tokens.empty()) continue;
    if (line.find("No paths found.") != std::string::npos) throw KitError(where + "OpenSTA found no path");

    // around the table
    if (place != Place::Table) {
      if (tokens[0] == "Startpoint:" || tokens[0] == "Endpoint:") {
        if (place != Place::Before) throw KitError(where + "a second path in the report");
        if (tokens.size() < 2) throw KitError(where + "no name after " + tokens[0]);
        (tokens[0] == "Startpoint:" ? report.startpoint : report.endpoint) = tokens[1];
      } else if (place == Place::Before && tokens.size() >= 3 && tokens[tokens.size() - 3] == "Delay" &&
                 tokens[tokens.size() - 2] == "Time" && tokens.back() == "Description") {
        place = Place::Header;
      } else if (place == Place::Header) {
        if (line.find_first_not_of(" -") != std::string::npos) throw KitError(where + "no rule under the table header");
        place = Place::Table;
        tableLine = number;
      }
      continue;
    }

    // numbers, an edge marker and a description
    if (line.find_first_not_of(" -") == std::string::npos) break;
    std::vector<double> values;
    size_t i = 0;
    for (double value; i < tokens.size() && readNumber(tokens[i], value); ++i) values.push_back(value);
    bool marked = i < tokens.size() && (tokens[i] == "^" || tokens[i] == "v");
    std::string description;
    for (size_t k = i + marked; k < tokens.size(); ++k) description += (description.empty() ? "" : " ") + tokens[k];
    std::smatch match;

    if (!marked && values.size() == 1 && description == "data arrival time") {
      report.arrival = values[0];
      arrived = true;
      place = Place::After;
    } else if (!marked && values.empty() && std::regex_match(description, match, pinText) && match[2] == "net") {
      continue;
    } else if (marked && values.size() >= 2 && description == "input external delay") {
      continue;
    } else if (marked && values.size() >= 2 && std::regex_match(description, match, pinText)) {
      report.pins.push_back({match[1], tokens[i] == "^", values[values.size() - 2], values.back()});
    } else {
      throw KitError(where + "cannot read the line '" + line + "' of the path table");
    }
  }

  if (place == Place::Before || place == Place::Header) throw KitError(source + ": no path table in the report");
  if (!arrived) throw KitError(source + ":" + std::to_string(tableLine) + ": path table without data arrival time");
  if (report.pins.empty()) throw KitError(source + ":" + std::to_string(tableLine) + ": path table without a pin");
  return report;
}

// OPENSTA ON A PATH

std::string runPathSta(const std::string &sta, const std::string &script,
                       const std::map<std::string, std::string> &environment, const std::string &logPath, int seconds) {
  if (seconds <= 0) throw KitError("OpenSTA needs a positive time limit");
  const char *path = std::getenv("PATH");
  std::vector<std::string> arguments = {programOnPath("env"), "-i", std::string("PATH=") + (path ? path : "")};
  for (const auto &[name, value] : environment) {
    if (name.empty() || name.find('=') != std::string::npos) throw KitError("'" + name + "' is no variable name");
    arguments.push_back(name + "=" + value);
  }
  for (const auto &argument : {programOnPath("timeout"), std::string("--kill-after=10"), std::to_string(seconds), sta,
                               std::string("-no_init"), std::string("-no_splash"), std::string("-exit"), script})
    arguments.push_back(argument);

  int log = ::open(logPath.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
  if (log < 0) throw KitError("cannot write " + logPath);
  int status = runProgram(arguments, "", log, -1);
  ::close(log);
  std::string text = readFile(logPath);
  // timeout exits 124 when it stopped the program, and 137 when it had to kill it
  if (WIFEXITED(status) && (WEXITSTATUS(status) == 124 || WEXITSTATUS(status) == 137))
    throw KitError("OpenSTA did not finish within " + std::to_string(seconds) + " s; its output is " + logPath);
  if (status != 0) throw KitError("OpenSTA " + exitText(status) + "; its output is " + logPath);
  std::istringstream lines(text);
  bool done = false;
  for (std::string line; std::getline(lines, line);) {
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
      throw KitError("OpenSTA warned: " + line + " (" + logPath + ")");
    if (line == "pathcheck: done") done = true;
  }
  if (!done) throw KitError("OpenSTA stopped before the end of " + script + "; its output is " + logPath);
  return text;
}

}  // namespace ixsat
