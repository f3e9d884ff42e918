#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "cell.h"
#include "grid.h"
#include "kit.h"
#include "points.h"
#include "records.h"

namespace ixsat {

// The tables of one arc on one grid, each entry from the side state with the largest delay of
// that output edge.
struct ArcTables {
  std::string related, output;
  Sense sense = Sense::Negative;
  Table cellRise, cellFall, riseTransition, fallTransition, risePower, fallPower;
  std::vector<std::map<std::string, bool>> riseStates, fallStates;   // the side levels each entry was taken at
  bool timing = true;   // written as a timing group
  bool power = true;    // written as the pin's internal_power
};

// states limits the side states to one timing group's; empty takes every state of the arc. share,
// where given, turns the internal energy of an output edge from its record into the part that the
// arc's output takes.
using EnergyShare = std::function<double(const Record &record, bool firstEdge, double energy)>;
ArcTables arcTables(const std::vector<Record> &records, const Arc &arc, const Grid &grid,
                    const std::vector<size_t> &states = {}, const EnergyShare &share = nullptr);

// A cell of two outputs draws its supply energy for both on a transient that moves both. The output
// that some side states of a pin move alone (fa_1's SUM) takes its energy from those states only,
// and the other output (COUT) the energy of a transient that moves both, less half of C VDD^2 for
// the first output's load and less that output's own entry for its edge there, so the two tables
// add up to the energy that the cell draws.
void splitOutputEnergy(std::vector<ArcTables> &tables, const std::vector<Record> &records, const CellSpec &cell,
                       const Grid &grid);

// The tables of one arc as the library writes them: the arc's own when it is unate; for a non-unate
// arc a timing group per sense from that sense's states, and one internal_power over all states.
std::vector<ArcTables> timingAndPowerTables(const std::vector<Record> &records, const Arc &arc, const Grid &grid);

// The figures the refinement judges at one slew and load: delay and transition of both output
// edges of every arc, each from the slowest side state there, and of both output edges of every
// enable and disable, at one supply. A point that lacks a record of any of them gives nothing.
// keep, where given, leaves out the side states it does not pass and a group that keeps none.
FigureLookup figureLookup(const std::vector<Record> &records, const CellSpec &cell, double vdd,
                          const StateFilter &keep = nullptr);

struct PinCapacitance {
  double rise = 0, fall = 0;   // farad
};

struct LeakageState {
  std::map<std::string, bool> levels;
  double power = 0;            // watt
};

// Energy of an input edge that leaves every output still, against input slew.
struct InputPower {
  std::vector<double> slew;          // seconds
  std::vector<double> rise, fall;    // joule, one per slew
};

// The enable or the disable of a three-state output by its enable pin, over the grid. A disable's
// output ends at high impedance, so its tables are those of the deck's pull resistor: cell_rise and
// rise_transition for a low output pulled up, the fall tables for a high one pulled down, the
// transition between the slew thresholds of the output's way to the pull's rail. An enable's power
// is written per output edge, at the data levels of that edge.
struct ThreeStateTables {
  std::string related, output;
  bool enable = true;
  Sense sense = Sense::Negative;   // negative_unate for an active-low enable, positive for its disable
  Table cellRise, cellFall, riseTransition, fallTransition, risePower, fallPower;
  std::string riseWhen, fallWhen;
};

std::vector<ThreeStateTables> threeStateTables(const std::vector<Record> &records, const CellSpec &cell,
                                               const Grid &grid);

// How a three-state group's delay and transition tables, interpolated as a timing tool does,
// meet its hold-out records at nominal supply: each within 5% or 2 ps. A group with no hold-out
// record, or a record off the tables' range, does not pass.
struct TableCheck {
  bool pass = false;
  int within = 0, count = 0;
  double percent = 0, ratio = 0;   // the worst entry, in percent and in bounds
  std::string where;               // its table, edge and point
};
TableCheck checkThreeStateTables(const ThreeStateTables &tables, const std::vector<Record> &holdout, double vdd);
std::string threeStateName(const ThreeStateTables &tables);   // TE_B-Z/three_state_enable

// A three-state output's own capacitance, with the driver off, from its charge records. Every
// point of that output must carry the grid's frozen capacitance between its index and its deck
// capacitor, and the fresh charge records must repeat it.
PinCapacitance outputCapacitance(const std::vector<Record> &records, const CellSpec &cell, const std::string &output,
                                 const Grid &grid);

struct CellLiberty {
  CellSpec spec;
  double area = 0;             // um^2
  Grid grid;
  std::vector<ArcTables> arcs;
  std::vector<ThreeStateTables> threeState;              // those that pass their hold-out records
  std::vector<std::pair<std::string, TableCheck>> threeStateChecks;   // of every three-state group
  std::map<std::string, PinCapacitance> pins;
  std::map<std::string, PinCapacitance> outputPins;   // three-state outputs
  std::vector<LeakageState> leakage;
  std::map<std::string, InputPower> inputPower;   // by input pin
};

// The side levels that each entry of every timing group of the cells was taken at, for the groups
// of more than one state, as CSV after a line naming the command: cell, related, output, sense,
// edge, slew, load, levels. A path
// check ties each stage's side inputs where its table was written from.
std::string stateTable(const std::vector<CellLiberty> &cells, const std::string &command);
struct TableState {
  std::string cell, related, output, sense, edge;
  double slew = 0, load = 0;
  std::map<std::string, bool> levels;
};
std::vector<TableState> parseStateTable(const std::string &text, const std::string &source);

// Pin capacitance: charge into the pin while its own edge moves (the driver waveform's span), over
// the swing, at the given slew and load of each arc through that pin, largest over the side states.
std::map<std::string, PinCapacitance> pinCapacitances(const std::vector<Record> &records, const CellSpec &cell,
                                                      double slew, double load);
std::vector<LeakageState> leakageStates(const std::vector<Record> &records);

// Input-pin internal power on the grid's slews: the mean over the side states at which the pin's
// edge leaves every output still. A pin with such states but a missing record fails.
std::map<std::string, InputPower> inputPowers(const std::vector<Record> &records, const CellSpec &cell,
                                              const Grid &grid);

// Where pin capacitance is measured: the kit's third slew (53 ps) at its smallest load.
struct CapacitancePoint {
  double slew = 0, load = 0;
};
CapacitancePoint capacitancePoint(const Grid &kitIndex);

// holdout, where given, judges the three-state groups; a group that misses is left out.
CellLiberty cellLiberty(const std::vector<Record> &records, const Kit &kit, const CellSpec &cell,
                        const Grid &grid, double capacitanceSlew, double capacitanceLoad,
                        const std::vector<Record> &holdout = {});

// Figures of one cell read back from a written library, in SI units.
// A timing group of an output pin as written, in SI units.
struct WrittenTiming {
  std::string related, output, sense, type;   // sense as timing_sense, type as timing_type
  Table cellRise, cellFall, riseTransition, fallTransition;
};

struct WrittenCell {
  std::map<std::string, PinCapacitance> pins;
  std::map<std::string, double> outputCapacitance;    // outputs that carry one, farad
  std::vector<WrittenTiming> timing;
  std::map<std::string, double> leakage;          // by when, watt
  std::map<std::string, Table> risePower, fallPower;   // by related pin, joule
  std::map<std::string, InputPower> inputPower;        // by input pin
};

std::string whenText(const std::map<std::string, bool> &levels);   // !A&B
WrittenCell readWrittenCell(const LibertyGroup &library, const std::string &cellName);

// The library header holds one delay, one power and one input power template per cell, named
// after the cell's short name and indexed by its grid. It depends on the kit and the grids
// only, so cell groups written earlier on the same grids still fit a fresh header. The header
// leaves the library group open, and the caller closes it after the cells.
struct CellGrid {
  std::string shortName;       // inv_8
  Grid grid;
};

std::string cellFootprint(const std::string &cellName);   // sky130_fd_sc_hd__nand3 for ..._nand3_2
std::string libertyHeader(const std::string &libraryName, const Kit &kit, const std::vector<CellGrid> &grids);
std::string libertyCell(const Kit &kit, const CellLiberty &cell);
std::string libertyCellGroup(const Kit &kit, const CellLiberty &cell);   // libertyCell after a blank line
std::string writeLiberty(const std::string &libraryName, const Kit &kit, const std::vector<CellLiberty> &cells,
                         const std::string &command);

// A written library cut at its cell groups. A group keeps the blank line written before it, so
// the header, the groups in file order and the closing text give the file back byte for byte.
// A library whose cell groups cannot be delimited, that names a cell twice or whose braces do
// not close is refused with KitError naming the source.
struct LibertySections {
  std::string header;                                        // up to the first cell group
  std::vector<std::pair<std::string, std::string>> cells;    // cell name, group text
  std::string closing;                                       // the library's closing brace
};

LibertySections splitLiberty(const std::string &text, const std::string &source);

// A library from a fresh header (as libertyHeader writes it), fresh cell groups and the groups of
// a committed library, in the given order of cell names. Every cell comes from exactly one of the
// two sources, and the committed header must equal the fresh one below its first comment line.
std::string assembleLiberty(const std::string &header, const std::map<std::string, std::string> &fresh,
                            const std::string &committed, const std::string &committedPath,
                            const std::vector<std::string> &order, const std::string &command);
std::string assembleLiberty(const std::string &header, const std::map<std::string, std::string> &fresh,
                            const LibertySections &committed, const std::string &committedPath,
                            const std::vector<std::string> &order, const std::string &command);

}  // namespace ixsat
