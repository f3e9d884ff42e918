#include "fitting.h"

#include <time.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <cstdio>
#include <set>
#include <sstream>

#include "core_digest.h"
#include "params.h"
#include "parallel.h"

namespace ixsat {

namespace {

double threadSeconds() {
  timespec now;
  clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now);
  return now.tv_sec + 1e-9 * now.tv_nsec;
}

// Stages of each timing group, from the cell's extracted netlist. Every state of the group must
// take the same count, the output must move as the function says, and an odd count must invert;
// otherwise the group fails before fitting, with the reason.
struct GroupStages {
  int count = 0;
  int riseCount = 0;       // an enable's rising edge
  std::string problem;
};

GroupStages stagesOf(const StageGraph &graph, const CellSpec &cell, const TimingGroup &group) {
  GroupStages result;
  if (group.arc.enable) {
    // each output edge of an enable takes its own count
    try {
      for (const auto &entry : enableStages(graph, cell)) {
        if (entry.pin != group.arc.related || entry.output != group.arc.output) continue;
        (entry.outputRises ? result.riseCount : result.count) = entry.count;
      }
      if (!result.count || !result.riseCount)
        throw StageError(group.arc.related + " to " + group.arc.output + ": the enable of an output edge has no stage count");
    } catch (const StageError &error) {
      result.count = result.riseCount = 0;
      result.problem = error.what();
    }
    return result;
  }
  try {
    for (size_t state : group.states) {
      const Arc &arc = group.arc;
      auto trace = traceStages(graph, arc.related, arc.output, arc.states.at(state).levels);
      bool follows = group.sense == Sense::Positive;
      std::string where = arc.related + " to " + arc.output + " at " + arc.states[state].label();
      if (trace.follows != follows)
        throw StageError(where + ": the netlist's output " + (trace.follows ? "follows" : "inverts") +
                         " where the function's " + (follows ? "follows" : "inverts"));
      if ((trace.count % 2 == 0) != follows)
        throw StageError(where + ": " + std::to_string(trace.count) + " inverting stages give the wrong sense");
      if (result.count && trace.count != result.count)
        throw StageError(where + ": " + std::to_string(trace.count) + " stages where another state of the group has " +
                         std::to_string(result.count));
      result.count = trace.count;
    }
  } catch (const StageError &error) {
    result.count = 0;
    result.problem = error.what();
  }
  return result;
}

nlohmann::json rangeOf(const std::vector<Target> &targets, double Target::*member) {
  double low = targets.at(0).*member, high = low;
  for (const auto &target : targets) {
    low = std::min(low, target.*member);
    high = std::max(high, target.*member);
  }
  return {low, high};
}

// Side states that give a hold-out figure of the arc, the slowest at some point and edge; a
// hold-out-only session of these states gives the same hold-out targets as the full session.
bool near(double a, double b, double relative) {
  return std::fabs(a - b) <= relative * std::max(std::fabs(a), std::fabs(b));
}

std::vector<size_t> holdoutStatesOf(const std::vector<Target> &targets) {
  std::set<size_t> states;
  for (const auto &target : targets) {
    states.insert(target.stateFall);
    states.insert(target.stateRise);
  }
  return {states.begin(), states.end()};
}

// The worst calibrated error per arc, output edge, figure and supply, with the core's and the plain
// interpolation's beside it, of the timing figures or of the supply figures.
std::string worstTable(const std::vector<ArcFit> &fits, double nominal, bool supply) {
  std::ostringstream text;
  text << "\nWorst error per arc, output edge, figure and supply:\n\n";
  text << "| arc | edge | figure | supply | calibrated worst | bounds | at | core worst | bounds | core within | "
          "plain interpolation worst | bounds |\n";
  text << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto &fit : fits) {
    if (!fit.fit.converged) continue;
    const auto &calibratedErrors = supply ? fit.supplyCalibrated : fit.calibrated;
    for (size_t i = 0; i < calibratedErrors.size(); ++i) {
      const auto &calibrated = calibratedErrors[i];
      const auto &core = (supply ? fit.supplyCore : fit.core).at(i);
      const auto &plain = (supply ? fit.supplyPlain : fit.plain).at(i);
      const char *edge = calibrated.figure == "cycle_energy" ? "both" : calibrated.outputRises ? "rise" : "fall";
      char line[480];
      std::snprintf(line, sizeof line, "| %s | %s | %s | %.3g V%s | %s | %.2f | %s | %s | %.2f | %d of %d | %s | %.2f |\n",
                    fit.name().c_str(), edge, calibrated.figure.c_str(), calibrated.vdd,
                    betweenFittedSupplies(calibrated.vdd, nominal) ? " (droop)" : "",
                    percentText(calibrated.percent).c_str(), calibrated.ratio, calibrated.where.c_str(),
                    percentText(core.percent).c_str(), core.ratio, core.within, core.count,
                    percentText(plain.percent).c_str(), plain.ratio);
      text << line;
    }
  }
  return text.str();
}

// The calibration of a converged fit, and its errors on the hold-out grid against each gate.
void judge(ArcFit &entry, const KitHeader &header, double nominal) {
  entry.calibration = buildCalibration(entry.fitTargets, entry.fit.model, header);
  auto core = coreEstimate(entry.fit.model, header);
  entry.core = holdoutErrors(core, entry.holdoutTargets);
  entry.coreWithin = figuresWithin(core, entry.holdoutTargets);
  entry.calibrated =
      holdoutErrors(calibratedEstimate(entry.fit.model, entry.calibration, header), entry.holdoutTargets);
  entry.plain = holdoutErrors(plainEstimate(entry.calibration), entry.holdoutTargets);
  entry.pass = passesUseCase(entry.calibrated, nominal, false);
  entry.droop = passesUseCase(entry.calibrated, nominal, true);
  entry.supplyCore = supplyErrors(coreSupplyEstimate(entry.fit.model, header), entry.holdoutTargets);
  entry.supplyCalibrated =
      supplyErrors(calibratedSupplyEstimate(entry.fit.model, entry.calibration, header), entry.holdoutTargets);
  entry.supplyPlain = supplyErrors(plainSupplyEstimate(entry.calibration), entry.holdoutTargets);
  for (const char *figure : supplyFigures) {
    entry.supply[figure] = figurePasses(entry.supplyCalibrated, figure, nominal, false);
    entry.supplyDroop[figure] = figurePasses(entry.supplyCalibrated, figure, nominal, true);
  }
}

}  // namespace

std::vector<ArcFit> fitArcs(const KitHeader &header, const std::vector<CellFitInput> &cells,
                            const FitSettings &settings) {
  std::vector<ArcFit> fits;
  double nominal = header.nomVoltage * header.voltageScale;
  for (const auto &input : cells) {
    const CellSpec &cell = input.cell;
    const std::string &name = cell.shortName, &recordsPath = input.recordsPath;
    const auto &records = input.records;
    const auto &graph = input.graph;
    for (const auto &group : timingGroups(cell.modelArcs())) {
      ArcFit entry;
      entry.cell = name;
      entry.group = group;
      entry.related = group.arc.related;
      entry.output = group.arc.output;
      entry.fitTargets = groupTargets(records, group, RoleFit);
      entry.holdoutTargets = groupTargets(records, group, RoleHoldout);
      try {
        checkFitGrid(entry.fitTargets);
      } catch (const CalibrationError &error) {
        throw RecordError(recordsPath + ": " + entry.name() + ": " + error.what());
      }
      checkHoldoutComplete(entry.holdoutTargets, input.holdout, nominal, entry.name());
      checkSeparation(entry.fitTargets, entry.holdoutTargets);
      auto stages = stagesOf(graph, cell, group);
      entry.stages = stages.count;
      entry.shape = ArcShape(stages.count, group.arc.enable ? stages.riseCount : 0, !group.arc.enable);
      entry.modelled = stages.problem.empty() && entry.shape.modelled();
      if (!stages.problem.empty()) entry.fit.message = "stages: " + stages.problem;
      else if (!entry.modelled)
        entry.fit.message = "arcs of " + std::to_string(std::max(stages.count, stages.riseCount)) + " stages are not modelled";
      fits.push_back(entry);
    }
  }

  // FIT
  // Arcs are independent, so they are fitted side by side, one thread each; every fit starts from
  // the same fixed point, so the result does not depend on the order.
  parallelFor(fits.size(), [&](size_t index) {
    ArcFit &entry = fits[index];
    if (!entry.modelled) return;
    double start = threadSeconds();
    entry.fit = fitArc(entry.fitTargets, header, settings, entry.shape);
    entry.seconds = threadSeconds() - start;
    if (!entry.fit.converged) return;
    judge(entry, header, nominal);
    entry.coreWithinTiming = entry.coreWithin;
    entry.supplyCoreTiming = entry.supplyCore;
    if (!entry.shape.opposed || !(settings.crowbarShare > 0)) return;

    // the joint fit replaces the timing-only networks only where no held worst error rises
    ArcFit joint = entry;
    joint.fit = fitCrowbar(entry.fitTargets, header, settings, entry.shape, entry.fit.model);
    joint.fit.evaluations += entry.fit.evaluations;
    joint.fit.runs += entry.fit.runs;
    joint.fit.held = entry.fit.held;
    entry.seconds = threadSeconds() - start;
    if (!joint.fit.converged) {
      entry.jointReason = joint.fit.message;
      return;
    }
    judge(joint, header, nominal);
    std::string raised = raisedWorst(entry, joint);
    if (!raised.empty()) {
      char text[120];
      std::snprintf(text, sizeof text, " (crowbar weight %.3g, timing rms %.3f bounds)", joint.fit.crowbarWeight,
                    joint.fit.rms);
      entry.jointReason = "refused, " + raised + text;
      return;
    }
    joint.joint = true;
    joint.seconds = entry.seconds;
    entry = joint;
  });

  return fits;
}

std::map<std::string, double> heldWorsts(const ArcFit &fit) {
  std::map<std::string, double> worst;
  for (const auto *errors : {&fit.calibrated, &fit.supplyCalibrated})
    for (const auto &error : *errors) {
      if (error.figure == "crowbar_peak") continue;
      std::string kind = error.figure == "delay" || error.figure == "transition" ? "timing" : error.figure;
      char key[96];
      std::snprintf(key, sizeof key, "%s at %.4g V", kind.c_str(), error.vdd);
      // an error that could not be judged counts as the largest
      double ratio = std::isnan(error.ratio) ? std::numeric_limits<double>::infinity() : error.ratio;
      auto found = worst.emplace(key, ratio).first;
      found->second = std::max(found->second, ratio);
    }
  return worst;
}

std::string raisedWorst(const ArcFit &timing, const ArcFit &joint) {
  auto before = heldWorsts(timing);
  for (const auto &[key, ratio] : heldWorsts(joint)) {
    auto found = before.find(key);
    if (found == before.end()) return "the worst " + key + " has no timing-only figure";
    if (ratio <= found->second) continue;
    char text[200];
    std::snprintf(text, sizeof text, "the worst %s rises from %.3f to %.3f bounds", key.c_str(), found->second, ratio);
    return text;
  }
  return "";
}

std::string fitSummary(const std::vector<ArcFit> &fits) {
  std::ostringstream text;
  for (const auto &entry : fits) {
    text << entry.name() << ": ";
    if (!entry.fit.converged) {
      text << "fit failed: " << entry.fit.message << "\n";
      continue;
    }
    char line[240];
    std::snprintf(line, sizeof line, "core rms %.3f bounds, %d evaluations in %d runs, %.1f s; use case 1 %s, droop %s\n",
                  entry.fit.rms, entry.fit.evaluations, entry.fit.runs, entry.seconds, entry.pass ? "passes" : "misses",
                  entry.droop ? "passes" : "misses");
    text << line;
    if (entry.joint) text << "  networks from the joint fit of timing and crowbar\n";
    else if (!entry.jointReason.empty()) text << "  timing-only networks: " << entry.jointReason << "\n";
  }
  return text.str();
}

std::string holdoutReport(const std::vector<ArcFit> &fits, const std::string &command, double nominal) {
  std::ostringstream text;
  text << "Made by `" << command << "`.\n\n";
  text << "An arc enters params.json when every calibrated hold-out figure at the fitted supplies is within 5% or "
          "2 ps (use case 1). The points at 0.95 of nominal are the droop result. The core's own errors and the "
          "plain interpolation of the two fitted grids stand beside the calibrated answer; neither is a gate.\n\n";
  text << "| arc | networks | fit rms, bounds | evaluations | fit seconds | core alone within, of all | "
          "with the timing-only networks | use case 1 | droop |\n";
  text << "|---|---|---|---|---|---|---|---|---|\n";
  for (const auto &fit : fits) {
    if (!fit.fit.converged) {
      text << "| " << fit.name() << " | | not fitted: " << fit.fit.message << " | | | | | miss | miss |\n";
      continue;
    }
    char line[320];
    std::snprintf(line, sizeof line, "| %s | %s | %.3f | %d | %.1f | %d of %d | %d of %d | %s | %s |\n",
                  fit.name().c_str(), fit.joint ? "joint fit" : "timing only", fit.fit.rms, fit.fit.evaluations,
                  fit.seconds, fit.coreWithin.first, fit.coreWithin.second, fit.coreWithinTiming.first,
                  fit.coreWithinTiming.second, fit.pass ? "pass" : "miss", fit.droop ? "pass" : "miss");
    text << line;
  }
  text << worstTable(fits, nominal, false);
  return text.str();
}

nlohmann::json parameterFile(const std::vector<ArcFit> &fits, const std::vector<CellParked> &parked,
                             const KitHeader &header, const std::string &command, const std::string &recordsCommit) {
  nlohmann::json params;
  params["generated_by"] = command;
  if (!recordsCommit.empty()) params["records_commit"] = recordsCommit;
  params["library"] = header.libraryName;
  params[coreDigestKey] = coreDigest(header);
  params["arcs"] = nlohmann::json::array();
  for (const auto &fit : fits) {
    if (!fit.fit.converged || !fit.pass) continue;
    params["arcs"].push_back({{"cell", fit.cell},
                              {"arc", fit.name()},
                              {"related", fit.related},
                              {"sense", fit.group.arc.enable ? enableSense : senseName(fit.group.sense)},
                              {"states", fit.group.states},
                              {"output", fit.output},
                              {"stages", fit.fit.model.stages},
                              {"fall", edgeToJson(fit.fit.model.fall, fit.fit.model.stagesOf(false))},
                              {"rise", edgeToJson(fit.fit.model.rise, fit.fit.model.stagesOf(true))},
                              {"held", fit.fit.held},
                              {"fit_rms_bounds", fit.fit.rms},
                              {"slew", rangeOf(fit.fitTargets, &Target::slew)},
                              {"load", rangeOf(fit.fitTargets, &Target::load)},
                              {"vdd", rangeOf(fit.fitTargets, &Target::vdd)},
                              {"droop", fit.droop},
                              {"supply", fit.supply},
                              {"supply_droop", fit.supplyDroop},
                              {"holdout_states", holdoutStatesOf(fit.holdoutTargets)},
                              {"calibration", calibrationToJson(fit.calibration)}});
    auto &entry = params["arcs"].back();
    if (fit.fit.model.riseStages) entry["rise_stages"] = fit.fit.model.riseStages;
    if (!fit.fit.model.opposed) entry["opposed"] = false;
    entry["sha256"] = arcChecksum(entry);
  }
  params["parked"] = nlohmann::json::array();
  for (const auto &cell : parked) {
    if (!cell.pass) continue;
    for (const auto &state : cell.states) {
      params["parked"].push_back(parkedToJson(state));
      auto &entry = params["parked"].back();
      entry["sha256"] = arcChecksum(entry);
    }
  }
  return params;
}

std::string errorTable(const std::vector<ArcFit> &fits, const KitHeader &header) {
  std::string errors;
  for (const auto &fit : fits) {
    if (!fit.fit.converged) continue;
    std::string label = fit.name().substr(fit.cell.size() + 1);
    errors += errorCsv(fit.cell, label, "core", coreEstimate(fit.fit.model, header), fit.holdoutTargets,
                       errors.empty());
    errors += errorCsv(fit.cell, label, "calibrated", calibratedEstimate(fit.fit.model, fit.calibration, header),
                       fit.holdoutTargets, false);
    errors += supplyErrorCsv(fit.cell, label, "core", coreSupplyEstimate(fit.fit.model, header), fit.holdoutTargets);
    errors += supplyErrorCsv(fit.cell, label, "calibrated",
                             calibratedSupplyEstimate(fit.fit.model, fit.calibration, header), fit.holdoutTargets);
  }
  return errors;
}

std::vector<ParkedState> parkedStates(const std::vector<Record> &records, const CellSpec &cell) {
  std::vector<ParkedState> states;
  for (const auto &record : records) {
    const auto &p = record.point;
    if (p.kind != PointKind::Parked || !(p.roles & RoleFit)) continue;
    auto state = std::find_if(states.begin(), states.end(),
                              [&](const ParkedState &s) { return s.pin == p.related && s.levels == p.levels; });
    if (state == states.end()) {
      states.push_back({cell.shortName, p.related, p.levels, {}});
      state = states.end() - 1;
    }
    for (const auto &sweep : state->sweeps)
      if (near(sweep.vdd, p.vdd, 1e-6))
        throw RecordError(p.id + ": a second parked sweep of " + p.related + " at " + state->label() + " at " +
                          std::to_string(p.vdd) + " V");
    const auto &current = record.sweep("ipwr");
    if (current.size() < 2 || current.size() != static_cast<size_t>(record.field("n")))
      throw RecordError(p.id + ": the parked sweep has a gap (" + std::to_string(current.size()) + " levels)");
    state->sweeps.push_back({p.vdd, current});
  }
  size_t supplies = 0;
  for (auto &state : states) {
    std::sort(state.sweeps.begin(), state.sweeps.end(),
              [](const ParkedSweep &a, const ParkedSweep &b) { return a.vdd < b.vdd; });
    if (!supplies) supplies = state.sweeps.size();
    if (state.sweeps.size() != supplies)
      throw RecordError(cell.shortName + " " + state.pin + " at " + state.label() + ": parked sweeps at " +
                        std::to_string(state.sweeps.size()) + " supplies where another state has " +
                        std::to_string(supplies));
  }
  return states;
}

std::vector<ParkedError> parkedErrors(const std::vector<ParkedState> &states, const std::vector<Record> &records) {
  std::vector<ParkedError> errors;
  auto judge = [&](const ParkedState *state, double vdd, double level, double simulated, const std::string &what) {
    auto error = std::find_if(errors.begin(), errors.end(), [&](const ParkedError &e) { return near(e.vdd, vdd, 1e-6); });
    if (error == errors.end()) {
      ParkedError fresh;
      fresh.vdd = vdd;
      fresh.ratio = -1;
      errors.push_back(fresh);
      error = errors.end() - 1;
    }
    double model = NAN, ratio = std::numeric_limits<double>::infinity();
    if (state) {
      try {
        model = parkedCurrent(*state, level, vdd);
        ratio = std::fabs(model - simulated) / parkedBound(simulated);
      } catch (const std::invalid_argument &) {
      }
    }
    ++error->count;
    error->within += ratio <= 1 ? 1 : 0;
    if (ratio <= error->ratio) return;
    error->ratio = ratio;
    error->model = model;
    error->simulated = simulated;
    error->percent = std::isfinite(ratio) ? 100 * (model - simulated) / std::fabs(simulated) : ratio;
    char text[160];
    std::snprintf(text, sizeof text, "%s at %s, %s", what.c_str(), state ? state->label().c_str() : "-",
                  parkedLevelText(level, vdd).c_str());
    error->where = text;
  };

  for (const auto &record : records) {
    const auto &p = record.point;
    bool held = p.kind == PointKind::Parked && (p.roles & RoleHoldout);
    bool half = p.kind == PointKind::ParkedHalf;
    if (!held && !half) continue;
    const ParkedState *state = nullptr;
    for (const auto &candidate : states)
      if (candidate.pin == p.related && candidate.levels == p.levels) state = &candidate;
    const auto &current = record.sweep("ipwr");
    std::string what = "pin " + p.related;
    if (held) {
      size_t steps = current.size() - 1;
      size_t peak = static_cast<size_t>(std::max_element(current.begin(), current.end()) - current.begin());
      for (size_t index : {steps * 4 / 10, steps / 2, steps * 6 / 10, peak})
        judge(state, p.vdd, static_cast<double>(index) / static_cast<double>(steps), current[index], what);
      continue;
    }
    double step = (record.field("last") - record.field("first")) / static_cast<double>(current.size() - 1);
    for (size_t k = 0; k < current.size(); ++k)
      judge(state, p.vdd, (record.field("first") + static_cast<double>(k) * step) / p.vdd, current[k], what);
  }
  std::sort(errors.begin(), errors.end(), [](const ParkedError &a, const ParkedError &b) { return a.vdd > b.vdd; });
  return errors;
}

bool parkedPasses(const std::vector<ParkedError> &errors) {
  if (errors.empty()) return false;
  for (const auto &error : errors)
    if (!(error.ratio <= 1)) return false;
  return true;
}

std::vector<CellParked> parkedCells(const std::vector<CellFitInput> &cells) {
  std::vector<CellParked> result;
  for (const auto &input : cells) {
    CellParked cell;
    cell.cell = input.cell.shortName;
    cell.states = parkedStates(input.records, input.cell);
    cell.errors = parkedErrors(cell.states, input.records);
    cell.pass = parkedPasses(cell.errors);
    result.push_back(cell);
  }
  return result;
}

std::string supplyReport(const std::vector<ArcFit> &fits, const std::vector<CellParked> &parked,
                         const std::string &command, double nominal) {
  std::ostringstream text;
  text << "Made by `" << command << "`.\n\n";
  text << "An arc answers supply-current questions when every calibrated hold-out figure at the fitted supplies is "
          "within its bound: crowbar energy and cycle energy within 10% or 2 fJ, crowbar peak within 10% or 1 uA "
          "(use case 2). The points at 0.95 of nominal are the droop result. The core's own errors and the plain "
          "interpolation of the records stand beside the calibrated answer; neither is a gate.\n\n";
  text << "| arc | figure | use case 2 | droop |\n|---|---|---|---|\n";
  for (const auto &fit : fits) {
    if (!fit.fit.converged) continue;
    for (const char *figure : supplyFigures)
      text << "| " << fit.name() << " | " << figure << " | " << (fit.supply.at(figure) ? "pass" : "miss") << " | "
           << (fit.supplyDroop.at(figure) ? "pass" : "miss") << " |\n";
  }
  text << "\nThe networks of an opposed arc are refitted on timing and crowbar together, the crowbar residuals "
          "weighted to carry as much of the sum of squares as the timing residuals at the timing fit's end point. "
          "The joint fit replaces the timing-only networks only where no calibrated worst error of timing, "
          "crowbar energy or cycle energy rises at any supply. The core alone within its bounds, of all "
          "hold-out figures at every supply, with the timing-only networks and with the networks kept:\n\n";
  text << "| arc | networks | crowbar energy, timing-only | kept | crowbar peak, timing-only | kept | "
          "cycle energy, timing-only | kept |\n|---|---|---|---|---|---|---|---|\n";
  for (const auto &fit : fits) {
    if (!fit.fit.converged) continue;
    auto count = [](const std::vector<EdgeError> &errors, const char *figure) {
      int within = 0, all = 0;
      for (const auto &error : errors)
        if (error.figure == figure) {
          within += error.within;
          all += error.count;
        }
      return std::to_string(within) + " of " + std::to_string(all);
    };
    std::string networks = fit.joint ? "joint fit"
                           : fit.jointReason.empty() ? "timing only, no opposing network"
                                                     : "timing only: " + fit.jointReason;
    text << "| " << fit.name() << " | " << networks;
    for (const char *figure : supplyFigures)
      text << " | " << count(fit.supplyCoreTiming, figure) << " | " << count(fit.supplyCore, figure);
    text << " |\n";
  }
  text << worstTable(fits, nominal, true);
  text << "\nParked input: the VPWR current with one input at a level and the others at a sensitising state, within "
          "10% or 1 uA, judged at 0.95 of nominal at levels 0.4, 0.5 and 0.6 and at each sweep's peak, and at the "
          "fitted supplies halfway between sweep levels around the peak.\n\n";
  text << "| cell | states | supply | worst | bounds | at | within |\n|---|---|---|---|---|---|---|\n";
  for (const auto &cell : parked)
    for (const auto &error : cell.errors) {
      char line[320];
      std::snprintf(line, sizeof line, "| %s | %zu | %.3g V | %s | %.2f | %s | %d of %d |\n", cell.cell.c_str(),
                    cell.states.size(), error.vdd, percentText(error.percent).c_str(), error.ratio, error.where.c_str(),
                    error.within, error.count);
      text << line;
    }
  return text.str();
}

}  // namespace ixsat
