#pragma once

#include <string>
#include <vector>

namespace ixsat {

struct PendingRow {
  std::string key;      // NAME:CHECK or NAME:CHECK:ITEM
  std::string reason;
  int line = 0;
};

// Throws KitError on a row without a reason, a key without a check or with an empty part, and a
// key that stands twice.
std::vector<PendingRow> parsePending(const std::string &text, const std::string &source);

bool hasRow(const std::vector<PendingRow> &rows, const std::string &key);

// Rows that would park an accuracy gate: signoff's reference check, a delay or slew item of its
// arcs check, a wildcard over arcs or reference items whose reason does not start with 'tool:',
// or a kit median goal.
std::vector<PendingRow> accuracyRows(const std::vector<PendingRow> &rows);

// Rows that hold a cell's Liberty group open as missing (NAME:liberty:CELL/CORNER/present) for a
// cell that is characterised, by short name (inv_8) or full name.
std::vector<PendingRow> presentRowsOf(const std::vector<PendingRow> &rows, const std::vector<std::string> &cells);

}  // namespace ixsat
