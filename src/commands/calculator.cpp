#include "commands/commands.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <memory>
#include <set>

#include "calculator.h"
#include "files.h"

namespace ixsat::commands {

std::string engineering(double value, const char *unit) {
  static const std::pair<double, const char *> prefixes[] = {{1e-15, "f"}, {1e-12, "p"}, {1e-9, "n"},
                                                             {1e-6, "u"},  {1e-3, "m"},  {1, ""}};
  double magnitude = std::abs(value);
  const auto *chosen = &prefixes[0];
  for (const auto &prefix : prefixes)
    if (magnitude >= prefix.first) chosen = &prefix;
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.4g %s%s", value / chosen->first, chosen->second, unit);
  return buffer;
}

// One question on the command line, or a file of them answered in one process.
int predictCommand(const Options &options, const std::string &) {
  std::string paramsPath = options.get("params", "model/params.json");
  KitHeader header = openKitHeader(pdkRoot(options), options.get("kit", "sky130_fd_sc_hd"));
  Calculator calculator(paramsPath, header, options.get("cells-dir", "cells"));

  AskedFigures figures;
  if (options.has("figures")) {
    if (options.has("level")) throw OptionError("predict: --level and --figures exclude each other");
    try {
      figures = askedFigures(options.all("figures"));
    } catch (const std::invalid_argument &error) {
      throw OptionError(std::string("predict: --figures: ") + error.what());
    }
  }

  if (options.has("questions")) {
    for (const char *single : {"cell", "pin", "sense", "edge", "slew", "load", "vdd", "level", "output"})
      if (options.has(single)) throw OptionError(std::string("predict: --questions and --") + single + " exclude each other");
    std::string path = options.get("questions");
    auto questions = parseQuestions(readFile(path), path);
    std::string answers = answerHeader();
    int refused = 0;
    for (const auto &question : questions) {
      if (!question.refused.empty()) {
        answers += answerLine(question, nullptr, nullptr, question.refused);
        ++refused;
        continue;
      }
      try {
        if (question.question.parked) {
          auto result = calculator.parked(question.question);
          answers += answerLine(question, nullptr, &result, "");
        } else {
          Question asked = question.question;
          asked.figures = figures;
          auto result = calculator.answer(asked);
          answers += answerLine(question, &result, nullptr, "");
        }
      } catch (const std::invalid_argument &error) {
        answers += answerLine(question, nullptr, nullptr, error.what());
        ++refused;
      }
    }
    if (options.has("out")) writeFile(options.get("out"), answers);
    else std::cout << answers;
    std::cerr << path << ": " << questions.size() << " question(s), " << questions.size() - refused << " answered, "
              << refused << " refused\n";
    return 0;
  }

  if (options.has("level")) {
    for (const char *timing : {"sense", "edge", "slew", "load"})
      if (options.has(timing)) throw OptionError(std::string("predict: --level and --") + timing + " exclude each other");
    Question question;
    question.cell = options.get("cell");
    question.pin = options.get("pin");
    question.parked = true;
    question.level = options.number("level");
    question.vdd = options.number("vdd");
    auto result = calculator.parked(question);
    std::cout << question.cell << " pin " << question.pin << " parked at " << question.level << " of "
              << question.vdd << " V\n";
    std::cout << "  VPWR current      " << engineering(result.current, "A") << ", the largest of "
              << question.cell << "'s sensitising side states, at " << result.state->label() << "\n";
    return 0;
  }

  std::string edge = options.get("edge");
  if (edge != "rise" && edge != "fall") throw OptionError("predict: --edge is rise or fall (the output edge)");
  std::string sense = options.get("sense", "");
  if (!sense.empty() && sense != "positive_unate" && sense != "negative_unate")
    throw OptionError("predict: --sense is positive_unate or negative_unate");
  Question question{options.get("cell"), options.get("pin"), sense, edge == "rise", options.number("slew"),
                    options.number("load"), options.number("vdd")};
  question.figures = figures;
  question.output = options.get("output", "");
  auto result = calculator.answer(question);
  std::cout << result.arc << ", output " << edge << "\n";
  std::cout << "                    answer        core          residual      core share\n";
  auto row = [](const char *name, const CalibratedAnswer &figure, const char *unit) {
    char line[200];
    std::snprintf(line, sizeof line, "  %-16s  %-12s  %-12s  %-12s  %.1f%%\n", name, engineering(figure.value, unit).c_str(),
                  engineering(figure.core, unit).c_str(), engineering(figure.residual, unit).c_str(),
                  100 * figure.core / figure.value);
    std::cout << line;
  };
  if (figures.delay) row("delay", result.delay, "s");
  if (figures.transition) row("transition", result.transition, "s");
  std::cout << "  0.5 C VDD / Isat  " << engineering(result.core.boundLow, "s") << "\n";
  std::cout << "  ln2 C VDD / Isat  " << engineering(result.core.boundHigh, "s") << "\n";
  if (!figures.crowbarEnergy && !figures.crowbarPeak && !figures.cycleEnergy) return 0;
  auto supplyRow = [&](const char *name, const char *figure, const CalibratedAnswer &value, const char *unit) {
    if (!figures.has(figure)) return;
    if (result.answers(figure)) row(name, value, unit);
    else std::cout << "  " << name << std::string(18 - std::string(name).size(), ' ') << "refused: "
                   << result.refused.at(figure) << "\n";
  };
  supplyRow("crowbar energy", "crowbar_energy", result.crowbarEnergy, "J");
  supplyRow("crowbar peak", "crowbar_peak", result.crowbarPeak, "A");
  supplyRow("cycle energy", "cycle_energy", result.cycleEnergy, "J");
  double vdd = question.vdd;
  std::cout << "  C VDD^2           " << engineering(result.capacitance * vdd * vdd, "J") << "  (C = load + Cpar, "
            << engineering(result.capacitance, "F") << ")\n";
  std::cout << "  the article's forms with this edge's k and VTH, a report beside the answers:\n";
  std::cout << "  k (VDD/2 - VTH)^2 " << engineering(result.articlePeak, "A") << "\n";
  std::cout << "  (2/3) k (VDD/2 - VTH)^3 t_edge  " << engineering(result.articleEnergy, "J") << "\n";
  return 0;
}

// The calculator's fixed questions over every arc of a parameter file.
int questionsCommand(const Options &options, const std::string &command) {
  std::string paramsPath = options.get("params", "model/params.json");
  auto params = readJsonFile(paramsPath);
  auto arcs = readParameters(params, paramsPath);
  std::string comment = "# generated by `" + command + "`";
  if (params.contains("records_commit") && params.at("records_commit").is_string())
    comment += " from the parameters of records commit " + params.at("records_commit").get<std::string>();
  auto seed = static_cast<unsigned long>(options.count("seed", 1));
  writeFile(options.get("out"), questionFile(arcs, options.count("count", 1000), seed, comment));
  return 0;
}

}  // namespace ixsat::commands
