#include "points.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "files.h"
#include "liberty_reader.h"

namespace ixsat {

namespace {

// The point of a sweep before this one: the next smaller load, or the next smaller slew at the
// smallest load.
void sweepNeighbour(Point &point, const std::string &base, size_t i, size_t j, const std::vector<double> &slews,
                    const std::vector<double> &loads) {
  if (j > 0) {
    point.neighbour = base + "s" + std::to_string(i) + "l" + std::to_string(j - 1);
    point.stretch = loads[j] / loads[j - 1];
  } else if (i > 0) {
    point.neighbour = base + "s" + std::to_string(i - 1) + "l0";
    point.stretch = slews[i] / slews[i - 1];
  }
}

bool onIndex(double value, const std::vector<double> &index) {
  for (double entry : index)
    if (std::abs(entry - value) <= 1e-5 * entry) return true;
  return false;
}

}  // namespace

std::vector<ArcState> arcStates(const CellSpec &cell) {
  std::vector<ArcState> list;
  for (const auto &arc : cell.combinationalArcs()) {
    const auto &function = cell.output(arc.output).function;
    for (size_t state = 0; state < arc.states.size(); ++state) {
      auto values = arc.states[state].levels;
      values[arc.related] = true;
      list.push_back({arc, state, function.evaluate(values)});
    }
  }
  return list;
}

std::vector<Point> sweepPoints(const CellSpec &cell, const std::vector<double> &slews,
                               const std::vector<double> &loads, double vdd, const std::string &prefix,
                               unsigned roles, const StateFilter &keep) {
  std::vector<Point> points;
  int arcNumber = 0;
  auto entries = arcStates(cell);
  // a point of one output shares its transient with the points of the other outputs at the same
  // pin and side levels, so a kept state keeps those too and the transient stays the same
  auto kept = [&](const ArcState &entry) {
    if (!keep) return true;
    for (const auto &other : entries)
      if (other.arc.related == entry.arc.related &&
          other.arc.states[other.state].levels == entry.arc.states[entry.state].levels && keep(other))
        return true;
    return false;
  };
  for (const auto &entry : entries) {
    std::string base = prefix + std::to_string(arcNumber++);
    if (!kept(entry)) continue;
    for (size_t i = 0; i < slews.size(); ++i) {
      for (size_t j = 0; j < loads.size(); ++j) {
        Point point;
        point.id = base + "s" + std::to_string(i) + "l" + std::to_string(j);
        point.output = entry.arc.output;
        point.related = entry.arc.related;
        point.state = entry.state;
        point.levels = entry.arc.states[entry.state].levels;
        point.outputRisesFirst = entry.outputRisesFirst;
        point.slew = slews[i];
        point.load = loads[j];
        point.deckLoad = loads[j];
        point.vdd = vdd;
        point.roles = roles;
        sweepNeighbour(point, base, i, j, slews, loads);
        points.push_back(point);
      }
    }
  }
  return points;
}

void checkSideStates(const std::vector<Record> &records, const CellSpec &cell, const std::string &source) {
  auto arcs = cell.combinationalArcs();
  for (const auto &record : records) {
    const auto &p = record.point;
    if (p.kind != PointKind::Transition) continue;
    const Arc *arc = nullptr;
    for (const auto &candidate : arcs)
      if (candidate.related == p.related && candidate.output == p.output) arc = &candidate;
    if (!arc) throw RecordError(source + ": " + p.id + " is no arc of " + cell.name + " (" + p.related + " to " + p.output + ")");
    SideState at{p.levels};
    if (p.state >= arc->states.size() || arc->states[p.state].levels != p.levels)
      throw RecordError(source + ": " + p.id + " holds " + at.label() + ", which is not the sensitising state " +
                        std::to_string(p.state) + " of " + p.related + " to " + p.output);
  }
}

std::vector<Record> readCellRecords(const std::string &path, const CellSpec &cell) {
  auto records = readRecordsCsv(readFile(path), path);
  checkSideStates(records, cell, path);
  return records;
}

std::vector<Point> inputEnergyPoints(const CellSpec &cell, const std::vector<double> &slews, double load, double vdd,
                                     const std::string &prefix) {
  std::vector<Point> points;
  int number = 0;
  for (const auto &state : stillStates(cell)) {
    for (size_t i = 0; i < slews.size(); ++i) {
      Point point;
      point.kind = PointKind::InputEnergy;
      point.id = prefix + std::to_string(number) + "s" + std::to_string(i);
      point.related = state.pin;
      point.output = cell.outputs.front().name;
      point.levels = state.levels;
      point.outputRisesFirst = state.outputHigh;
      point.slew = slews[i];
      point.load = point.deckLoad = load;
      point.vdd = vdd;
      point.roles = RoleLiberty;
      points.push_back(point);
    }
    ++number;
  }
  return points;
}

std::vector<Point> leakagePoints(const CellSpec &cell, double vdd) {
  std::vector<Point> points;
  for (const auto &levels : sideLevels(cell.inputs, "")) {
    Point point;
    point.kind = PointKind::Leakage;
    point.id = "leak" + std::to_string(points.size());
    point.levels = levels;
    point.vdd = vdd;
    points.push_back(point);
  }
  return points;
}

std::vector<std::map<std::string, bool>> parkedStates(const CellSpec &cell, const std::string &pin) {
  std::vector<std::map<std::string, bool>> states;
  for (const auto &arc : cell.combinationalArcs()) {
    if (arc.related != pin) continue;
    for (const auto &state : arc.states)
      if (std::find(states.begin(), states.end(), state.levels) == states.end()) states.push_back(state.levels);
  }
  // an enable pin's states, in the order of the side levels
  std::vector<std::map<std::string, bool>> enabling;
  for (const auto &arc : cell.enableArcs())
    if (arc.related == pin)
      for (const auto &state : arc.states) enabling.push_back(state.levels);
  for (const auto &levels : sideLevels(cell.inputs, pin))
    if (std::find(enabling.begin(), enabling.end(), levels) != enabling.end() &&
        std::find(states.begin(), states.end(), levels) == states.end())
      states.push_back(levels);
  return states;
}

std::vector<Point> parkedPoints(const CellSpec &cell, double nominal) {
  std::vector<Point> points;
  int number = 0;
  for (const auto &pin : cell.inputs) {
    auto states = parkedStates(cell, pin);
    for (size_t state = 0; state < states.size(); ++state, ++number) {
      int sweep = 0;
      for (double fraction : holdoutSupplyFractions) {
        bool fitted = fraction == 1.0 || fraction == fitSupplyFraction;
        Point point;
        point.kind = PointKind::Parked;
        point.id = "park" + std::to_string(number) + "v" + std::to_string(sweep++);
        point.related = pin;
        point.state = state;
        point.levels = states[state];
        point.vdd = fraction * nominal;
        point.roles = fitted ? RoleFit : RoleHoldout;
        point.steps = parkedSteps;
        points.push_back(point);
        if (!fitted) continue;
        Point half = point;
        half.kind = PointKind::ParkedHalf;
        half.id = "half" + point.id.substr(4);
        half.neighbour = point.id;
        half.roles = RoleHoldout;
        half.halfSteps = parkedHalfSteps;
        points.push_back(half);
      }
    }
  }
  return points;
}

bool hasThreeState(const CellSpec &cell) {
  for (const auto &output : cell.outputs)
    if (!output.threeState.empty()) return true;
  return false;
}

Grid kitGrid(const Kit &kit, const CellSpec &cell, double ownCapacitance) {
  auto arcs = cell.combinationalArcs();
  if (arcs.empty()) throw KitError(cell.name + " has no combinational arc");
  auto indices = kit.delayIndices(cell.name, arcs.front().output, arcs.front().related);
  double shift = 0;
  if (!cell.output(arcs.front().output).threeState.empty()) {
    if (!(ownCapacitance > 0))
      throw KitError(cell.name + ": the load index of " + arcs.front().output + " needs its own measured capacitance");
    const LibertyGroup *pin = kit.cell(cell.name).child("pin", arcs.front().output);
    const std::string *text = pin ? pin->attribute("capacitance") : nullptr;
    double kitCapacitance = 0;
    if (!text || !libertyNumber(*text, kitCapacitance))
      throw KitError(cell.name + ": the kit gives no capacitance of " + arcs.front().output);
    shift = ownCapacitance - kitCapacitance * kit.header.capacitanceScaleFarad;
  }
  Grid grid;
  for (double slew : indices.slew) grid.slew.push_back(slew * kit.header.timeScale);
  for (double load : indices.load) grid.load.push_back(load * kit.header.capacitanceScaleFarad + shift);
  grid.ownCapacitance = ownCapacitance;
  return grid;
}

void shiftDeckLoads(std::vector<Point> &points, const CellSpec &cell, double ownCapacitance) {
  for (auto &point : points) {
    if (point.output.empty() || cell.output(point.output).threeState.empty()) continue;
    if (point.kind != PointKind::Transition && point.kind != PointKind::InputEnergy &&
        point.kind != PointKind::Enable && point.kind != PointKind::Disable)
      continue;
    point.deckLoad = point.load - ownCapacitance;
    if (!(point.deckLoad > 0))
      throw KitError(point.id + ": load " + std::to_string(point.load * 1e15) + " fF is not above the own capacitance " +
                     std::to_string(ownCapacitance * 1e15) + " fF of " + point.output);
  }
}

std::vector<Point> outputChargePoints(const CellSpec &cell, double vdd) {
  std::vector<Point> points;
  for (const auto &output : cell.outputs) {
    if (output.threeState.empty()) continue;
    auto enable = Expression::parse(output.threeState);
    for (const auto &levels : sideLevels(cell.inputs, "")) {
      if (!enable.evaluate(levels)) continue;
      Point point;
      point.kind = PointKind::OutputCharge;
      point.id = "z" + std::to_string(points.size());
      point.output = output.name;
      point.levels = levels;
      point.vdd = vdd;
      point.roles = RoleLiberty;
      points.push_back(point);
    }
  }
  return points;
}

std::vector<Point> threeStateSweep(const CellSpec &cell, const std::vector<double> &slews,
                                   const std::vector<double> &loads, double vdd, const std::string &prefix,
                                   unsigned roles, PointKind kind, double resistance) {
  std::vector<Point> points;
  int number = 0;
  for (const auto &arc : cell.enableArcs()) {
    for (bool high : {true, false}) {
      std::string base = prefix + (kind == PointKind::Enable ? "en" : "dis") + std::to_string(number++);
      for (size_t i = 0; i < slews.size(); ++i) {
        for (size_t j = 0; j < loads.size(); ++j) {
          Point point;
          point.kind = kind;
          point.id = base + "s" + std::to_string(i) + "l" + std::to_string(j);
          point.output = arc.output;
          point.related = arc.related;
          point.levels = arc.states[high ? 0 : 1].levels;
          // an enable's edge is the output's; a disable pulls a low output up
          point.outputRisesFirst = kind == PointKind::Enable ? high : !high;
          point.slew = slews[i];
          point.load = loads[j];
          point.vdd = vdd;
          point.roles = roles;
          point.resistance = kind == PointKind::Disable ? resistance : 0;
          sweepNeighbour(point, base, i, j, slews, loads);
          points.push_back(point);
        }
      }
    }
  }
  return points;
}

std::vector<Point> threeStatePoints(const CellSpec &cell, const Grid &grid, double vdd, double ownCapacitance,
                                    double resistance) {
  std::vector<Point> points = outputChargePoints(cell, vdd);
  for (auto kind : {PointKind::Enable, PointKind::Disable}) {
    auto sweep = threeStateSweep(cell, grid.slew, grid.load, vdd, "", RoleLiberty, kind, resistance);
    points.insert(points.end(), sweep.begin(), sweep.end());
  }
  shiftDeckLoads(points, cell, ownCapacitance);
  return points;
}

std::vector<Point> threeStateSessionPoints(const CellSpec &cell, const SessionPlan &plan, double vdd,
                                           double resistance) {
  std::vector<Point> points = outputChargePoints(cell, vdd);
  auto add = [&](std::vector<Point> more) { points.insert(points.end(), more.begin(), more.end()); };
  if (plan.kind == SessionPlan::Kind::Probe) {
    double supply = plan.supply > 0 ? plan.supply : vdd;
    for (auto kind : {PointKind::Enable, PointKind::Disable})
      add(threeStateSweep(cell, plan.slews, plan.loads, supply, "n", RoleRefine, kind, resistance));
    shiftDeckLoads(points, cell, plan.ownCapacitance);
    return points;
  }
  bool full = plan.kind == SessionPlan::Kind::Full;
  const Grid &grid = plan.frozen;
  if (full) {
    // the refinement rounds as in the arc deck, the last one holding the frozen grid
    auto stages = refinementStages(grid);
    for (size_t round = 0; round < stages.size(); ++round) {
      auto sweep = threeStateRefinementPoints(cell, stages[round], vdd, round, resistance);
      if (round + 1 == stages.size())
        for (auto &point : sweep)
          if (onIndex(point.slew, grid.slew) && onIndex(point.load, grid.load))
            point.roles |= RoleLiberty | (point.kind == PointKind::Enable ? RoleFit : 0u);
      add(sweep);
    }
    add(threeStateSweep(cell, grid.slew, grid.load, fitSupplyFraction * vdd, "f", RoleFit, PointKind::Enable,
                        resistance));
  } else if (plan.kind == SessionPlan::Kind::LibertyOnly) {
    add(threeStateSweep(cell, grid.slew, grid.load, vdd, "", RoleLiberty, PointKind::Enable, resistance));
    add(threeStateSweep(cell, grid.slew, grid.load, vdd, "", RoleLiberty, PointKind::Disable, resistance));
  }
  if (full || plan.kind == SessionPlan::Kind::HoldoutOnly) {
    int sweep = 0;
    for (const auto &[supply, axes] : holdoutAxes(plan.holdout)) {
      std::string prefix = std::string("h") + static_cast<char>('a' + sweep++);
      add(threeStateSweep(cell, axes.first, axes.second, supply * vdd, prefix, RoleHoldout, PointKind::Enable,
                          resistance));
      // the disable's tables are judged between their points at nominal supply only
      if (supply == 1.0)
        add(threeStateSweep(cell, axes.first, axes.second, vdd, prefix, RoleHoldout, PointKind::Disable, resistance));
    }
  }
  shiftDeckLoads(points, cell, plan.ownCapacitance);
  return points;
}

OwnCapacitance checkOwnCapacitance(const std::vector<Record> &records, const CellSpec &cell, const std::string &output,
                                   double frozen) {
  auto measured = ownCapacitances(records);
  auto found = measured.find(output);
  if (found == measured.end()) throw RecordError(cell.shortName + ": no charge record of " + output + " with the driver off");
  double fresh = found->second.mean();
  if (!(std::fabs(fresh - frozen) <= ReadBack{}.loadRelative * frozen))
    throw RecordError(cell.shortName + ": the own capacitance of " + output + " measures " + std::to_string(fresh * 1e15) +
                      " fF where the frozen grid holds " + std::to_string(frozen * 1e15) + " fF; run make refine");
  return found->second;
}

std::map<std::string, OwnCapacitance> ownCapacitances(const std::vector<Record> &records) {
  std::map<std::string, OwnCapacitance> sums;
  std::map<std::string, int> counts;
  for (const auto &record : records) {
    if (record.point.kind != PointKind::OutputCharge) continue;
    auto &sum = sums[record.point.output];
    sum.rise += -record.field("q_r") / record.point.vdd;
    sum.fall += record.field("q_f") / record.point.vdd;
    ++counts[record.point.output];
  }
  for (auto &[output, sum] : sums) {
    sum.rise /= counts[output];
    sum.fall /= counts[output];
  }
  return sums;
}


std::map<double, std::pair<std::vector<double>, std::vector<double>>> holdoutAxes(
    const std::vector<HoldoutPoint> &holdout) {
  std::map<double, std::pair<std::vector<double>, std::vector<double>>> bySupply;
  for (const auto &point : holdout) {
    auto &axes = bySupply[point.supply];
    if (!onIndex(point.slew, axes.first)) axes.first.push_back(point.slew);
    if (!onIndex(point.load, axes.second)) axes.second.push_back(point.load);
  }
  for (auto &[supply, axes] : bySupply) {
    std::sort(axes.first.begin(), axes.first.end());
    std::sort(axes.second.begin(), axes.second.end());
  }
  return bySupply;
}

std::string roundPrefix(size_t round) { return std::string("r") + static_cast<char>('a' + round); }

std::vector<Point> refinementPoints(const CellSpec &cell, const Grid &grid, double vdd, size_t round,
                                   const StateFilter &keep) {
  return sweepPoints(cell, withMidpoints(grid.slew), withMidpoints(grid.load), vdd, roundPrefix(round), RoleRefine,
                     keep);
}

std::vector<Sequence> slowestSequences(const std::vector<Record> &records, const CellSpec &cell) {
  std::map<std::string, std::pair<double, Sequence>> slowest;   // by output and sense
  for (const auto &group : timingGroups(cell.combinationalArcs())) {
    std::string kind = group.arc.output + (group.sense == Sense::Positive ? " positive" : " negative");
    for (size_t state : group.states) {
      const auto &levels = group.arc.states.at(state).levels;
      double total = 0;
      int count = 0;
      for (const auto &record : records) {
        const auto &p = record.point;
        if (p.kind != PointKind::Transition || p.related != group.arc.related || p.output != group.arc.output ||
            p.levels != levels)
          continue;
        total += record.field("d_r") + record.field("d_f");
        ++count;
      }
      if (!count) throw RecordError(cell.shortName + ": no record of " + group.arc.related + " to " + group.arc.output +
                                    " at " + SideState{levels}.label() + " to find the slowest sequence");
      auto found = slowest.find(kind);
      if (found == slowest.end() || total > found->second.first)
        slowest[kind] = {total, Sequence{group.arc.related, levels}};
    }
  }
  std::vector<Sequence> sequences;
  for (const auto &[kind, entry] : slowest) {
    bool known = false;
    for (const auto &sequence : sequences)
      known = known || (sequence.related == entry.second.related && sequence.levels == entry.second.levels);
    if (!known) sequences.push_back(entry.second);
  }
  return sequences;
}

StateFilter sequenceFilter(const std::vector<Sequence> &sequences) {
  return [sequences](const ArcState &entry) {
    for (const auto &sequence : sequences)
      if (sequence.related == entry.arc.related && sequence.levels == entry.arc.states[entry.state].levels) return true;
    return false;
  };
}

StateFilter namedStateFilter(const std::map<std::string, std::set<size_t>> &named) {
  return [named](const ArcState &entry) {
    if (named.empty()) return true;
    auto found = named.find(entry.arc.related + "-" + entry.arc.output);
    return found != named.end() && found->second.count(entry.state) > 0;
  };
}

std::vector<Point> threeStateRefinementPoints(const CellSpec &cell, const Grid &grid, double vdd, size_t round,
                                              double resistance) {
  std::vector<Point> points;
  for (auto kind : {PointKind::Enable, PointKind::Disable}) {
    auto sweep = threeStateSweep(cell, withMidpoints(grid.slew), withMidpoints(grid.load), vdd, roundPrefix(round),
                                 RoleRefine, kind, resistance);
    points.insert(points.end(), sweep.begin(), sweep.end());
  }
  return points;
}

std::vector<Point> sessionPoints(const Kit &kit, const CellSpec &cell, const SessionPlan &plan) {
  double vdd = kit.header.nomVoltage * kit.header.voltageScale;
  std::vector<Point> points;
  bool probe = plan.kind == SessionPlan::Kind::Probe;
  bool holdoutOnly = plan.kind == SessionPlan::Kind::HoldoutOnly;
  bool libertyOnly = plan.kind == SessionPlan::Kind::LibertyOnly;
  const Grid &grid = plan.frozen;

  if (probe) {
    Grid dense = kitGrid(kit, cell, plan.ownCapacitance);
    if (!plan.slews.empty()) dense.slew = plan.slews;
    if (!plan.loads.empty()) dense.load = plan.loads;
    points = sweepPoints(cell, dense.slew, dense.load, plan.supply > 0 ? plan.supply : vdd, "n", RoleRefine);
  } else if (libertyOnly) {
    points = sweepPoints(cell, grid.slew, grid.load, vdd, "n", RoleLiberty);
  } else if (!holdoutOnly && cell.outputs.size() > 1) {
    // a cell of several outputs refines its grid on its slowest sequences alone (refine), so its
    // session carries the frozen grid and no refinement sweep
    points = sweepPoints(cell, grid.slew, grid.load, vdd, "n", RoleLiberty | RoleFit);
    auto low = sweepPoints(cell, grid.slew, grid.load, fitSupplyFraction * vdd, "f", RoleFit);
    points.insert(points.end(), low.begin(), low.end());
  } else if (!holdoutOnly) {
    auto stages = refinementStages(grid);
    for (size_t round = 0; round < stages.size(); ++round) {
      auto sweep = refinementPoints(cell, stages[round], vdd, round);
      // the last round's sweep holds the frozen grid, which serves the Liberty and the fit
      if (round + 1 == stages.size())
        for (auto &point : sweep)
          if (onIndex(point.slew, grid.slew) && onIndex(point.load, grid.load)) point.roles |= RoleLiberty | RoleFit;
      points.insert(points.end(), sweep.begin(), sweep.end());
    }
    auto low = sweepPoints(cell, grid.slew, grid.load, fitSupplyFraction * vdd, "f", RoleFit);
    points.insert(points.end(), low.begin(), low.end());
  }

  if (!probe && !libertyOnly) {
    if (plan.holdout.empty()) throw KitError("no hold-out point for " + cell.shortName);
    StateFilter keep = holdoutOnly ? plan.keep : nullptr;
    int sweep = 0;
    for (auto &[supply, axes] : holdoutAxes(plan.holdout)) {
      std::string prefix = std::string("h") + static_cast<char>('a' + sweep++);
      auto held = sweepPoints(cell, axes.first, axes.second, supply * vdd, prefix, RoleHoldout, keep);
      points.insert(points.end(), held.begin(), held.end());
    }
  }

  if (!probe && !holdoutOnly) {
    auto still = inputEnergyPoints(cell, grid.slew, grid.load.front(), vdd, "e");
    points.insert(points.end(), still.begin(), still.end());
  }

  if (!holdoutOnly) {
    auto leakage = leakagePoints(cell, vdd);
    points.insert(points.end(), leakage.begin(), leakage.end());
  }

  if (!probe && !libertyOnly) {
    auto parked = parkedPoints(cell, vdd);
    points.insert(points.end(), parked.begin(), parked.end());
  }
  if (hasThreeState(cell)) shiftDeckLoads(points, cell, plan.ownCapacitance);
  return points;
}

}  // namespace ixsat
