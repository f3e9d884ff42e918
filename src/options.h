#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace ixsat {

enum class Arity { Flag, One, Many };

// A numeric option states its range here, and the verb's usage prints it.
struct OptionRule {
  Arity arity;
  bool ranged = false;
  double low = 0, high = 0;   // inclusive, SI units
  const char *unit = "";

  OptionRule(Arity arity) : arity(arity) {}
  OptionRule(Arity arity, double low, double high, const char *unit = "")
      : arity(arity), ranged(true), low(low), high(high), unit(unit) {}
};
using OptionSpec = std::map<std::string, OptionRule>;

struct OptionError : std::invalid_argument {
  using std::invalid_argument::invalid_argument;
};

// Options of one verb. Parsing refuses an unknown option, a repeated one, a missing value and
// extra values; numbers must be consumed whole, so 1.8V or 50ps is an error naming the option,
// and a number outside the option's stated range is refused with that range.
class Options {
 public:
  static Options parse(const std::vector<std::string> &words, const OptionSpec &spec, const std::string &verb);

  bool has(const std::string &name) const;
  std::string get(const std::string &name) const;
  std::string get(const std::string &name, const std::string &fallback) const;
  std::vector<std::string> all(const std::string &name) const;
  double number(const std::string &name) const;
  double number(const std::string &name, double fallback) const;
  std::vector<double> numbers(const std::string &name) const;
  int count(const std::string &name, int fallback) const;

 private:
  std::string verb_;
  OptionSpec spec_;
  std::map<std::string, std::vector<std::string>> values_;

  const OptionRule &rule(const std::string &name) const;
  double ranged(const std::string &name, double value, const std::string &text) const;
};

// A whole decimal number, finite, with nothing after it; the message names what it was for.
double strictNumber(const std::string &text, const std::string &what);
long strictInteger(const std::string &text, const std::string &what);

// "10 to 200", or "1e-12 to 1e-08 s"; empty for an option without a range.
std::string rangeText(const OptionRule &rule);

}  // namespace ixsat
