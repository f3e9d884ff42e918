#pragma once

#include <string>
#include <vector>

namespace ixsat {

struct CleanNetlist {
  std::string text;
  std::vector<std::string> ports;   // in Magic's order
};

// Strips Magic's "**FLOATING" markers and checks that the subcircuit of cell exists and
// every kit pin is one of its ports. Throws KitError otherwise.
CleanNetlist cleanNetlist(const std::string &raw, const std::string &cell,
                          const std::vector<std::string> &kitPins);

}  // namespace ixsat
