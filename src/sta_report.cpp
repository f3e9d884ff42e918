#include "sta_report.h"

#include <cmath>
#include <regex>
#include <sstream>

namespace ixsat {

std::vector<DcalcDelay> parseDcalcReport(const std::string &text, const std::string &source) {
  static const std::regex arc(R"(^\s*(\S+)\s+([\^v])\s+->\s+(\S+)\s+([\^v])\s*$)");
  static const std::regex delay(R"(^\s*Delay\s*=\s*(\S+)\s*$)");
  std::vector<DcalcDelay> delays;
  bool open = false;
  int openLine = 0, number = 0;
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line)) {
    ++number;
    std::smatch match;
    if (std::regex_match(line, match, arc)) {
      if (open) throw KitError(source + ":" + std::to_string(openLine) + ": arc without a delay");
      delays.push_back({match[1], match[3], match[2] == "^", match[4] == "^", 0});
      open = true;
      openLine = number;
    } else if (std::regex_match(line, match, delay)) {
      if (!open) continue;
      std::string value = match[1];
      char *end = nullptr;
      double parsed = std::strtod(value.c_str(), &end);
      if (end == value.c_str() || *end != '\0' || !std::isfinite(parsed))
        throw KitError(source + ":" + std::to_string(number) + ": delay '" + value + "' is not a number");
      delays.back().delay = parsed;
      open = false;
    }
  }
  if (open) throw KitError(source + ":" + std::to_string(openLine) + ": arc without a delay");
  if (delays.empty()) throw KitError(source + ": no arc in the report");
  return delays;
}

DcalcComparison compareDelay(bool inputRises, double sta, double ngspice, double percent, double floor) {
  double allowed = std::max(percent / 100 * std::fabs(ngspice), floor);
  return {inputRises, sta, ngspice, std::fabs(sta - ngspice) <= allowed};
}

}  // namespace ixsat
