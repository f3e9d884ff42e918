#include "techmap.h"

#include <algorithm>
#include <cctype>
#include <sstream>
#include <tuple>

#include "error.h"
#include "files.h"

namespace ixsat {

// YOSYS GATES

std::string YosysGate::type() const { return "$_" + name + "_"; }

const std::vector<YosysGate> &yosysGates() {
  static const std::vector<YosysGate> gates = [] {
    struct Row {
      const char *name;
      std::vector<std::string> inputs;
      const char *function;
    };
    const std::vector<Row> rows = {
        {"NOT", {"A"}, "!A"},
        {"AND", {"A", "B"}, "A&B"},
        {"NAND", {"A", "B"}, "!(A&B)"},
        {"OR", {"A", "B"}, "A|B"},
        {"NOR", {"A", "B"}, "!(A|B)"},
        {"XOR", {"A", "B"}, "A^B"},
        {"XNOR", {"A", "B"}, "!(A^B)"},
        {"ANDNOT", {"A", "B"}, "A&!B"},
        {"ORNOT", {"A", "B"}, "A|!B"},
        {"MUX", {"A", "B", "S"}, "(A&!S)|(B&S)"},
        {"NMUX", {"A", "B", "S"}, "!((A&!S)|(B&S))"},
        {"AOI3", {"A", "B", "C"}, "!((A&B)|C)"},
        {"OAI3", {"A", "B", "C"}, "!((A|B)&C)"},
        {"AOI4", {"A", "B", "C", "D"}, "!((A&B)|(C&D))"},
        {"OAI4", {"A", "B", "C", "D"}, "!((A|B)&(C|D))"},
    };
    std::vector<YosysGate> table;
    for (const auto &row : rows) table.push_back({row.name, row.inputs, Expression::parse(row.function)});
    return table;
  }();
  return gates;
}

const YosysGate &yosysGate(const std::string &name) {
  for (const auto &gate : yosysGates())
    if (gate.name == name) return gate;
  throw KitError("abc -g takes no gate type " + name);
}

std::vector<std::string> defaultTechmapGates() { return {"NAND", "NOR", "ANDNOT", "ORNOT", "AOI3", "MUX", "NMUX"}; }

// LIBRARY CELLS

std::vector<LibraryCell> libraryCells(const LibertyGroup &library) {
  std::vector<LibraryCell> cells;
  for (const auto *group : library.children("cell")) {
    if (group->names.empty()) throw KitError("a cell group has no name");
    const std::string &name = group->names.front();

    std::vector<std::string> inputs;
    std::vector<std::pair<std::string, Expression>> outputs;
    size_t outputPins = 0;
    bool threeState = false;
    for (const auto *pin : group->children("pin")) {
      const std::string *direction = pin->attribute("direction");
      if (!direction) throw KitError(name + ": " + describe(*pin) + " has no direction");
      for (const auto &pinName : pin->names) {
        if (*direction == "input") inputs.push_back(pinName);
        if (*direction != "output") continue;
        ++outputPins;
        if (pin->attribute("three_state")) threeState = true;
        const std::string *function = pin->attribute("function");
        if (!function) continue;
        try {
          outputs.emplace_back(pinName, Expression::parse(*function));
        } catch (const KitError &error) {
          throw KitError(name + " pin " + pinName + ": " + error.what());
        }
      }
    }

    for (const auto &[pinName, function] : outputs)
      for (const auto &variable : function.variables())
        if (std::find(inputs.begin(), inputs.end(), variable) == inputs.end())
          throw KitError(name + " pin " + pinName + ": function \"" + function.text() + "\" names " + variable +
                         ", which is not an input of the cell");
    if (outputPins != 1 || outputs.size() != 1 || threeState) continue;

    checkPlainName(name, "cell name");
    for (const auto &input : inputs) checkPlainName(input, name + " pin name");
    checkPlainName(outputs.front().first, name + " pin name");
    cells.push_back({name, inputs, outputs.front().first, outputs.front().second});
  }
  return cells;
}

// MAPPINGS

const LibraryCell &findCell(const std::vector<LibraryCell> &cells, const std::string &name) {
  for (const auto &cell : cells)
    if (cell.name == name) return cell;
  throw KitError("the library has no cell " + name + " with one output and a function");
}

bool useValue(const CellUse &use, const std::vector<LibraryCell> &cells, const std::map<std::string, bool> &levels) {
  std::map<std::string, bool> pins;
  for (const auto &tie : use.ties) {
    if (tie.source == "0" || tie.source == "1") {
      pins[tie.pin] = tie.source == "1";
      continue;
    }
    auto found = levels.find(tie.source);
    if (found == levels.end()) throw KitError(use.cell + " pin " + tie.pin + " is tied to " + tie.source + ", which has no level");
    pins[tie.pin] = found->second;
  }
  return findCell(cells, use.cell).function.evaluate(pins);
}

bool mappedValue(const GateMapping &mapping, const std::vector<LibraryCell> &cells,
                 const std::map<std::string, bool> &levels) {
  bool value = useValue(mapping.use, cells, levels);
  if (!mapping.inverter) return value;
  return useValue(*mapping.inverter, cells, {{"A", value}});
}

bool realises(const GateMapping &mapping, const YosysGate &gate, const std::vector<LibraryCell> &cells) {
  size_t count = gate.inputs.size();
  for (unsigned code = 0; code < (1u << count); ++code) {
    std::map<std::string, bool> levels;
    for (size_t i = 0; i < count; ++i) levels[gate.inputs[i]] = (code >> (count - 1 - i)) & 1u;
    if (mappedValue(mapping, cells, levels) != gate.function.evaluate(levels)) return false;
  }
  return true;
}

namespace {

// The next choice of a source for each pin, the first pin the slowest to change.
bool advance(std::vector<size_t> &choice, size_t sources) {
  for (size_t i = choice.size(); i-- > 0;) {
    if (++choice[i] < sources) return true;
    choice[i] = 0;
  }
  return false;
}

std::optional<GateMapping> bestMapping(const YosysGate &gate, const std::vector<LibraryCell> &cells,
                                       const std::optional<CellUse> &inverter) {
  std::vector<std::string> sources = gate.inputs;
  sources.push_back("0");
  sources.push_back("1");

  std::optional<GateMapping> best;
  std::tuple<size_t, size_t, size_t> bestCost;
  for (size_t index = 0; index < cells.size(); ++index) {
    const LibraryCell &cell = cells[index];
    std::vector<size_t> choice(cell.inputs.size(), 0);
    do {
      GateMapping mapping{gate.name, {cell.name, {}}, inverter};
      size_t driven = 0;
      for (size_t pin = 0; pin < choice.size(); ++pin) {
        mapping.use.ties.push_back({cell.inputs[pin], sources[choice[pin]]});
        if (choice[pin] < gate.inputs.size()) ++driven;
      }
      auto cost = std::make_tuple(driven, cell.inputs.size(), index);
      if ((!best || cost < bestCost) && realises(mapping, gate, cells)) {
        best = mapping;
        bestCost = cost;
      }
    } while (advance(choice, sources.size()));
  }
  return best;
}

std::string tiesText(const CellUse &use) {
  std::string text;
  for (const auto &tie : use.ties) text += " " + tie.pin + "=" + tie.source;
  return text;
}

std::string connections(const CellUse &use, const LibraryCell &cell, const std::map<std::string, std::string> &nets,
                        const std::string &output) {
  std::string text;
  for (const auto &tie : use.ties) {
    std::string net = tie.source == "0" ? "1'b0" : tie.source == "1" ? "1'b1" : nets.at(tie.source);
    text += "." + tie.pin + "(" + net + "), ";
  }
  return text + "." + cell.output + "(" + output + ")";
}

}  // namespace

std::vector<GateMapping> mapGates(const std::vector<LibraryCell> &cells, const std::vector<std::string> &gates) {
  std::vector<std::string> names = {"NOT"};
  for (const auto &name : gates)
    if (std::find(names.begin(), names.end(), name) == names.end()) names.push_back(name);

  std::vector<GateMapping> mappings;
  std::optional<CellUse> inverter;
  for (const auto &name : names) {
    const YosysGate &gate = yosysGate(name);
    auto mapping = bestMapping(gate, cells, std::nullopt);
    if (!mapping && inverter) mapping = bestMapping(gate, cells, inverter);
    if (!mapping)
      throw KitError("no cell of the library realises " + gate.type() + " (Y = " + gate.function.text() + ")" +
                     (inverter ? ", alone or followed by " + inverter->cell : ""));
    if (name == "NOT") inverter = mapping->use;
    mappings.push_back(*mapping);
  }
  return mappings;
}

std::string mappingText(const GateMapping &mapping) {
  std::string text = "$_" + mapping.gate + "_: " + mapping.use.cell + tiesText(mapping.use);
  if (mapping.inverter) text += ", then " + mapping.inverter->cell + tiesText(*mapping.inverter);
  return text;
}

std::string writeTechmap(const std::vector<GateMapping> &mappings, const std::vector<LibraryCell> &cells,
                         const std::string &command) {
  // A control character in the command would end the comment and put the rest into the Verilog.
  std::string commandLine = command;
  for (char &c : commandLine)
    if (std::iscntrl(static_cast<unsigned char>(c))) c = ' ';

  std::string gateList;
  for (const auto &mapping : mappings)
    if (mapping.gate != "NOT") gateList += (gateList.empty() ? "" : ",") + mapping.gate;

  std::ostringstream out;
  out << "// Generated by ixsat from the cell functions of a Liberty file: " << commandLine << "\n";
  out << "// Yosys's gate types as cells of that library, for techmap after abc -g " << gateList << ".\n";
  for (const auto &mapping : mappings) {
    const YosysGate &gate = yosysGate(mapping.gate);
    const LibraryCell &cell = findCell(cells, mapping.use.cell);
    std::string ports, inputs;
    std::map<std::string, std::string> nets;
    for (const auto &input : gate.inputs) {
      ports += input + ", ";
      inputs += (inputs.empty() ? "" : ", ") + input;
      nets[input] = input;
    }

    out << "\n// Y = " << gate.function.text() << "\n";
    out << "module \\" << gate.type() << " (" << ports << "Y);\n";
    out << "  input " << inputs << ";\n";
    out << "  output Y;\n";
    if (!mapping.inverter) {
      out << "\n  " << cell.name << " _TECHMAP_REPLACE_ (" << connections(mapping.use, cell, nets, "Y") << ");\n";
    } else {
      const LibraryCell &inverter = findCell(cells, mapping.inverter->cell);
      out << "  wire inverted;\n";
      out << "\n  " << cell.name << " \\_TECHMAP_REPLACE_.gate (" << connections(mapping.use, cell, nets, "inverted")
          << ");\n";
      out << "  " << inverter.name << " _TECHMAP_REPLACE_ ("
          << connections(*mapping.inverter, inverter, {{"A", "inverted"}}, "Y") << ");\n";
    }
    out << "endmodule\n";
  }
  return out.str();
}

}  // namespace ixsat
