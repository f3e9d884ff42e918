#pragma once

#include <array>
#include <nlohmann/json.hpp>
#include <stdexcept>
#include <vector>

#include "kit.h"
#include "model.h"
#include "target.h"

namespace ixsat {

// A fit grid that is not complete, a parameter file that cannot be read, or a core that no
// longer gives the stored values.
struct CalibrationError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The timing figures of each output edge, then its supply figures: the crowbar energy (VDD times
// the opposing network's channel charge) and peak current, and the VPWR energy of a cycle.
enum class Figure {
  DelayFall, DelayRise, TransitionFall, TransitionRise,
  CrowbarEnergyFall, CrowbarEnergyRise, CrowbarPeakFall, CrowbarPeakRise, CycleEnergy
};
constexpr int figureCount = 9;
const char *figureName(Figure figure);   // delay_fall ... crowbar_peak_rise, cycle_energy

// One fitted supply. Tables are row-major, slew x load, indexed by Figure.
struct CalibratedSupply {
  double vdd = 0;                                        // V
  std::vector<double> slews;                             // s, ascending
  std::vector<double> loads;                             // F, ascending
  std::array<std::vector<double>, figureCount> simulated;
  std::array<std::vector<double>, figureCount> core;
};

struct Calibration {
  std::vector<CalibratedSupply> supplies;   // ascending vdd, at least one
};

// Throws CalibrationError naming the first missing or repeated point of the fit grid at any
// supply, before a fit is spent on it.
void checkFitGrid(const std::vector<Target> &fitTargets);

// Throws CalibrationError naming the first missing, repeated or unpredictable point.
Calibration buildCalibration(const std::vector<Target> &fitTargets, const ArcModel &model, const KitHeader &header);

// Simulated less core, log-log bilinear at a supply and linear between supplies. Throws
// std::invalid_argument for a question outside the fitted slews, loads or supplies.
double residual(const Calibration &calibration, Figure figure, double slew, double load, double vdd);

// The simulated values alone, interpolated the same way: the voltage scaling a timing tool does
// between two libraries, with no core beneath.
double plainInterpolation(const Calibration &calibration, Figure figure, double slew, double load, double vdd);

// Throws std::invalid_argument for an answer outside the range of the figure's records by more than
// the span of its core's own values at the fit points, which no interpolation of the residual reaches
// while the core stays within that span.
void checkWithinRecords(const Calibration &calibration, Figure figure, double value);

struct CalibratedAnswer {
  double core = 0;       // s
  double residual = 0;   // s
  double value = 0;      // core + residual
};

// Throws std::invalid_argument outside the fitted ranges or where the core gives no edge.
CalibratedAnswer calibratedAnswer(const Calibration &calibration, const ArcModel &model, const KitHeader &header,
                        Figure figure, double slew, double load, double vdd);

// One run of the core on an edge at a point. Throws std::invalid_argument where it gives no edge.
Prediction coreEdge(const ArcModel &model, const KitHeader &header, bool outputRises, double slew, double load,
                    double vdd, CoreNeeds needs = {});

// A figure's core value at a point with the residual interpolated there. Throws
// std::invalid_argument outside the fitted ranges or for an answer beyond the records.
CalibratedAnswer calibratedFigure(const Calibration &calibration, Figure figure, double core, double slew,
                                  double load, double vdd);

// The figures of one output edge from a single run of the core.
struct CalibratedEdge {
  Prediction core;                      // with its two bounds
  CalibratedAnswer delay, transition;
  CalibratedAnswer crowbarEnergy, crowbarPeak;
};

// The VPWR energy of a cycle at one point: the core's C VDD^2 (C = load + the rising edge's Cpar)
// and both edges' crowbar energy, and the residual. Runs the core on both edges.
CalibratedAnswer calibratedCycleEnergy(const Calibration &calibration, const ArcModel &model, const KitHeader &header,
                                       double slew, double load, double vdd);
// The same from both edges' runs of the core, where the caller has them.
CalibratedAnswer calibratedCycleEnergy(const Calibration &calibration, const ArcModel &model, const Prediction &fall,
                                       const Prediction &rise, double slew, double load, double vdd);
double cycleCapacitance(const ArcModel &model, double load);   // load + the rising edge's Cpar
CalibratedEdge calibratedEdge(const Calibration &calibration, const ArcModel &model, const KitHeader &header,
                              bool outputRises, double slew, double load, double vdd);

nlohmann::json calibrationToJson(const Calibration &calibration);
Calibration calibrationFromJson(const nlohmann::json &json);   // throws CalibrationError naming the key

// The fit points at which a check recomputes the core: every one, or, where params.json was written
// by the same core (its digest), a sample of each supply's grid at the first, middle and last slew
// and load, which holds the four corners and interior points on both axes.
enum class CoreCheck { EveryPoint, Sample };

// The grid positions (row-major) that a check recomputes on one supply's slews x loads grid.
std::vector<size_t> checkedPoints(size_t slews, size_t loads, CoreCheck check);

// Throws CalibrationError when the core now differs from a stored core value beyond rounding.
void verifyCalibration(const Calibration &calibration, const ArcModel &model, const KitHeader &header,
                       CoreCheck check = CoreCheck::EveryPoint);

// The calibrated core, and the plain interpolation, as estimates for the hold-out comparison.
// A question outside the fitted ranges throws.
Estimate calibratedEstimate(const ArcModel &model, const Calibration &calibration, const KitHeader &header);
Estimate plainEstimate(const Calibration &calibration);

// The same three layers for the supply figures of a point.
SupplyEstimate coreSupplyEstimate(const ArcModel &model, const KitHeader &header);
SupplyEstimate calibratedSupplyEstimate(const ArcModel &model, const Calibration &calibration, const KitHeader &header);
SupplyEstimate plainSupplyEstimate(const Calibration &calibration);

}  // namespace ixsat
