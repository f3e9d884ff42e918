#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell.h"
#include "kit.h"
#include "liberty_writer.h"

namespace ixsat {

// A chain of cells, one stage a row of tests/cases/path.csv: the instance, the cell by short name,
// the pin the path enters and the one it leaves, and the lumped wire on the stage's output net.
// The last stage's wire is the path's end load.
struct PathStage {
  std::string instance, cell, input, output;
  double wire = 0;   // F
};
std::vector<PathStage> parsePathStages(const std::string &text, const std::string &source);

// One stage on one path edge as our library gives it.
struct StagePoint {
  PathStage stage;
  bool inputRises = false, outputRises = false;
  std::string sense;                       // timing_sense of the group taken
  std::map<std::string, bool> ties;        // side inputs
  double inputSlew = 0;                    // s
  double load = 0;                         // F: wire, the driver pin's own and the next input pin's
  double delay = 0, transition = 0;        // the tables at that slew and load, for the output edge
  double rise = 0, fall = 0;               // both delays there, the stage's IOPATH values
};

// The library's cells and what the path check reads of each.
struct PathCell {
  CellSpec spec;
  WrittenCell written;
};

// Stage by stage from the input's edge and slew, as a timing tool does with our tables (linear
// between index values): each stage's load is its wire, the driver pin's own capacitance and the
// next input pin's for the edge it sees; the timing group taken is the one whose delay is the
// larger where the pin has one of each sense; its side inputs sit at the state that the writer took
// at the grid point nearest the stage's slew and load (states), or at the group's only state.
std::vector<StagePoint> propagatePath(const std::vector<PathStage> &stages, const std::map<std::string, PathCell> &cells,
                                      const std::vector<TableState> &states, bool inputRises, double slew);

// The side levels that the writer took for one group and output edge at the grid point nearest,
// in log slew and log load, to the given one; throws KitError where the table holds none.
std::map<std::string, bool> nearestState(const std::vector<TableState> &states, const std::string &cell,
                                         const std::string &related, const std::string &output,
                                         const std::string &sense, bool rise, double slew, double load);

// NETLISTS

// The path as gate-level Verilog: input port in, output port out, every side input a port of its
// own (tie_INSTANCE_PIN) for case analysis, and every other output left open.
std::string pathVerilog(const std::string &top, const std::vector<PathStage> &stages,
                        const std::map<std::string, PathCell> &cells);
std::string pathNet(const std::vector<PathStage> &stages, size_t stage);   // the output net of a stage

// The transistor-level path in ngspice from the deck template: the extracted subcircuits (ports by
// cell name), the same wires, the side inputs at their ties, the input edge of the kit's driver
// waveform, and each stage's 50% to 50% delay and transition printed on one line.
std::string pathDeck(const std::string &templ, const Kit &kit, const std::vector<StagePoint> &points,
                     const std::map<std::string, std::vector<std::string>> &ports,
                     const std::map<std::string, std::string> &netlists, const std::string &models,
                     double vdd);

// The transistor-level run's delays: one per stage and the whole path, seconds. A missing or
// garbled measure, or more than one line of them, is refused naming the source.
struct PathRun {
  std::vector<double> stageDelay, stageTransition;
  double delay = 0;
};
PathRun parsePathRun(const std::string &log, size_t stages, const std::string &source);

// CHECKS

// A figure against the transistor-level run within percent.
struct PathRow {
  std::string what, where;
  double reference = 0, value = 0;   // s
  bool pass = false;
};

// Each stage's SDF value for the edge the run exercised against that stage's delay in the run.
std::vector<PathRow> sdfRows(const std::vector<StagePoint> &points, const PathRun &run, double percent);
// A path total against the run's.
PathRow totalRow(const std::string &what, double value, const PathRun &run, double percent);

}  // namespace ixsat
