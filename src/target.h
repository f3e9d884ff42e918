#pragma once

#include <cstddef>
#include <functional>
#include <string>

namespace ixsat {

// One simulated point of an arc, each output edge from its slowest side state.
struct Target {
  std::string id;
  double vdd = 0, slew = 0, load = 0;
  double delayFall = 0, delayRise = 0, transitionFall = 0, transitionRise = 0;
  size_t stateFall = 0, stateRise = 0;   // side state each edge was taken from
};

// What one layer of the model answers for an output edge at a point; invalid where it gives none.
struct EdgeEstimate {
  bool valid = false;
  double delay = 0, transition = 0;
};
using Estimate = std::function<EdgeEstimate(const Target &, bool outputRises)>;

}  // namespace ixsat
