#include "playback_check.h"

#include <chrono>
#include <cstdio>
#include <filesystem>
#include <map>
#include <stdexcept>

#include "calibration.h"
#include "files.h"
#include "fit.h"
#include "points.h"

namespace ixsat {

namespace fs = std::filesystem;

std::vector<std::string> playbackFailures(const std::vector<PlaybackEdge> &edges, const std::vector<PendingRow> &rows,
                                          const std::string &pendingPath, std::vector<std::string> &listed) {
  std::vector<std::string> failures;
  std::map<std::string, bool> passes;
  for (const auto &edge : edges) {
    auto found = passes.find(edge.arc);
    passes[edge.arc] = (found == passes.end() || found->second) && edge.passes();
  }
  for (const auto &miss : playbackMisses(edges)) {
    std::string arc = miss.substr(0, miss.find(' '));
    (hasRow(rows, "spec:playback:" + arc) ? listed : failures).push_back(miss);
  }
  for (const auto &[arc, pass] : passes)
    if (pass && hasRow(rows, "spec:playback:" + arc))
      failures.push_back(pendingPath + ": spec:playback:" + arc + " is listed, but the arc passes its playback");
  return failures;
}

namespace {

std::string recordsOf(const PlaybackPlaces &where, const std::string &cell) {
  std::string full = where.recordsDir + "/" + cell + "/records.csv";
  if (fs::exists(full)) return full;
  if (!where.holdoutDir.empty()) {
    std::string held = where.holdoutDir + "/" + cell + "/records.csv";
    if (fs::exists(held)) return held;
  }
  throw RecordError(cell + ": no session records under " + where.recordsDir +
                    (where.holdoutDir.empty() ? "" : " or " + where.holdoutDir));
}

std::vector<Target> holdoutTargets(const LoadedArc &arc, const CellSpec &cell, const std::vector<Record> &records) {
  if (!arc.enable()) return arcTargets(records, arc.related, arc.output, RoleHoldout, arc.states);
  for (const auto &enable : cell.enableArcs())
    if (enable.related == arc.related && enable.output == arc.output) return enableTargets(records, enable, RoleHoldout);
  throw KitError(arc.name() + " is no enable of " + arc.cell);
}

}  // namespace

int playbackCheck(const KitHeader &header, const PlaybackPlaces &where, const PlaybackSettings &settings,
                  std::ostream &out, std::ostream &err) {
  double nominal = header.nomVoltage * header.voltageScale;
  auto holdoutList = parseHoldoutCsv(readFile(where.holdoutList), where.holdoutList);
  auto loaded = loadParameters(readJsonFile(where.params), header, where.params);
  auto pendingRows = parsePending(readFile(where.pending), where.pending);
  std::string templ = readFile(where.deck, "playback deck template");

  // the arcs of the cells and their hold-out records
  std::vector<const LoadedArc *> chosen;
  std::vector<PlaybackArc> arcs;
  std::vector<std::vector<Target>> targets;
  for (const auto &name : where.cells) {
    CellSpec cell = readCellSpec(where.cellsDir, name);
    std::vector<HoldoutPoint> listed;
    for (const auto &point : holdoutList)
      if (point.cell == name) listed.push_back(point);
    if (listed.empty()) throw KitError(where.holdoutList + " has no hold-out point for " + name);
    auto records = readCellRecords(recordsOf(where, name), cell);
    size_t before = arcs.size();
    for (const auto &arc : loaded) {
      if (arc.cell != name) continue;
      checkArcStates(arc, cell, where.params);
      auto arcTargets = holdoutTargets(arc, cell, records);
      checkHoldoutComplete(arcTargets, listed, nominal, arc.name());
      chosen.push_back(&arc);
      arcs.push_back({arc.name(), arc.model});
      targets.push_back(std::move(arcTargets));
    }
    if (arcs.size() == before) throw KitError(name + ": " + where.params + " holds no arc of the cell to play back");
  }

  // both output edges of every hold-out point, and the C++ core at each
  auto points = playbackPoints(header, targets);
  std::vector<const Target *> pointTargets;
  for (const auto &arcTargets : targets)
    for (const auto &target : arcTargets) pointTargets.insert(pointTargets.end(), 2, &target);
  std::vector<Prediction> cores;
  for (const auto &point : points) cores.push_back(predict(arcs[point.arc].model, point.stimulus, point.outputRises));

  auto start = std::chrono::steady_clock::now();
  std::string log = runPlaybackDeck(buildPlaybackDeck(templ, arcs, points, settings), where.runDir);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  auto measures = parsePlaybackLog(log, arcs, points, settings, (fs::path(where.runDir) / "playback.log").string());

  std::vector<PlaybackRow> rows;
  for (size_t p = 0; p < points.size(); ++p) {
    const auto &point = points[p];
    const LoadedArc &arc = *chosen[point.arc];
    const Target &target = *pointTargets[p];
    PlaybackRow row;
    row.arc = arc.name();
    row.outputRises = point.outputRises;
    row.vdd = target.vdd;
    row.slew = target.slew;
    row.load = target.load;
    row.core = cores[p];
    row.playback = measures[p];
    row.simulated = true;
    row.simulatedDelay = point.outputRises ? target.delayRise : target.delayFall;
    row.simulatedTransition = point.outputRises ? target.transitionRise : target.transitionFall;
    // the calculator refuses an arc between the fitted supplies where it missed its droop points
    row.answered = arc.droop || !betweenFittedSupplies(target.vdd, nominal);
    if (row.answered) {
      Figure delay = point.outputRises ? Figure::DelayRise : Figure::DelayFall;
      Figure transition = point.outputRises ? Figure::TransitionRise : Figure::TransitionFall;
      row.residualDelay = residual(arc.calibration, delay, target.slew, target.load, target.vdd);
      row.residualTransition = residual(arc.calibration, transition, target.slew, target.load, target.vdd);
    }
    rows.push_back(row);
  }

  auto edges = judgePlayback(rows);
  std::vector<std::string> listed;
  auto failures = playbackFailures(edges, pendingRows, where.pending, listed);
  std::vector<std::string> notes;
  if (!where.recordsRun.empty())
    notes.push_back("The transistor netlist's figures are the hold-out records of " + where.recordsRun + ".");
  char summary[240];
  std::snprintf(summary, sizeof summary,
                "One ngspice session of %zu transients (%zu arcs, both output edges of every hold-out point at "
                "three supplies) took %.1f s of wall time.",
                points.size(), arcs.size(), seconds);
  notes.push_back(summary);
  for (const auto &miss : listed) notes.push_back("Listed in signoff/pending: " + miss + ".");
  if (!where.report.empty()) writeFile(where.report, playbackReport(edges, where.run, notes));

  for (const auto &miss : listed) out << "playback: listed miss: " << miss << "\n";
  for (const auto &failure : failures) err << failure << "\n";
  out << "playback: " << arcs.size() << " arc(s), " << points.size() << " transients in " << seconds << " s, "
      << failures.size() << " failure(s)\n";
  return static_cast<int>(failures.size());
}

std::string playbackFile(const std::string &templ, const std::vector<LoadedArc> &arcs, const std::string &cell,
                         const std::string &command, const std::string &source) {
  std::string text = "* Generated by `" + command + "` from " + source + "; regenerate it rather than edit it.\n";
  text += "* Ports: in out vpwr vgnd. A subcircuit of two or three stages also takes vdd, tcross (the time its\n"
          "* input crosses its threshold) and ramp (the input's 0 to 100% time) as instance parameters.\n\n";
  text += playbackLaw(templ) + "\n";
  bool any = false;
  for (const auto &arc : arcs) {
    if (arc.cell != cell) continue;
    any = true;
    for (bool rises : {false, true}) text += playbackSubcircuit(arc.name(), arc.model, rises) + "\n";
  }
  if (!any) throw KitError(source + " holds no arc of " + cell);
  return text;
}

}  // namespace ixsat
