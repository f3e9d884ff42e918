#pragma once

#include <string>
#include <vector>

#include "records.h"

namespace ixsat {

// Halving the step may move a delay or transition by 0.2% or 0.1 ps, whichever is larger.
struct ConvergenceRule {
  double percent = 0.2;
  double floor = 0.1e-12;
};

bool stepConverged(double coarse, double fine, const ConvergenceRule &rule = {});
bool withinPercent(double value, double reference, double percent);

struct CheckRow {
  std::string cell, what, where;
  double reference = 0, value = 0;   // SI units
  std::string unit;                  // ps, fJ, fF
  bool pass = false;
  std::string listed;                // pending key of a known miss, which is reported but does not fail
};

// Rows comparing each delay and transition of coarse records with the same points at half step.
std::vector<CheckRow> convergenceRows(const std::string &cell, const std::vector<Record> &coarse,
                                      const std::vector<Record> &fine, const ConvergenceRule &rule = {});

std::string checkTable(const std::vector<CheckRow> &rows);

}  // namespace ixsat
