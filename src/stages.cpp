#include "stages.h"

#include "error.h"
#include "files.h"
#include "netlist.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <numeric>
#include <sstream>

namespace ixsat {

namespace {

// TEXT HELPERS

std::string at(const std::string &source, int line) { return source + ":" + std::to_string(line); }

// SUBCIRCUIT STATEMENTS

struct Statement {
  int line = 0;
  std::vector<std::string> words;
};

// The header comes first, and every + line is joined to the statement it continues.
std::vector<Statement> subcircuit(const std::string &text, const std::string &cell, const std::string &source) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) lines.push_back(line);

  size_t header = lines.size();
  for (size_t i = 0; i < lines.size() && header == lines.size(); ++i) {
    std::vector<std::string> parts = spiceWords(lines[i]);
    if (parts.size() >= 2 && lowerCase(parts[0]) == ".subckt" && lowerCase(parts[1]) == lowerCase(cell)) header = i;
  }
  if (header == lines.size()) throw KitError(source + ": no .subckt " + cell);

  std::vector<Statement> statements;
  for (size_t i = header; i < lines.size(); ++i) {
    if (isSpiceComment(lines[i])) continue;
    std::vector<std::string> parts = spiceWords(lines[i]);
    if (parts[0][0] == '+') {
      parts[0].erase(0, 1);
      if (parts[0].empty()) parts.erase(parts.begin());
      auto &last = statements.back().words;
      last.insert(last.end(), parts.begin(), parts.end());
      continue;
    }
    std::string key = lowerCase(parts[0]);
    if (key == ".ends") return statements;
    if (key == ".subckt" && i != header) break;
    statements.push_back({static_cast<int>(i + 1), parts});
  }
  throw KitError(at(source, static_cast<int>(header + 1)) + ": .subckt " + cell + " has no .ends");
}

// DEVICES

enum class Channel { Unknown, N, P };

// Accepts the kit's nfet_* and pfet_* families, with or without the special_ prefix.
Channel channelOf(const std::string &model) {
  static const std::string library = "sky130_fd_pr__";
  std::string name = lowerCase(model);
  if (name.compare(0, library.size(), library) != 0) return Channel::Unknown;
  name.erase(0, library.size());
  if (name.compare(0, 8, "special_") == 0) name.erase(0, 8);
  if (name.compare(0, 5, "nfet_") == 0) return Channel::N;
  if (name.compare(0, 5, "pfet_") == 0) return Channel::P;
  return Channel::Unknown;
}

struct Device {
  std::string name;
  std::string model;
  std::vector<std::string> terminals;   // drain, gate, source, bulk
  bool pfet = false;
  int line = 0;
};

Device readDevice(const Statement &statement, const std::string &source) {
  const std::vector<std::string> &parts = statement.words;
  std::string where = at(source, statement.line);
  std::vector<std::string> fields;
  for (size_t k = 1; k < parts.size() && !isSpiceParameter(parts[k]); ++k) fields.push_back(parts[k]);

  if (fields.size() < 5)
    throw KitError(where + ": transistor " + parts[0] + " needs drain, gate, source, bulk and a model");
  Channel channel = channelOf(fields.back());
  if (channel == Channel::Unknown) throw KitError(where + ": unknown device model " + fields.back() + " on " + parts[0]);
  if (fields.size() > 5) throw KitError(where + ": transistor " + parts[0] + " has more than four terminals");

  Device device;
  device.name = parts[0];
  device.model = fields.back();
  device.terminals.assign(fields.begin(), fields.end() - 1);
  device.pfet = channel == Channel::P;
  device.line = statement.line;
  return device;
}

// Resistor nodes merged into one net
struct Aliases {
  std::map<std::string, std::string> parent;

  std::string find(const std::string &name) {
    std::string key = lowerCase(name);
    parent.emplace(key, key);
    while (parent[key] != key) {
      parent[key] = parent[parent[key]];
      key = parent[key];
    }
    return key;
  }

  void join(const std::string &a, const std::string &b) { parent[find(a)] = find(b); }
};

// SWITCH-LEVEL EVALUATION

enum class Logic : char { Zero, One, Unknown };

class Switches {
 public:
  explicit Switches(const StageGraph &graph) : graph_(graph), channels_(graph.nets.size()) {
    for (size_t index = 0; index < graph.transistors.size(); ++index) {
      const Transistor &device = graph.transistors[index];
      channels_[device.drain].push_back(static_cast<int>(index));
      if (device.source != device.drain) channels_[device.source].push_back(static_cast<int>(index));
    }
  }

  // Every group from the gate levels of the previous step. A net that no channel reaches keeps its
  // level, as the charge on its load would.
  std::vector<Logic> step(const std::vector<Logic> &state) const {
    std::vector<bool> surelyHigh = reach(state, Logic::One, true), maybeHigh = reach(state, Logic::One, false);
    std::vector<bool> surelyLow = reach(state, Logic::Zero, true), maybeLow = reach(state, Logic::Zero, false);
    std::vector<Logic> next = state;
    for (const ChannelGroup &group : graph_.groups) {
      for (int net : group.nets) {
        if (surelyHigh[net] && !maybeLow[net])
          next[net] = Logic::One;
        else if (surelyLow[net] && !maybeHigh[net])
          next[net] = Logic::Zero;
        else if (maybeHigh[net] || maybeLow[net])
          next[net] = Logic::Unknown;
      }
    }
    return next;
  }

  bool floating(const std::vector<Logic> &state, int net) const {
    return !reach(state, Logic::One, false)[net] && !reach(state, Logic::Zero, false)[net];
  }

 private:
  bool conducts(const Transistor &device, const std::vector<Logic> &state, bool surely) const {
    Logic gate = state[device.gate];
    Logic on = device.pfet ? Logic::Zero : Logic::One;
    Logic off = device.pfet ? Logic::One : Logic::Zero;
    return surely ? gate == on : gate != off;
  }

  // Nets reached from the driven nets at level through conducting channels. A path ends at a
  // driven net.
  std::vector<bool> reach(const std::vector<Logic> &state, Logic level, bool surely) const {
    std::vector<bool> reached(state.size(), false);
    std::vector<int> queue;
    for (size_t net = 0; net < state.size(); ++net)
      if (graph_.driven[net] && state[net] == level) queue.push_back(static_cast<int>(net));

    for (size_t head = 0; head < queue.size(); ++head) {
      int net = queue[head];
      for (int index : channels_[net]) {
        const Transistor &device = graph_.transistors[index];
        if (!conducts(device, state, surely)) continue;
        int other = device.drain == net ? device.source : device.drain;
        if (graph_.driven[other] || reached[other]) continue;
        reached[other] = true;
        queue.push_back(other);
      }
    }
    return reached;
  }

  const StageGraph &graph_;
  std::vector<std::vector<int>> channels_;   // per net, transistors with a drain or source on it
};

std::string stageText(int count) { return std::to_string(count) + (count == 1 ? " stage" : " stages"); }

std::string arcText(const std::string &cell, const std::string &pin, const std::string &output, const SideState &state) {
  std::string text = cell + " " + pin + " to " + output;
  return state.levels.empty() ? text : text + " at " + state.label();
}

const char *levelName(Logic level) { return level == Logic::One ? "1" : level == Logic::Zero ? "0" : "X"; }

// An acyclic cell is still after at most one step per group. Twice the net count leaves room for
// glitches and feedback, and stops an output that oscillates.
int stepLimit(const std::vector<Logic> &state) { return 2 * static_cast<int>(state.size()) + 4; }

// The output level before the first step and after each, the last step changing nothing. Empty
// when the cell still moves at the step limit.
std::vector<Logic> stepUntilStill(const Switches &switches, std::vector<Logic> &state, int output) {
  std::vector<Logic> levels = {state[output]};
  for (int step = 0; step < stepLimit(state); ++step) {
    std::vector<Logic> next = switches.step(state);
    bool still = next == state;
    state = std::move(next);
    levels.push_back(state[output]);
    if (still) return levels;
  }
  return {};
}

// Steps until the output reaches its final level for good
int settlingStep(const std::vector<Logic> &levels) {
  int count = static_cast<int>(levels.size()) - 1;
  while (count > 0 && levels[count - 1] == levels.back()) --count;
  return count;
}

struct EdgeRun {
  Logic start = Logic::Unknown, end = Logic::Unknown;
  int count = 0;
};

// Settles state with the pin at its start level, then switches the pin and steps until still.
EdgeRun runEdge(const Switches &switches, std::vector<Logic> state, int pin, int output, const std::string &outputName,
                const std::string &where) {
  auto unknown = [&](const std::string &when) {
    std::string text = where + ": " + outputName + " settles to X " + when;
    if (switches.floating(state, output)) text += ", with no path to either rail";
    return StageError(text);
  };

  // Start level
  if (stepUntilStill(switches, state, output).empty())
    throw StageError(where + ": the cell does not settle before the edge");
  EdgeRun run;
  run.start = state[output];
  if (run.start == Logic::Unknown) throw unknown("before the edge");

  // Edge
  state[pin] = state[pin] == Logic::One ? Logic::Zero : Logic::One;
  std::vector<Logic> levels = stepUntilStill(switches, state, output);
  if (levels.empty())
    throw StageError(where + ": " + outputName + " does not settle within " + std::to_string(stepLimit(state)) + " steps");
  run.end = levels.back();
  if (run.end == Logic::Unknown) throw unknown("after the edge");
  if (run.end == run.start) throw StageError(where + ": " + outputName + " does not change");

  run.count = settlingStep(levels);
  return run;
}

// Settles the disabled state, the output at its old level with no channel to hold it, then
// switches the pin and steps until still. Counts the steps until the output is driven to target.
int runEnable(const Switches &switches, std::vector<Logic> state, int pin, int output, Logic target,
              const std::string &outputName, const std::string &where) {
  // Disabled
  if (stepUntilStill(switches, state, output).empty())
    throw StageError(where + ": the cell does not settle before the edge");
  if (!switches.floating(state, output))
    throw StageError(where + ": " + outputName + " is driven before the edge, while disabled");

  // Edge
  state[pin] = state[pin] == Logic::One ? Logic::Zero : Logic::One;
  std::vector<Logic> levels = stepUntilStill(switches, state, output);
  if (levels.empty())
    throw StageError(where + ": " + outputName + " does not settle within " + std::to_string(stepLimit(state)) + " steps");
  Logic end = levels.back();
  if (switches.floating(state, output))
    throw StageError(where + ": " + outputName + " is driven by no channel after the edge, its load holds " +
                     levelName(end));
  if (end == Logic::Unknown) throw StageError(where + ": " + outputName + " settles to X after the edge");
  if (end != target)
    throw StageError(where + ": " + outputName + " is driven to " + levelName(end) + " where the function gives " +
                     levelName(target));
  return settlingStep(levels);
}

}  // namespace

// GRAPH

int StageGraph::net(const std::string &name) const {
  auto found = netIndex.find(lowerCase(name));
  return found == netIndex.end() ? -1 : found->second;
}

StageGraph parseStageGraph(const std::string &text, const CellSpec &cell, const std::string &source) {
  std::vector<Statement> statements = subcircuit(text, cell.name, source);
  const Statement &header = statements.front();

  StageGraph graph;
  graph.cell = cell.name;
  graph.source = source;
  graph.inputs = cell.inputs;
  for (const OutputPin &pin : cell.outputs) graph.outputs.push_back(pin.name);
  for (size_t k = 2; k < header.words.size() && !isSpiceParameter(header.words[k]); ++k)
    graph.ports.push_back(header.words[k]);

  // Elements
  std::vector<Device> devices;
  Aliases aliases;
  for (size_t index = 1; index < statements.size(); ++index) {
    const Statement &statement = statements[index];
    const std::string &name = statement.words[0];
    char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(name[0])));
    if (kind == 'x') {
      devices.push_back(readDevice(statement, source));
    } else if (kind == 'r') {
      if (statement.words.size() < 3) throw KitError(at(source, statement.line) + ": resistor " + name + " needs two nodes");
      aliases.join(statement.words[1], statement.words[2]);
    } else if (kind != 'c' && kind != '.') {
      throw KitError(at(source, statement.line) + ": cannot read element " + name);
    }
  }
  if (devices.empty()) throw KitError(at(source, header.line) + ": .subckt " + cell.name + " has no transistor");

  // Cell pins
  std::vector<std::string> pins = cell.inputs;
  pins.insert(pins.end(), graph.outputs.begin(), graph.outputs.end());
  pins.push_back("VPWR");
  pins.push_back("VGND");
  for (const std::string &pin : pins) {
    bool found = std::any_of(graph.ports.begin(), graph.ports.end(),
                             [&](const std::string &port) { return lowerCase(port) == lowerCase(pin); });
    if (!found) throw KitError(at(source, header.line) + ": pin " + pin + " of " + cell.name + " is not a port");
  }

  // Nets, ports first so that a resistor chain is named after its port
  std::map<std::string, int> byRoot;
  auto netOf = [&](const std::string &name) {
    std::string root = aliases.find(name);
    auto found = byRoot.find(root);
    int index = found != byRoot.end() ? found->second : static_cast<int>(graph.nets.size());
    if (found == byRoot.end()) {
      byRoot[root] = index;
      graph.nets.push_back(name);
    }
    graph.netIndex[lowerCase(name)] = index;
    return index;
  };
  for (const std::string &port : graph.ports) {
    int before = static_cast<int>(graph.nets.size());
    int index = netOf(port);
    if (index < before && lowerCase(graph.nets[index]) != lowerCase(port))
      throw KitError(at(source, header.line) + ": ports " + graph.nets[index] + " and " + port +
                     " are joined through resistors");
  }
  for (const Device &device : devices) {
    Transistor transistor;
    transistor.name = device.name;
    transistor.model = device.model;
    transistor.drain = netOf(device.terminals[0]);
    transistor.gate = netOf(device.terminals[1]);
    transistor.source = netOf(device.terminals[2]);
    transistor.bulk = netOf(device.terminals[3]);
    transistor.pfet = device.pfet;
    transistor.line = device.line;
    graph.transistors.push_back(transistor);
  }

  // Driven nets
  graph.supply = graph.net("VPWR");
  graph.ground = graph.net("VGND");
  graph.driven.assign(graph.nets.size(), false);
  graph.driven[graph.supply] = graph.driven[graph.ground] = true;
  for (const std::string &pin : cell.inputs) graph.driven[graph.net(pin)] = true;

  // Channel-connected groups
  std::vector<int> root(graph.nets.size());
  std::iota(root.begin(), root.end(), 0);
  auto find = [&](int net) {
    while (root[net] != net) net = root[net] = root[root[net]];
    return net;
  };
  std::vector<bool> channel(graph.nets.size(), false), gate(graph.nets.size(), false);
  for (const Transistor &device : graph.transistors) {
    gate[device.gate] = true;
    for (int end : {device.drain, device.source})
      if (!graph.driven[end]) channel[end] = true;
    if (!graph.driven[device.drain] && !graph.driven[device.source]) root[find(device.drain)] = find(device.source);
  }

  graph.groupOf.assign(graph.nets.size(), -1);
  std::map<int, int> groupOfRoot;
  for (int net = 0; net < static_cast<int>(graph.nets.size()); ++net) {
    if (!channel[net]) continue;
    auto [entry, added] = groupOfRoot.emplace(find(net), static_cast<int>(graph.groups.size()));
    if (added) graph.groups.emplace_back();
    ChannelGroup &group = graph.groups[entry->second];
    graph.groupOf[net] = entry->second;
    group.nets.push_back(net);
    bool cellOutput = std::any_of(graph.outputs.begin(), graph.outputs.end(),
                                  [&](const std::string &pin) { return graph.net(pin) == net; });
    if (gate[net] || cellOutput) group.outputs.push_back(net);
  }
  return graph;
}

StageGraph readStageGraph(const std::string &path, const CellSpec &cell) {
  checkInputFile(path, "netlist");
  std::ifstream file(path, std::ios::binary);
  if (!file) throw KitError("cannot read netlist " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return parseStageGraph(text.str(), cell, path);
}

// STAGE COUNT

StageTrace traceStages(const StageGraph &graph, const std::string &pin, const std::string &output,
                       const std::map<std::string, bool> &side) {
  auto listed = [](const std::vector<std::string> &names, const std::string &name) {
    return std::find(names.begin(), names.end(), name) != names.end();
  };
  if (!listed(graph.inputs, pin)) throw std::invalid_argument(pin + " is not an input of " + graph.cell);
  if (!listed(graph.outputs, output)) throw std::invalid_argument(output + " is not an output of " + graph.cell);
  for (const std::string &input : graph.inputs)
    if (input != pin && !side.count(input)) throw std::invalid_argument("side state leaves " + input + " open");
  for (const auto &[name, level] : side)
    if (name == pin || !listed(graph.inputs, name)) throw std::invalid_argument(name + " is not a side input of " + pin);

  std::vector<Logic> state(graph.nets.size(), Logic::Unknown);
  state[graph.supply] = Logic::One;
  state[graph.ground] = Logic::Zero;
  for (const auto &[name, level] : side) state[graph.net(name)] = level ? Logic::One : Logic::Zero;

  Switches switches(graph);
  int pinNet = graph.net(pin), outputNet = graph.net(output);
  std::string where = arcText(graph.cell, pin, output, SideState{side});

  state[pinNet] = Logic::Zero;
  EdgeRun rise = runEdge(switches, state, pinNet, outputNet, output, where + ", " + pin + " rising");
  state[pinNet] = Logic::One;
  EdgeRun fall = runEdge(switches, state, pinNet, outputNet, output, where + ", " + pin + " falling");

  if (rise.count != fall.count)
    throw StageError(where + ": " + pin + " rising takes " + stageText(rise.count) + " and falling " +
                     stageText(fall.count));
  if (rise.end == fall.end)
    throw StageError(where + ": " + output + (rise.end == Logic::One ? " rises" : " falls") + " on both edges of " + pin);

  StageTrace trace;
  trace.count = rise.count;
  trace.follows = rise.end == Logic::One;
  return trace;
}

int stageCount(const StageGraph &graph, const std::string &pin, const std::string &output,
               const std::map<std::string, bool> &side) {
  return traceStages(graph, pin, output, side).count;
}

// CHECK AGAINST THE FUNCTION

std::vector<ArcStages> arcStages(const StageGraph &graph, const CellSpec &cell) {
  std::vector<ArcStages> result;
  std::vector<std::string> failures;
  for (const Arc &arc : cell.combinationalArcs()) {
    ArcStages stages;
    stages.arc = arc;
    const Expression &function = cell.output(arc.output).function;
    for (const SideState &state : arc.states) {
      std::map<std::string, bool> values = state.levels;
      values[arc.related] = true;
      bool positive = function.evaluate(values);
      std::string where = arcText(graph.cell, arc.related, arc.output, state);

      StageTrace trace;
      try {
        trace = traceStages(graph, arc.related, arc.output, state.levels);
      } catch (const StageError &error) {
        failures.push_back(error.what());
        stages.counts.push_back(0);
        continue;
      }
      stages.counts.push_back(trace.count);

      bool odd = trace.count % 2 == 1;
      if (trace.follows != positive)
        failures.push_back(where + ": " + arc.output + (trace.follows ? " rises" : " falls") + " as " + arc.related +
                           " rises (" + stageText(trace.count) + ") where the function has it " +
                           (positive ? "rise" : "fall"));
      else if (odd == positive)
        failures.push_back(where + ": " + stageText(trace.count) + (odd ? " (odd, inverting)" : " (even, following)") +
                           " where the function gives " + senseName(positive ? Sense::Positive : Sense::Negative));
    }
    result.push_back(stages);
  }

  if (!failures.empty()) {
    std::string text = "stage check of " + cell.name + " failed:";
    for (const std::string &failure : failures) text += "\n  " + failure;
    throw StageError(text);
  }
  return result;
}

void checkStages(const StageGraph &graph, const CellSpec &cell) { arcStages(graph, cell); }

// ENABLE

std::vector<EnableStages> enableStages(const StageGraph &graph, const CellSpec &cell) {
  if (graph.cell != cell.name || graph.inputs != cell.inputs)
    throw std::invalid_argument(graph.source + " is not the netlist of " + cell.name);

  Switches switches(graph);
  std::vector<EnableStages> result;
  std::vector<std::string> failures;
  for (const OutputPin &output : cell.outputs) {
    if (output.threeState.empty()) continue;
    std::string named = graph.cell + ": three_state " + output.threeState + " of " + output.name;
    if (graph.net(output.name) < 0) throw StageError(named + ": " + output.name + " is not in the netlist");
    Expression threeState;
    try {
      threeState = Expression::parse(output.threeState);
    } catch (const KitError &error) {
      throw StageError(named + ": " + error.what());
    }
    std::vector<std::string> pins = threeState.variables();
    if (pins.empty()) throw StageError(named + " names no input");

    for (const std::string &pin : pins) {
      if (std::find(graph.inputs.begin(), graph.inputs.end(), pin) == graph.inputs.end() || graph.net(pin) < 0)
        throw StageError(named + " names " + pin + ", which is not an input");

      for (bool rises : {true, false}) {
        std::string edge = output.name + (rises ? " rising" : " falling") + " on enable";
        bool enables = false;
        for (const std::map<std::string, bool> &side : sideLevels(cell.inputs, pin)) {
          // Enable and function levels
          std::map<std::string, bool> values = side;
          values[pin] = false;
          bool disabledLow = threeState.evaluate(values);
          values[pin] = true;
          bool disabledHigh = threeState.evaluate(values);
          if (disabledLow == disabledHigh) continue;
          values[pin] = !disabledHigh;
          if (output.function.evaluate(values) != rises) continue;
          enables = true;

          // Disabled state
          std::vector<Logic> state(graph.nets.size(), Logic::Unknown);
          state[graph.supply] = Logic::One;
          state[graph.ground] = Logic::Zero;
          for (const auto &[name, level] : side) state[graph.net(name)] = level ? Logic::One : Logic::Zero;
          state[graph.net(pin)] = disabledHigh ? Logic::One : Logic::Zero;
          state[graph.net(output.name)] = rises ? Logic::Zero : Logic::One;

          EnableStages stages;
          stages.pin = pin;
          stages.output = output.name;
          stages.side = side;
          stages.outputRises = rises;
          std::string where = arcText(graph.cell, pin, output.name, SideState{side}) + ", " + edge;
          try {
            stages.count = runEnable(switches, state, graph.net(pin), graph.net(output.name),
                                     rises ? Logic::One : Logic::Zero, output.name, where);
          } catch (const StageError &error) {
            failures.push_back(error.what());
            continue;
          }
          result.push_back(stages);
        }
        if (!enables)
          throw StageError(named + ": no side state lets " + pin + " enable " + output.name + " to " + (rises ? "1" : "0"));
      }
    }
  }

  if (!failures.empty()) {
    std::string text = "enable check of " + cell.name + " failed:";
    for (const std::string &failure : failures) text += "\n  " + failure;
    throw StageError(text);
  }
  return result;
}

// OUTPUT STAGE

std::vector<const Transistor *> opposingDevices(const StageGraph &graph, const std::string &output, bool outputRises) {
  int net = graph.net(output);
  if (net < 0 || graph.groupOf[net] < 0)
    throw KitError(graph.source + ": output " + output + " of " + graph.cell + " is driven by no channel");
  int group = graph.groupOf[net];
  int rail = outputRises ? graph.ground : graph.supply;
  std::vector<const Transistor *> devices;
  for (const Transistor &device : graph.transistors) {
    int other = device.drain == rail ? device.source : device.source == rail ? device.drain : -1;
    if (other >= 0 && graph.groupOf[other] == group) devices.push_back(&device);
  }
  if (devices.empty())
    throw KitError(graph.source + ": the output stage of " + output + " in " + graph.cell + " has no device at " +
                   graph.nets[rail] + " to oppose its " + (outputRises ? "rise" : "fall"));
  return devices;
}

}  // namespace ixsat
