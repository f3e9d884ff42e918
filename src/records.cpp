#include "records.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>

namespace ixsat {

double Record::field(const std::string &name) const {
  auto found = fields.find(name);
  if (found == fields.end()) throw RecordError(point.id + ": no field " + name);
  return found->second;
}

const std::vector<double> &Record::sweep(const std::string &name) const {
  auto found = series.find(name);
  if (found == series.end()) throw RecordError(point.id + ": no series " + name);
  return found->second;
}

bool parseNumber(const std::string &text, double &value) {
  if (text.empty()) return false;
  char *end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end != text.c_str() && *end == '\0' && std::isfinite(value);
}

bool isFailureLine(const std::string &line) {
  static const std::regex pattern(
      R"(error|fail|abort|too small|singular|no such|not found|unknown|cannot|can't|invalid|nan\b)",
      std::regex::icase);
  return std::regex_search(line, pattern);
}

namespace {

const std::vector<std::string> transitionFields = {
    "cload", "vdd",  "sin_r", "sin_f", "last",  "tstop", "d_r",  "d_f",  "s_r",  "s_f",    "q_r", "q_f",
    "qg_r",  "qg_f", "il_r",  "il_f",  "pk_r",  "pk_f",  "qin_r", "qin_f", "vo_r", "vo_f",  "qc_r", "qc_f",
    "pc_r",  "pc_f", "window", "t0",   "t1"};
const std::vector<std::string> inputEnergyFields = {"cload", "vdd", "sin_r", "sin_f", "last", "tstop", "q_r",
                                                    "q_f",   "vo_r", "vo_f", "window", "t0",  "t1"};
const std::vector<std::string> pinChargeFields = {"vdd", "q_r", "q_f", "vp_r", "vp_f", "last", "tstop"};
const std::vector<std::string> enableFields = {"cload", "vdd", "sin", "last", "tstop",  "d",  "s",  "vz0", "q",
                                               "il",    "qin", "qc",  "pc",   "vo",     "window", "te"};
const std::vector<std::string> disableFields = {"cload", "vdd", "rp", "sin", "last", "tstop", "d", "s",
                                                "v0",    "q",   "qin", "te"};

std::string kindText(PointKind kind) {
  switch (kind) {
    case PointKind::Transition: return "transition";
    case PointKind::InputEnergy: return "input_energy";
    case PointKind::Leakage: return "leakage";
    case PointKind::PinCharge: return "pin_charge";
    case PointKind::Parked: return "parked";
    case PointKind::ParkedHalf: return "parked_half";
    case PointKind::ParkedLevel: return "parked_level";
    case PointKind::OutputCharge: return "output_charge";
    case PointKind::Enable: return "enable";
    case PointKind::Disable: return "disable";
  }
  return "";
}

PointKind parseKind(const std::string &text, const std::string &where) {
  if (text == "transition") return PointKind::Transition;
  if (text == "leakage") return PointKind::Leakage;
  if (text == "pin_charge") return PointKind::PinCharge;
  if (text == "input_energy") return PointKind::InputEnergy;
  if (text == "parked") return PointKind::Parked;
  if (text == "parked_half") return PointKind::ParkedHalf;
  if (text == "parked_level") return PointKind::ParkedLevel;
  if (text == "output_charge") return PointKind::OutputCharge;
  if (text == "enable") return PointKind::Enable;
  if (text == "disable") return PointKind::Disable;
  throw RecordError(where + ": unknown point kind " + text);
}

std::string number(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

bool off(double got, double want, double tolerance) { return !(std::fabs(got - want) <= tolerance); }

std::string readBackText(const std::string &what, double got, double want) {
  return what + " reads back " + number(got) + ", asked " + number(want);
}

// What a parked point reads back: the supply and the side levels, the sweep's first and last
// level and its count, and a peak that is the sweep's own. Empty when all match.
std::string parkedReadBack(const Record &record, const ReadBack &readBack) {
  const Point &point = record.point;
  const auto &f = record.fields;
  if (off(f.at("vdd"), point.vdd, readBack.supplyAbsolute)) return readBackText("VPWR", f.at("vdd"), point.vdd);
  for (const auto &[pin, level] : point.levels)
    if (off(f.at("v_" + pin), level ? point.vdd : 0, readBack.supplyAbsolute))
      return readBackText(pin, f.at("v_" + pin), level ? point.vdd : 0);
  if (point.kind == PointKind::ParkedLevel) {
    double want = point.level * point.vdd;
    return off(f.at("lv"), want, readBack.supplyAbsolute) ? readBackText(point.related, f.at("lv"), want) : "";
  }

  const auto &current = record.sweep("ipwr");
  double step = point.vdd / point.steps, tolerance = readBack.levelRelative * point.vdd;
  bool full = point.kind == PointKind::Parked;
  double count = full ? point.steps + 1 : 2 * point.halfSteps;
  if (off(f.at("n"), count, 0.5)) return readBackText("sweep count", f.at("n"), count);
  if (off(static_cast<double>(current.size()), count, 0.5)) return readBackText("series length", current.size(), count);
  for (double value : current)
    if (!std::isfinite(value)) return "has a sweep value that is not finite";
  if (full) {
    if (off(f.at("first"), 0, tolerance)) return readBackText("first level", f.at("first"), 0);
    if (off(f.at("last"), point.vdd, tolerance)) return readBackText("last level", f.at("last"), point.vdd);
    double peak = *std::max_element(current.begin(), current.end());
    // the series is printed to six digits, the measure in full
    if (off(f.at("ipk"), peak, 1e-5 * std::fabs(peak))) return readBackText("peak", f.at("ipk"), peak);
    if (f.at("lpk") < -tolerance || f.at("lpk") > point.vdd + tolerance) return readBackText("peak level", f.at("lpk"), 0);
    return "";
  }
  double span = (count - 1) * step;
  if (off(f.at("last") - f.at("first"), span, tolerance)) return readBackText("half-step span", f.at("last") - f.at("first"), span);
  if (f.at("first") < 0.5 * step - tolerance || f.at("last") > point.vdd - 0.5 * step + tolerance)
    return readBackText("half-step sweep end", f.at("last"), point.vdd - 0.5 * step);
  return "";
}

// What an enable or disable point reads back: the supply, the deck capacitor and the input slew,
// and for an enable the output at its old rail when the edge begins and at its new one at the
// end, for a disable the deck's pull resistor. Empty when all match.
std::string threeStateReadBack(const Record &record, const KitHeader &header, const ReadBack &readBack) {
  const Point &point = record.point;
  const auto &f = record.fields;
  if (off(f.at("vdd"), point.vdd, readBack.supplyAbsolute)) return readBackText("VPWR", f.at("vdd"), point.vdd);
  if (off(f.at("last"), f.at("tstop"), readBack.stopRelative * f.at("tstop")))
    return readBackText("last time point", f.at("last"), f.at("tstop"));
  if (off(f.at("cload"), point.deckLoad, readBack.loadRelative * std::max(point.deckLoad, 1e-18)))
    return readBackText("load", f.at("cload"), point.deckLoad);

  // an active-low enable, as TE_B: it rises to disable
  bool pinRises = point.kind == PointKind::Disable;
  double lower = (pinRises ? header.slewLowerRise : header.slewLowerFall) / 100;
  double upper = (pinRises ? header.slewUpperRise : header.slewUpperFall) / 100;
  double slew = waveformSlew(header.driverWaveform, header.timeScale, point.slew, lower, upper);
  if (off(f.at("sin"), slew, std::max(readBack.slewRelative * slew, readBack.slewAbsolute)))
    return readBackText("input slew", f.at("sin"), slew);

  if (point.kind == PointKind::Disable) {
    if (off(f.at("rp"), point.resistance, readBack.stopRelative * point.resistance))
      return readBackText("pull resistor", f.at("rp"), point.resistance);
    if (!(f.at("s") > 0)) return readBackText("transition", f.at("s"), 1);
    return "";
  }
  double oldRail = point.outputRisesFirst ? 0 : point.vdd, newRail = point.vdd - oldRail;
  if (off(f.at("vz0"), oldRail, readBack.settledFraction * point.vdd))
    return readBackText("output when the enable begins", f.at("vz0"), oldRail);
  if (off(f.at("vo"), newRail, readBack.settledFraction * point.vdd)) return readBackText("output at the end", f.at("vo"), newRail);
  if (!(f.at("s") > 0)) return readBackText("transition", f.at("s"), 1);
  return "";
}

}  // namespace

std::vector<std::string> requiredFields(const Point &point) {
  switch (point.kind) {
    case PointKind::Transition: return transitionFields;
    case PointKind::InputEnergy: return inputEnergyFields;
    case PointKind::PinCharge:
    case PointKind::OutputCharge: return pinChargeFields;
    case PointKind::Enable: return enableFields;
    case PointKind::Disable: return disableFields;
    case PointKind::Leakage: {
      std::vector<std::string> names = {"vdd", "il", "ib"};
      for (const auto &[pin, level] : point.levels) names.push_back("v_" + pin);
      return names;
    }
    case PointKind::Parked:
    case PointKind::ParkedHalf:
    case PointKind::ParkedLevel: {
      std::vector<std::string> names = {"vdd"};
      if (point.kind == PointKind::ParkedLevel) names.insert(names.end(), {"lv", "il"});
      else names.insert(names.end(), {"n", "first", "last"});
      if (point.kind == PointKind::Parked) names.insert(names.end(), {"ipk", "lpk"});
      for (const auto &[pin, level] : point.levels) names.push_back("v_" + pin);
      return names;
    }
  }
  return {};
}

std::vector<std::string> requiredSeries(const Point &point) {
  if (point.kind == PointKind::Parked || point.kind == PointKind::ParkedHalf) return {"ipwr"};
  return {};
}

std::vector<Record> parseLog(const std::string &log, const std::vector<Point> &points, const Kit &kit,
                             const std::string &source, const ReadBack &readBack) {
  std::vector<std::string> problems;
  std::map<std::string, const Point *> expected;
  for (const auto &point : points) expected[point.id] = &point;

  std::map<std::string, Record> found;
  std::set<std::string> repeated;
  bool begun = false, ended = false;
  std::istringstream lines(log);
  std::string line;
  int number_of_line = 0;
  while (std::getline(lines, line)) {
    ++number_of_line;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::string where = source + ":" + std::to_string(number_of_line);
    if (line.rfind("session begin", 0) == 0) begun = true;
    if (line.rfind("session end", 0) == 0) ended = true;
    if (isFailureLine(line)) {
      problems.push_back(where + ": " + line);
      continue;
    }
    if (line.rfind("point ", 0) != 0) continue;

    std::istringstream words(line.substr(6));
    std::string id;
    words >> id;
    auto point = expected.find(id);
    if (point == expected.end()) {
      problems.push_back(where + ": unexpected point " + id);
      continue;
    }
    if (found.count(id)) {
      repeated.insert(id);
      problems.push_back(where + ": point " + id + " printed twice");
      continue;
    }
    Record record;
    record.point = *point->second;
    std::string pair;
    std::vector<double> *series = nullptr;   // a bare name opens a series of numbers
    while (words >> pair) {
      auto equals = pair.find('=');
      double value = 0;
      if (equals == std::string::npos) {
        if (series && parseNumber(pair, value)) {
          series->push_back(value);
          continue;
        }
        if (record.series.count(pair) || parseNumber(pair, value)) {
          problems.push_back(where + ": " + id + " series " + pair + " is out of place or given twice");
          series = nullptr;
          continue;
        }
        series = &record.series[pair];
        continue;
      }
      series = nullptr;
      std::string name = pair.substr(0, equals);
      if (!parseNumber(pair.substr(equals + 1), value)) {
        problems.push_back(where + ": " + id + " field " + name + " is not a number");
        continue;
      }
      record.fields[name] = value;
    }
    found[id] = record;
  }
  if (!begun) problems.push_back(source + ": session begin missing");
  if (!ended) problems.push_back(source + ": session end missing (aborted or cut)");

  std::vector<Record> records;
  const auto &header = kit.header;
  for (const auto &point : points) {
    auto it = found.find(point.id);
    if (it == found.end()) {
      problems.push_back(source + ": point " + point.id + " missing");
      continue;
    }
    if (repeated.count(point.id)) continue;
    Record &record = it->second;
    auto mismatch = [&](const std::string &what, double got, double want) {
      problems.push_back(source + ": point " + point.id + " " + what + " reads back " + number(got) +
                         ", asked " + number(want));
    };
    bool complete = true;
    for (const auto &name : requiredFields(point)) {
      if (record.fields.count(name)) continue;
      problems.push_back(source + ": point " + point.id + " has no number for " + name);
      complete = false;
    }
    for (const auto &name : requiredSeries(point)) {
      if (record.series.count(name)) continue;
      problems.push_back(source + ": point " + point.id + " has no series " + name);
      complete = false;
    }
    if (!complete) continue;
    const auto &f = record.fields;

    if (point.kind == PointKind::Parked || point.kind == PointKind::ParkedHalf ||
        point.kind == PointKind::ParkedLevel) {
      std::string problem = parkedReadBack(record, readBack);
      if (!problem.empty()) problems.push_back(source + ": point " + point.id + " " + problem);
      else records.push_back(record);
      continue;
    }

    if (point.kind == PointKind::Leakage) {
      if (std::fabs(f.at("vdd") - point.vdd) > readBack.supplyAbsolute) mismatch("VPWR", f.at("vdd"), point.vdd);
      for (const auto &[pin, level] : point.levels) {
        double want = level ? point.vdd : 0;
        if (std::fabs(f.at("v_" + pin) - want) > readBack.supplyAbsolute) mismatch(pin, f.at("v_" + pin), want);
      }
      records.push_back(record);
      continue;
    }

    if (std::fabs(f.at("vdd") - point.vdd) > readBack.supplyAbsolute) mismatch("VPWR", f.at("vdd"), point.vdd);
    if (std::fabs(f.at("last") - f.at("tstop")) > readBack.stopRelative * f.at("tstop"))
      mismatch("last time point", f.at("last"), f.at("tstop"));

    if (point.kind == PointKind::Enable || point.kind == PointKind::Disable) {
      std::string problem = threeStateReadBack(record, header, readBack);
      if (!problem.empty()) problems.push_back(source + ": point " + point.id + " " + problem);
      else records.push_back(record);
      continue;
    }

    if (point.kind == PointKind::PinCharge || point.kind == PointKind::OutputCharge) {
      if (std::fabs(f.at("vp_r") - point.vdd) > readBack.settledFraction * point.vdd)
        mismatch("pin before the falling edge", f.at("vp_r"), point.vdd);
      if (std::fabs(f.at("vp_f")) > readBack.settledFraction * point.vdd) mismatch("pin at the end", f.at("vp_f"), 0);
      records.push_back(record);
      continue;
    }

    if (std::fabs(f.at("cload") - point.deckLoad) > readBack.loadRelative * std::max(point.deckLoad, 1e-18))
      mismatch("load", f.at("cload"), point.deckLoad);
    for (const char *edge : {"sin_r", "sin_f"}) {
      bool rising = edge[4] == 'r';
      double want = waveformSlew(header.driverWaveform, header.timeScale, point.slew,
                                 (rising ? header.slewLowerRise : header.slewLowerFall) / 100,
                                 (rising ? header.slewUpperRise : header.slewUpperFall) / 100);
      if (std::fabs(f.at(edge) - want) > std::max(readBack.slewRelative * want, readBack.slewAbsolute))
        mismatch(std::string("input slew ") + edge, f.at(edge), want);
    }

    // an input-energy point holds its output at one rail through both edges
    double firstRail = point.outputRisesFirst ? point.vdd : 0;
    double secondRail = point.kind == PointKind::InputEnergy ? firstRail : point.vdd - firstRail;
    if (std::fabs(f.at("vo_r") - firstRail) > readBack.settledFraction * point.vdd)
      mismatch("output before the second edge", f.at("vo_r"), firstRail);
    if (std::fabs(f.at("vo_f") - secondRail) > readBack.settledFraction * point.vdd)
      mismatch("output at the end", f.at("vo_f"), secondRail);
    if (point.kind == PointKind::Transition)
      for (const char *name : {"s_r", "s_f"})
        if (!(f.at(name) > 0)) mismatch(std::string("transition ") + name, f.at(name), 1);
    records.push_back(record);
  }

  if (!problems.empty()) {
    std::string text = source + ": " + std::to_string(problems.size()) + " problem(s) in the session log";
    for (size_t i = 0; i < problems.size() && i < 20; ++i) text += "\n  " + problems[i];
    if (problems.size() > 20) text += "\n  ...";
    throw RecordError(text);
  }
  return records;
}

// RECORD FILES

std::string writeRecordsCsv(const std::vector<Record> &records) {
  std::ostringstream text;
  text << "id,kind,output,related,state,levels,slew,load,deck_load,vdd,roles,rises_first,fields\n";
  for (const auto &record : records) {
    const auto &p = record.point;
    std::string levels;
    for (const auto &[pin, level] : p.levels) levels += (levels.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    std::string fields;
    for (const auto &[name, value] : record.fields) fields += (fields.empty() ? "" : " ") + name + "=" + number(value);
    for (const auto &[name, values] : record.series) {
      fields += (fields.empty() ? "" : " ") + name + "=[";
      for (size_t i = 0; i < values.size(); ++i) fields += (i ? ";" : "") + number(values[i]);
      fields += "]";
    }
    text << p.id << "," << kindText(p.kind) << "," << p.output << ","
         << p.related << "," << p.state << "," << levels << "," << number(p.slew) << "," << number(p.load) << ","
         << number(p.deckLoad) << "," << number(p.vdd) << "," << roleText(p.roles) << ","
         << (p.outputRisesFirst ? 1 : 0) << "," << fields << "\n";
  }
  return text.str();
}

std::vector<Record> readRecordsCsv(const std::string &text, const std::string &source) {
  static const std::string header = "id,kind,output,related,state,levels,slew,load,deck_load,vdd,roles,rises_first,fields";
  if (text.empty()) throw RecordError(source + ": the records file is empty");
  if (text.back() != '\n') throw RecordError(source + ": the last line has no newline, so the file was cut short");

  std::vector<Record> records;
  std::set<std::string> ids;
  std::istringstream lines(text);
  std::string line;
  int number_of_line = 0;
  while (std::getline(lines, line)) {
    ++number_of_line;
    std::string where = source + ":" + std::to_string(number_of_line);
    if (number_of_line == 1) {
      if (line != header) throw RecordError(where + ": header missing or changed");
      continue;
    }
    if (line.empty()) throw RecordError(where + ": empty line");
    std::vector<std::string> cells;
    size_t begin = 0;
    for (size_t comma = line.find(','); ; comma = line.find(',', begin)) {
      cells.push_back(line.substr(begin, comma == std::string::npos ? std::string::npos : comma - begin));
      if (comma == std::string::npos) break;
      begin = comma + 1;
    }
    if (cells.size() != 13) throw RecordError(where + ": 13 columns expected, " + std::to_string(cells.size()) + " found");
    Record record;
    Point &p = record.point;
    p.id = cells[0];
    if (p.id.empty()) throw RecordError(where + ": no point id");
    if (!ids.insert(p.id).second) throw RecordError(where + ": point " + p.id + " has a second row");
    p.kind = parseKind(cells[1], where);
    p.output = cells[2];
    p.related = cells[3];
    char *end = nullptr;
    unsigned long state = std::strtoul(cells[4].c_str(), &end, 10);
    if (cells[4].empty() || *end != '\0' || cells[4][0] == '-') throw RecordError(where + ": state '" + cells[4] + "' is not a count");
    p.state = state;
    std::istringstream levelWords(cells[5]);
    std::string word;
    while (levelWords >> word) {
      auto equals = word.find('=');
      std::string level = equals == std::string::npos ? "" : word.substr(equals + 1);
      if (equals == 0 || (level != "0" && level != "1")) throw RecordError(where + ": bad level " + word);
      p.levels[word.substr(0, equals)] = level == "1";
    }
    const char *names[] = {"slew", "load", "deck_load", "vdd"};
    double *targets[] = {&p.slew, &p.load, &p.deckLoad, &p.vdd};
    for (int i = 0; i < 4; ++i)
      if (!parseNumber(cells[6 + i], *targets[i]))
        throw RecordError(where + ": " + names[i] + " '" + cells[6 + i] + "' is not a number");
    try {
      p.roles = parseRoles(cells[10]);
    } catch (const std::invalid_argument &error) {
      throw RecordError(where + ": " + error.what());
    }
    if (cells[11] != "0" && cells[11] != "1")
      throw RecordError(where + ": rises_first '" + cells[11] + "' is neither 0 nor 1");
    p.outputRisesFirst = cells[11] == "1";
    std::istringstream fieldWords(cells[12]);
    while (fieldWords >> word) {
      auto equals = word.find('=');
      double value;
      if (equals == std::string::npos || equals == 0) throw RecordError(where + ": bad field " + word);
      std::string name = word.substr(0, equals), text = word.substr(equals + 1);
      if (record.fields.count(name) || record.series.count(name))
        throw RecordError(where + ": field " + name + " given twice");
      if (text.size() >= 2 && text.front() == '[' && text.back() == ']') {
        std::vector<double> values;
        std::istringstream parts(text.substr(1, text.size() - 2));
        for (std::string part; std::getline(parts, part, ';');) {
          if (!parseNumber(part, value)) throw RecordError(where + ": bad value '" + part + "' in series " + name);
          values.push_back(value);
        }
        if (values.empty()) throw RecordError(where + ": series " + name + " is empty");
        record.series[name] = values;
        continue;
      }
      if (!parseNumber(text, value)) throw RecordError(where + ": bad field " + word);
      record.fields[name] = value;
    }
    for (const auto &name : requiredFields(p))
      if (!record.fields.count(name)) throw RecordError(where + ": point " + p.id + " has no field " + name);
    for (const auto &name : requiredSeries(p))
      if (!record.series.count(name)) throw RecordError(where + ": point " + p.id + " has no series " + name);
    records.push_back(record);
  }
  if (records.empty()) throw RecordError(source + ": the records file holds a header and no record");
  return records;
}

// SUPPLY ENERGY

double leakageCurrent(const std::vector<Record> &records, const std::map<std::string, bool> &inputs, double vdd) {
  for (const auto &record : records) {
    const auto &p = record.point;
    if (p.kind == PointKind::Leakage && p.levels == inputs && std::fabs(p.vdd - vdd) < 1e-6) return record.field("il");
  }
  std::string state;
  for (const auto &[pin, level] : inputs) state += " " + pin + "=" + (level ? "1" : "0");
  throw RecordError("no leakage record for" + state + " at " + number(vdd) + " V");
}

std::map<std::string, bool> levelsAfter(const Point &point, bool firstEdge) {
  auto levels = point.levels;
  levels[point.related] = firstEdge;
  return levels;
}

double internalEnergyFromCharges(double supplyCharge, double leakageCharge, double load, double vdd) {
  return vdd * (supplyCharge - leakageCharge) - 0.5 * load * vdd * vdd;
}

// ngspice's source current flows into the positive node, so charge drawn from VPWR is negative.
double internalEnergy(const Record &record, bool firstEdge, double leakage) {
  const auto &p = record.point;
  double charge = -record.field(firstEdge ? "q_r" : "q_f");
  double duration = firstEdge ? record.field("t1") - record.field("t0") : record.field("tstop") - record.field("t1");
  return internalEnergyFromCharges(charge, leakage * duration, p.deckLoad, p.vdd);
}

double inputEdgeEnergy(const Record &record, bool firstEdge, double leakage) {
  const auto &p = record.point;
  double charge = -record.field(firstEdge ? "q_r" : "q_f");
  double duration = firstEdge ? record.field("t1") - record.field("t0") : record.field("tstop") - record.field("t1");
  return internalEnergyFromCharges(charge, leakage * duration, 0, p.vdd);
}

}  // namespace ixsat
