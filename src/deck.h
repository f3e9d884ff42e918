#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell.h"
#include "kit.h"
#include "stimulus.h"

namespace ixsat {

enum class PointKind { Transition, Leakage, PinCharge, InputEnergy };

// Roles a record plays: the Liberty tables, the fit, the hold-out comparison.
enum Role : unsigned { RoleLiberty = 1, RoleFit = 2, RoleHoldout = 4, RoleRefine = 8 };
std::string roleText(unsigned roles);
unsigned parseRoles(const std::string &text);

struct Point {
  std::string id;
  PointKind kind = PointKind::Transition;
  std::string output;                 // measured output
  std::string related;                // switching input; empty for leakage
  size_t state = 0;                   // index into the arc's side states
  std::map<std::string, bool> levels; // side inputs, or every input for leakage
  bool outputRisesFirst = false;      // output edge on the rising input edge; input energy: output high
  double slew = 0;                    // seconds, 20-80% of the input
  double load = 0;                    // farad, total net capacitance
  double deckLoad = 0;                // farad, the capacitor in the deck
  double vdd = 0;
  unsigned roles = 0;
  std::string neighbour;              // point whose output transitions set this one's step
  double stretch = 1;                 // load and slew ratio to the neighbour
  double expectLow = 0, expectHigh = 0;  // output transitions of an earlier run of this point
  bool sweepSupply = false;           // leakage: reach the state by a DC sweep of VPWR, not op
  double stepScale = 1;               // divides the time step further
  double windowScale = 1;             // lengthens the settling windows
};

struct DeckSettings {
  std::string modelLibrary;           // sky130.lib.spice
  std::string netlistPath;
  std::vector<std::string> ports;     // subcircuit ports in netlist order
  double stepDivisor = 20;            // output transitions per largest time step
  double firstTransition = 5e-12;     // step guess for a point with no neighbour
  double firstWindow = 200e-12;       // transition guess that sets its settling window
  double firstStepResistance = 300;   // ohm; load times this raises the step guess
  double firstWindowResistance = 20e3;   // ohm; load times this raises the transition guess
  double settleTransitions = 6;      // window after the ramp, in output transitions
  double settleFloor = 100e-12;
  double start = 20e-12;              // input edge start
  double inputEnergyStep = 2e-12;     // largest step of an input-energy point
  double inputEnergySettle = 300e-12; // its window after the ramp
  double gmin = 1e-15;                // siemens; ngspice's default 1e-12 swamps device leakage
};

std::string instantiate(const std::string &templ, const std::map<std::string, std::string> &values);

// Pin charge points drive their pin through resistance ohm from a near step; expectHigh holds
// the expected time constant.
std::string buildPinDeck(const std::string &templ, const Kit &kit, const CellSpec &cell,
                      const std::vector<Point> &points, const DeckSettings &settings, double resistance);

std::string buildDeck(const std::string &templ, const Kit &kit, const CellSpec &cell,
                   const std::vector<Point> &points, const DeckSettings &settings);

}  // namespace ixsat
