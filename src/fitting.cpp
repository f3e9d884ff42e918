#include "fitting.h"

#include <time.h>

#include <algorithm>
#include <cstdio>
#include <set>
#include <sstream>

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
  std::string problem;
};

GroupStages stagesOf(const StageGraph &graph, const TimingGroup &group) {
  GroupStages result;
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
std::vector<size_t> holdoutStatesOf(const std::vector<Target> &targets) {
  std::set<size_t> states;
  for (const auto &target : targets) {
    states.insert(target.stateFall);
    states.insert(target.stateRise);
  }
  return {states.begin(), states.end()};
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
    for (const auto &group : timingGroups(cell.combinationalArcs())) {
      ArcFit entry;
      entry.cell = name;
      entry.group = group;
      entry.related = group.arc.related;
      entry.output = group.arc.output;
      entry.fitTargets = arcTargets(records, entry.related, entry.output, RoleFit, group.states);
      entry.holdoutTargets = arcTargets(records, entry.related, entry.output, RoleHoldout, group.states);
      try {
        checkFitGrid(entry.fitTargets);
      } catch (const CalibrationError &error) {
        throw RecordError(recordsPath + ": " + entry.name() + ": " + error.what());
      }
      checkHoldoutComplete(entry.holdoutTargets, input.holdout, nominal, entry.name());
      checkSeparation(entry.fitTargets, entry.holdoutTargets);
      auto stages = stagesOf(graph, group);
      entry.stages = stages.count;
      entry.modelled = entry.stages == 1 || entry.stages == 2;
      if (!stages.problem.empty()) entry.fit.message = "stages: " + stages.problem;
      else if (!entry.modelled) entry.fit.message = "arcs of " + std::to_string(entry.stages) + " stages are not modelled";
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
    entry.fit = fitArc(entry.fitTargets, header, settings, entry.stages);
    entry.seconds = threadSeconds() - start;
    if (!entry.fit.converged) return;
    entry.calibration = buildCalibration(entry.fitTargets, entry.fit.model, header);
    auto core = coreEstimate(entry.fit.model, header);
    entry.core = holdoutErrors(core, entry.holdoutTargets);
    entry.coreWithin = figuresWithin(core, entry.holdoutTargets);
    entry.calibrated =
        holdoutErrors(calibratedEstimate(entry.fit.model, entry.calibration, header), entry.holdoutTargets);
    entry.plain = holdoutErrors(plainEstimate(entry.calibration), entry.holdoutTargets);
    entry.pass = passesUseCase(entry.calibrated, nominal, false);
    entry.droop = passesUseCase(entry.calibrated, nominal, true);
  });

  return fits;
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
  }
  return text.str();
}

std::string holdoutReport(const std::vector<ArcFit> &fits, const std::string &command, double nominal) {
  std::ostringstream text;
  text << "Made by `" << command << "`.\n\n";
  text << "An arc enters params.json when every calibrated hold-out figure at the fitted supplies is within 5% or "
          "2 ps (use case 1). The points at 0.95 of nominal are the droop result. The core's own errors and the "
          "plain interpolation of the two fitted grids stand beside the calibrated answer; neither is a gate.\n\n";
  text << "| arc | fit rms, bounds | evaluations | fit seconds | core alone within, of all | use case 1 | droop |\n";
  text << "|---|---|---|---|---|---|---|\n";
  for (const auto &fit : fits) {
    if (!fit.fit.converged) {
      text << "| " << fit.name() << " | not fitted: " << fit.fit.message << " | | | | miss | miss |\n";
      continue;
    }
    char line[240];
    std::snprintf(line, sizeof line, "| %s | %.3f | %d | %.1f | %d of %d | %s | %s |\n", fit.name().c_str(), fit.fit.rms,
                  fit.fit.evaluations, fit.seconds, fit.coreWithin.first, fit.coreWithin.second,
                  fit.pass ? "pass" : "miss", fit.droop ? "pass" : "miss");
    text << line;
  }
  text << "\nWorst error per arc, output edge, figure and supply:\n\n";
  text << "| arc | edge | figure | supply | calibrated worst | bounds | at | core worst | bounds | core within | "
          "plain interpolation worst | bounds |\n";
  text << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto &fit : fits) {
    if (!fit.fit.converged) continue;
    for (size_t i = 0; i < fit.calibrated.size(); ++i) {
      const auto &calibrated = fit.calibrated[i];
      const auto &core = fit.core.at(i);
      const auto &plain = fit.plain.at(i);
      char line[480];
      std::snprintf(line, sizeof line, "| %s | %s | %s | %.3g V%s | %s | %.2f | %s | %s | %.2f | %d of %d | %s | %.2f |\n",
                    fit.name().c_str(), calibrated.outputRises ? "rise" : "fall", calibrated.figure.c_str(),
                    calibrated.vdd, betweenFittedSupplies(calibrated.vdd, nominal) ? " (droop)" : "",
                    percentText(calibrated.percent).c_str(), calibrated.ratio, calibrated.where.c_str(),
                    percentText(core.percent).c_str(), core.ratio, core.within, core.count,
                    percentText(plain.percent).c_str(), plain.ratio);
      text << line;
    }
  }
  return text.str();
}

nlohmann::json parameterFile(const std::vector<ArcFit> &fits, const KitHeader &header, const std::string &command,
                             const std::string &recordsCommit) {
  nlohmann::json params;
  params["generated_by"] = command;
  if (!recordsCommit.empty()) params["records_commit"] = recordsCommit;
  params["library"] = header.libraryName;
  params["arcs"] = nlohmann::json::array();
  for (const auto &fit : fits) {
    if (!fit.fit.converged || !fit.pass) continue;
    params["arcs"].push_back({{"cell", fit.cell},
                              {"arc", fit.name()},
                              {"related", fit.related},
                              {"sense", senseName(fit.group.sense)},
                              {"states", fit.group.states},
                              {"output", fit.output},
                              {"stages", fit.fit.model.stages},
                              {"fall", edgeToJson(fit.fit.model.fall, fit.fit.model.stages)},
                              {"rise", edgeToJson(fit.fit.model.rise, fit.fit.model.stages)},
                              {"held", fit.fit.held},
                              {"fit_rms_bounds", fit.fit.rms},
                              {"slew", rangeOf(fit.fitTargets, &Target::slew)},
                              {"load", rangeOf(fit.fitTargets, &Target::load)},
                              {"vdd", rangeOf(fit.fitTargets, &Target::vdd)},
                              {"droop", fit.droop},
                              {"holdout_states", holdoutStatesOf(fit.holdoutTargets)},
                              {"calibration", calibrationToJson(fit.calibration)}});
    auto &entry = params["arcs"].back();
    entry["sha256"] = arcChecksum(entry);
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
  }
  return errors;
}

}  // namespace ixsat
