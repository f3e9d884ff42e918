#include "pending.h"

#include <sstream>

#include "error.h"

namespace ixsat {

std::vector<PendingRow> parsePending(const std::string &text, const std::string &source) {
  std::vector<PendingRow> rows;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    size_t first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos || line[first] == '#') continue;
    std::istringstream words(line.substr(first));
    PendingRow row;
    row.line = number;
    words >> row.key;
    std::getline(words, row.reason);
    size_t start = row.reason.find_first_not_of(" \t");
    row.reason = start == std::string::npos ? "" : row.reason.substr(start);
    std::string where = source + ":" + std::to_string(number);
    size_t colon = row.key.find(':');
    if (colon == std::string::npos || colon == 0 || colon + 1 >= row.key.size())
      throw KitError(where + ": key " + row.key + " has no NAME:CHECK form");
    if (row.key.find("::") != std::string::npos || row.key.back() == ':')
      throw KitError(where + ": key " + row.key + " has an empty part");
    if (row.reason.empty()) throw KitError(where + ": " + row.key + " gives no reason");
    for (const auto &earlier : rows)
      if (earlier.key == row.key)
        throw KitError(where + ": " + row.key + " stands a second time (line " + std::to_string(earlier.line) + ")");
    rows.push_back(row);
  }
  return rows;
}

bool hasRow(const std::vector<PendingRow> &rows, const std::string &key) {
  for (const auto &row : rows)
    if (row.key == key) return true;
  return false;
}

std::vector<PendingRow> accuracyRows(const std::vector<PendingRow> &rows) {
  std::vector<PendingRow> found;
  for (const auto &row : rows) {
    std::vector<std::string> parts;
    std::istringstream pieces(row.key);
    std::string piece;
    while (std::getline(pieces, piece, ':')) parts.push_back(piece);
    std::string check = parts.size() > 1 ? parts[1] : "";
    std::string item = parts.size() > 2 ? parts[2] : "";
    bool timing = item.find("/delay/") != std::string::npos || item.find("/slew/") != std::string::npos ||
                  item.find("delay") == 0 || item.find("slew") == 0;
    // a wildcard over arcs or reference items takes delay and slew items with it, which only a
    // fault of signoff itself may hold open
    bool wildcard = item.find('*') != std::string::npos || parts.front().find('*') != std::string::npos;
    bool tool = row.reason.rfind("tool:", 0) == 0;
    if ((check == "reference" && !(wildcard && tool)) || (check == "arcs" && (item.empty() || timing)) ||
        (check == "arcs" && wildcard && !tool) || (check == "goals" && item.find("kit_median") != std::string::npos))
      found.push_back(row);
  }
  return found;
}

std::vector<PendingRow> presentRowsOf(const std::vector<PendingRow> &rows, const std::vector<std::string> &cells) {
  std::vector<PendingRow> found;
  for (const auto &row : rows) {
    auto check = row.key.find(":liberty:");
    if (check == std::string::npos) continue;
    std::string item = row.key.substr(check + 9);
    if (item.size() < 8 || item.compare(item.size() - 8, 8, "/present") != 0) continue;
    std::string library = item.substr(0, item.find('/'));
    for (const auto &cell : cells)
      if (library == cell || (library.size() > cell.size() + 2 &&
                              library.compare(library.size() - cell.size() - 2, cell.size() + 2, "__" + cell) == 0))
        found.push_back(row);
  }
  return found;
}

}  // namespace ixsat
