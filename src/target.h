#pragma once

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <functional>
#include <string>

namespace ixsat {

// The acceptance bound of a delay or transition: 5% of the simulated value or 2 ps, the larger.
inline double acceptanceBound(double simulated) { return std::max(0.05 * std::fabs(simulated), 2e-12); }

// One simulated point of an arc, each output edge from its slowest side state.
struct Target {
  std::string id;
  double vdd = 0, slew = 0, load = 0;
  double delayFall = 0, delayRise = 0, transitionFall = 0, transitionRise = 0;
  size_t stateFall = 0, stateRise = 0;   // side state each edge was taken from
  // Supply figures of the same states: the opposing network's channel charge times VDD and its
  // peak current, and the VPWR energy of each edge, J and A.
  double crowbarEnergyFall = 0, crowbarEnergyRise = 0, crowbarPeakFall = 0, crowbarPeakRise = 0;
  double supplyFall = 0, supplyRise = 0;
};

// What one layer of the model answers for an output edge at a point; invalid where it gives none.
struct EdgeEstimate {
  bool valid = false;
  double delay = 0, transition = 0;
};
using Estimate = std::function<EdgeEstimate(const Target &, bool outputRises)>;

// The supply figures of a point as one layer of the model answers them.
struct SupplyFigures {
  bool valid = false;
  double crowbarEnergyFall = 0, crowbarEnergyRise = 0;   // J
  double crowbarPeakFall = 0, crowbarPeakRise = 0;       // A
  double cycleEnergy = 0;                                 // J, both edges from VPWR
};
using SupplyEstimate = std::function<SupplyFigures(const Target &)>;

// The supply figures by the names that the gate, params.json and the pending list use.
constexpr const char *supplyFigures[] = {"crowbar_energy", "crowbar_peak", "cycle_energy"};

}  // namespace ixsat
