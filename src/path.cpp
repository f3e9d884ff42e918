#include "path.h"

#include <cmath>
#include <cstdio>
#include <limits>
#include <set>
#include <sstream>

#include "crosscheck.h"
#include "deck.h"
#include "error.h"
#include "files.h"
#include "records.h"
#include "stimulus.h"

namespace ixsat {

namespace {

std::string number(double value) { return deckNumber(value); }

}  // namespace

std::vector<PathStage> parsePathStages(const std::string &text, const std::string &source) {
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  bool header = false;
  std::vector<PathStage> stages;
  std::set<std::string> instances;
  while (std::getline(lines, line)) {
    ++number;
    std::string where = source + ":" + std::to_string(number);
    if (line.empty() || line[0] == '#') continue;
    if (!header) {
      if (line != "instance,cell,input,output,wire_f") throw KitError(where + ": the header is not instance,cell,input,output,wire_f");
      header = true;
      continue;
    }
    std::vector<std::string> cells;
    std::istringstream fields(line);
    for (std::string field; std::getline(fields, field, ',');) cells.push_back(field);
    if (cells.size() != 5) throw KitError(where + ": 5 columns expected, " + std::to_string(cells.size()) + " found");
    PathStage stage{cells[0], cells[1], cells[2], cells[3]};
    for (const auto &name : {stage.instance, stage.cell, stage.input, stage.output}) checkPlainName(name, where + ": name");
    if (!parseNumber(cells[4], stage.wire) || !(stage.wire > 0)) throw KitError(where + ": wire " + cells[4] + " is not a positive number");
    if (!instances.insert(stage.instance).second) throw KitError(where + ": instance " + stage.instance + " stands twice");
    stages.push_back(stage);
  }
  if (stages.empty()) throw KitError(source + ": no stage");
  return stages;
}

std::map<std::string, bool> nearestState(const std::vector<TableState> &states, const std::string &cell,
                                         const std::string &related, const std::string &output,
                                         const std::string &sense, bool rise, double slew, double load) {
  const TableState *best = nullptr;
  double distance = std::numeric_limits<double>::infinity();
  for (const auto &state : states) {
    if (state.cell != cell || state.related != related || state.output != output || state.sense != sense ||
        state.edge != (rise ? "rise" : "fall"))
      continue;
    double ds = std::log(state.slew / slew), dl = std::log(state.load / load);
    double here = ds * ds + dl * dl;
    if (here < distance) {
      distance = here;
      best = &state;
    }
  }
  if (!best)
    throw KitError("the state table holds no " + std::string(rise ? "rising" : "falling") + " entry of " + cell + " " +
                   related + " to " + output + " " + sense);
  return best->levels;
}

std::vector<StagePoint> propagatePath(const std::vector<PathStage> &stages, const std::map<std::string, PathCell> &cells,
                                      const std::vector<TableState> &states, bool inputRises, double slew) {
  std::vector<StagePoint> points;
  for (size_t k = 0; k < stages.size(); ++k) {
    const PathStage &stage = stages[k];
    auto found = cells.find(stage.cell);
    if (found == cells.end()) throw KitError("the path names cell " + stage.cell + ", which the library lacks");
    const PathCell &cell = found->second;
    double own = cell.written.outputCapacitance.count(stage.output) ? cell.written.outputCapacitance.at(stage.output) : 0;
    auto loadFor = [&](bool outputRises) {
      double next = 0;
      if (k + 1 < stages.size()) {
        const PathCell &after = cells.at(stages[k + 1].cell);
        auto pin = after.written.pins.find(stages[k + 1].input);
        if (pin == after.written.pins.end())
          throw KitError(stages[k + 1].cell + " has no input pin " + stages[k + 1].input + " in the library");
        next = outputRises ? pin->second.rise : pin->second.fall;
      }
      return stage.wire + own + next;
    };

    // the group of the larger delay where the pin has one of each sense
    StagePoint point;
    point.stage = stage;
    point.inputRises = inputRises;
    point.inputSlew = slew;
    const WrittenTiming *taken = nullptr;
    for (const auto &timing : cell.written.timing) {
      if (timing.related != stage.input || timing.output != stage.output || timing.type != "combinational") continue;
      bool rises = timing.sense == "positive_unate" ? inputRises : !inputRises;
      double load = loadFor(rises);
      double delay = (rises ? timing.cellRise : timing.cellFall).interpolate(slew, load);
      if (taken && !(delay > point.delay)) continue;
      taken = &timing;
      point.outputRises = rises;
      point.load = load;
      point.delay = delay;
    }
    if (!taken) throw KitError(stage.cell + " has no combinational timing from " + stage.input + " to " + stage.output);
    point.sense = taken->sense;
    point.transition = (point.outputRises ? taken->riseTransition : taken->fallTransition).interpolate(slew, point.load);
    point.rise = taken->cellRise.interpolate(slew, point.load);
    point.fall = taken->cellFall.interpolate(slew, point.load);

    // the side inputs where the table of that edge was written from
    Sense sense = point.sense == "positive_unate" ? Sense::Positive : Sense::Negative;
    std::vector<std::map<std::string, bool>> groupStates;
    for (const auto &group : timingGroups(cell.spec.combinationalArcs()))
      if (group.arc.related == stage.input && group.arc.output == stage.output && group.sense == sense)
        for (size_t state : group.states) groupStates.push_back(group.arc.states.at(state).levels);
    if (groupStates.empty()) throw KitError(stage.cell + ": no timing group of " + stage.input + " to " + stage.output + " " + point.sense);
    point.ties = groupStates.size() == 1 ? groupStates.front()
                                         : nearestState(states, stage.cell, stage.input, stage.output, point.sense,
                                                        point.outputRises, slew, point.load);
    points.push_back(point);
    inputRises = point.outputRises;
    slew = point.transition;
  }
  return points;
}

// NETLISTS

std::string pathNet(const std::vector<PathStage> &stages, size_t stage) {
  return stage + 1 == stages.size() ? "out" : "n_" + stages[stage].instance;
}

std::string pathVerilog(const std::string &top, const std::vector<PathStage> &stages,
                        const std::map<std::string, PathCell> &cells) {
  checkPlainName(top, "module");
  std::vector<std::string> ties;
  std::ostringstream body;
  for (size_t k = 0; k < stages.size(); ++k) {
    const PathStage &stage = stages[k];
    const CellSpec &spec = cells.at(stage.cell).spec;
    std::string connections;
    for (const auto &pin : spec.inputs) {
      std::string net = pin == stage.input ? (k == 0 ? "in" : pathNet(stages, k - 1)) : "tie_" + stage.instance + "_" + pin;
      if (pin != stage.input) ties.push_back(net);
      connections += (connections.empty() ? "" : ", ") + std::string(".") + pin + "(" + net + ")";
    }
    for (const auto &output : spec.outputs)
      connections += ", ." + output.name + "(" + (output.name == stage.output ? pathNet(stages, k) : "") + ")";
    body << "  " << spec.name << " " << stage.instance << " (" << connections << ");\n";
  }
  std::ostringstream text;
  text << "module " << top << " (in, out";
  for (const auto &tie : ties) text << ", " << tie;
  text << ");\n  input in;\n  output out;\n";
  for (const auto &tie : ties) text << "  input " << tie << ";\n";
  for (size_t k = 0; k + 1 < stages.size(); ++k) text << "  wire " << pathNet(stages, k) << ";\n";
  text << "\n" << body.str() << "endmodule\n";
  return text.str();
}

std::string pathDeck(const std::string &templ, const Kit &kit, const std::vector<StagePoint> &points,
                     const std::map<std::string, std::vector<std::string>> &ports,
                     const std::map<std::string, std::string> &netlists, const std::string &models,
                     double vdd) {
  const auto &header = kit.header;
  if (points.empty()) throw KitError("a path deck needs a stage");
  checkDeckText(models, "device model library");
  std::map<std::string, std::string> values;
  values["VDD"] = number(vdd);
  values["TEMP"] = number(header.nomTemperature);
  values["GMIN"] = number(1e-15);
  values["MODELS"] = models;

  std::string includes;
  std::set<std::string> included;
  for (const auto &point : points) {
    const std::string &path = netlists.at(point.stage.cell);
    checkDeckText(path, "netlist");
    if (included.insert(path).second) includes += ".include \"" + path + "\"\n";
  }
  values["INCLUDES"] = includes;

  // the input edge as the kit's driver waveform, from 50 ps
  double start = 50e-12;
  auto times = waveformTimes(header.driverWaveform, header.timeScale, points.front().inputSlew);
  bool rises = points.front().inputRises;
  std::string sources = "Vin in 0 PWL(0 " + number(rises ? 0 : vdd);
  for (size_t k = 0; k < times.size(); ++k) {
    double fraction = header.driverWaveform.voltages[k];
    sources += " " + number(start + times[k] - times.front()) + " " + number(vdd * (rises ? fraction : 1 - fraction));
  }
  sources += ")\n";

  std::string stages;
  double total = 0;
  for (size_t k = 0; k < points.size(); ++k) {
    const StagePoint &point = points[k];
    const PathStage &stage = point.stage;
    std::vector<PathStage> chain;
    for (const auto &each : points) chain.push_back(each.stage);
    std::string net = pathNet(chain, k);
    std::string line = "X" + stage.instance;
    for (const auto &port : ports.at(stage.cell)) {
      if (isSupplyPort(port)) line += " " + port;
      else if (port == stage.input) line += " " + (k == 0 ? std::string("in") : pathNet(chain, k - 1));
      else if (port == stage.output) line += " " + net;
      else if (point.ties.count(port)) {
        std::string tie = "tie_" + stage.instance + "_" + port;
        sources += "V" + tie + " " + tie + " 0 " + number(point.ties.at(port) ? vdd : 0) + "\n";
        line += " " + tie;
      } else {
        line += " open_" + stage.instance + "_" + port;
      }
    }
    std::string cellName;
    for (const auto &[name, path] : netlists)
      if (name == stage.cell) cellName = "sky130_fd_sc_hd__" + name;
    stages += line + " " + cellName + "\n";
    stages += "Cwire_" + net + " " + net + " 0 " + number(stage.wire) + "\n";
    total += std::fabs(point.delay) + point.transition;
  }
  values["SOURCES"] = sources;
  values["STAGES"] = stages;

  // control: one transient, each stage's 50% crossings and its output's transition
  std::ostringstream control;
  double ramp = times.back() - times.front();
  double tstop = start + ramp + 4 * total + 1e-9, step = 0.5e-12;
  control << ".control\nset num_threads=1\n";
  control << "tran " << number(step) << " " << number(tstop) << " 0 " << number(step) << "\n";
  double inThreshold = (rises ? header.inputThresholdRise : header.inputThresholdFall) / 100 * vdd;
  std::string fields;
  std::vector<PathStage> chain;
  for (const auto &each : points) chain.push_back(each.stage);
  for (size_t k = 0; k < points.size(); ++k) {
    const StagePoint &point = points[k];
    std::string in = k == 0 ? "in" : pathNet(chain, k - 1), out = pathNet(chain, k);
    const char *inEdge = point.inputRises ? "rise" : "fall";
    const char *outEdge = point.outputRises ? "rise" : "fall";
    double inLevel = (point.inputRises ? header.inputThresholdRise : header.inputThresholdFall) / 100 * vdd;
    double outLevel = (point.outputRises ? header.outputThresholdRise : header.outputThresholdFall) / 100 * vdd;
    double low = (point.outputRises ? header.slewLowerRise : header.slewLowerFall) / 100 * vdd;
    double high = (point.outputRises ? header.slewUpperRise : header.slewUpperFall) / 100 * vdd;
    std::string index = std::to_string(k + 1);
    control << "meas tran d" << index << " trig v(" << in << ") val=" << number(inLevel) << " " << inEdge
            << "=1 targ v(" << out << ") val=" << number(outLevel) << " " << outEdge << "=1\n";
    control << "meas tran s" << index << " trig v(" << out << ") val=" << number(point.outputRises ? low : high) << " "
            << outEdge << "=1 targ v(" << out << ") val=" << number(point.outputRises ? high : low) << " " << outEdge
            << "=1\n";
    fields += " d" + index + "=$&d" + index + " s" + index + "=$&s" + index;
  }
  const StagePoint &last = points.back();
  double outLevel = (last.outputRises ? header.outputThresholdRise : header.outputThresholdFall) / 100 * vdd;
  control << "meas tran dpath trig v(in) val=" << number(inThreshold) << " " << (rises ? "rise" : "fall")
          << "=1 targ v(out) val=" << number(outLevel) << " " << (last.outputRises ? "rise" : "fall") << "=1\n";
  control << "echo \"path" << fields << " dpath=$&dpath\"\nquit\n.endc";
  values["CONTROL"] = control.str();
  return instantiate(templ, values);
}

PathRun parsePathRun(const std::string &log, size_t stages, const std::string &source) {
  std::istringstream lines(log);
  std::string line, found;
  int number = 0, count = 0;
  while (std::getline(lines, line)) {
    ++number;
    if (isFailureLine(line)) throw RecordError(source + ":" + std::to_string(number) + ": ngspice reports a failure: " + line);
    if (line.rfind("path ", 0) != 0) continue;
    if (++count > 1) throw RecordError(source + ":" + std::to_string(number) + ": a second line of path measures");
    found = line;
  }
  if (!count) throw RecordError(source + ": no line of path measures, so the run did not finish");
  std::map<std::string, double> values;
  std::istringstream words(found.substr(5));
  for (std::string word; words >> word;) {
    auto equals = word.find('=');
    double value = 0;
    if (equals == std::string::npos || !parseNumber(word.substr(equals + 1), value))
      throw RecordError(source + ": " + word + " is no measure with a number");
    values[word.substr(0, equals)] = value;
  }
  PathRun run;
  auto take = [&](const std::string &name) {
    auto at = values.find(name);
    if (at == values.end()) throw RecordError(source + ": the run gives no " + name);
    return at->second;
  };
  for (size_t k = 1; k <= stages; ++k) {
    run.stageDelay.push_back(take("d" + std::to_string(k)));
    run.stageTransition.push_back(take("s" + std::to_string(k)));
  }
  run.delay = take("dpath");
  if (values.size() != 2 * stages + 1) throw RecordError(source + ": the run gives measures of another path");
  return run;
}

// CHECKS

std::vector<PathRow> sdfRows(const std::vector<StagePoint> &points, const PathRun &run, double percent) {
  if (run.stageDelay.size() != points.size()) throw RecordError("the run measured another number of stages");
  std::vector<PathRow> rows;
  for (size_t k = 0; k < points.size(); ++k) {
    const StagePoint &point = points[k];
    PathRow row;
    row.what = "SDF IOPATH " + point.stage.input + " " + point.stage.output + (point.outputRises ? " rise" : " fall");
    row.where = point.stage.instance + " (" + point.stage.cell + ")";
    row.reference = run.stageDelay[k];
    row.value = point.outputRises ? point.rise : point.fall;
    row.pass = withinPercent(row.value, row.reference, percent);
    rows.push_back(row);
  }
  return rows;
}

PathRow totalRow(const std::string &what, double value, const PathRun &run, double percent) {
  return {what, "in to out", run.delay, value, withinPercent(value, run.delay, percent)};
}

}  // namespace ixsat
