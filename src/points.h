#pragma once

#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "cell.h"
#include "deck.h"
#include "grid.h"
#include "kit.h"
#include "records.h"

namespace ixsat {

struct ArcState {
  Arc arc;
  size_t state;
  bool outputRisesFirst;   // output edge when the related input rises
};

std::vector<ArcState> arcStates(const CellSpec &cell);

// Transition points of every arc and side state over slews x loads at one supply, in an order
// where each point's neighbour has the same slew and the next smaller load, or the next smaller
// slew at the smallest load.
// A filter keeps only some arcs and side states; their points keep the ids and neighbours they
// have in the full sweep, so a sweep of some states gives the same deck lines for those states.
using StateFilter = std::function<bool(const ArcState &)>;
std::vector<Point> sweepPoints(const CellSpec &cell, const std::vector<double> &slews,
                               const std::vector<double> &loads, double vdd, const std::string &prefix,
                               unsigned roles, const StateFilter &keep = nullptr);
std::vector<Point> leakagePoints(const CellSpec &cell, double vdd);

// Every transition record must belong to an arc of the cell and carry the side levels of one of
// its sensitising states; a record at a state that does not sensitise its arc is refused.
void checkSideStates(const std::vector<Record> &records, const CellSpec &cell, const std::string &source);

// A cell's records file, read strictly, every transition at a sensitising state of its arc.
std::vector<Record> readCellRecords(const std::string &path, const CellSpec &cell);

// Input-energy points of every such state over the slews, at one load and supply.
std::vector<Point> inputEnergyPoints(const CellSpec &cell, const std::vector<double> &slews, double load, double vdd,
                                     const std::string &prefix);

// A parked pin is swept from 0 to VDD in steps of VDD / parkedSteps, and at the fitted supplies
// again at the parkedHalfSteps levels halfway between sweep levels on each side of its peak.
constexpr int parkedSteps = 1000;
constexpr int parkedHalfSteps = 5;

// The sensitising side states of a pin: those of every arc from it, each once, in arc order, then
// those at which an enable pin switches its output on and off.
std::vector<std::map<std::string, bool>> parkedStates(const CellSpec &cell, const std::string &pin);

// Parked sweeps of every input pin at every sensitising side state, at nominal, 0.90 and 0.95 of
// nominal (fit, fit and hold-out roles), each followed at the fitted supplies by its half-step
// sweep.
std::vector<Point> parkedPoints(const CellSpec &cell, double nominal);

// Kit grid of the cell at nominal supply: slew and load index of its first arc's delay table, in SI.
// The index is total net capacitance. Where the output has its own capacitance (a three-state
// output) the kit's index less the kit's pin capacitance is the deck capacitor, so the grid is that
// plus our own measured capacitance, and ownCapacitance must be given.
Grid kitGrid(const Kit &kit, const CellSpec &cell, double ownCapacitance = 0);

bool hasThreeState(const CellSpec &cell);

// Points of a three-state output carry the index less its own capacitance as the deck capacitor;
// an index at or below that capacitance is refused.
void shiftDeckLoads(std::vector<Point> &points, const CellSpec &cell, double ownCapacitance);

// The three-state session: the charge into each three-state output over its swing with the driver
// off, at every level of the data inputs, and where a grid is given the enable and disable edges of
// both output levels over it, disables into a pull resistor of resistance ohm.
std::vector<Point> outputChargePoints(const CellSpec &cell, double vdd);
std::vector<Point> threeStatePoints(const CellSpec &cell, const Grid &grid, double vdd, double ownCapacitance,
                                    double resistance);
std::vector<Point> threeStateSweep(const CellSpec &cell, const std::vector<double> &slews,
                                   const std::vector<double> &loads, double vdd, const std::string &prefix,
                                   unsigned roles, PointKind kind, double resistance);

// Own capacitance of each three-state output: the mean over its charge records of rise and fall.
struct OwnCapacitance {
  double rise = 0, fall = 0;          // farad, each the mean over the data levels
  double mean() const { return 0.5 * (rise + fall); }
};
std::map<std::string, OwnCapacitance> ownCapacitances(const std::vector<Record> &records);

// The own capacitance of output from its charge records, which must repeat the frozen one to the
// read-back tolerance of a load, because the frozen one set the deck capacitors. Throws
// RecordError naming the cell when the records hold no charge of output or differ.
OwnCapacitance checkOwnCapacitance(const std::vector<Record> &records, const CellSpec &cell, const std::string &output,
                                   double frozen);

// Ids of the sweep that refinement round + 1 runs start ra, rb or rc.
std::string roundPrefix(size_t round);

// That sweep: the dense grid (every point and every geometric midpoint) of the grid that the
// earlier rounds left.
std::vector<Point> refinementPoints(const CellSpec &cell, const Grid &grid, double vdd, size_t round,
                                   const StateFilter &keep = nullptr);

// The three-state sweep of the same round: both edges of every enable and disable over the dense
// grid of the grid that the earlier rounds left.
std::vector<Point> threeStateRefinementPoints(const CellSpec &cell, const Grid &grid, double vdd, size_t round,
                                              double resistance);

// A cell of several outputs refines its grid on its slowest sequences alone: for each output and
// sense the related pin and side levels whose delays, both edges over the given records, add up to
// the most. Each comes once, as one transient serves every output it moves.
struct Sequence {
  std::string related;
  std::map<std::string, bool> levels;
};
std::vector<Sequence> slowestSequences(const std::vector<Record> &records, const CellSpec &cell);
StateFilter sequenceFilter(const std::vector<Sequence> &sequences);

// The hold-out states of a cell that params.json holds, per arc as "RELATED-OUTPUT": an arc it
// names keeps those states, an arc it leaves out keeps none (it stands in signoff/pending and no
// check reads its hold-out records), and a cell with no arc named keeps every state.
StateFilter namedStateFilter(const std::map<std::string, std::set<size_t>> &named);

// What one session of a cell simulates.
struct SessionPlan {
  enum class Kind { Full, HoldoutOnly, LibertyOnly, Probe };
  Kind kind = Kind::Full;
  Grid frozen;                           // the cell's frozen grid; Full and LibertyOnly
  std::vector<HoldoutPoint> holdout;     // the cell's hold-out points; Full and HoldoutOnly
  StateFilter keep;                      // HoldoutOnly: the states that params.json names
  std::vector<double> slews, loads;      // Probe; an empty one takes the kit's index
  double supply = 0;                     // Probe, V; 0 takes nominal
  double ownCapacitance = 0;             // of a three-state output, farad; from the frozen grid
};

// The full session: each refinement round's sweep at nominal supply (the last one holds the
// frozen grid, which serves the Liberty and the fit; a cell of several outputs takes the frozen grid
// alone, as it refines apart on its slowest sequences), the frozen grid at the low fit supply, the
// hold-out grid at every supply, the input edges that leave the output still, and every leakage
// state at nominal. A hold-out-only session keeps the hold-out grid at the states that keep
// passes, and its points are those of the full session. A Liberty-only session keeps the frozen
// grid at nominal, the input edges and the leakage states. A probe sweeps its slews and loads.
// The full and the hold-out-only session end with the parked sweeps.
std::vector<Point> sessionPoints(const Kit &kit, const CellSpec &cell, const SessionPlan &plan);

// The hold-out list's slews and loads per supply fraction, each sorted.
std::map<double, std::pair<std::vector<double>, std::vector<double>>> holdoutAxes(
    const std::vector<HoldoutPoint> &holdout);

// The three-state session that goes with a session plan: the output charge always; the enable and
// disable edges of each refinement round in a full plan, whose last round holds the frozen grid, and
// on the frozen grid of a Liberty-only one; the enables at the low fit supply in a full plan; the
// enables on the hold-out grid of a full or hold-out-only plan, and the disables there at nominal
// supply; both edges over a probe's slews and loads.
std::vector<Point> threeStateSessionPoints(const CellSpec &cell, const SessionPlan &plan, double vdd,
                                           double resistance);

}  // namespace ixsat
