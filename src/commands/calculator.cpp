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
  Calculator calculator(storedArcs(readFile(paramsPath), paramsPath), header, paramsPath);

  if (options.has("questions")) {
    for (const char *single : {"cell", "pin", "sense", "edge", "slew", "load", "vdd"})
      if (options.has(single)) throw OptionError(std::string("predict: --questions and --") + single + " exclude each other");
    std::string path = options.get("questions");
    auto questions = parseQuestions(readFile(path), path);
    std::string answers = answerHeader();
    int refused = 0;
    for (const auto &question : questions) {
      if (!question.refused.empty()) {
        answers += answerLine(question, nullptr, question.refused);
        ++refused;
        continue;
      }
      try {
        auto result = calculator.answer(question.question);
        answers += answerLine(question, &result, "");
      } catch (const std::invalid_argument &error) {
        answers += answerLine(question, nullptr, error.what());
        ++refused;
      }
    }
    if (options.has("out")) writeFile(options.get("out"), answers);
    else std::cout << answers;
    std::cerr << path << ": " << questions.size() << " question(s), " << questions.size() - refused << " answered, "
              << refused << " refused\n";
    return 0;
  }

  std::string edge = options.get("edge");
  if (edge != "rise" && edge != "fall") throw OptionError("predict: --edge is rise or fall (the output edge)");
  std::string sense = options.get("sense", "");
  if (!sense.empty() && sense != "positive_unate" && sense != "negative_unate")
    throw OptionError("predict: --sense is positive_unate or negative_unate");
  Question question{options.get("cell"), options.get("pin"), sense, edge == "rise", options.number("slew"),
                    options.number("load"), options.number("vdd")};
  auto result = calculator.answer(question);
  std::cout << result.arc << ", output " << edge << "\n";
  std::cout << "                    answer        core          residual      core share\n";
  auto row = [](const char *name, const CalibratedAnswer &figure) {
    char line[200];
    std::snprintf(line, sizeof line, "  %-16s  %-12s  %-12s  %-12s  %.1f%%\n", name, engineering(figure.value, "s").c_str(),
                  engineering(figure.core, "s").c_str(), engineering(figure.residual, "s").c_str(),
                  100 * figure.core / figure.value);
    std::cout << line;
  };
  row("delay", result.delay);
  row("transition", result.transition);
  std::cout << "  0.5 C VDD / Isat  " << engineering(result.core.boundLow, "s") << "\n";
  std::cout << "  ln2 C VDD / Isat  " << engineering(result.core.boundHigh, "s") << "\n";
  return 0;
}

}  // namespace ixsat::commands
