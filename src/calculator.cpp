#include "calculator.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>
#include <stdexcept>

#include "cell.h"
#include "options.h"

namespace ixsat {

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
  if (matching > 1) {
    for (const auto *arc : arcs)
      for (const auto *other : arcs)
        if (arc != other && arc->cell == question.cell && arc->related == question.pin &&
            other->related == question.pin && arc->cell == other->cell && arc->output == other->output &&
            arc->sense == other->sense)
          throw KitError("the parameters hold a second arc of " + arc->cell + " " + arc->related + " to " + arc->output +
                         " " + arc->sense + " (" + arc->name() + " and " + other->name() + ")");
    throw std::invalid_argument(question.cell + " pin " + question.pin +
                                " has a timing group of each sense; name one (positive_unate or negative_unate)");
  }
  return *found;
}

void refuseUnknownPin(const std::string &cellsDir, const Question &question) {
  CellSpec cell;
  try {
    cell = readCellSpec(cellsDir, question.cell);
  } catch (const KitError &error) {
    throw std::invalid_argument("no cell " + question.cell + ": " + error.what());
  }
  for (const auto &output : cell.outputs)
    if (output.name == question.pin)
      throw std::invalid_argument(question.pin + " is an output of " + question.cell +
                                  "; a question names the input whose edge it asks about");
  if (std::find(cell.inputs.begin(), cell.inputs.end(), question.pin) == cell.inputs.end()) {
    std::string inputs;
    for (const auto &input : cell.inputs) inputs += (inputs.empty() ? "" : ", ") + input;
    throw std::invalid_argument(question.pin + " is no pin of " + question.cell + ", whose inputs are " + inputs);
  }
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
  Answer result;
  result.arc = arc.name();
  result.core = edge.core;
  result.delay = edge.delay;
  result.transition = edge.transition;

  bool between = supplies.size() > 1 && question.vdd > supplies.front().vdd * (1 + 1e-9) &&
                 question.vdd < supplies.back().vdd * (1 - 1e-9);
  for (const char *figure : supplyFigures) {
    if (!arc.supply.at(figure))
      result.refused[figure] = arc.name() + " " + figure + " missed its hold-out points (see signoff/pending)";
    else if (between && !arc.supplyDroop.at(figure))
      result.refused[figure] = arc.name() + " " + figure + " missed its hold-out points between the fitted supplies";
  }
  result.crowbarEnergy = edge.crowbarEnergy;
  result.crowbarPeak = edge.crowbarPeak;
  if (result.answers("cycle_energy")) {
    // the other edge's run of the core completes the cycle
    bool other = !question.outputRises;
    auto second = predict(arc.model, stimulusFor(header, question.vdd, question.slew, question.load, other), other);
    if (!second.valid)
      throw std::invalid_argument(arc.name() + ": the core gives no " + (other ? "rising" : "falling") +
                                  " edge for the cycle");
    const Prediction &fall = other ? edge.core : second, &rise = other ? second : edge.core;
    result.cycleEnergy = calibratedCycleEnergy(arc.calibration, arc.model, fall, rise, question.slew, question.load,
                                               question.vdd);
  }
  result.capacitance = cycleCapacitance(arc.model, question.load);
  const Network &network = question.outputRises ? arc.model.rise.network : arc.model.fall.network;
  double edgeTime = stimulusFor(header, question.vdd, question.slew, question.load, question.outputRises).ramp;
  result.articlePeak = articleCrowbarPeak(network.k, network.vth, question.vdd);
  result.articleEnergy = articleCrowbarEnergy(network.k, network.vth, question.vdd, edgeTime);
  return result;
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
  if (fields.size() > columns && !fields[columns].empty()) {
    if (!question.sense.empty() || !fields[3].empty() || !fields[4].empty() || !fields[5].empty())
      throw std::invalid_argument("a parked-input question leaves sense, edge, slew and load empty");
    try {
      question.level = strictNumber(fields[columns], "level");
      question.vdd = strictNumber(fields[6], "supply");
    } catch (const OptionError &error) {
      throw std::invalid_argument(error.what());
    }
    question.parked = true;
    return question;
  }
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
  return question;
}

std::string figureText(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

}  // namespace

std::vector<QuestionLine> parseQuestions(const std::string &text, const std::string &source) {
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  std::vector<QuestionLine> questions;
  bool header = false;
  size_t columns = 0;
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
      columns = fields.size();
      continue;
    }
    QuestionLine entry;
    entry.line = number;
    entry.fields = fields;
    try {
      if (fields.size() > columns)
        throw std::invalid_argument("the line has " + std::to_string(fields.size()) + " fields where the header has " +
                                    std::to_string(columns));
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
         "transition_core,transition_residual,transition_core_share,bound_low,bound_high,crowbar_energy,"
         "crowbar_energy_core,crowbar_energy_residual,crowbar_energy_core_share,crowbar_peak,crowbar_peak_core,"
         "crowbar_peak_residual,crowbar_peak_core_share,cycle_energy,cycle_energy_core,cycle_energy_residual,"
         "cycle_energy_core_share,c_vdd2,article_peak,article_energy,parked_current,parked_state,refused\n";
}

std::string answerLine(const QuestionLine &question, const Answer *answer, const ParkedAnswer *parked,
                       const std::string &refused) {
  std::vector<std::string> fields = question.fields;
  fields.resize(questionColumns.size() + 1);
  std::vector<std::string> answered(28);   // arc, timing, supply, parked
  std::string reason = refused;
  auto put = [&](size_t at, const CalibratedAnswer &figure) {
    double share = figure.value != 0 ? figure.core / figure.value : NAN;
    answered[at] = figureText(figure.value);
    answered[at + 1] = figureText(figure.core);
    answered[at + 2] = figureText(figure.residual);
    answered[at + 3] = std::isfinite(share) ? figureText(share) : "";
  };
  if (answer) {
    answered[0] = answer->arc;
    put(1, answer->delay);
    put(5, answer->transition);
    answered[9] = figureText(answer->core.boundLow);
    answered[10] = figureText(answer->core.boundHigh);
    double vdd = question.question.vdd;
    if (answer->answers("crowbar_energy")) put(11, answer->crowbarEnergy);
    if (answer->answers("crowbar_peak")) put(15, answer->crowbarPeak);
    if (answer->answers("cycle_energy")) put(19, answer->cycleEnergy);
    answered[23] = figureText(answer->capacitance * vdd * vdd);
    answered[24] = figureText(answer->articlePeak);
    answered[25] = figureText(answer->articleEnergy);
    for (const auto &[figure, why] : answer->refused) reason += (reason.empty() ? "" : "; ") + why;
  } else if (parked) {
    answered[26] = figureText(parked->current);
    answered[27] = parked->state->label();
  }
  fields.insert(fields.end(), answered.begin(), answered.end());
  for (char &c : reason)
    if (c == ',' || c == '\n') c = ';';
  fields.push_back(reason);
  return joined(fields) + "\n";
}

Calculator::Calculator(std::vector<StoredArc> arcs, const KitHeader &header, std::string source, std::string cellsDir)
    : stored_(std::move(arcs)), loaded_(stored_.size()), header_(header), source_(std::move(source)),
      cellsDir_(std::move(cellsDir)) {
  std::set<std::string> names;
  for (const auto &arc : stored_)
    if (!arc.parked && !names.insert(arc.name).second) throw KitError(source_ + " holds arc " + arc.name + " twice");
}

ParkedAnswer Calculator::parked(const Question &question) {
  std::string name = question.cell + "/" + question.pin;
  if (parkedRead_.insert(name).second) {
    size_t before = parked_.size();
    for (const auto &stored : stored_) {
      if (!stored.parked || stored.name != name) continue;
      nlohmann::json entry = parseJson(stored.text, source_ + ": the parked state of " + name);
      auto state = readParkedEntry(entry, source_, &stored.text);
      for (size_t i = before; i < parked_.size(); ++i)
        if (parked_[i].levels == state.levels)
          throw KitError(source_ + " holds the parked state of " + name + " at " + state.label() + " twice");
      parked_.push_back(state);
    }
  }
  return parkedAnswer(parked_, question.cell, question.pin, question.level, question.vdd);
}

Answer Calculator::answer(const Question &question) {
  std::vector<const LoadedArc *> candidates;
  std::string prefix = question.cell + "/" + question.pin + "-";
  for (size_t i = 0; i < stored_.size(); ++i) {
    if (stored_[i].parked || stored_[i].name.compare(0, prefix.size(), prefix) != 0) continue;
    if (!loaded_[i]) {
      nlohmann::json entry = parseJson(stored_[i].text, source_ + ": " + stored_[i].name);
      auto arcs = readParameters(nlohmann::json{{"arcs", {std::move(entry)}}}, source_);
      checkArc(arcs.front(), header_, source_, &stored_[i].text);
      loaded_[i] = std::make_unique<LoadedArc>(std::move(arcs.front()));
    }
    candidates.push_back(loaded_[i].get());
  }
  if (candidates.empty()) refuseUnknownPin(cellsDir_, question);
  return answerArc(arcFor(candidates, question), header_, question);
}

}  // namespace ixsat
