#pragma once

#include <map>
#include <string>
#include <vector>

#include "error.h"

namespace ixsat {

// SPEF OF A PATH
// A connection is an instance pin, or a top-level port when instance is empty and pin names the
// port. The driver comes first and every other connection is a load.
struct SpefConnection {
  std::string instance, pin;
};

// One net with its wire capacitance in farad, lumped to ground, pin capacitances not included.
struct SpefNet {
  std::string name;
  double capacitance = 0;
  std::vector<SpefConnection> connections;
};

// IEEE 1481 text with one D_NET per net, whose capacitor sits on the driver and whose loads are tied
// to the driver through 0 ohm. Values are in fF, and the text depends on its input alone. A net
// without connections, a capacitance that is negative or not finite, a name that is empty or holds a
// blank or a character of the format's syntax, a net or port given twice and a connection repeated
// in a net are refused with KitError.
std::string writeSpef(const std::string &design, const std::vector<SpefNet> &nets);

// SDF OF A PATH
// Delays are in seconds, rise and fall of the output.
struct SdfPath {
  std::string instance, cellType, from, to;
  double rise = 0, fall = 0;
};

// SDF 3.0 text with the same value for min, typ and max. The timescale is in seconds and must be
// 1, 10 or 100 of fs, ps, ns, us, ms or s. Entries of one instance share a CELL. A delay that is not
// finite, an empty or malformed name and an instance given two cell types are refused with KitError.
std::string writeSdf(const std::string &design, double timescale, const std::vector<SdfPath> &paths);

// REPORT OF A PATH
// One pin line of the path table, times in the report's unit.
struct PathPin {
  std::string pin;
  bool rises = false;
  double delay = 0, arrival = 0;
};

struct PathReport {
  std::string startpoint, endpoint;
  double arrival = 0;
  std::vector<PathPin> pins;
};

// The path of OpenSTA's report_checks -format full, with or without the fields of slew, cap, fanout,
// input pins and nets. Text outside the path is passed over. An empty text, "No paths found.", a
// text without a path table or its data arrival time, a second path and a line of the table that
// cannot be read are refused with KitError naming the source, and the line where there is one.
PathReport parsePathReport(const std::string &text, const std::string &source);

// OPENSTA ON A PATH
// The program sta (OpenSTA) on script with only PATH and the given variables in its environment,
// its output kept in logPath, stopped after seconds. A non-zero exit, a time-out, a line that holds
// Warning or Error, and an output without the script's last line ("pathcheck: done") are refused with
// KitError naming the log. Gives the output's text.
std::string runPathSta(const std::string &sta, const std::string &script,
                       const std::map<std::string, std::string> &environment, const std::string &logPath, int seconds);

}  // namespace ixsat
