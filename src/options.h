#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace ixsat {

enum class Arity { Flag, One, Many };
using OptionSpec = std::map<std::string, Arity>;

struct OptionError : std::invalid_argument {
  using std::invalid_argument::invalid_argument;
};

// Options of one verb. Parsing refuses an unknown option, a repeated one, a missing value and
// extra values; numbers must be consumed whole, so 1.8V or 50ps is an error naming the option.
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

  void known(const std::string &name) const;
};

// A whole decimal number, finite, with nothing after it; the message names what it was for.
double strictNumber(const std::string &text, const std::string &what);
long strictInteger(const std::string &text, const std::string &what);

}  // namespace ixsat
