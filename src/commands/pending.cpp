#include "commands/commands.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <sstream>

#include "files.h"
#include "pending.h"

namespace ixsat::commands {

int pendingCommand(const Options &options, const std::string &) {
  std::string path = options.get("file", "signoff/pending");
  auto rows = parsePending(readFile(path), path);
  std::cout << path << ": " << rows.size() << " open item(s)\n";
  for (const auto &row : rows) std::cout << "  " << row.key << "  " << row.reason << "\n";
  auto accuracy = accuracyRows(rows);
  for (const auto &row : accuracy)
    std::cerr << path << ":" << row.line << ": an accuracy gate cannot stand open: " << row.key << "\n";
  // the characterised cells are those that ci/sample lists
  std::string samplePath = options.get("sample", "ci/sample");
  std::vector<std::string> characterised;
  std::istringstream lines(readFile(samplePath));
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string cell;
    if (words >> cell && cell[0] != '#') characterised.push_back(cell);
  }
  if (characterised.empty()) throw KitError(samplePath + " lists no characterised cell");
  auto present = presentRowsOf(rows, characterised);
  for (const auto &row : present)
    std::cerr << path << ":" << row.line << ": " << row.key << " holds a characterised cell open as missing\n";
  return accuracy.empty() && present.empty() ? 0 : 1;
}

}  // namespace ixsat::commands
