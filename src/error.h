#pragma once

#include <stdexcept>

namespace ixsat {

// An input that cannot be used: a kit file, a cell file, a netlist, a grid, a parameter file.
struct KitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

}  // namespace ixsat
