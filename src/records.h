#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "deck.h"

namespace ixsat {

struct RecordError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Record {
  Point point;
  std::map<std::string, double> fields;
  std::map<std::string, std::vector<double>> series;   // a parked sweep's current, level by level
  double field(const std::string &name) const;
  const std::vector<double> &sweep(const std::string &name) const;
};

// Read-back tolerances of a record against what its point asked for.
struct ReadBack {
  double loadRelative = 1e-4;
  double supplyAbsolute = 1e-4;       // volt
  double slewRelative = 0.01;
  double slewAbsolute = 0.05e-12;
  double stopRelative = 1e-6;
  double settledFraction = 0.01;      // of the supply
  double levelRelative = 1e-6;        // sweep levels, of the supply
};

// A whole number: no trailing text, finite.
bool parseNumber(const std::string &text, double &value);
// ngspice goes on after most failures, so any such line voids a session or a hand run.
bool isFailureLine(const std::string &line);

// Fields every record of this point's kind must carry, and its series.
std::vector<std::string> requiredFields(const Point &point);
std::vector<std::string> requiredSeries(const Point &point);

// Takes a whole session log or throws RecordError listing every problem found.
std::vector<Record> parseLog(const std::string &log, const std::vector<Point> &points, const Kit &kit,
                             const std::string &source, const ReadBack &readBack = {});

std::string writeRecordsCsv(const std::vector<Record> &records);
// Strict: a row cut short, a field that is not a number, a second row for one point or a file
// without records is an error naming the file and line.
std::vector<Record> readRecordsCsv(const std::string &text, const std::string &source);

// VPWR current of the DC leakage record with these input levels, in ampere.
double leakageCurrent(const std::vector<Record> &records, const std::map<std::string, bool> &inputs, double vdd);

// Input levels once the edge is over: the related input high after the first edge, low after the second.
std::map<std::string, bool> levelsAfter(const Point &point, bool firstEdge);

// Supply energy of one edge beyond leakage less half of the load's C VDD^2, the kit's split, in
// joule. The transient's own end current rings under the trapezoidal rule at long steps, so
// leakage comes from the DC record of the state the edge ends in.
double internalEnergy(const Record &record, bool firstEdge, double leakage);
// The same for an input edge that leaves the output still: no load share.
double inputEdgeEnergy(const Record &record, bool firstEdge, double leakage);
double internalEnergyFromCharges(double supplyCharge, double leakageCharge, double load, double vdd);

}  // namespace ixsat
