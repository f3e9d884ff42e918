#include "options.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace ixsat {

double strictNumber(const std::string &text, const std::string &what) {
  if (text.empty()) throw OptionError(what + ": empty where a number is needed");
  char *end = nullptr;
  errno = 0;
  double value = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
    throw OptionError(what + ": '" + text + "' is not a number (SI units, no unit suffix)");
  return value;
}

long strictInteger(const std::string &text, const std::string &what) {
  if (text.empty()) throw OptionError(what + ": empty where an integer is needed");
  char *end = nullptr;
  errno = 0;
  long value = std::strtol(text.c_str(), &end, 10);
  if (end == text.c_str() || *end != '\0' || errno == ERANGE)
    throw OptionError(what + ": '" + text + "' is not an integer");
  return value;
}

Options Options::parse(const std::vector<std::string> &words, const OptionSpec &spec, const std::string &verb) {
  Options options;
  options.verb_ = verb;
  options.spec_ = spec;
  std::string current;
  for (const auto &word : words) {
    if (word.rfind("--", 0) == 0 && word.size() > 2) {
      current = word.substr(2);
      auto found = spec.find(current);
      if (found == spec.end()) throw OptionError(verb + ": unknown option --" + current);
      if (options.values_.count(current)) throw OptionError(verb + ": --" + current + " is given twice");
      options.values_[current];
      if (found->second.arity == Arity::Flag) current.clear();
      continue;
    }
    if (current.empty()) throw OptionError(verb + ": unexpected argument '" + word + "'");
    auto &values = options.values_[current];
    if (spec.at(current).arity == Arity::One && !values.empty())
      throw OptionError(verb + ": --" + current + " takes one value, '" + word + "' is extra");
    values.push_back(word);
  }
  for (const auto &[name, values] : options.values_)
    if (spec.at(name).arity != Arity::Flag && values.empty()) throw OptionError(verb + ": --" + name + " needs a value");
  return options;
}

const OptionRule &Options::rule(const std::string &name) const {
  auto found = spec_.find(name);
  if (found == spec_.end()) throw std::logic_error(verb_ + " asks for undeclared option --" + name);
  return found->second;
}

double Options::ranged(const std::string &name, double value, const std::string &text) const {
  const OptionRule &declared = rule(name);
  if (!declared.ranged) throw std::logic_error(verb_ + " reads --" + name + " as a number, but it states no range");
  if (value >= declared.low && value <= declared.high) return value;
  // as it was given, so that a value just past the range does not read as its end
  throw OptionError(verb_ + ": --" + name + " " + text + " is outside its range " + rangeText(declared));
}

bool Options::has(const std::string &name) const {
  rule(name);
  return values_.count(name) > 0;
}

std::string Options::get(const std::string &name) const {
  rule(name);
  auto found = values_.find(name);
  if (found == values_.end()) throw OptionError(verb_ + ": --" + name + " is needed");
  return found->second.front();
}

std::string Options::get(const std::string &name, const std::string &fallback) const {
  return has(name) ? get(name) : fallback;
}

std::vector<std::string> Options::all(const std::string &name) const {
  rule(name);
  auto found = values_.find(name);
  if (found == values_.end()) throw OptionError(verb_ + ": --" + name + " is needed");
  return found->second;
}

double Options::number(const std::string &name) const {
  std::string text = get(name);
  return ranged(name, strictNumber(text, "--" + name), text);
}

double Options::number(const std::string &name, double fallback) const {
  return has(name) ? number(name) : fallback;
}

std::vector<double> Options::numbers(const std::string &name) const {
  std::vector<double> values;
  for (const auto &word : all(name)) values.push_back(ranged(name, strictNumber(word, "--" + name), word));
  return values;
}

int Options::count(const std::string &name, int fallback) const {
  if (!has(name)) return fallback;
  std::string text = get(name);
  long value = strictInteger(text, "--" + name);
  return static_cast<int>(ranged(name, static_cast<double>(value), text));
}

std::string rangeText(const OptionRule &rule) {
  if (!rule.ranged) return "";
  char text[96];
  std::snprintf(text, sizeof text, "%g to %g%s%s", rule.low, rule.high, *rule.unit ? " " : "", rule.unit);
  return text;
}

}  // namespace ixsat
