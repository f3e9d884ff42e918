#pragma once

#include <map>
#include <string>
#include <vector>

#include "deck.h"
#include "model.h"
#include "grid.h"
#include "kit.h"
#include "pending.h"
#include "records.h"

namespace ixsat {

// Halving the step may move a delay or transition by 0.2% or 0.1 ps, whichever is larger.
struct ConvergenceRule {
  double percent = 0.2;
  double floor = 0.1e-12;
};

bool stepConverged(double coarse, double fine, const ConvergenceRule &rule = {});
bool withinPercent(double value, double reference, double percent);

// The charge that an edge of ramp (0 to 100%) draws through a cell that follows the input
// quasi-statically: the ramp over VDD times the integral of the DC current over the input's level,
// from a sweep of equal steps from 0 to VDD.
double quasiStaticCharge(const std::vector<double> &sweep, double vdd, double ramp);

// A crowbar peak lies between half the DC sweep's peak and all of it, because the output lags
// the input and narrows the opposing network's drain voltage.
bool peakWithinDc(double peak, double dcPeak);

struct CheckRow {
  std::string cell, what, where;
  double reference = 0, value = 0;   // SI units
  std::string unit;                  // ps, fJ, fF
  bool pass = false;
  std::string listed;                // pending key of a known miss, which is reported but does not fail
};

// THE CROWBAR AGAINST THE RAIL
// The crowbar energy of both edges of a transition record against the charge that the rail of the
// same run delivers, less its state charge: VPWR's on a falling output, VGND's on a rising one, times
// VDD. The state charge is what the rail's own capacitances take between the two settled states;
// it is the same at every slew and load, so it is taken from a second record of the same arc, side
// state and supply, as that record's rail charge less its crowbar charge. A row passes within 10% or
// 2 fJ, the bound of use case 2. Records of another arc, state or supply, the same point twice, or
// a record without a field, are refused.
std::vector<CheckRow> crowbarRailRows(const std::string &cell, const Record &record, const Record &reference);

// Rows comparing each delay and transition of coarse records with the same points at half step.
std::vector<CheckRow> convergenceRows(const std::string &cell, const std::vector<Record> &coarse,
                                      const std::vector<Record> &fine, const ConvergenceRule &rule = {});

std::string checkTable(const std::vector<CheckRow> &rows);

// ENABLE FROM THE DISABLED STATE
// A hand deck prints one line "hand name=value ...". Its values by name; a log without exactly
// one such line, a value that is not a number, or a failure line of ngspice is refused.
std::map<std::string, double> parseHandLog(const std::string &text, const std::string &source);

struct EnableCheckRule {
  double stepPercent = 10;                 // fall transition between two neighbouring deck capacitors
  double railFraction = 0.01;              // of the swing, the output where the edge begins
  ConvergenceRule hand{0.2, 0.1e-12};      // against the hand deck of the same DC state
  double referencePercent = 1;             // against the figures of the first DC-state run
};

// The enables of output falling at one slew: the two smallest deck capacitors against each other,
// and the smallest against the hand deck (fields d, s, vz0) and the reference delay and transition.
std::vector<CheckRow> enableRows(const std::string &cell, const std::vector<Record> &records,
                                 const std::string &output, const std::map<std::string, double> &hand,
                                 double referenceDelay, double referenceTransition, const EnableCheckRule &rule = {});

// THE CORE'S CROSS-CONDUCTION
// The input level at which the two networks' saturation currents are equal, with their fitted
// alpha, k (VIN - VTH)^alpha from each network's rail, and that current. Not found where the
// networks never conduct together.
struct Crossover {
  bool found = false;
  double level = 0;     // V
  double current = 0;   // A
};
Crossover crossover(const Network &pullDownNetwork, const Network &pullUpNetwork, double vdd);

// The level and current of a parked sweep's peak, from its equal steps from 0 to vdd.
Crossover sweepPeak(const std::vector<double> &sweep, double vdd);

// The core's crossover against the sweep: level within this share of the supply, current within percent.
struct CrossoverRule {
  double levelShare = 0.05;
  double percent = 25;
};
bool crossoverLevelWithin(const Crossover &core, const Crossover &sweep, double vdd, const CrossoverRule &rule = {});

// Where a cross-check runs and what it reads besides the records.
struct CrosscheckPlaces {
  std::string decks;        // the deck templates
  std::string run, cache;   // its sessions' run folder and the cache
  std::string liberty;      // the written library it reads back
  std::string params;       // the fitted model whose first arc's core is compared
};

struct CrosscheckResult {
  std::string report;       // markdown, one section for the cell
  int figures = 0, failures = 0;   // a listed miss is no failure
};

// Second simulations of figures that signoff compares only roughly: the step at the tables'
// corners, the internal energy against a window ten times longer, the pin capacitance through a
// series resistor, the leakage reached by a DC sweep of VPWR, the crowbar of the first arc against
// the quasi-static charge of its parked sweep, and a parked current against an operating point.
// The first arc's core from the fitted model: its crowbar peak on both edges against the fresh run
// at the fastest slew and smallest load (25%), and its crossover against the parked sweep's peak.
// records are the cell's Liberty records, parked its parked sweeps, and pending names the known
// misses.
CrosscheckResult crosscheckCell(const Kit &kit, const CellSpec &cell, const DeckSettings &settings,
                                const std::vector<Record> &records, const std::vector<Record> &parked,
                                const Grid &grid, const std::vector<PendingRow> &pending,
                                const CrosscheckPlaces &where);

}  // namespace ixsat
