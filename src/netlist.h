#pragma once

#include <string>
#include <vector>

namespace ixsat {

// SPICE TEXT

std::string lowerCase(std::string text);                 // SPICE names compare without case
std::vector<std::string> spiceWords(const std::string &line);
bool isSpiceComment(const std::string &line);            // blank, or starting with *
bool isSpiceParameter(const std::string &word);          // name=value or params:

struct CleanNetlist {
  std::string text;
  std::vector<std::string> ports;   // in Magic's order
};

// Strips Magic's "**FLOATING" markers and checks that the subcircuit of cell exists and
// every kit pin is one of its ports. Throws KitError otherwise.
CleanNetlist cleanNetlist(const std::string &raw, const std::string &cell,
                          const std::vector<std::string> &kitPins);

}  // namespace ixsat
