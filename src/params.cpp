#include "params.h"

#include <algorithm>
#include <cctype>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>

#include "digest.h"
#include "files.h"

namespace ixsat {

nlohmann::json parseJson(const std::string &text, const std::string &source) {
  // nlohmann keeps the last of two equal keys, and a reader that skims the text for speed finds the
  // first, so two readers of one file could disagree; a key twice in one object is refused
  std::vector<std::set<std::string>> keys;
  std::string repeated;
  auto callback = [&](int, nlohmann::json::parse_event_t event, nlohmann::json &parsed) {
    using Event = nlohmann::json::parse_event_t;
    if (event == Event::object_start) {
      keys.emplace_back();
    } else if (event == Event::object_end) {
      if (!keys.empty()) keys.pop_back();
    } else if (event == Event::key && !keys.empty() && !keys.back().insert(parsed.get<std::string>()).second &&
               repeated.empty()) {
      repeated = parsed.get<std::string>();
    }
    return true;
  };
  nlohmann::json json;
  try {
    json = nlohmann::json::parse(text, callback);
  } catch (const nlohmann::json::exception &error) {
    throw KitError(source + ": " + error.what());
  }
  if (!repeated.empty()) throw KitError(source + ": the key \"" + repeated + "\" stands twice in one object");
  return json;
}

nlohmann::json readJsonFile(const std::string &path) { return parseJson(readFile(path), path); }

EdgeModel edgeFromJson(const nlohmann::json &json, int stages) {
  EdgeModel edge;
  if (stages >= 2) {
    edge.internalDelay = json.at("internal_delay").get<double>();
    edge.internalEdge = json.at("internal_edge").get<double>();
    edge.internalDelaySlope = json.at("internal_delay_slope").get<double>();
    edge.internalEdgeSlope = json.at("internal_edge_slope").get<double>();
  }
  if (stages == 3) {
    edge.secondDelay = json.at("second_delay").get<double>();
    edge.secondEdge = json.at("second_edge").get<double>();
    edge.secondDelaySlope = json.at("second_delay_slope").get<double>();
    edge.secondEdgeSlope = json.at("second_edge_slope").get<double>();
  }
  edge.network.k = json.at("k").get<double>();
  edge.network.vth = json.at("vth").get<double>();
  edge.network.alpha = json.at("alpha").get<double>();
  edge.network.kv = json.at("kv").get<double>();
  edge.cpar = json.at("cpar").get<double>();
  edge.miller = json.at("miller").get<double>();
  return edge;
}

nlohmann::json edgeToJson(const EdgeModel &edge, int stages) {
  nlohmann::json json = {{"k", edge.network.k},   {"vth", edge.network.vth}, {"alpha", edge.network.alpha},
                          {"kv", edge.network.kv}, {"cpar", edge.cpar},       {"miller", edge.miller}};
  if (stages >= 2) {
    json["internal_delay"] = edge.internalDelay;
    json["internal_edge"] = edge.internalEdge;
    json["internal_delay_slope"] = edge.internalDelaySlope;
    json["internal_edge_slope"] = edge.internalEdgeSlope;
  }
  if (stages == 3) {
    json["second_delay"] = edge.secondDelay;
    json["second_edge"] = edge.secondEdge;
    json["second_delay_slope"] = edge.secondDelaySlope;
    json["second_edge_slope"] = edge.secondEdgeSlope;
  }
  return json;
}

// nlohmann::json keeps object keys sorted and prints every double so that it reads back to the
// same value, so the text of an entry read from the file is the text that was hashed.
std::string arcChecksum(const nlohmann::json &entry) {
  nlohmann::json body = entry;
  body.erase("sha256");
  return sha256Hex(body.dump());
}

std::vector<LoadedArc> readParameters(nlohmann::json params, const std::string &source) {
  std::vector<LoadedArc> arcs;
  std::set<std::string> names, places;
  try {
    for (auto &entry : params.at("arcs")) {
      LoadedArc arc;
      arc.arc = entry.at("arc").get<std::string>();
      arc.sense = entry.at("sense").get<std::string>();
      arc.states = entry.at("states").get<std::vector<size_t>>();
      arc.holdoutStates = entry.at("holdout_states").get<std::vector<size_t>>();
      arc.cell = entry.at("cell").get<std::string>();
      arc.related = entry.at("related").get<std::string>();
      arc.output = entry.at("output").get<std::string>();
      if (!names.insert(arc.arc).second) throw KitError(source + " holds arc " + arc.arc + " twice");
      if (!places.insert(arc.cell + "/" + arc.related + "-" + arc.output + "/" + arc.sense).second)
        throw KitError(source + " holds a second arc of " + arc.cell + " " + arc.related + " to " + arc.output + " " +
                       arc.sense + " (" + arc.arc + ")");
      int stages = entry.at("stages").get<int>();
      int riseStages = entry.contains("rise_stages") ? entry.at("rise_stages").get<int>() : 0;
      bool opposed = entry.contains("opposed") ? entry.at("opposed").get<bool>() : true;
      if (stages < 1 || stages > 3 || riseStages < 0 || riseStages > 3)
        throw KitError(source + ": " + arc.name() + " has " + std::to_string(stages) + " stages");
      if (arc.enable() == opposed)
        throw KitError(source + ": " + arc.name() + (opposed ? " is an enable with an opposing network"
                                                            : " holds its opposing network off but is no enable"));
      arc.model.stages = stages;
      arc.model.riseStages = riseStages;
      arc.model.opposed = opposed;
      arc.model.fall = edgeFromJson(entry.at("fall"), arc.model.stagesOf(false));
      arc.model.rise = edgeFromJson(entry.at("rise"), arc.model.stagesOf(true));
      for (bool rises : {false, true}) {
        std::string problem = implausibleEdge(rises ? arc.model.rise : arc.model.fall, rises ? pullUp : pullDown,
                                              arc.model.stagesOf(rises));
        if (!problem.empty())
          throw KitError(source + ": " + arc.name() + ": the " + (rises ? "rise" : "fall") + " edge's " + problem);
      }
      arc.droop = entry.at("droop").get<bool>();
      for (const char *figure : supplyFigures) {
        arc.supply[figure] = entry.at("supply").at(figure).get<bool>();
        arc.supplyDroop[figure] = entry.at("supply_droop").at(figure).get<bool>();
      }
      if (!entry.contains("sha256") || !entry.at("sha256").is_string())
        throw KitError(source + ": " + arc.name() + " carries no sha256 of its entry");
      try {
        arc.calibration = calibrationFromJson(entry.at("calibration"));
      } catch (const CalibrationError &error) {
        throw KitError(source + ": " + arc.name() + ": " + error.what());
      }
      arc.entry = std::move(entry);
      arcs.push_back(std::move(arc));
    }
  } catch (const nlohmann::json::exception &error) {
    throw KitError(source + ": " + error.what());
  }
  return arcs;
}

namespace {

// The checksum of an entry's text as the fit wrote it, with the sha256 member taken out; empty
// where the text does not hold that member as written.
std::string writtenChecksum(const std::string &text, const std::string &stored) {
  std::string member = "\"sha256\":\"" + stored + "\"";
  size_t at = text.find(member);
  if (at == std::string::npos) return "";
  std::string body = text;
  if (at > 0 && body[at - 1] == ',') body.erase(at - 1, member.size() + 1);
  else if (at + member.size() < body.size() && body[at + member.size()] == ',') body.erase(at, member.size() + 1);
  else body.erase(at, member.size());
  return sha256Hex(body);
}

// The text as written hashes without printing the entry again; a reformatted file falls back.
void checkChecksum(const nlohmann::json &entry, const std::string *text, const std::string &what,
                   const std::string &source) {
  if (!entry.contains("sha256") || !entry.at("sha256").is_string())
    throw KitError(source + ": " + what + " carries no sha256 of its entry");
  std::string stored = entry.at("sha256").get<std::string>();
  bool intact = text && writtenChecksum(*text, stored) == stored;
  if (!intact && arcChecksum(entry) != stored)
    throw KitError(source + ": " + what + " no longer matches the sha256 stored with it; a number was changed "
                   "after the fit wrote it");
}

}  // namespace

void checkArc(const LoadedArc &arc, const KitHeader &header, const std::string &source, const std::string *text) {
  checkChecksum(arc.entry, text, arc.name(), source);
  try {
    verifyCalibration(arc.calibration, arc.model, header);
  } catch (const CalibrationError &error) {
    throw KitError(source + ": " + arc.name() + ": " + error.what());
  }
}

void checkArcStates(const LoadedArc &arc, const CellSpec &cell, const std::string &source) {
  const Arc *found = nullptr;
  auto arcs = cell.modelArcs();
  for (const auto &candidate : arcs)
    if (candidate.related == arc.related && candidate.output == arc.output && candidate.enable == arc.enable())
      found = &candidate;
  if (!found) throw KitError(source + ": " + arc.name() + " is no arc of " + cell.name);
  auto check = [&](const std::vector<size_t> &states, const char *key) {
    if (states.empty()) throw KitError(source + ": " + arc.name() + " names no " + key);
    for (size_t state : states)
      if (state >= found->states.size())
        throw KitError(source + ": " + arc.name() + " names " + key + " " + std::to_string(state) + ", but " +
                       arc.related + " to " + arc.output + " has " + std::to_string(found->states.size()) +
                       " sensitising state(s)");
  };
  check(arc.states, "side state");
  check(arc.holdoutStates, "hold-out state");
  for (size_t state : arc.holdoutStates)
    if (std::find(arc.states.begin(), arc.states.end(), state) == arc.states.end())
      throw KitError(source + ": " + arc.name() + " names hold-out state " + std::to_string(state) +
                     ", which is not one of its own side states");
}

ParkedState readParkedEntry(const nlohmann::json &entry, const std::string &source, const std::string *text) {
  std::string what = "a parked state";
  if (entry.is_object() && entry.contains("cell") && entry.contains("pin") && entry["cell"].is_string() &&
      entry["pin"].is_string())
    what = "the parked state of " + entry["cell"].get<std::string>() + " " + entry["pin"].get<std::string>();
  checkChecksum(entry, text, what, source);
  try {
    return parkedFromJson(entry);
  } catch (const KitError &error) {
    throw KitError(source + ": " + error.what());
  }
}

std::vector<ParkedState> loadParked(const nlohmann::json &params, const std::string &source) {
  std::vector<ParkedState> states;
  if (!params.is_object() || !params.contains("parked") || !params.at("parked").is_array())
    throw KitError(source + " has no parked list");
  for (const auto &entry : params.at("parked")) {
    auto state = readParkedEntry(entry, source);
    for (const auto &other : states)
      if (other.cell == state.cell && other.pin == state.pin && other.levels == state.levels)
        throw KitError(source + " holds the parked state of " + state.cell + " " + state.pin + " at " + state.label() +
                       " twice");
    states.push_back(state);
  }
  return states;
}

std::vector<LoadedArc> loadParameters(const nlohmann::json &params, const KitHeader &header,
                                      const std::string &source) {
  auto arcs = readParameters(params, source);
  for (const auto &arc : arcs) checkArc(arc, header, source);
  return arcs;
}


// STORED ARCS

namespace {

// Just enough of JSON to find where each value ends: strings with their escapes, and nesting.
class Skimmer {
 public:
  Skimmer(const std::string &text, const std::string &source) : text_(text), source_(source) {}

  size_t position() const { return position_; }

  void blanks() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
  }

  bool consume(char c) {
    blanks();
    if (position_ < text_.size() && text_[position_] == c) {
      ++position_;
      return true;
    }
    return false;
  }

  void expect(char c) {
    if (!consume(c)) fail(std::string("'") + c + "' expected");
  }

  std::string string() {
    blanks();
    size_t start = position_;
    if (!consume('"')) fail("a string expected");
    bool escaped = false;
    while (position_ < text_.size() && text_[position_] != '"') position_ += text_[position_] == '\\' ? 2 : 1;
    if (position_ >= text_.size()) fail("a string is not closed");
    ++position_;
    for (size_t i = start; i < position_; ++i) escaped = escaped || text_[i] == '\\';
    std::string token = text_.substr(start, position_ - start);
    return escaped ? nlohmann::json::parse(token).get<std::string>() : token.substr(1, token.size() - 2);
  }

  void skipValue() {
    blanks();
    if (position_ >= text_.size()) fail("a value expected");
    char c = text_[position_];
    if (c == '"') {
      string();
      return;
    }
    if (c != '{' && c != '[') {
      while (position_ < text_.size() && !std::strchr(",}] \t\r\n", text_[position_])) ++position_;
      return;
    }
    int depth = 0;
    while (position_ < text_.size()) {
      char here = text_[position_];
      if (here == '"') {
        string();
        continue;
      }
      if (here == '{' || here == '[') ++depth;
      if (here == '}' || here == ']') --depth;
      ++position_;
      if (depth == 0) return;
    }
    fail("an object or array is not closed");
  }

  [[noreturn]] void fail(const std::string &what) const {
    throw KitError(source_ + ": " + what + " at byte " + std::to_string(position_));
  }

 private:
  const std::string &text_;
  const std::string &source_;
  size_t position_ = 0;
};

}  // namespace

std::vector<StoredArc> storedArcs(const std::string &text, const std::string &source) {
  Skimmer skim(text, source);
  std::vector<StoredArc> arcs;
  bool found = false;
  std::set<std::string> keys;
  skim.expect('{');
  if (skim.consume('}')) skim.fail("no arcs");
  do {
    std::string key = skim.string();
    if (!keys.insert(key).second) skim.fail("the key \"" + key + "\" twice at the top");
    skim.expect(':');
    if (key != "arcs" && key != "parked") {
      skim.skipValue();
      continue;
    }
    bool parked = key == "parked";
    found = found || !parked;
    skim.expect('[');
    if (skim.consume(']')) continue;
    do {
      skim.blanks();
      size_t start = skim.position();
      StoredArc arc;
      arc.parked = parked;
      std::string cell, pin;
      skim.expect('{');
      std::set<std::string> fields;
      if (!skim.consume('}')) {
        do {
          std::string field = skim.string();
          if (!fields.insert(field).second) skim.fail("the key \"" + field + "\" twice in one entry");
          skim.expect(':');
          skim.blanks();
          bool quoted = text[skim.position()] == '"';
          if (!parked && field == "arc" && quoted) arc.name = skim.string();
          else if (parked && field == "cell" && quoted) cell = skim.string();
          else if (parked && field == "pin" && quoted) pin = skim.string();
          else skim.skipValue();
        } while (skim.consume(','));
        skim.expect('}');
      }
      if (parked && !cell.empty() && !pin.empty()) arc.name = cell + "/" + pin;
      if (arc.name.empty()) skim.fail(parked ? "a parked state without its cell and pin" : "an arc without its name");
      arc.text = text.substr(start, skim.position() - start);
      arcs.push_back(std::move(arc));
    } while (skim.consume(','));
    skim.expect(']');
  } while (skim.consume(','));
  skim.expect('}');
  skim.blanks();
  if (skim.position() != text.size()) skim.fail("text after the end");
  if (!found) skim.fail("no arcs");
  return arcs;
}

}  // namespace ixsat
