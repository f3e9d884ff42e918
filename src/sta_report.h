#pragma once

#include <map>
#include <string>
#include <vector>

#include "error.h"

namespace ixsat {

// One arc delay of OpenSTA's report_dcalc, in the library's time unit.
struct DcalcDelay {
  std::string from, to;
  bool fromRises = false, toRises = false;
  double delay = 0;
};

// Every "FROM ^ -> TO v" block of a report_dcalc text with its first "Delay =" line. A block
// without a delay, a delay that is not a number, or a text with no block is refused with KitError
// naming the source and line.
std::vector<DcalcDelay> parseDcalcReport(const std::string &text, const std::string &source);

// OpenSTA's delay of each input edge against ngspice's, in seconds, within percent or floor.
struct DcalcComparison {
  bool inputRises = false;
  double sta = 0, ngspice = 0;
  bool within = false;
};
DcalcComparison compareDelay(bool inputRises, double sta, double ngspice, double percent, double floor);

}  // namespace ixsat
