#include "params.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdint>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>

#include "core_digest.h"
#include "digest.h"
#include "files.h"

namespace ixsat {

namespace {

constexpr size_t deepestNesting = 64;

// JSON read strictly, one reader for the whole file and for the entries that the calculator finds
// by their brackets, so two readers of one file cannot disagree. A key twice in one object is
// refused, because nlohmann keeps the last of two and a reader that skims finds the first. Numbers
// are read by std::from_chars, correctly rounded as strtod is and many times faster on the
// seventeen digits that params.json prints.
class JsonText {
 public:
  JsonText(std::string_view text, const std::string &source) : text_(text), source_(source) {}

  size_t position() const { return position_; }
  bool atEnd() const { return position_ >= text_.size(); }
  char peek() const { return atEnd() ? '\0' : text_[position_]; }

  void blanks() {
    while (!atEnd() && (text_[position_] == ' ' || text_[position_] == '\n' || text_[position_] == '\r' ||
                        text_[position_] == '\t'))
      ++position_;
  }

  bool consume(char c) {
    blanks();
    if (atEnd() || text_[position_] != c) return false;
    ++position_;
    return true;
  }

  void expect(char c) {
    if (!consume(c)) fail(std::string("'") + c + "' expected");
  }

  std::string string() {
    auto [start, plain] = skipString();
    std::string_view token = text_.substr(start, position_ - start);
    if (plain) return std::string(token.substr(1, token.size() - 2));
    try {
      return nlohmann::json::parse(token).get<std::string>();
    } catch (const nlohmann::json::exception &) {
      fail("a string that is not valid JSON");
    }
  }

  nlohmann::json value(size_t depth = 0) {
    if (depth > deepestNesting) fail("values nested deeper than " + std::to_string(deepestNesting));
    blanks();
    char c = peek();
    if (atEnd()) fail("a value expected");
    if (c == '{') return object(depth);
    if (c == '[') return array(depth);
    if (c == '"') return string();
    if (c == '-' || (c >= '0' && c <= '9')) return number();
    if (word("true")) return true;
    if (word("false")) return false;
    if (word("null")) return nullptr;
    fail("a value expected");
  }

  // Past a value without reading it: strings with their escapes, and nesting.
  void skipValue() {
    blanks();
    if (atEnd()) fail("a value expected");
    char c = text_[position_];
    if (c == '"') {
      skipString();
      return;
    }
    if (c != '{' && c != '[') {
      while (!atEnd() && !std::strchr(",}] \t\r\n", text_[position_])) ++position_;
      return;
    }
    // Most of params.json is numbers, so each structural character is found by memchr, which
    // passes over the digits many bytes at a time; a scan byte by byte took 1.5 ms a question.
    const char *begin = text_.data(), *end = begin + text_.size(), *here = begin + position_;
    constexpr char marks[] = {'"', '{', '[', '}', ']'};
    const char *next[5];
    auto find = [&](int k) {
      const void *found = std::memchr(here, marks[k], end - here);
      next[k] = found ? static_cast<const char *>(found) : end;
    };
    for (int k = 0; k < 5; ++k) find(k);
    size_t depth = 0;
    while (true) {
      int first = static_cast<int>(std::min_element(next, next + 5) - next);
      if (next[first] == end) break;
      if (first == 0) {
        position_ = next[first] - begin;
        skipString();
        here = begin + position_;
        for (int k = 0; k < 5; ++k)
          if (next[k] < here) find(k);
        continue;
      }
      depth = first <= 2 ? depth + 1 : depth - 1;
      here = next[first] + 1;
      if (depth == 0) {
        position_ = here - begin;
        return;
      }
      find(first);
    }
    position_ = text_.size();
    fail("an object or array is not closed");
  }

  [[noreturn]] void fail(const std::string &what) const {
    throw KitError(source_ + ": " + what + " at byte " + std::to_string(position_));
  }

 private:
  // The start of the string, and whether it holds printable ASCII alone, without escapes.
  std::pair<size_t, bool> skipString() {
    blanks();
    size_t start = position_;
    if (atEnd() || text_[position_] != '"') fail("a string expected");
    ++position_;
    bool plain = true;
    while (!atEnd() && text_[position_] != '"') {
      auto code = static_cast<unsigned char>(text_[position_]);
      if (code == '\\') {
        plain = false;
        position_ += 2;
        continue;
      }
      if (code < 0x20 || code >= 0x80) plain = false;
      ++position_;
    }
    if (atEnd()) fail("a string is not closed");
    ++position_;
    return {start, plain};
  }

  bool word(std::string_view literal) {
    if (text_.substr(position_, literal.size()) != literal) return false;
    position_ += literal.size();
    return true;
  }

  size_t digits() {
    size_t first = position_;
    while (!atEnd() && text_[position_] >= '0' && text_[position_] <= '9') ++position_;
    return position_ - first;
  }

  nlohmann::json number() {
    size_t start = position_;
    if (peek() == '-') ++position_;
    if (peek() == '0') ++position_;
    else if (digits() == 0) fail("a digit expected");
    bool integral = true;
    if (peek() == '.') {
      ++position_;
      if (digits() == 0) fail("a digit expected after the decimal point");
      integral = false;
    }
    if (peek() == 'e' || peek() == 'E') {
      ++position_;
      if (peek() == '+' || peek() == '-') ++position_;
      if (digits() == 0) fail("a digit expected in the exponent");
      integral = false;
    }
    const char *first = text_.data() + start, *last = text_.data() + position_;

    // whole numbers keep nlohmann's integer types, and one too large for them is read as a double
    if (integral && *first == '-') {
      std::int64_t whole = 0;
      auto read = std::from_chars(first, last, whole);
      if (read.ec == std::errc() && read.ptr == last) return whole;
    } else if (integral) {
      std::uint64_t whole = 0;
      auto read = std::from_chars(first, last, whole);
      if (read.ec == std::errc() && read.ptr == last) return whole;
    }
    double real = 0;
    auto read = std::from_chars(first, last, real);
    if (read.ec != std::errc() || read.ptr != last || !std::isfinite(real))
      fail("the number " + std::string(first, last) + " is out of range");
    return real;
  }

  nlohmann::json object(size_t depth) {
    nlohmann::json object = nlohmann::json::object();
    expect('{');
    if (consume('}')) return object;
    do {
      std::string key = string();
      if (object.contains(key)) fail("the key \"" + key + "\" stands twice in one object");
      expect(':');
      object.emplace(std::move(key), value(depth + 1));
    } while (consume(','));
    expect('}');
    return object;
  }

  nlohmann::json array(size_t depth) {
    nlohmann::json array = nlohmann::json::array();
    expect('[');
    if (consume(']')) return array;
    do array.push_back(value(depth + 1));
    while (consume(','));
    expect(']');
    return array;
  }

  std::string_view text_;
  const std::string &source_;
  size_t position_ = 0;
};

}  // namespace

nlohmann::json parseJson(std::string_view text, const std::string &source) {
  JsonText reader(text, source);
  nlohmann::json json = reader.value();
  reader.blanks();
  if (!reader.atEnd()) reader.fail("text after the end");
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

LoadedArc readArcEntry(nlohmann::json entry, const std::string &source) {
  LoadedArc arc;
  try {
    arc.arc = entry.at("arc").get<std::string>();
    arc.sense = entry.at("sense").get<std::string>();
    arc.states = entry.at("states").get<std::vector<size_t>>();
    arc.holdoutStates = entry.at("holdout_states").get<std::vector<size_t>>();
    arc.cell = entry.at("cell").get<std::string>();
    arc.related = entry.at("related").get<std::string>();
    arc.output = entry.at("output").get<std::string>();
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
  } catch (const nlohmann::json::exception &error) {
    throw KitError(source + ": " + error.what());
  }
  arc.entry = std::move(entry);
  return arc;
}

std::vector<LoadedArc> readParameters(nlohmann::json params, const std::string &source) {
  std::vector<LoadedArc> arcs;
  std::set<std::string> names, places;
  try {
    if (params.is_object() && params.contains(coreDigestKey) &&
        !(params.at(coreDigestKey).is_string() && isDigest(params.at(coreDigestKey).get<std::string>())))
      throw KitError(source + ": " + coreDigestKey + " is not a SHA-256 in hexadecimal");
    for (auto &entry : params.at("arcs")) {
      auto arc = readArcEntry(std::move(entry), source);
      if (!names.insert(arc.arc).second) throw KitError(source + " holds arc " + arc.arc + " twice");
      if (!places.insert(arc.cell + "/" + arc.related + "-" + arc.output + "/" + arc.sense).second)
        throw KitError(source + " holds a second arc of " + arc.cell + " " + arc.related + " to " + arc.output + " " +
                       arc.sense + " (" + arc.arc + ")");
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
std::string writtenChecksum(std::string_view text, const std::string &stored) {
  std::string member = "\"sha256\":\"" + stored + "\"";
  size_t at = text.find(member), end = at + member.size();
  if (at == std::string_view::npos) return "";
  if (at > 0 && text[at - 1] == ',') --at;
  else if (end < text.size() && text[end] == ',') ++end;
  return sha256Hex({text.substr(0, at), text.substr(end)});
}

// The text as written hashes without printing the entry again; a reformatted file falls back.
void checkChecksum(const nlohmann::json &entry, std::string_view text, const std::string &what,
                   const std::string &source) {
  if (!entry.contains("sha256") || !entry.at("sha256").is_string())
    throw KitError(source + ": " + what + " carries no sha256 of its entry");
  std::string stored = entry.at("sha256").get<std::string>();
  bool intact = !text.empty() && writtenChecksum(text, stored) == stored;
  if (!intact && arcChecksum(entry) != stored)
    throw KitError(source + ": " + what + " no longer matches the sha256 stored with it; a number was changed "
                   "after the fit wrote it");
}

}  // namespace

void checkArc(const LoadedArc &arc, const KitHeader &header, const std::string &source, std::string_view text,
              CoreCheck check) {
  checkChecksum(arc.entry, text, arc.name(), source);
  try {
    verifyCalibration(arc.calibration, arc.model, header, check);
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

ParkedState readParkedEntry(const nlohmann::json &entry, const std::string &source, std::string_view text) {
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

std::vector<EntryPlace> entryPlaces(std::string_view text, const std::string &source, std::string *coreDigest) {
  JsonText skim(text, source);
  std::vector<EntryPlace> places;
  bool found = false;
  std::set<std::string> keys;
  std::string digest;
  skim.expect('{');
  if (skim.consume('}')) skim.fail("no arcs");
  do {
    std::string key = skim.string();
    if (!keys.insert(key).second) skim.fail("the key \"" + key + "\" twice at the top");
    skim.expect(':');
    if (key == coreDigestKey) {
      digest = skim.string();
      if (!isDigest(digest)) skim.fail(std::string(coreDigestKey) + " is not a SHA-256 in hexadecimal");
      continue;
    }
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
      EntryPlace place;
      place.offset = skim.position();
      place.parked = parked;
      std::string cell, pin;
      skim.expect('{');
      std::set<std::string> fields;
      if (!skim.consume('}')) {
        do {
          std::string field = skim.string();
          if (!fields.insert(field).second) skim.fail("the key \"" + field + "\" twice in one entry");
          skim.expect(':');
          skim.blanks();
          bool quoted = skim.peek() == '"';
          if (!parked && field == "arc" && quoted) place.name = skim.string();
          else if (parked && field == "cell" && quoted) cell = skim.string();
          else if (parked && field == "pin" && quoted) pin = skim.string();
          else skim.skipValue();
        } while (skim.consume(','));
        skim.expect('}');
      }
      if (parked && !cell.empty() && !pin.empty()) place.name = cell + "/" + pin;
      if (place.name.empty()) skim.fail(parked ? "a parked state without its cell and pin" : "an arc without its name");
      place.size = skim.position() - place.offset;
      places.push_back(std::move(place));
    } while (skim.consume(','));
    skim.expect(']');
  } while (skim.consume(','));
  skim.expect('}');
  skim.blanks();
  if (!skim.atEnd()) skim.fail("text after the end");
  if (!found) skim.fail("no arcs");
  if (coreDigest) *coreDigest = digest;
  return places;
}

std::vector<StoredArc> storedArcs(const std::string &text, const std::string &source, std::string *coreDigest) {
  std::vector<StoredArc> arcs;
  for (auto &place : entryPlaces(text, source, coreDigest))
    arcs.push_back({std::move(place.name), text.substr(place.offset, place.size), place.parked});
  return arcs;
}

}  // namespace ixsat
