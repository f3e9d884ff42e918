#include "commands/commands.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <memory>
#include <set>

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
  return accuracy.empty() ? 0 : 1;
}

}  // namespace ixsat::commands
