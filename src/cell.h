#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace ixsat {

// Liberty boolean expression: ! ' & * space ^ | + and parentheses.
class Expression {
 public:
  static Expression parse(const std::string &text);
  bool evaluate(const std::map<std::string, bool> &values) const;
  std::vector<std::string> variables() const;
  const std::string &text() const { return text_; }

  struct Node;

 private:
  std::shared_ptr<const Node> root_;
  std::string text_;
};

struct OutputPin {
  std::string name;
  Expression function;
  std::string threeState;   // Liberty three_state expression, empty if none
};

enum class Sense { Positive, Negative, NonUnate };
const char *senseName(Sense sense);

struct SideState {
  std::map<std::string, bool> levels;   // every input but the related one
  std::string label() const;            // B=1 C=1, or - when there is no side input
};

struct Arc {
  std::string related;
  std::string output;
  Sense sense = Sense::Negative;
  std::vector<SideState> states;        // every sensitising state
  std::vector<Sense> stateSenses;       // positive or negative, per state
  bool enable = false;                  // a three-state enable: states[0] drives the output high, [1] low
};

// One timing group of an arc: the arc itself when it is unate, or the states of one sense of a
// non-unate arc, as the kit writes mux2i_1's S. Its tables and its model come from these states.
struct TimingGroup {
  Arc arc;
  Sense sense = Sense::Negative;        // positive or negative
  std::vector<size_t> states;           // indices into arc.states
  std::string name(const std::string &cell) const;   // cell/S-Y, or cell/S-Y/positive for a split arc
  bool split = false;
};
std::vector<TimingGroup> timingGroups(const std::vector<Arc> &arcs);

struct CellSpec {
  std::string shortName;                // inv_8
  std::string name;                     // sky130_fd_sc_hd__inv_8
  std::vector<std::string> inputs;
  std::vector<OutputPin> outputs;

  std::vector<Arc> combinationalArcs() const;
  // The enable of each three-state output by each pin of its three_state expression; the
  // Liberty's three_state_enable, which the model takes as one more timing group.
  std::vector<Arc> enableArcs() const;
  std::vector<Arc> modelArcs() const;   // combinational, then enable
  const OutputPin &output(const std::string &name) const;
};

// source names the file in messages, with the line of the fault.
// Every combination of levels of the inputs other than pin, the first of them the most significant.
std::vector<std::map<std::string, bool>> sideLevels(const std::vector<std::string> &inputs, const std::string &pin);

// Side states at which an edge of pin leaves every output still (and every enable unchanged).
struct InputStill {
  std::string pin;
  std::map<std::string, bool> levels;   // the other inputs
  bool outputHigh = false;              // level of the first output
};
std::vector<InputStill> stillStates(const CellSpec &cell);

CellSpec parseCellSpec(const std::string &text, const std::string &shortName,
                       const std::string &source = "");
CellSpec readCellSpec(const std::string &cellsDir, const std::string &shortName);

// Index of the side state whose delay is largest; ties keep the first.
size_t slowestState(const std::vector<double> &delays);

}  // namespace ixsat
