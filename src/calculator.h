#pragma once

#include <memory>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "calibration.h"
#include "cell.h"
#include "kit.h"
#include "model.h"

namespace ixsat {

// A JSON file; a parse error names the file.
nlohmann::json readJsonFile(const std::string &path);

// One edge of an arc as params.json holds it; a two-stage arc adds its internal stage.
EdgeModel edgeFromJson(const nlohmann::json &json, int stages);
nlohmann::json edgeToJson(const EdgeModel &edge, int stages);

// What params.json stores under "sha256" in each arc: the SHA-256 of the arc's entry without that
// key, so that an edited number in the entry is refused on loading.
std::string arcChecksum(const nlohmann::json &entry);

// One arc of params.json: its core, and the calibration that was made with that core.
struct LoadedArc {
  std::string arc;                      // the timing group's name, cell/S-Y or cell/S-Y/positive
  std::string cell, related, output;
  std::string sense;                    // positive_unate or negative_unate
  std::vector<size_t> states;           // the group's side states
  std::vector<size_t> holdoutStates;    // the states a hold-out-only session simulates
  ArcModel model;
  Calibration calibration;
  bool droop = false;   // passed its hold-out points between the fitted supplies
  nlohmann::json entry;                 // as read, for the checksum
  std::string name() const { return arc; }
};

// Reads every arc of params.json and refuses a file that holds one arc twice, naming it. Neither
// the checksums nor the core are checked yet.
std::vector<LoadedArc> readParameters(nlohmann::json params, const std::string &source);

// Refuses an arc whose entry no longer matches its checksum, or whose core no longer gives the
// core values stored beside its residuals at every fit point, because a residual is valid only
// with the core that made it. Throws KitError naming the arc and the file. text, where given, is
// the entry as it stands in the file.
void checkArc(const LoadedArc &arc, const KitHeader &header, const std::string &source,
              const std::string *text = nullptr);

// Refuses an arc whose side states or hold-out states are not sensitising states of that arc of
// the cell, or whose hold-out states are not among its own, naming the state.
void checkArcStates(const LoadedArc &arc, const CellSpec &cell, const std::string &source);

// readParameters, then checkArc on every arc.
std::vector<LoadedArc> loadParameters(const nlohmann::json &params, const KitHeader &header,
                                      const std::string &source);

struct Question {
  std::string cell, pin;
  std::string sense;                    // positive_unate or negative_unate; needed where a pin has both
  bool outputRises = false;
  double slew = 0, load = 0, vdd = 0;   // SI units
};

struct Answer {
  std::string arc;
  Prediction core;                      // the core alone, with its two bounds
  CalibratedAnswer delay, transition;   // core, residual and their sum
};

// The arc that answers a question. Throws std::invalid_argument naming the reason for an arc
// that is not loaded, or a pin with a timing group of each sense and no sense asked.
const LoadedArc &arcFor(const std::vector<const LoadedArc *> &arcs, const Question &question);

// Throws std::invalid_argument naming the reason for an arc that is not loaded, a point outside
// the fitted slews, loads and supplies, or a supply between the fitted ones on an arc that
// missed its hold-out points there.
Answer answer(const std::vector<LoadedArc> &arcs, const KitHeader &header, const Question &question);

// A question file: a header line cell,pin,sense,edge,slew,load,supply (and optionally level,
// the parked input's level), then one question a line in SI units. A line that cannot be read
// becomes a refusal with its reason, so the other questions are still answered; a file without
// that header throws KitError.
struct QuestionLine {
  int line = 0;
  std::vector<std::string> fields;   // as written
  Question question;
  std::string refused;               // why the line is not a question, or empty
};
std::vector<QuestionLine> parseQuestions(const std::string &text, const std::string &source);

// One CSV line an answer: the question as written, then the arc, each figure with the core's value,
// the residual and the core's share, the two bounds, and the reason of a refusal.
std::string answerHeader();
std::string answerLine(const QuestionLine &question, const Answer *answer, const std::string &refused);

// An arc's entry of params.json as text, with its name (the entry's "arc"), found by matching
// brackets alone; a full parse of params.json costs more than a whole question.
struct StoredArc {
  std::string name;
  std::string text;
};
std::vector<StoredArc> storedArcs(const std::string &text, const std::string &source);

// Answers questions from params.json. It parses and checks an arc the first time a question asks
// it, so a question costs the parsing and the checks of its own arc only; a name held twice
// refuses the file at once.
class Calculator {
 public:
  Calculator(std::vector<StoredArc> arcs, const KitHeader &header, std::string source);

  // A refused question throws std::invalid_argument; an arc that fails to parse or fails its
  // check throws KitError, which refuses the whole file.
  Answer answer(const Question &question);

 private:
  std::vector<StoredArc> stored_;
  std::vector<std::unique_ptr<LoadedArc>> loaded_;   // parsed and checked, by index of stored_
  KitHeader header_;
  std::string source_;
};

}  // namespace ixsat
