#pragma once

#include <string>

#include "stimulus.h"

namespace ixsat {

// One switching network in signed form: currents and VTH are measured from the network's own
// rail, so a pull-down has VTH > 0 and a pull-up VTH < 0. With alpha 2 and kv 1 the law is the
// quadratic one of the reference article; other values are the velocity-saturated form.
struct Network {
  double k = 0;       // A/V^alpha, Isat = k V^alpha
  double vth = 0;     // V
  double alpha = 2;
  double kv = 1;      // V^(1 - alpha/2), VDsat = kv V^(alpha/2)
};

// Polarity of a network: +1 for the pull-down, -1 for the pull-up.
constexpr double pullDown = 1, pullUp = -1;

// Current from the network's rail into the output, with VGS and VDS measured from that rail.
// The law is written in s times the signed voltages, so no absolute value can hide a sign fault.
double networkCurrent(const Network &network, double polarity, double vgs, double vds);
double saturationCurrent(const Network &network, double overdrive);   // k V^alpha
double saturationVoltage(const Network &network, double overdrive);   // kv V^(alpha/2)

// Magnitudes of the two networks' currents: the pull-down from the output to ground, the pull-up
// from VDD into the output.
double pullDownCurrent(const Network &network, double vin, double vout);
double pullUpCurrent(const Network &network, double vin, double vout, double vdd);

// Parameters of one output edge: its switching network, the output's own capacitance and the
// input-to-output coupling through which the ramp acts on the output.
struct EdgeModel {
  Network network;
  double cpar = 0;             // F
  double miller = 0;           // F
  double internalDelay = 0;    // s, input threshold to the internal node's midpoint, two or three stages; may be negative
  double internalEdge = 0;     // s, 0 to 100% time of the internal node's edge, two or three stages
  double internalDelaySlope = 0;   // added to the delay per second of input ramp
  double internalEdgeSlope = 0;    // added to the edge time per second of input ramp
  double secondDelay = 0;          // s, first internal node's midpoint to the second's, three stages; may be negative
  double secondEdge = 0;           // s, 0 to 100% time of the second internal node's edge, three stages
  double secondDelaySlope = 0;     // added to the delay per second of the first internal node's edge time
  double secondEdgeSlope = 0;      // added to the edge time per second of the first internal node's edge time
};

// Both edges of an arc; each edge's opposing network is the other edge's switching network. A
// two-stage arc drives the last stage's networks with an internal node that moves opposite to
// the input, a ramp of its own edge time whose midpoint lies its own delay after the input's
// threshold crossing, so the output follows the input. Like any stage's, that delay and edge
// time grow with the input ramp: each is a constant plus a slope times the ramp. A three-stage arc
// adds a second internal node that takes the first as its input. It moves opposite to the first
// node, its midpoint lies its own delay after the first node's, and its delay and edge time grow
// with the first node's edge time. It drives the last stage, so the output moves opposite to the
// input.
// On a three-state enable the two output edges go through different numbers of stages (TE_B
// reaches one network directly and the other through an inverter), and the data input holds the
// opposing network off, so each edge takes its own count and no opposing current flows.
struct ArcModel {
  EdgeModel fall;      // pull-down, output falls
  EdgeModel rise;      // pull-up, output rises
  int stages = 1;      // 1, 2 or 3
  int riseStages = 0;  // the rise edge's count where it differs from stages, else 0
  bool opposed = true;
  int stagesOf(bool outputRises) const { return outputRises && riseStages ? riseStages : stages; }
};

// PLAUSIBLE PARAMETERS
// The range of each parameter that a fit may leave, in SI units; the fitter holds a parameter that
// runs out of its range, and a stored edge outside it is refused. VTH is taken by magnitude.
struct ParameterRange {
  const char *name;
  double low, high;
};
constexpr ParameterRange kRange{"k", 1e-7, 1};                        // A/V^alpha
constexpr ParameterRange vthRange{"VTH", 0.01, 1.5};                  // V
constexpr ParameterRange alphaRange{"alpha", 0.5, 4};
constexpr ParameterRange kvRange{"Kv", 1.0 / 16, 16};
constexpr ParameterRange cparRange{"Cpar", 1e-18, 1e-10};             // F
constexpr ParameterRange millerRange{"Cm", 1e-19, 1e-11};             // F
constexpr ParameterRange internalDelayRange{"internal delay", -1e-9, 1e-8};   // s
constexpr ParameterRange internalEdgeRange{"internal edge", 1e-14, 1e-8};     // s
constexpr ParameterRange delaySlopeRange{"internal delay slope", -0.5, 1};
constexpr ParameterRange edgeSlopeRange{"internal edge slope", 1e-4, 3};
// the second internal stage of a three-stage arc, within the first stage's ranges
constexpr ParameterRange secondDelayRange{"second delay", internalDelayRange.low, internalDelayRange.high};
constexpr ParameterRange secondEdgeRange{"second edge", internalEdgeRange.low, internalEdgeRange.high};
constexpr ParameterRange secondDelaySlopeRange{"second delay slope", delaySlopeRange.low, delaySlopeRange.high};
constexpr ParameterRange secondEdgeSlopeRange{"second edge slope", edgeSlopeRange.low, edgeSlopeRange.high};

// The first parameter of an edge outside its range, as text, or "" where all lie inside; the
// network's VTH must carry the sign of its polarity. A relative 1e-9 is allowed for rounding.
std::string implausibleEdge(const EdgeModel &edge, double polarity, int stages);

struct Prediction {
  bool valid = false;
  double delay = 0;           // s, input threshold to output threshold
  double transition = 0;      // s, between the transition thresholds
  double saturated = 0;       // s, from the edge until the network leaves saturation
  double isat = 0;            // A, the switching network with its gate at the far rail
  double boundLow = 0;        // 0.5 C VDD / Isat, C = load + Cpar
  double boundHigh = 0;       // ln2 C VDD / Isat
  double crowbarCharge = 0;    // C, the opposing network's current in the crowbar direction over the edge
  double crowbarPeak = 0;      // A, its largest value in that direction, 0 where none flows that way
  int steps = 0;              // accepted integration steps
};

// The reference article's cross-conduction forms for the symmetric case, with one network's k
// and VTH: the peak current k (VDD/2 - |VTH|)^2 and the energy of an edge of t_edge,
// (2/3) k (VDD/2 - |VTH|)^3 t_edge. Reports beside the answers, not answers.
double articleCrowbarPeak(double k, double vth, double vdd);
double articleCrowbarEnergy(double k, double vth, double vdd, double edge);

// The integration is adaptive (Dormand-Prince 5(4)) on each side of the ramp's end, with the
// local error held to this fraction of VDD, and stops once the output has passed every threshold
// and the last stage's gate has settled, so that the opposing network is off. The opposing
// current is integrated on the same steps, and its peak is the largest of its stage values.
constexpr double integrationTolerance = 1e-7;
constexpr int integrationStepLimit = 20000;

// What a run must carry beyond the delay. Without the crowbar the integration stops at the last
// crossing it needs, and the figures it skipped are NaN; the figures it carries are the same to the
// last bit as in a full run.
struct CoreNeeds {
  bool transition = true;
  bool crowbar = true;
};

Prediction predict(const ArcModel &model, const Stimulus &stimulus, bool outputRises, CoreNeeds needs = {});

}  // namespace ixsat
