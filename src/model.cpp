#include "model.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <utility>

namespace ixsat {

// NETWORK LAW

double saturationCurrent(const Network &network, double overdrive) {
  if (overdrive <= 0) return 0;
  return network.alpha == 2 ? network.k * overdrive * overdrive
                            : network.k * std::exp(network.alpha * std::log(overdrive));
}

double saturationVoltage(const Network &network, double overdrive) {
  if (overdrive <= 0) return 0;
  return network.alpha == 2 ? network.kv * overdrive : network.kv * std::exp(0.5 * network.alpha * std::log(overdrive));
}

namespace {

// The law once Isat and VDsat are known for the gate's overdrive; U is s VDS.
double lawCurrent(double isat, double vdsat, double drain) {
  if (isat <= 0) return 0;
  if (drain >= vdsat) return isat;
  double ratio = drain / vdsat;
  return isat * (2 - ratio) * ratio;
}

}  // namespace

double networkCurrent(const Network &network, double polarity, double vgs, double vds) {
  double overdrive = polarity * (vgs - network.vth);
  if (overdrive <= 0) return 0;
  return lawCurrent(saturationCurrent(network, overdrive), saturationVoltage(network, overdrive), polarity * vds);
}

double pullDownCurrent(const Network &network, double vin, double vout) {
  return networkCurrent(network, pullDown, vin, vout);
}

// VGS and VDS from VDD are negative while the pull-up conducts; the law's s = -1 makes both positive.
double pullUpCurrent(const Network &network, double vin, double vout, double vdd) {
  return networkCurrent(network, pullUp, vin - vdd, vout - vdd);
}

// INTEGRATION

namespace {

// Both networks at one input voltage: Isat and VDsat do not depend on the output, so they are
// computed once per stage time, not once per current.
struct Drive {
  double isatSwitching = 0, vdsatSwitching = 0;
  double isatOpposing = 0, vdsatOpposing = 0;
  double inputSlope = 0;
  double vin = 0;
};

struct Crossing {
  bool found = false;
  double time = 0;
};

class Edge {
 public:
  Edge(const ArcModel &model, const Stimulus &stimulus, bool outputRises, double total, double ramp)
      : edge_(outputRises ? model.rise : model.fall),
        opposing_(outputRises ? model.fall.network : model.rise.network),
        stimulus_(stimulus),
        rises_(outputRises),
        vdd_(stimulus.vdd),
        total_(total),
        ramp_(ramp) {}

  // The input moves opposite to the output on an inverting arc.
  double input(double time) const {
    double fraction = ramp_ > 0 ? std::min(std::max(time / ramp_, 0.0), 1.0) : 1.0;
    return rises_ ? vdd_ * (1 - fraction) : vdd_ * fraction;
  }

  Drive drive(double time) const {
    if (ramp_ <= 0 || time >= ramp_) return settled_;
    return driveAt(time);
  }

  // After the ramp the input holds still, so its drive is computed once.
  void settle() { settled_ = driveAt(ramp_ > 0 ? ramp_ : 0.0); }

  double derivative(const Drive &d, double vout) const {
    double up, down;
    if (rises_) {
      up = lawCurrent(d.isatSwitching, d.vdsatSwitching, vdd_ - vout);
      down = lawCurrent(d.isatOpposing, d.vdsatOpposing, vout);
    } else {
      up = lawCurrent(d.isatOpposing, d.vdsatOpposing, vdd_ - vout);
      down = lawCurrent(d.isatSwitching, d.vdsatSwitching, vout);
    }
    return (edge_.miller * d.inputSlope + up - down) / total_;
  }

  // The current of the network that opposes the edge in the crowbar direction: from the output
  // into VGND while the output rises, from VPWR into the output while it falls. It is negative
  // while the Miller charge holds the output beyond its rail and the network carries it back.
  double opposing(const Drive &d, double vout) const {
    return rises_ ? lawCurrent(d.isatOpposing, d.vdsatOpposing, vout)
                  : lawCurrent(d.isatOpposing, d.vdsatOpposing, vdd_ - vout);
  }

  // Positive while the switching network is saturated or off.
  double saturationMargin(const Drive &d, double vout) const {
    if (d.isatSwitching <= 0) return 1;
    double drain = rises_ ? vdd_ - vout : vout;
    return drain - d.vdsatSwitching;
  }

  Drive driveAt(double time) const {
    Drive d;
    d.vin = input(time);
    if (ramp_ > 0 && time < ramp_) d.inputSlope = (rises_ ? -vdd_ : vdd_) / ramp_;
    // overdrives from each network's rail: the switching network and the one that opposes it
    double switching = rises_ ? -((d.vin - vdd_) - edge_.network.vth) : d.vin - edge_.network.vth;
    double opposing = rises_ ? d.vin - opposing_.vth : -((d.vin - vdd_) - opposing_.vth);
    saturation(edge_.network, switching, d.isatSwitching, d.vdsatSwitching);
    if (stimulus_.opposing) saturation(opposing_, opposing, d.isatOpposing, d.vdsatOpposing);
    return d;
  }

  // Isat and VDsat together: V^(alpha/2) is the square root of V^alpha.
  static void saturation(const Network &network, double overdrive, double &isat, double &vdsat) {
    if (overdrive <= 0) {
      isat = vdsat = 0;
      return;
    }
    double power = network.alpha == 2 ? overdrive * overdrive : std::exp(network.alpha * std::log(overdrive));
    isat = network.k * power;
    vdsat = network.kv * std::sqrt(power);
  }

  Drive settled_;
  const EdgeModel &edge_;
  const Network &opposing_;
  const Stimulus &stimulus_;
  bool rises_;
  double vdd_, total_;
  double ramp_;   // of the last stage's gate
};

// Dormand-Prince 5(4) tableau
constexpr double c2 = 1.0 / 5, c3 = 3.0 / 10, c4 = 4.0 / 5, c5 = 8.0 / 9;
constexpr double a21 = 1.0 / 5;
constexpr double a31 = 3.0 / 40, a32 = 9.0 / 40;
constexpr double a41 = 44.0 / 45, a42 = -56.0 / 15, a43 = 32.0 / 9;
constexpr double a51 = 19372.0 / 6561, a52 = -25360.0 / 2187, a53 = 64448.0 / 6561, a54 = -212.0 / 729;
constexpr double a61 = 9017.0 / 3168, a62 = -355.0 / 33, a63 = 46732.0 / 5247, a64 = 49.0 / 176,
                 a65 = -5103.0 / 18656;
constexpr double b1 = 35.0 / 384, b3 = 500.0 / 1113, b4 = 125.0 / 192, b5 = -2187.0 / 6784, b6 = 11.0 / 84;
constexpr double e1 = 71.0 / 57600, e3 = -71.0 / 16695, e4 = 71.0 / 1920, e5 = -17253.0 / 339200, e6 = 22.0 / 525,
                 e7 = -1.0 / 40;

// Cubic Hermite value between two accepted points.
double hermite(double t0, double v0, double f0, double t1, double v1, double f1, double time) {
  double h = t1 - t0, s = (time - t0) / h;
  double s2 = s * s, s3 = s2 * s;
  return (2 * s3 - 3 * s2 + 1) * v0 + (s3 - 2 * s2 + s) * h * f0 + (-2 * s3 + 3 * s2) * v1 + (s3 - s2) * h * f1;
}

// Root of g in [t0, t1], where g changes sign, by the Illinois form of regula falsi.
template <typename Function>
double bisect(Function g, double t0, double t1) {
  double g0 = g(t0), g1 = g(t1);
  double span = t1 - t0;
  int side = 0;
  for (int i = 0; i < 60 && t1 - t0 > 1e-9 * span; ++i) {
    double t = g1 != g0 ? (t0 * g1 - t1 * g0) / (g1 - g0) : 0.5 * (t0 + t1);
    if (!(t > t0 && t < t1)) t = 0.5 * (t0 + t1);
    double gt = g(t);
    if (gt == 0) return t;
    if ((gt > 0) == (g0 > 0)) {
      t0 = t;
      g0 = gt;
      if (side == -1) g1 *= 0.5;
      side = -1;
    } else {
      t1 = t;
      g1 = gt;
      if (side == 1) g0 *= 0.5;
      side = 1;
    }
  }
  return g0 == g1 ? 0.5 * (t0 + t1) : (t0 * g1 - t1 * g0) / (g1 - g0);
}

// Steps of the current size that the rest of the ramp may take before the quasi-static tail.
constexpr int quasiStaticSteps = 200;

// The crowbar of the rest of the ramp with the output at its quasi-static level, where the
// network currents and the Miller current balance: 16-point Gauss-Legendre on [from, to].
template <typename EdgeType>
void quasiStaticTail(const EdgeType &edge, double from, double to, double vdd, double &charge, double &peak) {
  static const double nodes[8] = {0.0950125098376374, 0.2816035507792589, 0.4580167776572274, 0.6178762444026438,
                                  0.7554044083550030, 0.8656312023878318, 0.9445750230732326, 0.9894009349916499};
  static const double weights[8] = {0.1894506104550685, 0.1826034150449236, 0.1691565193950025, 0.1495959888165767,
                                    0.1246289712555339, 0.0951585116824928, 0.0622535239386479, 0.0271524594117541};
  double middle = 0.5 * (from + to), half = 0.5 * (to - from);
  auto current = [&](double t) {
    auto drive = edge.drive(t);
    double level = bisect([&](double v) { return edge.derivative(drive, v); }, -vdd, 2 * vdd);
    return edge.opposing(drive, level);
  };
  for (int i = 0; i < 8; ++i)
    for (double side : {-1.0, 1.0}) {
      double value = current(middle + side * half * nodes[i]);
      charge += half * weights[i] * value;
      peak = std::max(peak, value);
    }
}

}  // namespace

Prediction predict(const ArcModel &model, const Stimulus &stimulus, bool outputRises, CoreNeeds needs) {
  Prediction result;
  const EdgeModel &switching = outputRises ? model.rise : model.fall;
  double vdd = stimulus.vdd;
  double capacitance = stimulus.load + switching.cpar;
  double total = capacitance + switching.miller;
  if (!(total > 0) || !(switching.network.k > 0) || !(vdd > 0) || !(stimulus.ramp >= 0)) return result;
  if (!(switching.network.alpha > 0) || !(switching.network.kv > 0)) return result;
  int stages = model.stagesOf(outputRises);
  if (stages < 1 || stages > 3) return result;
  double internalDelay = switching.internalDelay + switching.internalDelaySlope * stimulus.ramp;
  double internalEdge = switching.internalEdge + switching.internalEdgeSlope * stimulus.ramp;
  if (stages >= 2 && (!(internalEdge >= 0) || !std::isfinite(internalDelay))) return result;
  double secondDelay = switching.secondDelay + switching.secondDelaySlope * internalEdge;
  double secondEdge = switching.secondEdge + switching.secondEdgeSlope * internalEdge;
  if (stages == 3 && (!(secondEdge >= 0) || !std::isfinite(secondDelay))) return result;

  double polarity = outputRises ? pullUp : pullDown;
  double fullOverdrive = polarity * (polarity * vdd - switching.network.vth);
  result.isat = saturationCurrent(switching.network, fullOverdrive);
  if (!(result.isat > 0) || !std::isfinite(result.isat)) return result;
  result.boundLow = 0.5 * capacitance * vdd / result.isat;
  result.boundHigh = std::log(2.0) * capacitance * vdd / result.isat;


  // The last stage's gate moves opposite to the output. It is the input itself on a one-stage arc,
  // and the last internal node otherwise. Each stage inverts, so the input moves with the output
  // on a two-stage arc and against it on a three-stage one.
  bool inputRises = stages == 2 ? outputRises : !outputRises;
  double threshold = inputRises ? stimulus.inputThresholdRise : stimulus.inputThresholdFall;
  double inputCross = (inputRises ? threshold : 1 - threshold) * stimulus.ramp;
  double gateStart = 0, ramp = stimulus.ramp;
  if (stages >= 2) {
    double middle = inputCross + internalDelay;
    ramp = internalEdge;
    if (stages == 3) {
      middle += secondDelay;
      ramp = secondEdge;
    }
    gateStart = middle - 0.5 * ramp;
  }
  Stimulus held = stimulus;
  held.opposing = stimulus.opposing && model.opposed;
  Edge edge(model, held, outputRises, total, ramp);

  // a step couples its whole swing through the Miller capacitance at once
  double vout = outputRises ? 0 : vdd;
  if (ramp <= 0) vout += (outputRises ? -vdd : vdd) * switching.miller / total;
  double scale = total * vdd / result.isat;
  double limit = ramp + 40 * scale;
  double tolerance = integrationTolerance * vdd;

  double levels[3] = {stimulus.outputThreshold * vdd, stimulus.lowFraction * vdd, stimulus.highFraction * vdd};
  Crossing crossings[3];
  bool leftSaturation = false;

  edge.settle();
  double time = 0;
  Drive drive = edge.drive(time);
  double slope = edge.derivative(drive, vout);
  double margin = edge.saturationMargin(drive, vout);
  double step = std::min(ramp > 0 ? ramp / 8 : scale, scale) * 0.05;
  int steps = 0;

  auto passes = [&](double before, double after, double level) {
    return outputRises ? (before < level && after >= level) : (before > level && after <= level);
  };

  // the crowbar's window ends where a full run's does, so it needs every crossing
  bool everyCrossing = needs.transition || needs.crowbar;
  // the peak is the largest current in the crowbar direction, none where it all flows back
  double charge = 0, peak = needs.crowbar ? std::max(0.0, edge.opposing(drive, vout)) : 0;
  while (true) {
    bool crossed = crossings[0].found;
    if (everyCrossing) crossed = crossed && crossings[1].found && crossings[2].found;
    if (crossed && (!needs.crowbar || time >= ramp)) break;
    // Once the output has passed its thresholds, what is left of the ramp only feeds the crowbar.
    // Where the output's time constant is far below it, the explicit steps would shrink to that
    // constant, so the output is taken at its quasi-static level instead.
    if (crossed && ramp - time > quasiStaticSteps * step) {
      quasiStaticTail(edge, time, ramp, vdd, charge, peak);
      break;
    }
    if (time >= limit || steps >= integrationStepLimit) return result;

    // the input's corner at the ramp's end is a segment boundary
    double end = ramp > 0 && time < ramp ? ramp : limit;
    double h = std::min(step, end - time);
    bool reachesEnd = h >= end - time;

    double k1 = slope;
    Drive d2 = edge.drive(time + c2 * h), d3 = edge.drive(time + c3 * h), d4 = edge.drive(time + c4 * h);
    Drive d5 = edge.drive(time + c5 * h);
    // the last stages sit at the step's end, which belongs to the segment even when it is the ramp's end
    Drive d6 = edge.drive(reachesEnd && end == ramp ? std::nextafter(time + h, 0.0) : time + h);
    double v2 = vout + h * a21 * k1;
    double k2 = edge.derivative(d2, v2);
    double v3 = vout + h * (a31 * k1 + a32 * k2);
    double k3 = edge.derivative(d3, v3);
    double v4 = vout + h * (a41 * k1 + a42 * k2 + a43 * k3);
    double k4 = edge.derivative(d4, v4);
    double v5 = vout + h * (a51 * k1 + a52 * k2 + a53 * k3 + a54 * k4);
    double k5 = edge.derivative(d5, v5);
    double v6 = vout + h * (a61 * k1 + a62 * k2 + a63 * k3 + a64 * k4 + a65 * k5);
    double k6 = edge.derivative(d6, v6);
    double next = vout + h * (b1 * k1 + b3 * k3 + b4 * k4 + b5 * k5 + b6 * k6);
    double k7 = edge.derivative(d6, next);
    double error = std::fabs(h * (e1 * k1 + e3 * k3 + e4 * k4 + e5 * k5 + e6 * k6 + e7 * k7));
    if (!std::isfinite(next) || !std::isfinite(error)) return result;

    double factor = error > 0 ? 0.9 * std::pow(tolerance / error, 0.2) : 5.0;
    factor = std::min(5.0, std::max(0.2, factor));
    if (error > tolerance) {
      step = h * factor;
      continue;
    }

    // the opposing current on the same stages, which the step control does not see
    if (needs.crowbar) {
      double g1 = edge.opposing(drive, vout), g2 = edge.opposing(d2, v2), g3 = edge.opposing(d3, v3);
      double g4 = edge.opposing(d4, v4), g5 = edge.opposing(d5, v5), g6 = edge.opposing(d6, v6);
      charge += h * (b1 * g1 + b3 * g3 + b4 * g4 + b5 * g5 + b6 * g6);
      peak = std::max({peak, g2, g3, g4, g5, g6});
    }

    double t1 = reachesEnd ? end : time + h;
    Drive after = reachesEnd && end == ramp ? edge.drive(t1) : d6;
    double nextSlope = edge.derivative(after, next);
    auto at = [&](double t) { return hermite(time, vout, k1, t1, next, k7, t); };

    for (int i = 0; i < 3; ++i) {
      if (crossings[i].found || !passes(vout, next, levels[i])) continue;
      crossings[i].found = true;
      crossings[i].time = bisect([&](double t) { return at(t) - levels[i]; }, time, t1);
    }
    double nextMargin = edge.saturationMargin(d6, next);
    if (!leftSaturation && margin >= 0 && nextMargin < 0) {
      leftSaturation = true;
      result.saturated = bisect([&](double t) { return edge.saturationMargin(edge.drive(t), at(t)); }, time, t1);
    }

    time = t1;
    vout = next;
    drive = after;
    slope = reachesEnd ? nextSlope : k7;
    margin = edge.saturationMargin(after, next);
    step = h * factor;
    ++steps;
  }

  result.delay = crossings[0].time + gateStart - inputCross;
  result.transition = std::fabs(crossings[2].time - crossings[1].time);
  result.crowbarCharge = charge;
  result.crowbarPeak = peak;
  result.steps = steps;
  result.valid = true;

  // what a shortened run did not carry
  if (!everyCrossing) result.transition = NAN;
  if (!needs.crowbar) result.crowbarCharge = result.crowbarPeak = NAN;
  return result;
}

std::string implausibleEdge(const EdgeModel &edge, double polarity, int stages) {
  auto outside = [](const ParameterRange &range, double value) -> std::string {
    if (std::isfinite(value) && value >= range.low - 1e-9 * std::fabs(range.low) &&
        value <= range.high + 1e-9 * std::fabs(range.high))
      return "";
    char text[160];
    std::snprintf(text, sizeof text, "%s %.6g lies outside %.6g to %.6g", range.name, value, range.low, range.high);
    return text;
  };
  std::string problem;
  for (auto [range, value] : {std::pair{&kRange, edge.network.k}, std::pair{&vthRange, std::fabs(edge.network.vth)},
                              std::pair{&alphaRange, edge.network.alpha}, std::pair{&kvRange, edge.network.kv},
                              std::pair{&cparRange, edge.cpar}, std::pair{&millerRange, edge.miller}})
    if (problem.empty()) problem = outside(*range, value);
  if (problem.empty() && !(polarity * edge.network.vth > 0)) problem = "VTH carries the other network's sign";
  if (stages >= 2)
    for (auto [range, value] : {std::pair{&internalDelayRange, edge.internalDelay},
                                std::pair{&internalEdgeRange, edge.internalEdge},
                                std::pair{&delaySlopeRange, edge.internalDelaySlope},
                                std::pair{&edgeSlopeRange, edge.internalEdgeSlope}})
      if (problem.empty()) problem = outside(*range, value);
  if (stages == 3)
    for (auto [range, value] : {std::pair{&secondDelayRange, edge.secondDelay},
                                std::pair{&secondEdgeRange, edge.secondEdge},
                                std::pair{&secondDelaySlopeRange, edge.secondDelaySlope},
                                std::pair{&secondEdgeSlopeRange, edge.secondEdgeSlope}})
      if (problem.empty()) problem = outside(*range, value);
  return problem;
}

double articleCrowbarPeak(double k, double vth, double vdd) {
  double overdrive = std::max(0.0, 0.5 * vdd - std::fabs(vth));
  return k * overdrive * overdrive;
}

double articleCrowbarEnergy(double k, double vth, double vdd, double edge) {
  double overdrive = std::max(0.0, 0.5 * vdd - std::fabs(vth));
  return 2.0 / 3.0 * k * overdrive * overdrive * overdrive * edge;
}

}  // namespace ixsat
