#include "calculator.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstring>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "digest.h"
#include "fit.h"
#include "options.h"

namespace ixsat {

nlohmann::json readJsonFile(const std::string &path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw KitError("cannot read " + path);
  std::stringstream text;
  text << file.rdbuf();
  try {
    return nlohmann::json::parse(text.str());
  } catch (const nlohmann::json::exception &error) {
    throw KitError(path + ": " + error.what());
  }
}

EdgeModel edgeFromJson(const nlohmann::json &json, int stages) {
  EdgeModel edge;
  if (stages == 2) {
    edge.internalDelay = json.at("internal_delay").get<double>();
    edge.internalEdge = json.at("internal_edge").get<double>();
    edge.internalDelaySlope = json.at("internal_delay_slope").get<double>();
    edge.internalEdgeSlope = json.at("internal_edge_slope").get<double>();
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
  if (stages == 2) {
    json["internal_delay"] = edge.internalDelay;
    json["internal_edge"] = edge.internalEdge;
    json["internal_delay_slope"] = edge.internalDelaySlope;
    json["internal_edge_slope"] = edge.internalEdgeSlope;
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
      if (stages != 1 && stages != 2) throw KitError(source + ": " + arc.name() + " has " + std::to_string(stages) + " stages");
      arc.model = {edgeFromJson(entry.at("fall"), stages), edgeFromJson(entry.at("rise"), stages), stages};
      arc.droop = entry.at("droop").get<bool>();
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

}  // namespace

void checkArc(const LoadedArc &arc, const KitHeader &header, const std::string &source, const std::string *text) {
  std::string stored = arc.entry.at("sha256").get<std::string>();
  // the text as written hashes without printing the entry again; a reformatted file falls back
  bool intact = text && writtenChecksum(*text, stored) == stored;
  if (!intact && arcChecksum(arc.entry) != stored)
    throw KitError(source + ": " + arc.name() + " no longer matches the sha256 stored with it; a number was changed "
                   "after the fit wrote it");
  try {
    verifyCalibration(arc.calibration, arc.model, header);
  } catch (const CalibrationError &error) {
    throw KitError(source + ": " + arc.name() + ": " + error.what());
  }
}

void checkArcStates(const LoadedArc &arc, const CellSpec &cell, const std::string &source) {
  const Arc *found = nullptr;
  auto arcs = cell.combinationalArcs();
  for (const auto &candidate : arcs)
    if (candidate.related == arc.related && candidate.output == arc.output) found = &candidate;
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

std::vector<LoadedArc> loadParameters(const nlohmann::json &params, const KitHeader &header,
                                      const std::string &source) {
  auto arcs = readParameters(params, source);
  for (const auto &arc : arcs) checkArc(arc, header, source);
  return arcs;
}

const LoadedArc &arcFor(const std::vector<const LoadedArc *> &arcs, const Question &question) {
  const LoadedArc *found = nullptr;
  int matching = 0;
  for (const auto *arc : arcs)
    if (arc->cell == question.cell && arc->related == question.pin &&
        (question.sense.empty() || arc->sense == question.sense)) {
      found = arc;
      ++matching;
    }
  if (!matching)
    throw std::invalid_argument("no model for " + question.cell + " pin " + question.pin +
                                (question.sense.empty() ? "" : " " + question.sense) +
                                ": the arc is not characterised or missed its hold-out grid (see signoff/pending)");
  if (matching > 1)
    throw std::invalid_argument(question.cell + " pin " + question.pin +
                                " has a timing group of each sense; name one (positive_unate or negative_unate)");
  return *found;
}

namespace {

Answer answerArc(const LoadedArc &arc, const KitHeader &header, const Question &question) {
  const auto &supplies = arc.calibration.supplies;
  if (!arc.droop && supplies.size() > 1 && question.vdd > supplies.front().vdd * (1 + 1e-9) &&
      question.vdd < supplies.back().vdd * (1 - 1e-9)) {
    char text[200];
    std::snprintf(text, sizeof text,
                  "%s missed its hold-out points between the fitted supplies, so %g V is refused (see signoff/pending)",
                  arc.name().c_str(), question.vdd);
    throw std::invalid_argument(text);
  }
  auto edge = calibratedEdge(arc.calibration, arc.model, header, question.outputRises, question.slew, question.load,
                             question.vdd);
  return {arc.name(), edge.core, edge.delay, edge.transition};
}

}  // namespace

Answer answer(const std::vector<LoadedArc> &arcs, const KitHeader &header, const Question &question) {
  std::vector<const LoadedArc *> pointers;
  for (const auto &arc : arcs) pointers.push_back(&arc);
  return answerArc(arcFor(pointers, question), header, question);
}

// QUESTION FILES

namespace {

const std::vector<std::string> questionColumns = {"cell", "pin", "sense", "edge", "slew", "load", "supply"};

std::vector<std::string> splitFields(const std::string &line) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream stream(line);
  while (std::getline(stream, field, ',')) fields.push_back(field);
  if (!line.empty() && line.back() == ',') fields.push_back("");
  return fields;
}

std::string joined(const std::vector<std::string> &fields) {
  std::string text;
  for (size_t i = 0; i < fields.size(); ++i) text += (i ? "," : "") + fields[i];
  return text;
}

Question readQuestion(const std::vector<std::string> &fields) {
  size_t columns = questionColumns.size();
  if (fields.size() != columns && fields.size() != columns + 1)
    throw std::invalid_argument(std::to_string(fields.size()) + " fields where " + std::to_string(columns) + " or " +
                                std::to_string(columns + 1) + " are needed");
  Question question;
  question.cell = fields[0];
  question.pin = fields[1];
  question.sense = fields[2];
  if (question.cell.empty() || question.pin.empty()) throw std::invalid_argument("no cell or pin");
  if (!question.sense.empty() && question.sense != "positive_unate" && question.sense != "negative_unate")
    throw std::invalid_argument("sense '" + question.sense + "' is not positive_unate or negative_unate");
  if (fields[3] != "rise" && fields[3] != "fall")
    throw std::invalid_argument("edge '" + fields[3] + "' is not rise or fall (the output edge)");
  question.outputRises = fields[3] == "rise";
  try {
    question.slew = strictNumber(fields[4], "slew");
    question.load = strictNumber(fields[5], "load");
    question.vdd = strictNumber(fields[6], "supply");
  } catch (const OptionError &error) {
    throw std::invalid_argument(error.what());
  }
  if (fields.size() > columns && !fields[columns].empty())
    throw std::invalid_argument("the parked-input current is not built yet (signoff/pending, "
                                "spec:use_case_2:parked_input)");
  return question;
}

std::string figureText(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

std::string figureFields(const CalibratedAnswer &figure) {
  double share = figure.value != 0 ? figure.core / figure.value : NAN;
  return figureText(figure.value) + "," + figureText(figure.core) + "," + figureText(figure.residual) + "," +
         (std::isfinite(share) ? figureText(share) : "");
}

}  // namespace

std::vector<QuestionLine> parseQuestions(const std::string &text, const std::string &source) {
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  std::vector<QuestionLine> questions;
  bool header = false;
  while (std::getline(lines, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty()) continue;
    auto fields = splitFields(line);
    if (!header) {
      auto withLevel = questionColumns;
      withLevel.push_back("level");
      if (fields != questionColumns && fields != withLevel)
        throw KitError(source + ":" + std::to_string(number) + ": the header is not " + joined(questionColumns) +
                       " (and optionally ,level)");
      header = true;
      continue;
    }
    QuestionLine entry;
    entry.line = number;
    entry.fields = fields;
    try {
      entry.question = readQuestion(fields);
    } catch (const std::invalid_argument &error) {
      entry.refused = error.what();
    }
    questions.push_back(entry);
  }
  if (!header) throw KitError(source + " is empty; it needs the header " + joined(questionColumns));
  return questions;
}

std::string answerHeader() {
  return joined(questionColumns) + ",level,arc,delay,delay_core,delay_residual,delay_core_share,transition,"
         "transition_core,transition_residual,transition_core_share,bound_low,bound_high,refused\n";
}

std::string answerLine(const QuestionLine &question, const Answer *answer, const std::string &refused) {
  std::vector<std::string> asked = question.fields;
  asked.resize(questionColumns.size() + 1);
  std::string text;
  for (const auto &field : asked) text += field + ",";
  if (answer) {
    text += answer->arc + "," + figureFields(answer->delay) + "," + figureFields(answer->transition) + "," +
            figureText(answer->core.boundLow) + "," + figureText(answer->core.boundHigh) + ",";
  } else {
    text += ",,,,,,,,,,,,";
  }
  std::string reason = refused;
  for (char &c : reason)
    if (c == ',' || c == '\n') c = ';';
  return text + reason + "\n";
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
  skim.expect('{');
  if (skim.consume('}')) skim.fail("no arcs");
  do {
    std::string key = skim.string();
    skim.expect(':');
    if (key != "arcs") {
      skim.skipValue();
      continue;
    }
    found = true;
    skim.expect('[');
    if (skim.consume(']')) continue;
    do {
      skim.blanks();
      size_t start = skim.position();
      StoredArc arc;
      skim.expect('{');
      if (!skim.consume('}')) {
        do {
          std::string field = skim.string();
          skim.expect(':');
          skim.blanks();
          if (field == "arc" && text[skim.position()] == '"') arc.name = skim.string();
          else skim.skipValue();
        } while (skim.consume(','));
        skim.expect('}');
      }
      if (arc.name.empty()) skim.fail("an arc without its name");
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

Calculator::Calculator(std::vector<StoredArc> arcs, const KitHeader &header, std::string source)
    : stored_(std::move(arcs)), loaded_(stored_.size()), header_(header), source_(std::move(source)) {
  std::set<std::string> names;
  for (const auto &arc : stored_)
    if (!names.insert(arc.name).second) throw KitError(source_ + " holds arc " + arc.name + " twice");
}

Answer Calculator::answer(const Question &question) {
  std::vector<const LoadedArc *> candidates;
  std::string prefix = question.cell + "/" + question.pin + "-";
  for (size_t i = 0; i < stored_.size(); ++i) {
    if (stored_[i].name.compare(0, prefix.size(), prefix) != 0) continue;
    if (!loaded_[i]) {
      nlohmann::json entry;
      try {
        entry = nlohmann::json::parse(stored_[i].text);
      } catch (const nlohmann::json::exception &error) {
        throw KitError(source_ + ": " + stored_[i].name + ": " + error.what());
      }
      auto arcs = readParameters(nlohmann::json{{"arcs", {std::move(entry)}}}, source_);
      checkArc(arcs.front(), header_, source_, &stored_[i].text);
      loaded_[i] = std::make_unique<LoadedArc>(std::move(arcs.front()));
    }
    candidates.push_back(loaded_[i].get());
  }
  return answerArc(arcFor(candidates, question), header_, question);
}

}  // namespace ixsat
