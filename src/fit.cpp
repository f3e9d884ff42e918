#include "fit.h"

#include <unsupported/Eigen/LevenbergMarquardt>
#include <unsupported/Eigen/NumericalDiff>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <limits>
#include <map>
#include <sstream>

#include "cell.h"
#include "deck.h"

namespace ixsat {

// PARAMETER MAPPING

// An internal stage that the arc does not have keeps the start values in its slots, unused.
// The second internal stage starts where the first does.
constexpr double startInternalDelay = 20e-12, startInternalEdge = 40e-12;
constexpr double startDelaySlope = 0, startEdgeSlope = 0.1;

Eigen::VectorXd toParameters(const ArcModel &model) {
  Eigen::VectorXd parameters(parameterCount);
  int i = 0;
  for (const EdgeModel *edge : {&model.fall, &model.rise}) {
    int stages = model.stagesOf(edge == &model.rise);
    bool internal = stages >= 2, second = stages == 3;
    parameters[i++] = std::log(edge->network.k / 1e-3);
    parameters[i++] = std::log(std::fabs(edge->network.vth));
    parameters[i++] = std::log(edge->network.alpha);
    parameters[i++] = std::log(edge->network.kv);
    parameters[i++] = std::log(edge->cpar / 1e-15);
    parameters[i++] = std::log(edge->miller / 1e-15);
    parameters[i++] = (internal ? edge->internalDelay : startInternalDelay) / 1e-12;
    parameters[i++] = std::log((internal ? edge->internalEdge : startInternalEdge) / 1e-12);
    parameters[i++] = internal ? edge->internalDelaySlope : startDelaySlope;
    parameters[i++] = std::log(internal ? edge->internalEdgeSlope : startEdgeSlope);
    parameters[i++] = (second ? edge->secondDelay : startInternalDelay) / 1e-12;
    parameters[i++] = std::log((second ? edge->secondEdge : startInternalEdge) / 1e-12);
    parameters[i++] = second ? edge->secondDelaySlope : startDelaySlope;
    parameters[i++] = std::log(second ? edge->secondEdgeSlope : startEdgeSlope);
  }
  return parameters;
}

ArcModel fromParameters(const Eigen::VectorXd &parameters, const ArcShape &shape) {
  ArcModel model;
  model.stages = shape.stages;
  model.riseStages = shape.riseStages;
  model.opposed = shape.opposed;
  int i = 0;
  for (EdgeModel *edge : {&model.fall, &model.rise}) {
    int stages = model.stagesOf(edge == &model.rise);
    edge->network.k = std::exp(parameters[i++]) * 1e-3;
    edge->network.vth = std::exp(parameters[i++]);
    edge->network.alpha = std::exp(parameters[i++]);
    edge->network.kv = std::exp(parameters[i++]);
    edge->cpar = std::exp(parameters[i++]) * 1e-15;
    edge->miller = std::exp(parameters[i++]) * 1e-15;
    double internalDelay = parameters[i++] * 1e-12;
    double internalEdge = std::exp(parameters[i++]) * 1e-12;
    double delaySlope = parameters[i++];
    double edgeSlope = std::exp(parameters[i++]);
    double secondDelay = parameters[i++] * 1e-12;
    double secondEdge = std::exp(parameters[i++]) * 1e-12;
    double secondDelaySlope = parameters[i++];
    double secondEdgeSlope = std::exp(parameters[i++]);
    if (stages >= 2) {
      edge->internalDelay = internalDelay;
      edge->internalEdge = internalEdge;
      edge->internalDelaySlope = delaySlope;
      edge->internalEdgeSlope = edgeSlope;
    }
    if (stages == 3) {
      edge->secondDelay = secondDelay;
      edge->secondEdge = secondEdge;
      edge->secondDelaySlope = secondDelaySlope;
      edge->secondEdgeSlope = secondEdgeSlope;
    }
  }
  model.rise.network.vth = -model.rise.network.vth;
  return model;
}

// TARGETS

namespace {

bool near(double a, double b, double relative) {
  return std::fabs(a - b) <= relative * std::max(std::fabs(a), std::fabs(b));
}

}  // namespace

std::vector<Target> arcTargets(const std::vector<Record> &records, const std::string &related,
                               const std::string &output, unsigned role, const std::vector<size_t> &states) {
  std::vector<Target> targets;
  std::map<std::string, size_t> byPlace;
  for (const auto &record : records) {
    const auto &p = record.point;
    if (p.kind != PointKind::Transition || p.related != related || p.output != output || !(p.roles & role)) continue;
    if (!states.empty() && std::find(states.begin(), states.end(), p.state) == states.end()) continue;
    char key[96];
    std::snprintf(key, sizeof key, "%.6e %.6e %.6e", p.vdd, p.slew, p.load);
    bool risesFirst = p.outputRisesFirst;
    double delayRise = record.field(risesFirst ? "d_r" : "d_f");
    double delayFall = record.field(risesFirst ? "d_f" : "d_r");
    double transitionRise = record.field(risesFirst ? "s_r" : "s_f");
    double transitionFall = record.field(risesFirst ? "s_f" : "s_r");
    // ngspice's source current flows into the positive node, so charge drawn from VPWR is negative
    double crowbarFall = p.vdd * record.field(risesFirst ? "qc_f" : "qc_r");
    double crowbarRise = p.vdd * record.field(risesFirst ? "qc_r" : "qc_f");
    double peakFall = record.field(risesFirst ? "pc_f" : "pc_r");
    double peakRise = record.field(risesFirst ? "pc_r" : "pc_f");
    double supplyFall = -p.vdd * record.field(risesFirst ? "q_f" : "q_r");
    double supplyRise = -p.vdd * record.field(risesFirst ? "q_r" : "q_f");
    auto found = byPlace.find(key);
    if (found == byPlace.end()) {
      byPlace[key] = targets.size();
      targets.push_back({p.id, p.vdd, p.slew, p.load, delayFall, delayRise, transitionFall, transitionRise, p.state,
                         p.state, crowbarFall, crowbarRise, peakFall, peakRise, supplyFall, supplyRise});
      continue;
    }
    Target &target = targets[found->second];
    if (delayFall > target.delayFall) {
      target.delayFall = delayFall;
      target.transitionFall = transitionFall;
      target.stateFall = p.state;
      target.crowbarEnergyFall = crowbarFall;
      target.crowbarPeakFall = peakFall;
      target.supplyFall = supplyFall;
    }
    if (delayRise > target.delayRise) {
      target.delayRise = delayRise;
      target.transitionRise = transitionRise;
      target.stateRise = p.state;
      target.crowbarEnergyRise = crowbarRise;
      target.crowbarPeakRise = peakRise;
      target.supplyRise = supplyRise;
    }
  }
  return targets;
}

std::vector<Target> enableTargets(const std::vector<Record> &records, const Arc &arc, unsigned role) {
  std::vector<Target> targets;
  std::map<std::string, size_t> byPlace;
  std::map<std::string, int> edges;
  for (const auto &record : records) {
    const auto &p = record.point;
    if (p.kind != PointKind::Enable || p.related != arc.related || p.output != arc.output || !(p.roles & role)) continue;
    size_t state = p.outputRisesFirst ? 0 : 1;
    if (arc.states.size() != 2 || p.levels != arc.states[state].levels)
      throw RecordError(p.id + ": enable record at levels other than the arc's state " + std::to_string(state));
    char key[96];
    std::snprintf(key, sizeof key, "%.6e %.6e %.6e", p.vdd, p.slew, p.load);
    auto found = byPlace.find(key);
    if (found == byPlace.end()) {
      found = byPlace.emplace(key, targets.size()).first;
      Target target;
      target.id = p.id;
      target.vdd = p.vdd;
      target.slew = p.slew;
      target.load = p.load;
      target.stateRise = 0;
      target.stateFall = 1;
      targets.push_back(target);
    }
    Target &target = targets[found->second];
    if (++edges[std::string(key) + (p.outputRisesFirst ? " rise" : " fall")] > 1)
      throw RecordError(p.id + ": a second enable record of one edge at one point");
    double crowbar = p.vdd * record.field("qc"), peak = record.field("pc"), supply = -p.vdd * record.field("q");
    if (p.outputRisesFirst) {
      target.delayRise = record.field("d");
      target.transitionRise = record.field("s");
      target.crowbarEnergyRise = crowbar;
      target.crowbarPeakRise = peak;
      target.supplyRise = supply;
    } else {
      target.delayFall = record.field("d");
      target.transitionFall = record.field("s");
      target.crowbarEnergyFall = crowbar;
      target.crowbarPeakFall = peak;
      target.supplyFall = supply;
    }
  }
  for (const auto &[key, index] : byPlace)
    if (!edges.count(key + " rise") || !edges.count(key + " fall"))
      throw RecordError(targets[index].id + ": the enable of one output edge has no record at " + key);
  return targets;
}

std::vector<Target> groupTargets(const std::vector<Record> &records, const TimingGroup &group, unsigned role) {
  if (group.arc.enable) return enableTargets(records, group.arc, role);
  return arcTargets(records, group.arc.related, group.arc.output, role, group.states);
}

// FIT

namespace {

constexpr double unpredictable = 1e3;   // residual of a point the model cannot predict

// Residuals over the free parameters; the others keep the values of the full vector. With a
// crowbar weight each point adds the crowbar energy and peak of both edges, each in its own bound
// times the weight.
struct Residuals : Eigen::DenseFunctor<double> {
  Residuals(const std::vector<Target> &targets, const KitHeader &header, const Eigen::VectorXd &full,
            const std::vector<int> &free, const ArcShape &shape, double crowbarWeight = 0)
      : DenseFunctor<double>(static_cast<int>(free.size()),
                             static_cast<int>((crowbarWeight > 0 ? 8 : 4) * targets.size())),
        targets(targets), header(header), full(full), free(free), shape(shape), crowbarWeight(crowbarWeight) {}

  Eigen::VectorXd expand(const InputType &parameters) const {
    Eigen::VectorXd all = full;
    for (size_t i = 0; i < free.size(); ++i) all[free[i]] = parameters[static_cast<int>(i)];
    return all;
  }

  int operator()(const InputType &parameters, ValueType &residuals) const {
    ++evaluations;
    ArcModel model = fromParameters(expand(parameters), shape);
    for (size_t i = 0; i < targets.size(); ++i) {
      const Target &t = targets[i];
      auto fall = predict(model, stimulusFor(header, t.vdd, t.slew, t.load, false), false);
      auto rise = predict(model, stimulusFor(header, t.vdd, t.slew, t.load, true), true);
      auto scaled = [](bool valid, double value, double simulated) {
        return valid ? (value - simulated) / acceptanceBound(simulated) : unpredictable;
      };
      size_t stride = crowbarWeight > 0 ? 8 : 4, at = stride * i;
      residuals[at] = scaled(fall.valid, fall.delay, t.delayFall);
      residuals[at + 1] = scaled(fall.valid, fall.transition, t.transitionFall);
      residuals[at + 2] = scaled(rise.valid, rise.delay, t.delayRise);
      residuals[at + 3] = scaled(rise.valid, rise.transition, t.transitionRise);
      if (stride == 4) continue;
      auto weighted = [&](bool valid, double value, double simulated, double bound) {
        return valid ? crowbarWeight * (value - simulated) / bound : unpredictable;
      };
      residuals[at + 4] = weighted(fall.valid, t.vdd * fall.crowbarCharge, t.crowbarEnergyFall,
                                   energyBound(t.crowbarEnergyFall));
      residuals[at + 5] = weighted(rise.valid, t.vdd * rise.crowbarCharge, t.crowbarEnergyRise,
                                   energyBound(t.crowbarEnergyRise));
      residuals[at + 6] = weighted(fall.valid, fall.crowbarPeak, t.crowbarPeakFall, peakBound(t.crowbarPeakFall));
      residuals[at + 7] = weighted(rise.valid, rise.crowbarPeak, t.crowbarPeakRise, peakBound(t.crowbarPeakRise));
    }
    return 0;
  }

  // Forward differences with a fixed step in the logarithms. The integration is adaptive, so the
  // residuals move in steps of its tolerance, and Eigen's step of sqrt(epsilon) would difference
  // that noise instead of the slope.
  int df(const InputType &parameters, JacobianType &jacobian) const {
    ValueType base(values()), moved(values());
    (*this)(parameters, base);
    for (int column = 0; column < inputs(); ++column) {
      InputType shifted = parameters;
      shifted[column] += differenceStep;
      (*this)(shifted, moved);
      jacobian.col(column) = (moved - base) / differenceStep;
    }
    return 0;
  }

  static constexpr double differenceStep = 1e-4;
  const std::vector<Target> &targets;
  const KitHeader &header;
  Eigen::VectorXd full;
  std::vector<int> free;
  ArcShape shape;
  double crowbarWeight = 0;
  mutable int evaluations = 0;
};

// Fixed start: a mid-sized sky130 device pair with the quadratic law.
ArcModel startingPoint(const ArcShape &shape) {
  ArcModel model;
  model.stages = shape.stages;
  model.riseStages = shape.riseStages;
  model.opposed = shape.opposed;
  model.fall = {{0.5e-3, 0.45, 2, 1}, 5e-15, 1e-15, startInternalDelay, startInternalEdge, startDelaySlope,
                startEdgeSlope, startInternalDelay, startInternalEdge, startDelaySlope, startEdgeSlope};
  model.rise = {{0.3e-3, -0.45, 2, 1}, 5e-15, 1e-15, startInternalDelay, startInternalEdge, startDelaySlope,
                startEdgeSlope, startInternalDelay, startInternalEdge, startDelaySlope, startEdgeSlope};
  return model;
}

// Plausible range of each parameter's value, and the neutral value it is held at when it runs
// out of that range; k and VTH have no neutral value, so running away fails the arc.
struct Range {
  double low, high, neutral;
};
// The model's ranges in the fitter's units: mA/V^alpha, V, fF and ps.
constexpr Range scaled(const ParameterRange &range, double unit, double neutral) {
  return {range.low / unit, range.high / unit, neutral};
}
const Range ranges[parametersPerEdge] = {
    scaled(kRange, 1e-3, NAN),   scaled(vthRange, 1, NAN),          scaled(alphaRange, 1, 2),
    scaled(kvRange, 1, 1),       scaled(cparRange, 1e-15, 1e-3),    scaled(millerRange, 1e-15, 1e-4),
    scaled(internalDelayRange, 1e-12, NAN),   // taken as it is
    scaled(internalEdgeRange, 1e-12, NAN),
    scaled(delaySlopeRange, 1, 0),            // taken as it is
    scaled(edgeSlopeRange, 1, 1e-4),
    scaled(secondDelayRange, 1e-12, NAN),     // taken as it is
    scaled(secondEdgeRange, 1e-12, NAN),
    scaled(secondDelaySlopeRange, 1, 0),      // taken as it is
    scaled(secondEdgeSlopeRange, 1, 1e-4),
};
const char *const parameterNames[parametersPerEdge] = {"k",    "VTH", "alpha",          "Kv",
                                                       "Cpar", "Cm",  "internal delay", "internal edge",
                                                       "internal delay slope", "internal edge slope",
                                                       "second delay", "second edge",
                                                       "second delay slope", "second edge slope"};

// The fewest stages of an arc that uses a parameter, and whether the fitter takes it as it is
// rather than as a logarithm.
int stagesUsing(int kind) {
  if (kind >= ParameterSecondDelay) return 3;
  return kind >= ParameterInternalDelay ? 2 : 1;
}

bool plain(int kind) {
  return kind == ParameterInternalDelay || kind == ParameterInternalDelaySlope || kind == ParameterSecondDelay ||
         kind == ParameterSecondDelaySlope;
}

double rms(const Residuals &functor, const Eigen::VectorXd &free) {
  Eigen::VectorXd residuals(functor.values());
  functor(free, residuals);
  return std::sqrt(residuals.squaredNorm() / residuals.size());
}

struct Run {
  Eigen::VectorXd full;
  double rms = 0;
  bool failed = false;
  std::string message;
};

// One Levenberg-Marquardt run within the evaluation limit.
Run runOnce(const std::vector<Target> &targets, const KitHeader &header, const Eigen::VectorXd &start,
            const std::vector<int> &free, const FitSettings &settings, const ArcShape &shape, int &evaluations,
            double crowbarWeight) {
  Residuals functor(targets, header, start, free, shape, crowbarWeight);
  Eigen::VectorXd parameters(static_cast<int>(free.size()));
  for (size_t i = 0; i < free.size(); ++i) parameters[static_cast<int>(i)] = start[free[i]];
  Eigen::LevenbergMarquardt<Residuals> solver(functor);
  auto status = solver.minimizeInit(parameters);
  Run run;
  if (status == Eigen::LevenbergMarquardtSpace::ImproperInputParameters) {
    run.failed = true;
    run.message = "Levenberg-Marquardt refused its input";
  } else {
    do {
      status = solver.minimizeOneStep(parameters);
    } while (status == Eigen::LevenbergMarquardtSpace::Running && functor.evaluations < settings.maxEvaluations);
  }
  run.full = functor.expand(parameters);
  run.rms = rms(functor, parameters);
  evaluations += functor.evaluations;
  if (std::getenv("IXSAT_FIT_TRACE")) std::fprintf(stderr, "run: status %d, %d evaluations, rms %.6g, iterations %d\n", int(status), int(functor.evaluations), run.rms, int(solver.iterations()));
  if (!std::isfinite(run.rms)) {
    run.failed = true;
    run.message = "the residuals are not finite";
  }
  return run;
}

// Runs from the end point until one lowers the rms by less than the settled share.
Run converge(const std::vector<Target> &targets, const KitHeader &header, const Eigen::VectorXd &start,
             const std::vector<int> &free, const FitSettings &settings, const ArcShape &shape, FitResult &result,
             double crowbarWeight = 0) {
  Run best = runOnce(targets, header, start, free, settings, shape, result.evaluations, crowbarWeight);
  ++result.runs;
  if (best.failed) return best;
  for (int restart = 0; restart < settings.restarts; ++restart) {
    Run next = runOnce(targets, header, best.full, free, settings, shape, result.evaluations, crowbarWeight);
    ++result.runs;
    if (next.failed) return next;
    bool settled = best.rms - next.rms < settings.settled * best.rms || next.rms < settings.exact;
    if (next.rms < best.rms) best = next;
    if (settled) return best;
  }
  best.failed = true;
  result.stalled = true;
  char text[160];
  std::snprintf(text, sizeof text, "stalled: still improving after %d restarts (rms %.4g bounds)", settings.restarts,
                best.rms);
  best.message = text;
  return best;
}

}  // namespace

FitResult fitArc(const std::vector<Target> &targets, const KitHeader &header, const FitSettings &settings,
                 const ArcShape &shape) {
  FitResult result;
  if (!shape.modelled()) {
    result.message = "arcs of " + std::to_string(std::max(shape.stages, shape.riseStages)) + " stages are not modelled";
    return result;
  }
  if (targets.size() < 2) {
    result.message = "fewer than two fit points";
    return result;
  }
  std::vector<bool> held(parameterCount, false);
  auto freeList = [&](bool quadratic) {
    std::vector<int> free;
    for (int index = 0; index < parameterCount; ++index) {
      int kind = index % parametersPerEdge;
      if (held[index] || (quadratic && (kind == ParameterAlpha || kind == ParameterKv))) continue;
      if (shape.of(index >= parametersPerEdge) < stagesUsing(kind)) continue;
      free.push_back(index);
    }
    return free;
  };

  Run quadratic =
      converge(targets, header, toParameters(startingPoint(shape)), freeList(true), settings, shape, result);
  if (quadratic.failed) {
    result.model = fromParameters(quadratic.full, shape);
    result.rms = quadratic.rms;
    result.message = "quadratic stage: " + quadratic.message;
    return result;
  }

  Eigen::VectorXd start = quadratic.full;
  for (int attempt = 0; attempt <= parametersPerEdge * 2; ++attempt) {
    Run extended = converge(targets, header, start, freeList(false), settings, shape, result);
    result.model = fromParameters(extended.full, shape);
    result.rms = extended.rms;
    if (extended.failed) {
      result.message = "extended stage: " + extended.message;
      return result;
    }
    bool ranAway = false;
    for (int index = 0; index < parameterCount; ++index) {
      const Range &range = ranges[index % parametersPerEdge];
      double value = std::exp(extended.full[index]);
      int kind = index % parametersPerEdge;
      if (shape.of(index >= parametersPerEdge) < stagesUsing(kind)) continue;
      if (plain(kind)) value = extended.full[index];
      if (held[index] || (value >= range.low && value <= range.high)) continue;
      std::string name = std::string(index < parametersPerEdge ? "fall " : "rise ") +
                         parameterNames[index % parametersPerEdge];
      if (std::isnan(range.neutral)) {
        char text[160];
        std::snprintf(text, sizeof text, "%s ran away to %.4g, outside %.4g to %.4g", name.c_str(), value, range.low,
                      range.high);
        result.message = text;
        return result;
      }
      held[index] = true;
      extended.full[index] = plain(kind) ? range.neutral : std::log(range.neutral);
      result.held.push_back(name);
      ranAway = true;
    }
    if (!ranAway) {
      result.converged = true;
      return result;
    }
    start = extended.full;
  }
  result.message = "parameters kept running away";
  return result;
}

FitResult fitCrowbar(const std::vector<Target> &targets, const KitHeader &header, const FitSettings &settings,
                     const ArcShape &shape, const ArcModel &timing) {
  FitResult result;
  if (!shape.opposed || !(settings.crowbarShare > 0)) {
    result.message = "no opposing network to fit on its crowbar";
    return result;
  }
  std::vector<int> free;
  for (int index = 0; index < parameterCount; ++index) {
    int kind = index % parametersPerEdge;
    if (kind == ParameterK || kind == ParameterVth || kind == ParameterAlpha || kind == ParameterKv)
      free.push_back(index);
  }

  // the weight that gives the crowbar residuals their share of the timing fit's sum of squares
  Eigen::VectorXd start = toParameters(timing);
  Residuals measure(targets, header, start, free, shape, 1);
  Eigen::VectorXd values(measure.values());
  measure(start(free).eval(), values);
  double timingSquares = 0, crowbarSquares = 0;
  for (int i = 0; i < values.size(); ++i) (i % 8 < 4 ? timingSquares : crowbarSquares) += values[i] * values[i];
  if (!(crowbarSquares > 0) || !std::isfinite(crowbarSquares)) {
    result.message = "joint fit: the core's crowbar gives no residual at the timing fit";
    return result;
  }
  result.crowbarWeight = std::sqrt(settings.crowbarShare * timingSquares / crowbarSquares);

  Run joint = converge(targets, header, start, free, settings, shape, result, result.crowbarWeight);
  result.model = fromParameters(joint.full, shape);
  Residuals timingOnly(targets, header, joint.full, free, shape, 0);
  result.rms = rms(timingOnly, joint.full(free).eval());
  if (joint.failed) {
    result.message = "joint fit: " + joint.message;
    return result;
  }
  for (int index : free) {
    const Range &range = ranges[index % parametersPerEdge];
    double value = std::exp(joint.full[index]);
    if (value >= range.low && value <= range.high) continue;
    char text[160];
    std::snprintf(text, sizeof text, "joint fit: %s %s ran away to %.4g, outside %.4g to %.4g",
                  index < parametersPerEdge ? "fall" : "rise", parameterNames[index % parametersPerEdge], value,
                  range.low, range.high);
    result.message = text;
    return result;
  }
  result.converged = true;
  return result;
}

void checkHoldoutComplete(const std::vector<Target> &holdout, const std::vector<HoldoutPoint> &listed, double nominal,
                          const std::string &arc) {
  if (listed.empty()) throw std::invalid_argument(arc + ": the hold-out list is empty");
  std::vector<std::string> missing;
  for (const auto &point : listed) {
    bool found = false;
    for (const auto &target : holdout)
      found = found || (near(target.slew, point.slew, 1e-5) && near(target.load, point.load, 1e-5) &&
                        near(target.vdd, point.supply * nominal, 1e-5));
    if (found) continue;
    char text[160];
    std::snprintf(text, sizeof text, "slew %.4g ps load %.4g fF at %.4g V", point.slew * 1e12, point.load * 1e15,
                  point.supply * nominal);
    missing.push_back(text);
  }
  if (missing.empty()) return;
  std::string message = arc + ": " + std::to_string(missing.size()) + " of " + std::to_string(listed.size()) +
                         " listed hold-out points have no record, the first at " + missing.front();
  throw std::invalid_argument(message);
}

void checkSeparation(const std::vector<Target> &fit, const std::vector<Target> &holdout) {
  for (const auto &f : fit)
    for (const auto &h : holdout)
      if (near(f.slew, h.slew, 0.01) && near(f.load, h.load, 0.01) && near(f.vdd, h.vdd, 0.01))
        throw std::invalid_argument("fit point " + f.id + " lies within 1% of hold-out point " + h.id);
}

// HOLD-OUT

Estimate coreEstimate(const ArcModel &model, const KitHeader &header) {
  return [model, &header](const Target &t, bool rises) {
    auto result = predict(model, stimulusFor(header, t.vdd, t.slew, t.load, rises), rises);
    return EdgeEstimate{result.valid, result.delay, result.transition};
  };
}

namespace {

// One figure of one hold-out point: the estimate against the simulation.
struct Comparison {
  const Target *target;
  bool outputRises;
  const char *figure;
  double model, simulated;
  double ratio;   // |model - simulated| over the bound, infinite where the estimate gives no edge
};

std::vector<Comparison> compare(const Estimate &estimate, const std::vector<Target> &targets) {
  std::vector<Comparison> comparisons;
  for (const auto &t : targets) {
    for (bool rises : {false, true}) {
      auto result = estimate(t, rises);
      for (const char *figure : {"delay", "transition"}) {
        bool delay = figure[0] == 'd';
        double simulated = delay ? (rises ? t.delayRise : t.delayFall) : (rises ? t.transitionRise : t.transitionFall);
        double value = result.valid ? (delay ? result.delay : result.transition) : NAN;
        double ratio = result.valid && std::isfinite(simulated) && std::isfinite(value)
                           ? std::fabs(value - simulated) / acceptanceBound(simulated)
                           : std::numeric_limits<double>::infinity();
        comparisons.push_back({&t, rises, figure, value, simulated, ratio});
      }
    }
  }
  return comparisons;
}

double percentOff(const Comparison &c) { return 100 * (c.model - c.simulated) / std::fabs(c.simulated); }

// The supply figures of every point against the estimate, with their own bounds.
std::vector<Comparison> compareSupply(const SupplyEstimate &estimate, const std::vector<Target> &targets) {
  struct Entry {
    const char *figure;
    bool rises;
    double SupplyFigures::*value;
    double simulated;
    double (*bound)(double);
  };
  std::vector<Comparison> comparisons;
  for (const auto &t : targets) {
    auto result = estimate(t);
    const Entry entries[] = {
        {"crowbar_energy", false, &SupplyFigures::crowbarEnergyFall, t.crowbarEnergyFall, energyBound},
        {"crowbar_energy", true, &SupplyFigures::crowbarEnergyRise, t.crowbarEnergyRise, energyBound},
        {"crowbar_peak", false, &SupplyFigures::crowbarPeakFall, t.crowbarPeakFall, peakBound},
        {"crowbar_peak", true, &SupplyFigures::crowbarPeakRise, t.crowbarPeakRise, peakBound},
        {"cycle_energy", false, &SupplyFigures::cycleEnergy, t.supplyFall + t.supplyRise, energyBound}};
    for (const auto &entry : entries) {
      double value = result.valid ? result.*entry.value : NAN;
      double ratio = result.valid && std::isfinite(entry.simulated) && std::isfinite(value)
                         ? std::fabs(value - entry.simulated) / entry.bound(entry.simulated)
                         : std::numeric_limits<double>::infinity();
      comparisons.push_back({&t, entry.rises, entry.figure, value, entry.simulated, ratio});
    }
  }
  return comparisons;
}

std::vector<EdgeError> worstErrors(const std::vector<Comparison> &comparisons) {
  std::map<std::string, EdgeError> worst;
  std::vector<std::string> order;
  for (const auto &c : comparisons) {
    char key[96];
    std::snprintf(key, sizeof key, "%s %d %.4f", c.figure, c.outputRises ? 1 : 0, c.target->vdd);
    auto found = worst.find(key);
    if (found == worst.end()) {
      order.push_back(key);
      EdgeError fresh;
      fresh.figure = c.figure;
      fresh.outputRises = c.outputRises;
      fresh.vdd = c.target->vdd;
      fresh.ratio = -1;
      found = worst.emplace(key, fresh).first;
    }
    EdgeError &error = found->second;
    ++error.count;
    error.within += c.ratio <= 1 ? 1 : 0;
    if (c.ratio <= error.ratio) continue;
    char where[96];
    std::snprintf(where, sizeof where, "slew %.4g ps, load %.4g fF", c.target->slew * 1e12, c.target->load * 1e15);
    error.ratio = c.ratio;
    error.percent = std::isfinite(c.ratio) ? percentOff(c) : std::numeric_limits<double>::infinity();
    error.model = c.model;
    error.simulated = c.simulated;
    error.where = where;
  }
  std::vector<EdgeError> errors;
  for (const auto &key : order) errors.push_back(worst[key]);
  return errors;
}

}  // namespace

std::vector<EdgeError> holdoutErrors(const Estimate &estimate, const std::vector<Target> &targets) {
  return worstErrors(compare(estimate, targets));
}

double energyBound(double simulated) { return std::max(0.10 * std::fabs(simulated), 2e-15); }

double peakBound(double simulated) { return std::max(0.10 * std::fabs(simulated), 1e-6); }

std::vector<EdgeError> supplyErrors(const SupplyEstimate &estimate, const std::vector<Target> &targets) {
  return worstErrors(compareSupply(estimate, targets));
}

std::vector<EdgeError> holdoutErrors(const ArcModel &model, const std::vector<Target> &targets,
                                     const KitHeader &header) {
  return holdoutErrors(coreEstimate(model, header), targets);
}

bool passes(const std::vector<EdgeError> &errors) {
  if (errors.empty()) return false;
  for (const auto &error : errors)
    if (!(error.ratio <= 1)) return false;
  return true;
}

bool betweenFittedSupplies(double vdd, double nominal) {
  return vdd > fitSupplyFraction * nominal * (1 + 1e-6) && vdd < nominal * (1 - 1e-6);
}

bool passesUseCase(const std::vector<EdgeError> &errors, double nominal, bool droop) {
  bool any = false;
  for (const auto &error : errors) {
    if (betweenFittedSupplies(error.vdd, nominal) != droop) continue;
    any = true;
    if (!(error.ratio <= 1)) return false;
  }
  return any;
}

bool figurePasses(const std::vector<EdgeError> &errors, const std::string &figure, double nominal, bool droop) {
  std::vector<EdgeError> chosen;
  for (const auto &error : errors)
    if (error.figure == figure) chosen.push_back(error);
  return passesUseCase(chosen, nominal, droop);
}

std::pair<int, int> figuresWithin(const Estimate &estimate, const std::vector<Target> &targets) {
  int within = 0, all = 0;
  for (const auto &c : compare(estimate, targets)) {
    ++all;
    within += c.ratio <= 1 ? 1 : 0;
  }
  return {within, all};
}

namespace {

std::string csvLines(const std::string &cell, const std::string &arc, const std::string &layer,
                     const std::vector<Comparison> &comparisons) {
  std::ostringstream text;
  for (const auto &c : comparisons) {
    bool valid = std::isfinite(c.ratio);
    bool cycle = std::string(c.figure) == "cycle_energy";
    char line[360];
    std::snprintf(line, sizeof line, "%s,%s,%s,%s,%s,%.4g,%.6e,%.6e,%.6e,%.6e,%.4f,%.4f\n", cell.c_str(), arc.c_str(),
                  layer.c_str(), cycle ? "both" : c.outputRises ? "rise" : "fall", c.figure, c.target->vdd,
                  c.target->slew, c.target->load, c.simulated, c.model, valid ? percentOff(c) : NAN,
                  valid ? c.ratio * (c.model < c.simulated ? -1 : 1) : NAN);
    text << line;
  }
  return text.str();
}

}  // namespace

std::string errorCsv(const std::string &cell, const std::string &arc, const std::string &layer,
                     const Estimate &estimate, const std::vector<Target> &targets, bool headerLine) {
  std::string header = "cell,arc,layer,edge,figure,vdd,slew_s,load_f,simulated,model,error_pct,error_bounds\n";
  return (headerLine ? header : "") + csvLines(cell, arc, layer, compare(estimate, targets));
}

std::string supplyErrorCsv(const std::string &cell, const std::string &arc, const std::string &layer,
                           const SupplyEstimate &estimate, const std::vector<Target> &targets) {
  return csvLines(cell, arc, layer, compareSupply(estimate, targets));
}

std::string percentText(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%+.2f%%", value);
  return buffer;
}

}  // namespace ixsat
