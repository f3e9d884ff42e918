#pragma once

#include <string>
#include <vector>

namespace ixsat {

struct PendingRow {
  std::string key;      // NAME:CHECK or NAME:CHECK:ITEM
  std::string reason;
  int line = 0;
};

// Throws KitError on a row without a reason or a key without a check.
std::vector<PendingRow> parsePending(const std::string &text, const std::string &source);

bool hasRow(const std::vector<PendingRow> &rows, const std::string &key);

// Rows that would park an accuracy gate: signoff's reference check, a delay or slew item of its
// arcs check, or a kit median goal.
std::vector<PendingRow> accuracyRows(const std::vector<PendingRow> &rows);

}  // namespace ixsat
