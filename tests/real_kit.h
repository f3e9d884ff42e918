#pragma once

#include <cstdlib>

#include "kit.h"

// The kit under $PDK_ROOT, opened once for all tests.
inline const ixsat::Kit &realKit() {
  static const ixsat::Kit kit = [] {
    const char *root = std::getenv("PDK_ROOT");
    return ixsat::openKit(root ? root : "", "sky130_fd_sc_hd");
  }();
  return kit;
}
