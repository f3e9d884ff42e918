#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "cell.h"

namespace ixsat {

// An arc whose switch-level run fails, or whose stages disagree with the cell function.
struct StageError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Transistor {
  std::string name;                   // X0, as extracted
  std::string model;                  // sky130_fd_pr__pfet_01v8_hvt
  int drain = -1, gate = -1, source = -1, bulk = -1;   // net indices
  bool pfet = false;
  int line = 0;                       // in the netlist, for messages
};

// Nets joined through drain and source. The rails and the cell inputs end a group.
struct ChannelGroup {
  std::vector<int> nets;
  std::vector<int> outputs;           // nets that drive a gate or are a cell output
};

struct StageGraph {
  std::string cell;                   // sky130_fd_sc_hd__mux2i_1
  std::string source;                 // file name for messages
  std::vector<std::string> nets;      // as spelt in the netlist; resistors merge their nodes
  std::vector<std::string> ports;     // in the subcircuit's order
  std::vector<std::string> inputs, outputs;   // the cell's pins
  std::vector<Transistor> transistors;
  std::vector<ChannelGroup> groups;
  std::vector<int> groupOf;           // per net, -1 for rails, inputs and gate-only nets
  std::vector<bool> driven;           // per net, true for VPWR, VGND and the cell inputs
  int supply = -1, ground = -1;       // VPWR, VGND
  std::map<std::string, int> netIndex;   // lower-case name, resistor aliases included

  int net(const std::string &name) const;   // index, or -1 when absent (case-blind)
};

// Reads the subcircuit of cell.name from a netlist as ixsat netlist writes it. Throws KitError
// naming source and line for a missing subcircuit, a short transistor line, an unknown model,
// no transistor at all, or a cell pin that is not a port.
StageGraph parseStageGraph(const std::string &text, const CellSpec &cell, const std::string &source);
StageGraph readStageGraph(const std::string &path, const CellSpec &cell);   // KitError also when unreadable

struct StageTrace {
  int count = 0;                      // unit-delay steps until the output holds its final level
  bool follows = false;               // the output rises with the pin
};

// Switch-level runs of both edges of pin at one side state, with every other input in side.
// Throws StageError naming cell, pin, state and edge when the output does not settle, ends at X
// or where it started, or the two edges differ.
StageTrace traceStages(const StageGraph &graph, const std::string &pin, const std::string &output,
                       const std::map<std::string, bool> &side);
int stageCount(const StageGraph &graph, const std::string &pin, const std::string &output,
               const std::map<std::string, bool> &side);   // traceStages(...).count

struct ArcStages {
  Arc arc;
  std::vector<int> counts;            // one per arc.states, in order
};

// Every arc and side state of cell.combinationalArcs(). Throws StageError listing each state whose
// run fails, whose output moves against the function, or whose count has the wrong parity
// (odd inverts, even follows).
std::vector<ArcStages> arcStages(const StageGraph &graph, const CellSpec &cell);
void checkStages(const StageGraph &graph, const CellSpec &cell);   // arcStages, result dropped

struct EnableStages {
  std::string pin;                    // TE_B
  std::string output;
  std::map<std::string, bool> side;   // every other input
  bool outputRises = false;
  int count = 0;                      // unit-delay steps until the output is driven to its new level
};

// Every edge of every three-state output as an enable pin turns it on: for each pin the three_state
// expression names, each output edge and each side state at which the pin alone enables the output
// and the function gives the new level. The run starts disabled, the output held at the old level
// by its load alone, and switches the pin to its enabling level. Throws StageError naming cell,
// pin, output, edge and state when the output is driven while disabled, does not settle, or does
// not end driven at the level of the function, and when the expression cannot be read, names a pin
// that is not an input, or enables no edge.
std::vector<EnableStages> enableStages(const StageGraph &graph, const CellSpec &cell);

// The devices of the output stage that oppose an edge of output: the transistors of the output's
// channel-connected group with a channel terminal on the opposing rail, VPWR while the output
// falls and VGND while it rises. Their channel currents, summed, carry the crowbar current of that
// edge; through a series stack this is the devices at the rail. Throws KitError naming the cell
// when the group has no such device.
std::vector<const Transistor *> opposingDevices(const StageGraph &graph, const std::string &output, bool outputRises);

}  // namespace ixsat
