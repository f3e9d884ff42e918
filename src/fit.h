#pragma once

#include <Eigen/Dense>
#include <functional>
#include <string>
#include <vector>

#include "grid.h"
#include "kit.h"
#include "model.h"
#include "records.h"
#include "target.h"

namespace ixsat {

// The fitter's parameters, per edge with the fall edge first: logarithms of k (mA/V^alpha),
// |VTH| (V), alpha, kv, Cpar (fF), the Miller capacitance (fF), and for the internal stage,
// which two- and three-stage arcs use, its delay (ps) and delay slope themselves, since either may
// be negative, and the logarithms of its edge time (ps) and edge slope. The second internal stage
// of a three-stage arc follows in the same form. VTH takes its sign from the network.
constexpr int parametersPerEdge = 14;
constexpr int parameterCount = 2 * parametersPerEdge;
enum Parameter {
  ParameterK, ParameterVth, ParameterAlpha, ParameterKv, ParameterCpar, ParameterMiller,
  ParameterInternalDelay, ParameterInternalEdge, ParameterInternalDelaySlope, ParameterInternalEdgeSlope,
  ParameterSecondDelay, ParameterSecondEdge, ParameterSecondDelaySlope, ParameterSecondEdgeSlope
};
// The stages and the opposing network of an arc, which the fit does not change.
struct ArcShape {
  int stages = 1;
  int riseStages = 0;
  bool opposed = true;
  ArcShape(int stages = 1, int riseStages = 0, bool opposed = true)
      : stages(stages), riseStages(riseStages), opposed(opposed) {}
  int of(bool outputRises) const { return outputRises && riseStages ? riseStages : stages; }
  bool modelled() const { return stages >= 1 && stages <= 3 && riseStages >= 0 && riseStages <= 3; }
};

Eigen::VectorXd toParameters(const ArcModel &model);
ArcModel fromParameters(const Eigen::VectorXd &parameters, const ArcShape &shape = {});

// states limits the side states to one timing group's; empty takes every state.
std::vector<Target> arcTargets(const std::vector<Record> &records, const std::string &related,
                               const std::string &output, unsigned role, const std::vector<size_t> &states = {});

// An enable's targets: at each supply, slew and load the rising output from the enable record of
// the arc's state 0 and the falling one from state 1. The crowbar is the opposing devices' channel
// charge, which on an enable is the stack node that the enable's own foot discharges.
std::vector<Target> enableTargets(const std::vector<Record> &records, const Arc &arc, unsigned role);
std::vector<Target> groupTargets(const std::vector<Record> &records, const TimingGroup &group, unsigned role);


struct FitSettings {
  int maxEvaluations = 2000;   // residual evaluations of one Levenberg-Marquardt run, Jacobian columns included
  int restarts = 10;           // runs from the end point that may still lower the rms
  double settled = 0.01;       // a run that lowers the rms by less than this share has converged
  double exact = 1e-6;         // bounds; an rms below this has converged, as on a model's own figures
  // The joint fit weighs the crowbar residuals so that at the timing fit's end point they carry this
  // share of the timing residuals' sum of squares; 0 skips the joint fit.
  double crowbarShare = 1;
};

struct FitResult {
  bool converged = false;
  double crowbarWeight = 0;    // of the joint fit
  bool stalled = false;        // still improving after every restart
  int evaluations = 0;         // over every stage and run
  int runs = 0;
  ArcModel model;
  double rms = 0;              // of the residuals, in acceptance bounds
  std::vector<std::string> held;   // parameters held at their neutral value after running away
  std::string message;
};

// Staged fit: the quadratic core (alpha 2, kv 1) from a fixed start, then the extended core
// from its result. A parameter that runs out of its plausible range is held at its neutral value
// and the arc refitted.
FitResult fitArc(const std::vector<Target> &targets, const KitHeader &header, const FitSettings &settings = {},
                 const ArcShape &shape = {});

// The joint fit of an opposed arc: from the timing fit's model, the networks' k, VTH, alpha and Kv
// refitted on the timing residuals and the crowbar energy and peak of both edges, the crowbar ones
// in their own bounds (energyBound, peakBound) times one weight, set by the crowbar share. Cpar, Cm
// and the internal stage keep their timing values. Not converged, with the reason, where a network
// runs away. Its rms is that of the timing residuals alone.
FitResult fitCrowbar(const std::vector<Target> &targets, const KitHeader &header, const FitSettings &settings,
                     const ArcShape &shape, const ArcModel &timing);

// Throws when a point of the hold-out list has no hold-out record of the arc; nominal turns the
// list's supply fractions into volts.
void checkHoldoutComplete(const std::vector<Target> &holdout, const std::vector<HoldoutPoint> &listed, double nominal,
                          const std::string &arc);

// Throws when a fit point lies within 1% of a hold-out point in slew, load and supply at once.
void checkSeparation(const std::vector<Target> &fit, const std::vector<Target> &holdout);

Estimate coreEstimate(const ArcModel &model, const KitHeader &header);

struct EdgeError {
  std::string figure;          // delay or transition
  bool outputRises = false;
  double vdd = 0;
  double ratio = 0;            // worst |model - simulation| over the acceptance bound
  double percent = 0;          // that point's error in percent of the simulation
  double model = 0, simulated = 0;
  std::string where;           // its point
  int within = 0, count = 0;   // figures of this group inside the bound, of all
};

// Worst error per output edge, figure and supply. A point the estimate cannot answer counts as
// an infinite error.
std::vector<EdgeError> holdoutErrors(const Estimate &estimate, const std::vector<Target> &targets);
std::vector<EdgeError> holdoutErrors(const ArcModel &model, const std::vector<Target> &targets,
                                     const KitHeader &header);
bool passes(const std::vector<EdgeError> &errors);

// The supply figures' bounds: 10% of the simulated value, or 2 fJ for an energy and 1 uA for a peak,
// the larger.
double energyBound(double simulated);
double peakBound(double simulated);

// Worst error per figure, output edge and supply of the supply figures: crowbar_energy and
// crowbar_peak of each edge, and cycle_energy, which carries no edge (outputRises false).
std::vector<EdgeError> supplyErrors(const SupplyEstimate &estimate, const std::vector<Target> &targets);

// Whether every error of one figure passes at the fitted supplies, or between them; false where
// it has no error to judge.
bool figurePasses(const std::vector<EdgeError> &errors, const std::string &figure, double nominal, bool droop);
std::string percentText(double value);   // +1.23%

// The gate per use case: the fitted supplies (nominal and 0.90 of it) for use case 1, the supplies
// between them for the droop question. Either fails when it has no figure to judge.
bool betweenFittedSupplies(double vdd, double nominal);
bool passesUseCase(const std::vector<EdgeError> &errors, double nominal, bool droop);

// How many hold-out figures (delay and transition of both edges) lie within the bound, of all.
std::pair<int, int> figuresWithin(const Estimate &estimate, const std::vector<Target> &targets);

// Every hold-out point's errors, one line each, for the histograms; layer names the estimate.
std::string errorCsv(const std::string &cell, const std::string &arc, const std::string &layer,
                     const Estimate &estimate, const std::vector<Target> &targets, bool headerLine);
std::string supplyErrorCsv(const std::string &cell, const std::string &arc, const std::string &layer,
                           const SupplyEstimate &estimate, const std::vector<Target> &targets);

}  // namespace ixsat
