#include "crosscheck.h"

#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>

namespace ixsat {

bool stepConverged(double coarse, double fine, const ConvergenceRule &rule) {
  if (!std::isfinite(coarse) || !std::isfinite(fine)) return false;
  return std::fabs(coarse - fine) <= std::max(rule.percent / 100 * std::fabs(fine), rule.floor);
}

bool withinPercent(double value, double reference, double percent) {
  if (!std::isfinite(value) || !std::isfinite(reference) || reference == 0) return false;
  return std::fabs(value - reference) <= percent / 100 * std::fabs(reference);
}

std::vector<CheckRow> convergenceRows(const std::string &cell, const std::vector<Record> &coarse,
                                      const std::vector<Record> &fine, const ConvergenceRule &rule) {
  std::map<std::string, const Record *> byPlace;
  auto place = [](const Record &record) {
    const auto &p = record.point;
    char buffer[160];
    std::snprintf(buffer, sizeof buffer, "%s-%s state %zu, slew %.4g ps, load %.4g fF", p.related.c_str(),
                  p.output.c_str(), p.state, p.slew * 1e12, p.load * 1e15);
    return std::string(buffer);
  };
  for (const auto &record : fine) byPlace[place(record)] = &record;

  std::vector<CheckRow> rows;
  for (const auto &record : coarse) {
    auto found = byPlace.find(place(record));
    if (found == byPlace.end()) throw RecordError(cell + ": no half-step record for " + place(record));
    bool risesFirst = record.point.outputRisesFirst;
    for (const char *field : {"d_r", "d_f", "s_r", "s_f"}) {
      bool firstEdge = field[2] == 'r';
      bool outputRises = firstEdge == risesFirst;
      CheckRow row;
      row.cell = cell;
      row.what = std::string(field[0] == 'd' ? "delay" : "transition") + (outputRises ? " rise" : " fall");
      row.where = place(record);
      row.value = record.field(field);
      row.reference = found->second->field(field);
      row.unit = "ps";
      row.pass = stepConverged(row.value, row.reference, rule);
      rows.push_back(row);
    }
  }
  return rows;
}

std::string checkTable(const std::vector<CheckRow> &rows) {
  std::ostringstream text;
  text << "| cell | figure | point | reference | value | difference | pass |\n";
  text << "|---|---|---|---|---|---|---|\n";
  for (const auto &row : rows) {
    double scale = row.unit == "ps" ? 1e12 : row.unit == "pW" ? 1e12 : 1e15;
    char buffer[320];
    double percent = row.reference != 0 ? 100 * (row.value - row.reference) / std::fabs(row.reference) : NAN;
    std::snprintf(buffer, sizeof buffer, "| %s | %s | %s | %.4f %s | %.4f %s | %+.3f%% | %s |\n", row.cell.c_str(),
                  row.what.c_str(), row.where.c_str(), row.reference * scale, row.unit.c_str(), row.value * scale,
                  row.unit.c_str(), percent,
                  row.pass ? "yes" : row.listed.empty() ? "NO" : ("NO, listed as " + row.listed).c_str());
    text << buffer;
  }
  return text.str();
}

}  // namespace ixsat
