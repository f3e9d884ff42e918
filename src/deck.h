#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "cell.h"
#include "kit.h"
#include "stages.h"
#include "stimulus.h"

namespace ixsat {

// A parked point sweeps its related pin from 0 to VDD at DC with the other inputs at their levels;
// a half-step point sweeps the levels halfway between its neighbour's sweep levels around that
// sweep's peak current; a level point holds the pin at one level, for an operating point.
// The three-state kinds have a deck of their own: the output's charge over its swing with the
// driver off, the enable edge of the output, and the disable edge into a pull resistor.
enum class PointKind {
  Transition, Leakage, PinCharge, InputEnergy, Parked, ParkedHalf, ParkedLevel, OutputCharge, Enable, Disable
};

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
  double expectDelay = 0;             // and its longer delay
  bool sweepSupply = false;           // leakage: reach the state by a DC sweep of VPWR, not op
  double stepScale = 1;               // divides the time step further
  double windowScale = 1;             // lengthens the settling windows
  double level = 0;                   // parked level point: the pin's level as a fraction of VDD
  int steps = 0;                      // parked sweeps: the step is VDD / steps
  int halfSteps = 0;                  // half-step sweep: levels on each side of the peak
  double resistance = 0;              // disable: the pull resistor of the deck, ohm
};

// A device that opposes an output edge: the vector to save, ngspice's device current, which reads
// the same whichever way the channel conducts, and that current taken in the crowbar direction,
// from the rail into the stage on the pull-up and from the stage into the rail on the pull-down.
// The direction comes from the channel terminals: conduction runs from the higher to the lower.
struct CrowbarDevice {
  std::string current;
  std::string signedCurrent;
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
  double threeStateFastEdge = 20e-12; // the output-charge edges; enables and disables begin after it
  double keeperRelease = 5e-12;       // before the enable edge, half the keeper's 10 ps ramp
  double outputChargeStep = 1e-12;
  double outputChargeSettle = 500e-12;
  double disableFraction = 0.1;       // of the supply, the output's move that ends a disable
  double disableWindow = 2;           // pull time constants simulated after the edge
  double disableStepFloor = 0.2e-12;
  // The devices of each output's stage that oppose its edge: [0] those of a falling output (the
  // pull-up at VPWR), [1] a rising one (the pull-down at VGND).
  std::map<std::string, std::array<std::vector<CrowbarDevice>, 2>> crowbar;
};

// The device current vector of a transistor of the cell, with the cell instantiated as Xdut.
std::string deviceCurrent(const Transistor &device);

// The crowbar devices of every output of the cell, from its extracted netlist's stages.
std::map<std::string, std::array<std::vector<CrowbarDevice>, 2>> crowbarDevices(const StageGraph &graph,
                                                                               const CellSpec &cell);

std::string instantiate(const std::string &templ, const std::map<std::string, std::string> &values);
std::string deckNumber(double value);              // %.9g, as every deck and netlist file writes numbers
bool isSupplyPort(const std::string &port);        // VPWR, VGND, VPB or VNB

// Pin charge points drive their pin with a straight ramp of the point's slew and count the charge
// while it moves, each edge on its own.
std::string buildPinDeck(const std::string &templ, const Kit &kit, const CellSpec &cell,
                         const std::vector<Point> &points, const DeckSettings &settings);

std::string buildDeck(const std::string &templ, const Kit &kit, const CellSpec &cell,
                   const std::vector<Point> &points, const DeckSettings &settings);

// The value of a .param of a deck template, for the pull resistor that the three-state deck
// writes once; throws when the template does not give it as a number.
double deckParameter(const std::string &templ, const std::string &name);

// Output charge, enable and disable points of the cell's three-state outputs. An enable starts
// from the DC state of the disabled cell with the data inputs at their new levels, and a keeper
// switch holds the output at its old rail until the edge begins.
std::string buildThreeStateDeck(const std::string &templ, const Kit &kit, const CellSpec &cell,
                                const std::vector<Point> &points, const DeckSettings &settings);

}  // namespace ixsat
