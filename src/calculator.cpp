#include "calculator.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <random>
#include <set>
#include <sstream>
#include <stdexcept>

#include "cell.h"
#include "core_digest.h"
#include "options.h"

namespace ixsat {

const LoadedArc &arcFor(const std::vector<const LoadedArc *> &arcs, const Question &question) {
  const LoadedArc *found = nullptr;
  int matching = 0;
  for (const auto *arc : arcs)
    if (arc->cell == question.cell && arc->related == question.pin &&
        (question.output.empty() || arc->output == question.output) &&
        (question.sense.empty() || arc->sense == question.sense)) {
      found = arc;
      ++matching;
    }
  if (!matching)
    throw std::invalid_argument("no model for " + question.cell + " pin " + question.pin +
                                (question.output.empty() ? "" : " to " + question.output) +
                                (question.sense.empty() ? "" : " " + question.sense) +
                                ": the arc is not characterised or missed its hold-out grid (see signoff/pending)");
  if (matching > 1) {
    for (const auto *arc : arcs)
      if (arc->cell == question.cell && arc->related == question.pin && arc->output != found->output &&
          (question.sense.empty() || arc->sense == question.sense))
        throw std::invalid_argument(question.cell + " pin " + question.pin + " reaches " + arc->output + " and " +
                                    found->output + "; name the output");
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

bool AskedFigures::has(const std::string &figure) const {
  if (figure == "delay") return delay;
  if (figure == "transition") return transition;
  if (figure == "crowbar_energy") return crowbarEnergy;
  if (figure == "crowbar_peak") return crowbarPeak;
  if (figure == "cycle_energy") return cycleEnergy;
  return false;
}

AskedFigures askedFigures(const std::vector<std::string> &names) {
  if (names.empty()) throw std::invalid_argument("no figure is asked");
  AskedFigures asked;
  std::map<std::string, bool *> figures = {{"delay", &asked.delay},
                                           {"transition", &asked.transition},
                                           {"crowbar_energy", &asked.crowbarEnergy},
                                           {"crowbar_peak", &asked.crowbarPeak},
                                           {"cycle_energy", &asked.cycleEnergy}};
  for (auto &[name, flag] : figures) *flag = false;
  for (const auto &name : names) {
    auto found = figures.find(name);
    if (found == figures.end())
      throw std::invalid_argument("no figure " + name +
                                  "; the figures are delay, transition, crowbar_energy, crowbar_peak and cycle_energy");
    if (*found->second) throw std::invalid_argument("the figure " + name + " is asked twice");
    *found->second = true;
  }
  return asked;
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
  bool between = supplies.size() > 1 && question.vdd > supplies.front().vdd * (1 + 1e-9) &&
                 question.vdd < supplies.back().vdd * (1 - 1e-9);
  if (!arc.droop && between) {
    char text[200];
    std::snprintf(text, sizeof text,
                  "%s missed its hold-out points between the fitted supplies, so %g V is refused (see signoff/pending)",
                  arc.name().c_str(), question.vdd);
    throw std::invalid_argument(text);
  }
  Answer result;
  result.arc = arc.name();
  result.asked = question.figures;
  for (const char *figure : supplyFigures) {
    if (!result.asked.has(figure)) continue;
    if (!arc.supply.at(figure))
      result.refused[figure] = arc.name() + " " + figure + " missed its hold-out points (see signoff/pending)";
    else if (between && !arc.supplyDroop.at(figure))
      result.refused[figure] = arc.name() + " " + figure + " missed its hold-out points between the fitted supplies";
  }

  bool rises = question.outputRises;
  double slew = question.slew, load = question.load, vdd = question.vdd;
  // a point outside the fitted ranges is refused before the core runs
  residual(arc.calibration, rises ? Figure::DelayRise : Figure::DelayFall, slew, load, vdd);
  CoreNeeds needs;
  needs.transition = result.asked.transition;
  needs.crowbar = result.answers("crowbar_energy") || result.answers("crowbar_peak") || result.answers("cycle_energy");
  result.core = coreEdge(arc.model, header, rises, slew, load, vdd, needs);

  const Calibration &calibration = arc.calibration;
  if (result.asked.delay)
    result.delay = calibratedFigure(calibration, rises ? Figure::DelayRise : Figure::DelayFall, result.core.delay,
                                    slew, load, vdd);
  if (result.asked.transition)
    result.transition = calibratedFigure(calibration, rises ? Figure::TransitionRise : Figure::TransitionFall,
                                         result.core.transition, slew, load, vdd);
  if (result.answers("crowbar_energy"))
    result.crowbarEnergy = calibratedFigure(calibration, rises ? Figure::CrowbarEnergyRise : Figure::CrowbarEnergyFall,
                                            vdd * result.core.crowbarCharge, slew, load, vdd);
  if (result.answers("crowbar_peak"))
    result.crowbarPeak = calibratedFigure(calibration, rises ? Figure::CrowbarPeakRise : Figure::CrowbarPeakFall,
                                          result.core.crowbarPeak, slew, load, vdd);
  if (result.answers("cycle_energy")) {
    // the other edge's run of the core completes the cycle
    auto second = predict(arc.model, stimulusFor(header, vdd, slew, load, !rises), !rises);
    if (!second.valid)
      throw std::invalid_argument(arc.name() + ": the core gives no " + (rises ? "falling" : "rising") +
                                  " edge for the cycle");
    const Prediction &fall = rises ? second : result.core, &rise = rises ? result.core : second;
    result.cycleEnergy = calibratedCycleEnergy(calibration, arc.model, fall, rise, slew, load, vdd);
  }

  result.capacitance = cycleCapacitance(arc.model, load);
  const Network &network = rises ? arc.model.rise.network : arc.model.fall.network;
  double edgeTime = stimulusFor(header, vdd, slew, load, rises).ramp;
  result.articlePeak = articleCrowbarPeak(network.k, network.vth, vdd);
  result.articleEnergy = articleCrowbarEnergy(network.k, network.vth, vdd, edgeTime);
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
  if (fields.size() < columns || fields.size() > columns + 2)
    throw std::invalid_argument(std::to_string(fields.size()) + " fields where " + std::to_string(columns) + " to " +
                                std::to_string(columns + 2) + " are needed");
  Question question;
  if (fields.size() == columns + 2) question.output = fields[columns + 1];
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
      auto withOutput = withLevel;
      withOutput.push_back("output");
      if (fields != questionColumns && fields != withLevel && fields != withOutput)
        throw KitError(source + ":" + std::to_string(number) + ": the header is not " + joined(questionColumns) +
                       " (and optionally ,level or ,level,output)");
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

std::string questionFile(const std::vector<LoadedArc> &arcs, int count, unsigned long seed,
                         const std::string &comment) {
  if (arcs.empty()) throw std::invalid_argument("no arc to ask");
  std::mt19937_64 random(seed);
  // the distributions of <random> differ between libraries, so the draw is made here
  auto uniform = [&] { return static_cast<double>(random() >> 11) * 0x1.0p-53; };
  auto between = [&](double low, double high, bool logarithmic) {
    double u = uniform();
    return logarithmic ? std::exp(std::log(low) + u * (std::log(high) - std::log(low))) : low + u * (high - low);
  };
  auto pick = [&](size_t size) { return std::min(size - 1, static_cast<size_t>(uniform() * size)); };

  std::string text = comment + "\n" + joined(questionColumns) + ",level,output\n";
  for (int i = 0; i < count; ++i) {
    const LoadedArc &arc = arcs[i % arcs.size()];
    size_t turn = i / arcs.size();
    const auto &supplies = arc.calibration.supplies;
    double slewLow = 0, slewHigh = INFINITY, loadLow = 0, loadHigh = INFINITY;
    for (const auto &supply : supplies) {
      slewLow = std::max(slewLow, supply.slews.front());
      slewHigh = std::min(slewHigh, supply.slews.back());
      loadLow = std::max(loadLow, supply.loads.front());
      loadHigh = std::min(loadHigh, supply.loads.back());
    }
    double slew, load, vdd;
    if (turn % 10 == 0) {
      const auto &supply = supplies[pick(supplies.size())];
      vdd = supply.vdd;
      slew = std::clamp(supply.slews[pick(supply.slews.size())], slewLow, slewHigh);
      load = std::clamp(supply.loads[pick(supply.loads.size())], loadLow, loadHigh);
    } else {
      slew = between(slewLow, slewHigh, true);
      load = between(loadLow, loadHigh, true);
      vdd = arc.droop ? between(supplies.front().vdd, supplies.back().vdd, false) : supplies[pick(supplies.size())].vdd;
    }
    char line[200];
    std::snprintf(line, sizeof line, "%s,%s,%s,%s,%.9g,%.9g,%.9g,,%s\n", arc.cell.c_str(), arc.related.c_str(),
                  arc.enable() ? "" : arc.sense.c_str(), turn % 2 ? "rise" : "fall", slew, load, vdd,
                  arc.output.c_str());
    text += line;
  }
  return text;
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
    if (answer->asked.delay) put(1, answer->delay);
    if (answer->asked.transition) put(5, answer->transition);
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

Calculator::Calculator(const std::string &paramsPath, const KitHeader &header, std::string cellsDir)
    : mapped_(std::make_unique<MappedFile>(paramsPath)), header_(header), source_(paramsPath),
      cellsDir_(std::move(cellsDir)) {
  std::string fileDigest;
  std::string_view text = mapped_->text();
  for (auto &place : entryPlaces(text, source_, &fileDigest))
    stored_.push_back({std::move(place.name), text.substr(place.offset, place.size), place.parked});
  takeEntries(fileDigest);
}

Calculator::Calculator(std::vector<StoredArc> arcs, const KitHeader &header, std::string source, std::string cellsDir,
                       const std::string &fileDigest)
    : owned_(std::move(arcs)), header_(header), source_(std::move(source)), cellsDir_(std::move(cellsDir)) {
  for (const auto &arc : owned_) stored_.push_back({arc.name, arc.text, arc.parked});
  takeEntries(fileDigest);
}

void Calculator::takeEntries(const std::string &fileDigest) {
  loaded_.resize(stored_.size());
  if (!fileDigest.empty() && fileDigest == coreDigest(header_)) check_ = CoreCheck::Sample;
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
      auto state = readParkedEntry(entry, source_, stored.text);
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
      auto arc = std::make_unique<LoadedArc>(
          readArcEntry(parseJson(stored_[i].text, source_ + ": " + stored_[i].name), source_));
      checkArc(*arc, header_, source_, stored_[i].text, check_);
      loaded_[i] = std::move(arc);
    }
    candidates.push_back(loaded_[i].get());
  }
  if (candidates.empty()) refuseUnknownPin(cellsDir_, question);
  return answerArc(arcFor(candidates, question), header_, question);
}

}  // namespace ixsat
