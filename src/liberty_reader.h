#pragma once

#include <string>
#include <string_view>
#include <utility>
#include <vector>

#include "error.h"

namespace ixsat {

// A Liberty group as read from a file: attributes in order, child groups in order.
// Quoted arguments of a complex attribute are split on commas and flattened, so
// values("a, b", "c, d") holds four entries; a table's rows follow from its index lengths.
struct LibertyGroup {
  std::string type;                 // library, cell, pin, timing, cell_rise ...
  std::vector<std::string> names;   // the arguments in parentheses
  std::vector<std::pair<std::string, std::string>> simple;     // name : value
  std::vector<std::pair<std::string, std::vector<std::string>>> complex;  // name ( a, b )
  std::vector<LibertyGroup> groups;

  const std::string *attribute(const std::string &name) const;
  const std::vector<std::string> *complexAttribute(const std::string &name) const;
  std::vector<const LibertyGroup *> children(const std::string &type) const;
  const LibertyGroup *child(const std::string &type, const std::string &name) const;
  std::vector<double> numbers(const std::string &name) const;  // complex attribute, throws
};

// Semicolons after attributes may be left out at the end of a line, as Liberty allows;
// two statements on one line still need one. Syntax errors throw KitError with source:line.
LibertyGroup parseLiberty(const std::string &text, const std::string &source);
LibertyGroup readLibertyFile(const std::string &path);

// The library group as far as its first cell group, which is the whole header; the file is read
// only that far. A file with no cell group is read whole.
LibertyGroup readLibertyHeader(const std::string &path);

std::string describe(const LibertyGroup &group);   // cell (name)

// A whole finite number, blanks allowed around it, as a Liberty value holds one.
bool libertyNumber(std::string_view text, double &value);
std::string_view trimBlanks(std::string_view text);

}  // namespace ixsat
