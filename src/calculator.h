#pragma once

#include <map>
#include <memory>
#include <set>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "calibration.h"
#include "files.h"
#include "kit.h"
#include "model.h"
#include "params.h"

namespace ixsat {

// The figures of an arc that a question asks. A figure that is not asked costs no run of the core
// and no residual, and its answer stays empty.
struct AskedFigures {
  bool delay = true, transition = true;
  bool crowbarEnergy = true, crowbarPeak = true, cycleEnergy = true;
  bool has(const std::string &figure) const;   // by the answers' names, as askedFigures reads them
};

// The names delay, transition, crowbar_energy, crowbar_peak and cycle_energy. Throws
// std::invalid_argument for none, an unknown name or a name given twice.
AskedFigures askedFigures(const std::vector<std::string> &names);

struct Question {
  std::string cell, pin;
  std::string sense;                    // positive_unate or negative_unate; needed where a pin has both
  bool outputRises = false;
  double slew = 0, load = 0, vdd = 0;   // SI units
  bool parked = false;                  // a parked-input question asks the pin's level and the supply
  double level = 0;                     // fraction of the supply
  AskedFigures figures{};               // every figure unless told
  std::string output{};                 // needed where the pin reaches several outputs (fa_1)
};

struct Answer {
  std::string arc;
  AskedFigures asked;
  Prediction core;                      // the core alone, with its two bounds
  CalibratedAnswer delay, transition;   // core, residual and their sum
  // The asked supply figures, each unless it missed its hold-out points at this supply, which
  // refused then says by the figure's name (crowbar_energy, crowbar_peak, cycle_energy).
  std::map<std::string, std::string> refused;
  CalibratedAnswer crowbarEnergy, crowbarPeak, cycleEnergy;
  bool answers(const std::string &figure) const { return asked.has(figure) && !refused.count(figure); }
  double capacitance = 0;               // F, C of C VDD^2: the load and the core's Cpar
  double articlePeak = 0, articleEnergy = 0;   // the article's forms with the edge's k and VTH
};

// The arc that answers a question. Throws std::invalid_argument naming the reason for an arc
// that is not loaded, or a pin with a timing group of each sense and no sense asked.
const LoadedArc &arcFor(const std::vector<const LoadedArc *> &arcs, const Question &question);

// Throws std::invalid_argument naming the reason for an arc that is not loaded, a point outside
// the fitted slews, loads and supplies, or a supply between the fitted ones on an arc that
// missed its hold-out points there.
Answer answer(const std::vector<LoadedArc> &arcs, const KitHeader &header, const Question &question);

// A question file: a header line cell,pin,sense,edge,slew,load,supply (and optionally level),
// then one question a line in SI units. A line with a level asks the parked-input current at that
// level, as a fraction of the supply, and leaves sense, edge, slew and load empty. A line that
// cannot be read becomes a refusal with its reason, so the other questions are still answered; a
// file without that header throws KitError.
struct QuestionLine {
  int line = 0;
  std::vector<std::string> fields;   // as written
  Question question;
  std::string refused;               // why the line is not a question, or empty
};
std::vector<QuestionLine> parseQuestions(const std::string &text, const std::string &source);

// A fixed set of questions over every arc of params.json, each inside its arc's fitted slews, loads
// and supplies (at a fitted supply where the arc refuses between them), as a question file whose
// first line is the comment line given. Arcs take turns, and so do the two output edges; every tenth
// turn asks at fit points. The same seed gives the same file on every machine.
std::string questionFile(const std::vector<LoadedArc> &arcs, int count, unsigned long seed,
                         const std::string &comment);

// One CSV line an answer: the question as written, then the arc, each figure with the core's value,
// the residual and the core's share, the two bounds, the supply figures with C VDD^2 and the
// article's forms, the parked current with its side state, and the reason of a refusal.
std::string answerHeader();
std::string answerLine(const QuestionLine &question, const Answer *answer, const ParkedAnswer *parked,
                       const std::string &refused);

// Answers questions from params.json. It parses and checks an arc the first time a question asks
// it, so a question costs the parsing and the checks of its own arc only; a name held twice
// refuses the file at once.
// Throws std::invalid_argument naming what the question's pin is, where its cell file says it is
// an output or no pin of the cell, or where there is no such cell; returns where it is an input.
void refuseUnknownPin(const std::string &cellsDir, const Question &question);

class Calculator {
 public:
  // params.json mapped from its file. Where the core digest it carries is this core's, an asked arc
  // is checked on a sample of its fit points, and otherwise on every one. cellsDir holds the cell
  // files, which name a pin that has no arc.
  Calculator(const std::string &paramsPath, const KitHeader &header, std::string cellsDir = "cells");
  // The entries of a file already read, and its core digest, or "" for none.
  Calculator(std::vector<StoredArc> arcs, const KitHeader &header, std::string source, std::string cellsDir = "cells",
             const std::string &fileDigest = "");

  CoreCheck coreCheck() const { return check_; }

  // A refused question throws std::invalid_argument; an entry that fails to parse or fails its
  // check throws KitError, which refuses the whole file.
  Answer answer(const Question &question);
  ParkedAnswer parked(const Question &question);

 private:
  struct Entry {
    std::string name;
    std::string_view text;   // in mapped_ or in owned_
    bool parked = false;
  };
  void takeEntries(const std::string &fileDigest);

  std::unique_ptr<MappedFile> mapped_;
  std::vector<StoredArc> owned_;
  std::vector<Entry> stored_;
  std::vector<std::unique_ptr<LoadedArc>> loaded_;   // parsed and checked, by index of stored_
  std::vector<ParkedState> parked_;                   // those of the pins asked so far
  std::set<std::string> parkedRead_;                  // cell/pin
  KitHeader header_;
  std::string source_;
  std::string cellsDir_;
  CoreCheck check_ = CoreCheck::EveryPoint;
};

}  // namespace ixsat
