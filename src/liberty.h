#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell.h"
#include "grid.h"
#include "kit.h"
#include "records.h"

namespace ixsat {

// The tables of one arc on one grid, each entry from the side state with the largest delay of
// that output edge.
struct ArcTables {
  std::string related, output;
  Sense sense = Sense::Negative;
  Table cellRise, cellFall, riseTransition, fallTransition, risePower, fallPower;
};

ArcTables arcTables(const std::vector<Record> &records, const Arc &arc, const Grid &grid);

struct PinCapacitance {
  double rise = 0, fall = 0;   // farad
};

struct LeakageState {
  std::map<std::string, bool> levels;
  double power = 0;            // watt
};

struct CellLiberty {
  CellSpec spec;
  double area = 0;             // um^2
  Grid grid;
  std::vector<ArcTables> arcs;
  std::map<std::string, PinCapacitance> pins;
  std::vector<LeakageState> leakage;
};

// Pin capacitance: charge into the pin over its swing, at the given slew and load of each arc
// through that pin, slowest side state.
std::map<std::string, PinCapacitance> pinCapacitances(const std::vector<Record> &records, const CellSpec &cell,
                                                      double slew, double load);
std::vector<LeakageState> leakageStates(const std::vector<Record> &records);

CellLiberty cellLiberty(const std::vector<Record> &records, const Kit &kit, const CellSpec &cell,
                        const Grid &grid, double capacitanceSlew, double capacitanceLoad);

// Figures of one cell read back from a written library, in SI units.
struct WrittenCell {
  std::map<std::string, PinCapacitance> pins;
  std::map<std::string, double> leakage;          // by when, watt
  std::map<std::string, Table> risePower, fallPower;   // by related pin, joule
};

std::string whenText(const std::map<std::string, bool> &levels);   // !A&B
WrittenCell readWrittenCell(const LibertyGroup &library, const std::string &cellName);

std::string writeLiberty(const std::string &libraryName, const Kit &kit, const std::vector<CellLiberty> &cells,
                         const std::string &command);

}  // namespace ixsat
