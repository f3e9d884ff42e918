#include <algorithm>
#include <exception>
#include <iostream>
#include <string>
#include <vector>

#include "commands/commands.h"

using namespace ixsat;
using namespace ixsat::commands;

namespace {

std::string commandLine(int argc, char **argv) {
  std::string text = "ixsat";
  for (int i = 1; i < argc; ++i) text += std::string(" ") + argv[i];
  return text;
}

}  // namespace

int main(int argc, char **argv) {
  std::vector<std::string> words(argv + 1, argv + argc);
  if (words.empty()) {
    std::cerr << usage();
    return 2;
  }
  if (words.front() == "--help" || words.front() == "-h" || words.front() == "help") {
    std::cout << usage();
    return 0;
  }
  const Verb *verb = findVerb(words.front());
  if (!verb) {
    std::cerr << "ixsat: unknown verb '" << words.front() << "'\n" << usage();
    return 2;
  }
  words.erase(words.begin());
  if (std::find(words.begin(), words.end(), "--help") != words.end()) {
    std::cout << usage(verb);
    return 0;
  }
  try {
    Options options = Options::parse(words, verb->options, verb->name);
    return verb->run(options, commandLine(argc, argv));
  } catch (const OptionError &error) {
    std::cerr << "ixsat " << error.what() << "\n" << usage(verb);
    return 2;
  } catch (const std::exception &error) {
    std::cerr << "ixsat " << verb->name << ": " << error.what() << "\n";
    return 1;
  }
}
