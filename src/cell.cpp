#include "cell.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "error.h"
#include "files.h"

namespace ixsat {

// EXPRESSION TREE

struct Expression::Node {
  enum Kind { Variable, Constant, Not, And, Or, Xor } kind;
  std::string name;
  bool value = false;
  std::shared_ptr<const Node> left, right;
};

namespace {

using NodePtr = std::shared_ptr<const Expression::Node>;

class Parser {
 public:
  explicit Parser(const std::string &text) : text_(text) {}

  NodePtr parse() {
    NodePtr node = parseOr();
    skipSpace();
    if (position_ != text_.size())
      fail("unexpected '" + std::string(1, text_[position_]) + "'");
    return node;
  }

 private:
  void skipSpace() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
      ++position_;
  }

  [[noreturn]] void fail(const std::string &what) const {
    throw KitError("function \"" + text_ + "\": " + what + " at column " +
                   std::to_string(position_ + 1));
  }

  static NodePtr make(Expression::Node::Kind kind, NodePtr left, NodePtr right = nullptr) {
    auto node = std::make_shared<Expression::Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
  }

  NodePtr parseOr() {
    NodePtr left = parseXor();
    for (;;) {
      skipSpace();
      if (position_ < text_.size() && (text_[position_] == '|' || text_[position_] == '+')) {
        ++position_;
        left = make(Expression::Node::Or, left, parseXor());
      } else {
        return left;
      }
    }
  }

  NodePtr parseXor() {
    NodePtr left = parseAnd();
    for (;;) {
      skipSpace();
      if (position_ < text_.size() && text_[position_] == '^') {
        ++position_;
        left = make(Expression::Node::Xor, left, parseAnd());
      } else {
        return left;
      }
    }
  }

  // A space between two operands is an AND in Liberty.
  NodePtr parseAnd() {
    NodePtr left = parseUnary();
    for (;;) {
      skipSpace();
      if (position_ >= text_.size()) return left;
      char next = text_[position_];
      if (next == '&' || next == '*') {
        ++position_;
        left = make(Expression::Node::And, left, parseUnary());
      } else if (next == '!' || next == '(' || std::isalnum(static_cast<unsigned char>(next)) ||
                 next == '_') {
        left = make(Expression::Node::And, left, parseUnary());
      } else {
        return left;
      }
    }
  }

  NodePtr parseUnary() {
    skipSpace();
    if (position_ >= text_.size()) fail("operand missing");
    NodePtr node;
    char next = text_[position_];
    if (next == '!') {
      ++position_;
      node = make(Expression::Node::Not, parseUnary());
    } else if (next == '(') {
      ++position_;
      node = parseOr();
      skipSpace();
      if (position_ >= text_.size() || text_[position_] != ')') fail("')' missing");
      ++position_;
    } else if (std::isalnum(static_cast<unsigned char>(next)) || next == '_') {
      size_t start = position_;
      while (position_ < text_.size() &&
             (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
        ++position_;
      auto leaf = std::make_shared<Expression::Node>();
      std::string word = text_.substr(start, position_ - start);
      if (word == "0" || word == "1") {
        leaf->kind = Expression::Node::Constant;
        leaf->value = word == "1";
      } else {
        leaf->kind = Expression::Node::Variable;
        leaf->name = word;
      }
      node = leaf;
    } else {
      fail("unexpected '" + std::string(1, next) + "'");
    }
    skipSpace();
    while (position_ < text_.size() && text_[position_] == '\'') {
      ++position_;
      node = make(Expression::Node::Not, node);
      skipSpace();
    }
    return node;
  }

  const std::string &text_;
  size_t position_ = 0;
};

bool evaluateNode(const Expression::Node &node, const std::map<std::string, bool> &values) {
  switch (node.kind) {
    case Expression::Node::Variable: {
      auto found = values.find(node.name);
      if (found == values.end()) throw KitError("function variable " + node.name + " has no value");
      return found->second;
    }
    case Expression::Node::Constant: return node.value;
    case Expression::Node::Not: return !evaluateNode(*node.left, values);
    case Expression::Node::And:
      return evaluateNode(*node.left, values) && evaluateNode(*node.right, values);
    case Expression::Node::Or:
      return evaluateNode(*node.left, values) || evaluateNode(*node.right, values);
    case Expression::Node::Xor:
      return evaluateNode(*node.left, values) != evaluateNode(*node.right, values);
  }
  return false;
}

void collect(const Expression::Node &node, std::set<std::string> &names) {
  if (node.kind == Expression::Node::Variable) names.insert(node.name);
  if (node.left) collect(*node.left, names);
  if (node.right) collect(*node.right, names);
}

}  // namespace

Expression Expression::parse(const std::string &text) {
  Expression expression;
  expression.text_ = text;
  expression.root_ = Parser(text).parse();
  return expression;
}

bool Expression::evaluate(const std::map<std::string, bool> &values) const {
  if (!root_) throw KitError("empty function");
  return evaluateNode(*root_, values);
}

std::vector<std::string> Expression::variables() const {
  std::set<std::string> names;
  if (root_) collect(*root_, names);
  return {names.begin(), names.end()};
}

// CELL SPECIFICATION

const char *senseName(Sense sense) {
  switch (sense) {
    case Sense::Positive: return "positive_unate";
    case Sense::Negative: return "negative_unate";
    case Sense::NonUnate: return "non_unate";
  }
  return "";
}

std::string SideState::label() const {
  if (levels.empty()) return "-";
  std::string text;
  for (const auto &[pin, level] : levels) {
    if (!text.empty()) text += ' ';
    text += pin + "=" + (level ? "1" : "0");
  }
  return text;
}

const OutputPin &CellSpec::output(const std::string &name) const {
  for (const auto &pin : outputs)
    if (pin.name == name) return pin;
  throw KitError(this->name + " has no output " + name);
}

std::vector<Arc> CellSpec::combinationalArcs() const {
  std::vector<Arc> arcs;
  for (const auto &out : outputs) {
    auto used = out.function.variables();
    for (const auto &related : inputs) {
      if (std::find(used.begin(), used.end(), related) == used.end()) continue;

      Arc arc;
      arc.related = related;
      arc.output = out.name;
      bool positive = false, negative = false;
      for (const auto &levels : sideLevels(inputs, related)) {
        SideState state{levels};
        if (!out.threeState.empty()) {
          auto enable = state.levels;
          enable[related] = false;
          bool disabledLow = Expression::parse(out.threeState).evaluate(enable);
          enable[related] = true;
          bool disabledHigh = Expression::parse(out.threeState).evaluate(enable);
          if (disabledLow || disabledHigh) continue;
        }
        auto values = state.levels;
        values[related] = false;
        bool low = out.function.evaluate(values);
        values[related] = true;
        bool high = out.function.evaluate(values);
        if (low == high) continue;
        (high ? positive : negative) = true;
        arc.states.push_back(state);
        arc.stateSenses.push_back(high ? Sense::Positive : Sense::Negative);
      }
      if (arc.states.empty()) continue;
      arc.sense = positive && negative ? Sense::NonUnate
                                       : (positive ? Sense::Positive : Sense::Negative);
      arcs.push_back(arc);
    }
  }
  return arcs;
}

std::vector<Arc> CellSpec::enableArcs() const {
  std::vector<Arc> arcs;
  for (const auto &out : outputs) {
    if (out.threeState.empty()) continue;
    auto enable = Expression::parse(out.threeState);
    for (const auto &pin : enable.variables()) {
      Arc arc;
      arc.related = pin;
      arc.output = out.name;
      arc.enable = true;
      for (bool high : {true, false}) {
        for (const auto &levels : sideLevels(inputs, pin)) {
          auto values = levels;
          values[pin] = false;
          bool disabledLow = enable.evaluate(values);
          values[pin] = true;
          if (disabledLow == enable.evaluate(values)) continue;
          values[pin] = disabledLow;
          if (out.function.evaluate(values) != high) continue;
          arc.states.push_back({levels});
          arc.stateSenses.push_back(disabledLow ? Sense::Positive : Sense::Negative);
          break;
        }
      }
      if (arc.states.size() != 2) throw KitError(name + ": " + pin + " does not enable " + out.name + " to both levels");
      arc.sense = arc.stateSenses[0] == arc.stateSenses[1] ? arc.stateSenses[0] : Sense::NonUnate;
      arcs.push_back(arc);
    }
  }
  return arcs;
}

std::vector<Arc> CellSpec::modelArcs() const {
  auto arcs = combinationalArcs();
  auto enables = enableArcs();
  arcs.insert(arcs.end(), enables.begin(), enables.end());
  return arcs;
}

std::vector<std::map<std::string, bool>> sideLevels(const std::vector<std::string> &inputs, const std::string &pin) {
  std::vector<std::string> side;
  for (const auto &other : inputs)
    if (other != pin) side.push_back(other);
  std::vector<std::map<std::string, bool>> all;
  for (unsigned code = 0; code < (1u << side.size()); ++code) {
    std::map<std::string, bool> levels;
    for (size_t bit = 0; bit < side.size(); ++bit) levels[side[bit]] = (code >> (side.size() - 1 - bit)) & 1u;
    all.push_back(levels);
  }
  return all;
}

std::vector<InputStill> stillStates(const CellSpec &cell) {
  std::vector<InputStill> list;
  for (const auto &pin : cell.inputs) {
    for (const auto &levels : sideLevels(cell.inputs, pin)) {
      bool still = true;
      for (const auto &output : cell.outputs) {
        auto values = levels;
        values[pin] = false;
        bool low = output.function.evaluate(values);
        values[pin] = true;
        still = still && low == output.function.evaluate(values);
        if (!output.threeState.empty()) {
          auto enable = Expression::parse(output.threeState);
          values[pin] = false;
          bool disabledLow = enable.evaluate(values);
          values[pin] = true;
          still = still && disabledLow == enable.evaluate(values);
        }
      }
      if (!still) continue;
      auto values = levels;
      values[pin] = false;
      list.push_back({pin, levels, cell.outputs.front().function.evaluate(values)});
    }
  }
  return list;
}

std::string TimingGroup::name(const std::string &cell) const {
  std::string text = cell + "/" + arc.related + "-" + arc.output;
  if (arc.enable) return text + "/enable";
  if (split) text += sense == Sense::Positive ? "/positive" : "/negative";
  return text;
}

std::vector<TimingGroup> timingGroups(const std::vector<Arc> &arcs) {
  std::vector<TimingGroup> groups;
  for (const auto &arc : arcs) {
    for (Sense sense : {Sense::Positive, Sense::Negative}) {
      TimingGroup group;
      group.arc = arc;
      group.sense = sense;
      group.split = arc.sense == Sense::NonUnate && !arc.enable;
      for (size_t state = 0; state < arc.states.size(); ++state)
        if (arc.stateSenses.at(state) == sense) group.states.push_back(state);
      if (!group.states.empty()) groups.push_back(group);
    }
  }
  return groups;
}

CellSpec parseCellSpec(const std::string &text, const std::string &shortName, const std::string &source) {
  std::string origin = source.empty() ? "cells/" + shortName : source;
  CellSpec spec;
  spec.shortName = shortName;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  std::map<std::string, std::string> threeStates;
  while (std::getline(lines, line)) {
    ++number;
    std::istringstream words(line);
    std::string key;
    if (!(words >> key) || key[0] == '#') continue;
    std::string where = origin + ":" + std::to_string(number);
    if (key == "cell") {
      words >> spec.name;
      checkPlainName(spec.name, where + ": cell");
    } else if (key == "input") {
      std::string pin;
      while (words >> pin) {
        checkPlainName(pin, where + ": input");
        spec.inputs.push_back(pin);
      }
    } else if (key == "output") {
      std::string pin;
      while (words >> pin) {
        checkPlainName(pin, where + ": output");
        spec.outputs.push_back({pin, Expression(), ""});
      }
    } else if (key == "function" || key == "three_state") {
      std::string pin, rest;
      words >> pin;
      std::getline(words, rest);
      size_t first = rest.find_first_not_of(" \t\r");
      if (pin.empty() || first == std::string::npos)
        throw KitError(where + ": " + key + " needs a pin and an expression");
      rest = rest.substr(first, rest.find_last_not_of(" \t\r") + 1 - first);
      bool found = false;
      for (auto &out : spec.outputs) {
        if (out.name != pin) continue;
        found = true;
        if (key == "function") {
          try {
            out.function = Expression::parse(rest);
          } catch (const KitError &error) {
            throw KitError(where + ": " + error.what());
          }
        } else {
          out.threeState = rest;
        }
      }
      if (!found) throw KitError(where + ": " + pin + " is not an output");
    } else {
      throw KitError(where + ": unknown key " + key);
    }
  }
  if (spec.name.empty()) throw KitError(origin + ": no cell line");
  if (spec.inputs.empty() || spec.outputs.empty())
    throw KitError(origin + ": inputs and outputs are needed");
  for (const auto &out : spec.outputs) {
    if (out.function.text().empty())
      throw KitError(origin + ": output " + out.name + " has no function");
    for (const auto &name : out.function.variables())
      if (std::find(spec.inputs.begin(), spec.inputs.end(), name) == spec.inputs.end())
        throw KitError(origin + ": " + name + " is not an input");
  }
  return spec;
}

CellSpec readCellSpec(const std::string &cellsDir, const std::string &shortName) {
  checkPlainName(shortName, "cell");
  checkInputFile(cellsDir + "/" + shortName, "cell file");
  std::ifstream file(cellsDir + "/" + shortName);
  if (!file) throw KitError("no cell file " + cellsDir + "/" + shortName);
  std::stringstream text;
  text << file.rdbuf();
  return parseCellSpec(text.str(), shortName, cellsDir + "/" + shortName);
}

size_t slowestState(const std::vector<double> &delays) {
  if (delays.empty()) throw std::invalid_argument("no side state to choose from");
  size_t worst = 0;
  for (size_t index = 1; index < delays.size(); ++index)
    if (delays[index] > delays[worst]) worst = index;
  return worst;
}

}  // namespace ixsat
