#pragma once

#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "cell.h"

namespace ixsat {

// The VPWR current of a cell with one input parked at a level and the others at one of its
// sensitising side states, from DC sweeps of that input at each fitted supply.
struct ParkedSweep {
  double vdd = 0;                  // V
  std::vector<double> current;     // A, at levels k VDD / (size - 1)
};

struct ParkedState {
  std::string cell, pin;
  std::map<std::string, bool> levels;   // the other inputs
  std::vector<ParkedSweep> sweeps;      // ascending supply
  std::string label() const;            // B=1 C=0
};

// The current at a level, as a fraction of the supply: linear between the sweep's levels, and
// the logarithm of the current linear in supply between the fitted supplies, because the current
// grows almost exponentially with the supply. Throws std::invalid_argument outside the fitted
// supplies, outside 0 to 1, or where a sweep reads no current from VPWR.
double parkedCurrent(const ParkedState &state, double level, double vdd);

struct ParkedAnswer {
  double current = 0;              // A
  const ParkedState *state = nullptr;   // the side state that draws the most
};

// The largest current over the sensitising side states of the pin; throws std::invalid_argument
// for a cell or pin without sweeps, and as parkedCurrent does.
ParkedAnswer parkedAnswer(const std::vector<ParkedState> &states, const std::string &cell, const std::string &pin,
                          double level, double vdd);

std::string parkedLevelText(double level, double vdd);   // level 0.4000 of 1.71 V

// The acceptance bound of a parked current: 10% of the simulated value or 1 uA, the larger.
double parkedBound(double simulated);

nlohmann::json parkedToJson(const ParkedState &state);
ParkedState parkedFromJson(const nlohmann::json &json);   // throws KitError naming the key

}  // namespace ixsat
