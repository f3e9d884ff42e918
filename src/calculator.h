#pragma once

#include <map>
#include <memory>
#include <set>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "calibration.h"
#include "kit.h"
#include "model.h"
#include "params.h"

namespace ixsat {

struct Question {
  std::string cell, pin;
  std::string sense;                    // positive_unate or negative_unate; needed where a pin has both
  bool outputRises = false;
  double slew = 0, load = 0, vdd = 0;   // SI units
  bool parked = false;                  // a parked-input question asks the pin's level and the supply
  double level = 0;                     // fraction of the supply
};

struct Answer {
  std::string arc;
  Prediction core;                      // the core alone, with its two bounds
  CalibratedAnswer delay, transition;   // core, residual and their sum
  // The supply figures, each unless it missed its hold-out points at this supply, which refused
  // then says by the figure's name (crowbar_energy, crowbar_peak, cycle_energy).
  std::map<std::string, std::string> refused;
  CalibratedAnswer crowbarEnergy, crowbarPeak, cycleEnergy;
  bool answers(const std::string &figure) const { return !refused.count(figure); }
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
  // cellsDir holds the cell files, which name a pin that has no arc.
  Calculator(std::vector<StoredArc> arcs, const KitHeader &header, std::string source, std::string cellsDir = "cells");

  // A refused question throws std::invalid_argument; an entry that fails to parse or fails its
  // check throws KitError, which refuses the whole file.
  Answer answer(const Question &question);
  ParkedAnswer parked(const Question &question);

 private:
  std::vector<StoredArc> stored_;
  std::vector<std::unique_ptr<LoadedArc>> loaded_;   // parsed and checked, by index of stored_
  std::vector<ParkedState> parked_;                   // those of the pins asked so far
  std::set<std::string> parkedRead_;                  // cell/pin
  KitHeader header_;
  std::string source_;
  std::string cellsDir_;
};

}  // namespace ixsat
