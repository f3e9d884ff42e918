#include "liberty_writer.h"

#include "error.h"
#include "points.h"
#include "target.h"


#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <memory>
#include <set>
#include <sstream>
#include <tuple>

namespace ixsat {

namespace {

std::string number(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.7g", value);
  return buffer;
}

bool near(double a, double b) { return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b)); }

const Record *find(const std::vector<const Record *> &records, double slew, double load) {
  for (const auto *record : records)
    if (near(record->point.slew, slew) && near(record->point.load, load)) return record;
  return nullptr;
}

}  // namespace

ArcTables arcTables(const std::vector<Record> &records, const Arc &arc, const Grid &grid,
                    const std::vector<size_t> &states, const EnergyShare &share) {
  ArcTables tables;
  tables.related = arc.related;
  tables.output = arc.output;
  tables.sense = arc.sense;
  for (Table *table : {&tables.cellRise, &tables.cellFall, &tables.riseTransition, &tables.fallTransition,
                       &tables.risePower, &tables.fallPower}) {
    table->slew = grid.slew;
    table->load = grid.load;
  }

  std::vector<std::vector<const Record *>> byState(arc.states.size());
  for (const auto &record : records) {
    const auto &p = record.point;
    if (p.kind != PointKind::Transition || p.related != arc.related || p.output != arc.output) continue;
    if (p.state >= arc.states.size()) throw RecordError(p.id + ": side state out of range");
    byState[p.state].push_back(&record);
  }
  if (!states.empty()) {
    std::vector<std::vector<const Record *>> kept;
    for (size_t state : states) kept.push_back(byState.at(state));
    byState = kept;
  }

  for (double slew : grid.slew) {
    for (double load : grid.load) {
      std::vector<const Record *> atPoint;
      for (const auto &state : byState) {
        const Record *record = find(state, slew, load);
        if (!record)
          throw RecordError(arc.related + " to " + arc.output + ": no record at slew " + number(slew) + " load " +
                            number(load));
        atPoint.push_back(record);
      }

      // which edge of the two-edge point made each output edge
      for (bool rising : {true, false}) {
        std::vector<double> delays;
        for (const auto *record : atPoint) {
          bool first = record->point.outputRisesFirst == rising;
          delays.push_back(record->field(first ? "d_r" : "d_f"));
        }
        const Record *worst = atPoint[slowestState(delays)];
        bool first = worst->point.outputRisesFirst == rising;
        (rising ? tables.riseStates : tables.fallStates).push_back(worst->point.levels);
        (rising ? tables.cellRise : tables.cellFall).values.push_back(worst->field(first ? "d_r" : "d_f"));
        (rising ? tables.riseTransition : tables.fallTransition)
            .values.push_back(worst->field(first ? "s_r" : "s_f"));
        double leakage = leakageCurrent(records, levelsAfter(worst->point, first), worst->point.vdd);
        double energy = internalEnergy(*worst, first, leakage);
        (rising ? tables.risePower : tables.fallPower).values.push_back(share ? share(*worst, first, energy) : energy);
      }
    }
  }
  return tables;
}

FigureLookup figureLookup(const std::vector<Record> &given, const CellSpec &cell, double vdd, const StateFilter &keep) {
  // The lookup outlives the caller's records, so it keeps its own copy.
  auto records = std::make_shared<const std::vector<Record>>(given);
  struct Place {
    double slew, load;
    const Record *record;
  };
  auto byGroup = std::make_shared<std::vector<std::vector<std::vector<Place>>>>();
  for (auto group : timingGroups(cell.combinationalArcs())) {
    const Arc &arc = group.arc;
    if (keep) {
      std::vector<size_t> kept;
      for (size_t state : group.states)
        if (keep(ArcState{arc, state, false})) kept.push_back(state);
      if (kept.empty()) continue;
      group.states = kept;
    }
    std::vector<std::vector<Place>> states(group.states.size());
    for (const auto &record : *records) {
      const auto &p = record.point;
      if (p.kind != PointKind::Transition || p.related != arc.related || p.output != arc.output) continue;
      if (std::fabs(p.vdd - vdd) > 1e-6 * vdd) continue;
      if (p.state >= arc.states.size()) throw RecordError(p.id + ": side state out of range");
      for (size_t i = 0; i < group.states.size(); ++i)
        if (group.states[i] == p.state) states[i].push_back({p.slew, p.load, &record});
    }
    byGroup->push_back(states);
  }
  // each enable and disable edge has one state
  auto edges = std::make_shared<std::vector<std::vector<Place>>>();
  for (const auto &arc : cell.enableArcs())
    for (auto kind : {PointKind::Enable, PointKind::Disable})
      for (bool rises : {true, false}) {
        std::vector<Place> places;
        for (const auto &record : *records) {
          const auto &p = record.point;
          if (p.kind == kind && p.related == arc.related && p.output == arc.output && p.outputRisesFirst == rises &&
              std::fabs(p.vdd - vdd) <= 1e-6 * vdd)
            places.push_back({p.slew, p.load, &record});
        }
        edges->push_back(places);
      }
  return [records, byGroup, edges](double slew, double load) {
    std::vector<double> figures;
    for (const auto &states : *byGroup) {
      std::vector<const Record *> atPoint;
      for (const auto &places : states) {
        const Record *found = nullptr;
        for (const auto &place : places)
          if (near(place.slew, slew) && near(place.load, load)) found = place.record;
        if (!found) return std::vector<double>{};
        atPoint.push_back(found);
      }
      for (bool rising : {true, false}) {
        std::vector<double> delays;
        for (const auto *record : atPoint)
          delays.push_back(record->field(record->point.outputRisesFirst == rising ? "d_r" : "d_f"));
        const Record *worst = atPoint[slowestState(delays)];
        bool first = worst->point.outputRisesFirst == rising;
        figures.push_back(worst->field(first ? "d_r" : "d_f"));
        figures.push_back(worst->field(first ? "s_r" : "s_f"));
      }
    }
    for (const auto &places : *edges) {
      const Record *found = nullptr;
      for (const auto &place : places)
        if (near(place.slew, slew) && near(place.load, load)) found = place.record;
      if (!found) return std::vector<double>{};
      figures.push_back(found->field("d"));
      figures.push_back(found->field("s"));
    }
    return figures;
  };
}

std::map<std::string, PinCapacitance> pinCapacitances(const std::vector<Record> &records, const CellSpec &cell,
                                                      double slew, double load) {
  std::map<std::string, PinCapacitance> pins;
  for (const auto &pin : cell.inputs) {
    PinCapacitance largest;
    bool any = false;
    for (const auto &record : records) {
      const auto &p = record.point;
      if (p.kind != PointKind::Transition || p.related != pin || !near(p.slew, slew) || !near(p.load, load)) continue;
      // ngspice's source current flows into its positive node, so the charge the source puts
      // into the pin on the rising edge comes out negative
      double rise = -record.field("qin_r") / p.vdd;
      double fall = record.field("qin_f") / p.vdd;
      largest.rise = any ? std::max(largest.rise, rise) : rise;
      largest.fall = any ? std::max(largest.fall, fall) : fall;
      any = true;
    }
    // an enable pin: its falling edge from the enable records and its rising one from the
    // disables, as TE_B is active low
    if (!any) {
      bool rise = false, fall = false;
      for (const auto &record : records) {
        const auto &p = record.point;
        bool enable = p.kind == PointKind::Enable, disable = p.kind == PointKind::Disable;
        if ((!enable && !disable) || p.related != pin || !near(p.slew, slew) || !near(p.load, load)) continue;
        double charge = enable ? record.field("qin") / p.vdd : -record.field("qin") / p.vdd;
        double &value = enable ? largest.fall : largest.rise;
        bool &seen = enable ? fall : rise;
        value = seen ? std::max(value, charge) : charge;
        seen = true;
      }
      any = rise && fall;
    }
    if (!any) throw RecordError(cell.name + ": no record for the capacitance of pin " + pin);
    pins[pin] = largest;
  }
  return pins;
}

std::vector<LeakageState> leakageStates(const std::vector<Record> &records) {
  std::vector<LeakageState> states;
  for (const auto &record : records) {
    if (record.point.kind != PointKind::Leakage) continue;
    double power = record.point.vdd * (record.field("il") + record.field("ib"));
    states.push_back({record.point.levels, power});
  }
  if (states.empty()) throw RecordError("no leakage record");
  return states;
}

std::map<std::string, InputPower> inputPowers(const std::vector<Record> &records, const CellSpec &cell,
                                              const Grid &grid) {
  std::map<std::string, InputPower> powers;
  auto states = stillStates(cell);
  for (const auto &pin : cell.inputs) {
    std::vector<const InputStill *> held;
    for (const auto &state : states)
      if (state.pin == pin) held.push_back(&state);
    if (held.empty()) continue;
    InputPower power;
    for (double slew : grid.slew) {
      double rise = 0, fall = 0;
      for (const auto *state : held) {
        const Record *found = nullptr;
        for (const auto &record : records) {
          const auto &p = record.point;
          if (p.kind == PointKind::InputEnergy && p.related == pin && p.levels == state->levels && near(p.slew, slew))
            found = &record;
        }
        if (!found)
          throw RecordError(cell.name + ": no input-energy record of " + pin + " at " + whenText(state->levels) +
                            ", slew " + number(slew));
        const Point &p = found->point;
        rise += inputEdgeEnergy(*found, true, leakageCurrent(records, levelsAfter(p, true), p.vdd));
        fall += inputEdgeEnergy(*found, false, leakageCurrent(records, levelsAfter(p, false), p.vdd));
      }
      power.slew.push_back(slew);
      power.rise.push_back(rise / held.size());
      power.fall.push_back(fall / held.size());
    }
    powers[pin] = power;
  }
  return powers;
}

std::vector<ArcTables> timingAndPowerTables(const std::vector<Record> &records, const Arc &arc, const Grid &grid) {
  std::vector<ArcTables> tables;
  auto groups = timingGroups({arc});
  if (groups.size() == 1) {
    tables.push_back(arcTables(records, arc, grid));
    tables.back().sense = groups.front().sense;
    return tables;
  }
  for (const auto &group : groups) {
    tables.push_back(arcTables(records, arc, grid, group.states));
    tables.back().sense = group.sense;
    tables.back().power = false;
  }
  tables.push_back(arcTables(records, arc, grid));
  tables.back().timing = false;
  return tables;
}

void splitOutputEnergy(std::vector<ArcTables> &tables, const std::vector<Record> &records, const CellSpec &cell,
                       const Grid &grid) {
  if (cell.outputs.size() != 2) throw std::invalid_argument(cell.name + ": the energy split takes a cell of two outputs");
  auto moves = [&](const std::string &output, const std::map<std::string, bool> &levels, const std::string &pin) {
    auto at = levels;
    at[pin] = false;
    bool low = cell.output(output).function.evaluate(at);
    at[pin] = true;
    return low != cell.output(output).function.evaluate(at);
  };
  auto powerTable = [&](const std::string &pin, const std::string &output) -> ArcTables & {
    for (auto &entry : tables)
      if (entry.related == pin && entry.output == output && entry.power) return entry;
    throw RecordError(cell.name + ": no internal power of " + pin + " to " + output);
  };
  auto arcs = cell.combinationalArcs();
  for (const auto &pin : cell.inputs) {
    const Arc *alone = nullptr, *both = nullptr;
    std::vector<size_t> aloneStates;
    for (const auto &arc : arcs) {
      if (arc.related != pin) continue;
      const std::string &other = cell.outputs[0].name == arc.output ? cell.outputs[1].name : cell.outputs[0].name;
      std::vector<size_t> states;
      for (size_t state = 0; state < arc.states.size(); ++state)
        if (!moves(other, arc.states[state].levels, pin)) states.push_back(state);
      if (!states.empty()) {
        if (alone) throw RecordError(cell.name + ": " + pin + " moves each output alone, so no split is defined");
        alone = &arc;
        aloneStates = states;
      } else {
        both = &arc;
      }
    }
    if (!alone) throw RecordError(cell.name + ": " + pin + " moves no output alone");
    // the first output's energy where it moves alone
    auto own = arcTables(records, *alone, grid, aloneStates);
    auto &aloneTable = powerTable(pin, alone->output);
    aloneTable.risePower = own.risePower;
    aloneTable.fallPower = own.fallPower;
    if (!both) continue;
    // the other output's: the transient's energy less the first output's load and entry
    std::string first = alone->output;
    EnergyShare share = [&, first, pin](const Record &record, bool firstEdge, double energy) {
      const Point &p = record.point;
      auto levels = p.levels;
      levels[pin] = firstEdge;
      bool firstRises = cell.output(first).function.evaluate(levels);
      const Table &entry = firstRises ? own.risePower : own.fallPower;
      return energy - 0.5 * p.deckLoad * p.vdd * p.vdd - entry.interpolate(p.slew, p.load);
    };
    auto split = arcTables(records, *both, grid, {}, share);
    auto &bothTable = powerTable(pin, both->output);
    bothTable.risePower = split.risePower;
    bothTable.fallPower = split.fallPower;
  }
}

// STATE TABLE

std::string stateTable(const std::vector<CellLiberty> &cells, const std::string &command) {
  std::ostringstream text;
  text << "# generated by ixsat from its own ngspice runs: " << command << "\n";
  text << "cell,related,output,sense,edge,slew_s,load_f,levels\n";
  for (const auto &cell : cells)
    for (const auto &tables : cell.arcs) {
      if (!tables.timing) continue;
      // a group of one sensitising state needs no table; one of several does, even where the writer
      // took the same state at every point (fa_1's A to SUM where B differs from CIN)
      size_t groupStates = 0;
      for (const auto &group : timingGroups(cell.spec.combinationalArcs()))
        if (group.arc.related == tables.related && group.arc.output == tables.output && group.sense == tables.sense)
          groupStates = group.states.size();
      if (groupStates < 2) continue;
      const char *sense = tables.sense == Sense::Positive ? "positive_unate" : "negative_unate";
      for (bool rise : {true, false}) {
        const Table &table = rise ? tables.cellRise : tables.cellFall;
        const auto &states = rise ? tables.riseStates : tables.fallStates;
        for (size_t i = 0; i < states.size(); ++i) {
          std::string levels;
          for (const auto &[pin, level] : states[i]) levels += (levels.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
          char line[320];
          std::snprintf(line, sizeof line, "%s,%s,%s,%s,%s,%.9e,%.9e,%s\n", cell.spec.shortName.c_str(),
                        tables.related.c_str(), tables.output.c_str(), sense, rise ? "rise" : "fall",
                        table.slew.at(i / table.load.size()), table.load.at(i % table.load.size()), levels.c_str());
          text << line;
        }
      }
    }
  return text.str();
}

std::vector<TableState> parseStateTable(const std::string &text, const std::string &source) {
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  std::vector<TableState> states;
  bool header = false;
  while (std::getline(lines, line)) {
    ++number;
    std::string where = source + ":" + std::to_string(number);
    if (line.rfind("#", 0) == 0) continue;
    if (!header) {
      if (line != "cell,related,output,sense,edge,slew_s,load_f,levels") throw KitError(where + ": header missing or changed");
      header = true;
      continue;
    }
    std::vector<std::string> cells;
    std::istringstream fields(line);
    for (std::string field; std::getline(fields, field, ',');) cells.push_back(field);
    if (cells.size() != 8) throw KitError(where + ": 8 columns expected");
    TableState state{cells[0], cells[1], cells[2], cells[3], cells[4], 0, 0, {}};
    if (state.edge != "rise" && state.edge != "fall") throw KitError(where + ": edge " + state.edge);
    if (state.sense != "positive_unate" && state.sense != "negative_unate") throw KitError(where + ": sense " + state.sense);
    if (!parseNumber(cells[5], state.slew) || !parseNumber(cells[6], state.load) || !(state.slew > 0) || !(state.load > 0))
      throw KitError(where + ": slew or load is not a positive number");
    std::istringstream words(cells[7]);
    for (std::string word; words >> word;) {
      auto equals = word.find('=');
      if (equals == std::string::npos || (word.substr(equals + 1) != "0" && word.substr(equals + 1) != "1"))
        throw KitError(where + ": levels " + cells[7]);
      state.levels[word.substr(0, equals)] = word.substr(equals + 1) == "1";
    }
    if (state.levels.empty()) throw KitError(where + ": no side levels");
    states.push_back(state);
  }
  if (states.empty()) throw KitError(source + ": no state");
  return states;
}

// THREE-STATE ARCS

std::vector<ThreeStateTables> threeStateTables(const std::vector<Record> &records, const CellSpec &cell,
                                               const Grid &grid) {
  std::vector<ThreeStateTables> all;
  for (const auto &arc : cell.enableArcs()) {
    const std::string &pin = arc.related;
    // an active-low pin (negative) enables at its low level, and disables on the opposite edge
    bool enabling = arc.sense == Sense::Positive;
    for (bool enable : {true, false}) {
      ThreeStateTables tables;
      tables.related = pin;
      tables.output = arc.output;
      tables.enable = enable;
      tables.sense = enable ? arc.sense : (arc.sense == Sense::Negative ? Sense::Positive : Sense::Negative);
      for (Table *table : {&tables.cellRise, &tables.cellFall, &tables.riseTransition, &tables.fallTransition,
                           &tables.risePower, &tables.fallPower}) {
        table->slew = grid.slew;
        table->load = grid.load;
      }
      auto kind = enable ? PointKind::Enable : PointKind::Disable;
      for (bool rises : {true, false}) {
        std::vector<const Record *> edge;
        for (const auto &record : records) {
          const auto &p = record.point;
          if (p.kind == kind && p.related == pin && p.output == arc.output && p.outputRisesFirst == rises)
            edge.push_back(&record);
        }
        for (double slew : grid.slew) {
          for (double load : grid.load) {
            const Record *record = find(edge, slew, load);
            if (!record)
              throw RecordError(cell.name + ": no " + (enable ? "enable" : "disable") + " record of " + pin + " to " +
                                arc.output + (rises ? " rising" : " falling") + " at slew " + number(slew) + ", load " +
                                number(load));
            const Point &p = record->point;
            (rises ? tables.cellRise : tables.cellFall).values.push_back(record->field("d"));
            (rises ? tables.riseTransition : tables.fallTransition).values.push_back(record->field("s"));
            if (!enable) continue;
            auto after = p.levels;
            after[pin] = enabling;
            double leakage = leakageCurrent(records, after, p.vdd);
            double duration = record->field("tstop") - record->field("te");
            double energy = internalEnergyFromCharges(-record->field("q"), leakage * duration, p.deckLoad, p.vdd);
            (rises ? tables.risePower : tables.fallPower).values.push_back(energy);
            (rises ? tables.riseWhen : tables.fallWhen) = whenText(p.levels);
          }
        }
      }
      all.push_back(tables);
    }
  }
  return all;
}

std::string threeStateName(const ThreeStateTables &tables) {
  return tables.related + "-" + tables.output + (tables.enable ? "/three_state_enable" : "/three_state_disable");
}

TableCheck checkThreeStateTables(const ThreeStateTables &tables, const std::vector<Record> &holdout, double vdd) {
  TableCheck check;
  auto kind = tables.enable ? PointKind::Enable : PointKind::Disable;
  bool inside = true;
  for (const auto &record : holdout) {
    const auto &p = record.point;
    if (p.kind != kind || p.related != tables.related || p.output != tables.output || !(p.roles & RoleHoldout) ||
        std::fabs(p.vdd - vdd) > 1e-6 * vdd)
      continue;
    const Table &delay = p.outputRisesFirst ? tables.cellRise : tables.cellFall;
    const Table &transition = p.outputRisesFirst ? tables.riseTransition : tables.fallTransition;
    inside = inside && p.slew >= delay.slew.front() && p.slew <= delay.slew.back() && p.load >= delay.load.front() &&
             p.load <= delay.load.back();
    for (auto [table, field, name] : {std::tuple{&delay, "d", "delay"}, std::tuple{&transition, "s", "transition"}}) {
      double simulated = record.field(field), interpolated = table->interpolate(p.slew, p.load);
      double ratio = std::fabs(interpolated - simulated) / acceptanceBound(simulated);
      ++check.count;
      if (ratio <= 1) ++check.within;
      if (ratio <= check.ratio && check.count > 1) continue;
      check.ratio = ratio;
      check.percent = 100 * (interpolated - simulated) / std::fabs(simulated);
      char text[160];
      std::snprintf(text, sizeof text, "%s %s at slew %.4g ps, load %.4g fF", p.outputRisesFirst ? "rise" : "fall",
                    name, p.slew * 1e12, p.load * 1e15);
      check.where = text;
    }
  }
  check.pass = inside && check.count > 0 && check.within == check.count;
  if (!inside) check.where += " (a hold-out point off the tables' range)";
  return check;
}

PinCapacitance outputCapacitance(const std::vector<Record> &records, const CellSpec &cell, const std::string &output,
                                 const Grid &grid) {
  double own = grid.ownCapacitance, tolerance = ReadBack{}.loadRelative;
  auto measured = checkOwnCapacitance(records, cell, output, own);
  for (const auto &record : records) {
    const auto &p = record.point;
    if (p.output != output || p.kind == PointKind::OutputCharge || p.kind == PointKind::Leakage) continue;
    if (!(std::fabs(p.load - p.deckLoad - own) <= tolerance * p.load))
      throw RecordError(cell.name + ": " + p.id + " has load index " + number(p.load) + " F and deck capacitor " +
                        number(p.deckLoad) + " F, which differ by other than the own capacitance " + number(own) + " F");
  }
  return {measured.rise, measured.fall};
}

CapacitancePoint capacitancePoint(const Grid &kitIndex) {
  if (kitIndex.slew.size() < 3 || kitIndex.load.empty()) throw KitError("the kit's index has fewer than three slews");
  return {kitIndex.slew[2], kitIndex.load.front()};
}

CellLiberty cellLiberty(const std::vector<Record> &records, const Kit &kit, const CellSpec &cell,
                        const Grid &grid, double capacitanceSlew, double capacitanceLoad,
                        const std::vector<Record> &holdout) {
  CellLiberty liberty;
  liberty.spec = cell;
  liberty.area = kit.area(cell.name);
  liberty.grid = grid;
  for (const auto &arc : cell.combinationalArcs()) {
    try {
      auto tables = timingAndPowerTables(records, arc, grid);
      liberty.arcs.insert(liberty.arcs.end(), tables.begin(), tables.end());
    } catch (const RecordError &error) {
      throw RecordError(cell.name + ": " + error.what());
    }
  }
  if (cell.outputs.size() == 2) splitOutputEnergy(liberty.arcs, records, cell, grid);
  liberty.pins = pinCapacitances(records, cell, capacitanceSlew, capacitanceLoad);
  for (const auto &output : cell.outputs)
    if (!output.threeState.empty()) liberty.outputPins[output.name] = outputCapacitance(records, cell, output.name, grid);
  double vdd = kit.header.nomVoltage * kit.header.voltageScale;
  for (auto &tables : threeStateTables(records, cell, grid)) {
    auto check = checkThreeStateTables(tables, holdout, vdd);
    liberty.threeStateChecks.push_back({threeStateName(tables), check});
    if (check.pass) liberty.threeState.push_back(std::move(tables));
  }
  liberty.leakage = leakageStates(records);
  liberty.inputPower = inputPowers(records, cell, grid);
  return liberty;
}

// READ BACK

namespace {

Table readTable(const LibertyGroup &group, double slewScale, double loadScale, double valueScale) {
  Table table;
  for (double value : group.numbers("index_1")) table.slew.push_back(value * slewScale);
  for (double value : group.numbers("index_2")) table.load.push_back(value * loadScale);
  for (double value : group.numbers("values")) table.values.push_back(value * valueScale);
  if (table.values.size() != table.slew.size() * table.load.size())
    throw KitError(group.type + " table size does not match its indices");
  return table;
}

std::vector<double> scaled(const LibertyGroup &group, const std::string &name, double scale) {
  std::vector<double> values;
  for (double value : group.numbers(name)) values.push_back(value * scale);
  return values;
}

InputPower readInputPower(const LibertyGroup &power, const std::string &where, double timeScale,
                          double energyScale) {
  auto rise = power.children("rise_power");
  auto fall = power.children("fall_power");
  if (rise.size() != 1 || fall.size() != 1) throw KitError(where + ": internal_power needs one of each table");
  InputPower input;
  input.slew = scaled(*rise[0], "index_1", timeScale);
  input.rise = scaled(*rise[0], "values", energyScale);
  input.fall = scaled(*fall[0], "values", energyScale);
  if (scaled(*fall[0], "index_1", timeScale) != input.slew)
    throw KitError(where + ": rise_power and fall_power have different slews");
  if (input.rise.size() != input.slew.size() || input.fall.size() != input.slew.size())
    throw KitError(where + ": input power table size does not match its index");
  return input;
}

double simpleNumber(const LibertyGroup &group, const std::string &name) {
  const std::string *text = group.attribute(name);
  if (!text) throw KitError(group.type + " has no " + name);
  char *end = nullptr;
  double value = std::strtod(text->c_str(), &end);
  if (end == text->c_str()) throw KitError(group.type + " " + name + " is not a number");
  return value;
}

}  // namespace

WrittenCell readWrittenCell(const LibertyGroup &library, const std::string &cellName) {
  KitHeader header = readHeader(library);
  double capScale = header.capacitanceScaleFarad;
  double energyScale = capScale * header.voltageScale * header.voltageScale;
  const LibertyGroup *cell = library.child("cell", cellName);
  if (!cell) throw KitError("the library has no cell " + cellName);

  WrittenCell written;
  for (const auto *leakage : cell->children("leakage_power")) {
    const std::string *when = leakage->attribute("when");
    if (!when) throw KitError(cellName + ": leakage_power without when");
    written.leakage[*when] = simpleNumber(*leakage, "value") * header.leakageScale;
  }
  for (const auto *pin : cell->children("pin")) {
    const std::string *direction = pin->attribute("direction");
    if (!direction) throw KitError(cellName + ": pin without direction");
    if (*direction == "input") {
      const std::string &name = pin->names.at(0);
      written.pins[name] = {simpleNumber(*pin, "rise_capacitance") * capScale,
                            simpleNumber(*pin, "fall_capacitance") * capScale};
      auto powers = pin->children("internal_power");
      if (powers.size() > 1) throw KitError(cellName + ": pin " + name + " has more than one internal_power");
      if (!powers.empty())
        written.inputPower[name] =
            readInputPower(*powers[0], cellName + " pin " + name, header.timeScale, energyScale);
      continue;
    }
    const std::string &output = pin->names.at(0);
    if (const std::string *capacitance = pin->attribute("capacitance")) {
      double value = 0;
      if (!libertyNumber(*capacitance, value)) throw KitError(cellName + ": pin " + output + " capacitance " + *capacitance);
      written.outputCapacitance[output] = value * capScale;
    }
    for (const auto *timing : pin->children("timing")) {
      WrittenTiming entry;
      entry.output = output;
      for (auto [name, field] : {std::pair{"related_pin", &entry.related}, std::pair{"timing_sense", &entry.sense},
                                 std::pair{"timing_type", &entry.type}}) {
        const std::string *value = timing->attribute(name);
        if (!value) throw KitError(cellName + ": a timing group of " + output + " has no " + name);
        *field = *value;
      }
      for (auto [name, table] : {std::pair{"cell_rise", &entry.cellRise}, std::pair{"cell_fall", &entry.cellFall},
                                 std::pair{"rise_transition", &entry.riseTransition},
                                 std::pair{"fall_transition", &entry.fallTransition}}) {
        auto groups = timing->children(name);
        if (groups.size() != 1) throw KitError(cellName + ": a timing group of " + output + " needs one " + name);
        *table = readTable(*groups[0], header.timeScale, capScale, header.timeScale);
      }
      written.timing.push_back(entry);
    }
    for (const auto *power : pin->children("internal_power")) {
      const std::string *related = power->attribute("related_pin");
      if (!related) throw KitError(cellName + ": internal_power without related_pin");
      // a three-state enable's energy holds one edge for each level of the data input
      if (power->attribute("when")) continue;
      auto rise = power->children("rise_power");
      auto fall = power->children("fall_power");
      if (rise.size() != 1 || fall.size() != 1) throw KitError(cellName + ": internal_power needs one of each table");
      written.risePower[*related] = readTable(*rise[0], header.timeScale, capScale, energyScale);
      written.fallPower[*related] = readTable(*fall[0], header.timeScale, capScale, energyScale);
    }
  }
  return written;
}

// WRITER

namespace {

std::string list(const std::vector<double> &values, double scale) {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : ", ") + number(value / scale);
  return "\"" + text + "\"";
}

std::string delayTemplate(const std::string &shortName) { return "ixsat_delay_" + shortName; }
std::string powerTemplate(const std::string &shortName) { return "ixsat_power_" + shortName; }
std::string inputPowerTemplate(const std::string &shortName) { return "ixsat_input_power_" + shortName; }

void writeTable(std::ostringstream &out, const std::string &name, const std::string &templ, const Table &table,
                double timeScale, double capScale, double valueScale, const std::string &indent) {
  out << indent << name << " (\"" << templ << "\") {\n";
  out << indent << "  index_1 (" << list(table.slew, timeScale) << ");\n";
  out << indent << "  index_2 (" << list(table.load, capScale) << ");\n";
  out << indent << "  values ( \\\n";
  for (size_t row = 0; row < table.slew.size(); ++row) {
    std::vector<double> line(table.values.begin() + row * table.load.size(),
                             table.values.begin() + (row + 1) * table.load.size());
    out << indent << "    " << list(line, valueScale) << (row + 1 < table.slew.size() ? ", \\\n" : " \\\n");
  }
  out << indent << "  );\n" << indent << "}\n";
}

void writeTemplate(std::ostringstream &out, const std::string &group, const std::string &name,
                   const std::vector<std::pair<std::string, std::string>> &variables) {
  out << "  " << group << " (\"" << name << "\") {\n";
  for (size_t axis = 0; axis < variables.size(); ++axis)
    out << "    variable_" << axis + 1 << " : \"" << variables[axis].first << "\";\n";
  for (size_t axis = 0; axis < variables.size(); ++axis)
    out << "    index_" << axis + 1 << " (" << variables[axis].second << ");\n";
  out << "  }\n";
}

double largestTransition(const CellLiberty &cell, const std::string &output) {
  double largest = 0;
  bool any = false;
  for (const auto &arc : cell.arcs) {
    if (arc.output != output || !arc.timing) continue;
    for (const Table *table : {&arc.riseTransition, &arc.fallTransition})
      for (double value : table->values) {
        largest = any ? std::max(largest, value) : value;
        any = true;
      }
  }
  for (const auto &arc : cell.threeState) {
    if (arc.output != output || !arc.enable) continue;
    for (const Table *table : {&arc.riseTransition, &arc.fallTransition})
      for (double value : table->values) largest = std::max(largest, value);
  }
  if (!any) throw std::invalid_argument(cell.spec.name + ": output " + output + " has no transition table");
  return largest;
}

}  // namespace

std::string whenText(const std::map<std::string, bool> &levels) {
  std::string text;
  for (const auto &[pin, level] : levels) text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
  return text;
}

std::string cellFootprint(const std::string &cellName) {
  size_t underscore = cellName.rfind('_');
  if (underscore == std::string::npos || underscore == 0 || underscore + 1 == cellName.size() ||
      cellName[underscore - 1] == '_')
    return cellName;
  for (size_t index = underscore + 1; index < cellName.size(); ++index)
    if (!std::isdigit(static_cast<unsigned char>(cellName[index]))) return cellName;
  return cellName.substr(0, underscore);
}

std::string libertyHeader(const std::string &libraryName, const Kit &kit, const std::vector<CellGrid> &grids) {
  const auto &h = kit.header;
  double timeScale = h.timeScale;
  double capScale = h.capacitanceScaleFarad;
  std::string corner = h.libraryName.substr(h.libraryName.rfind("__") + 2);

  if (grids.empty()) throw std::invalid_argument("a library needs at least one cell grid");
  double maxSlew = 0;
  for (const auto &cell : grids) {
    if (cell.grid.slew.empty() || cell.grid.load.empty())
      throw std::invalid_argument(cell.shortName + ": empty grid");
    maxSlew = std::max(maxSlew, cell.grid.slew.back());
  }

  std::ostringstream out;
  out << "library (\"" << libraryName << "\") {\n";
  out << "  define(switching_power_split_model,library,string);\n";
  out << "  technology (\"cmos\");\n";
  out << "  delay_model : \"table_lookup\";\n";
  out << "  time_unit : \"" << h.timeUnit << "\";\n";
  out << "  voltage_unit : \"" << h.voltageUnit << "\";\n";
  out << "  current_unit : \"" << h.currentUnit << "\";\n";
  out << "  leakage_power_unit : \"" << h.leakagePowerUnit << "\";\n";
  out << "  capacitive_load_unit (" << number(h.capacitanceScale) << ", \"" << h.capacitanceUnit << "\");\n";
  out << "  default_max_transition : " << number(maxSlew / timeScale) << ";\n";
  out << "  input_threshold_pct_rise : " << number(h.inputThresholdRise) << ";\n";
  out << "  input_threshold_pct_fall : " << number(h.inputThresholdFall) << ";\n";
  out << "  output_threshold_pct_rise : " << number(h.outputThresholdRise) << ";\n";
  out << "  output_threshold_pct_fall : " << number(h.outputThresholdFall) << ";\n";
  out << "  slew_lower_threshold_pct_rise : " << number(h.slewLowerRise) << ";\n";
  out << "  slew_upper_threshold_pct_rise : " << number(h.slewUpperRise) << ";\n";
  out << "  slew_lower_threshold_pct_fall : " << number(h.slewLowerFall) << ";\n";
  out << "  slew_upper_threshold_pct_fall : " << number(h.slewUpperFall) << ";\n";
  out << "  slew_derate_from_library : " << number(h.slewDerate) << ";\n";
  out << "  switching_power_split_model : \"true\";\n";
  out << "  nom_process : " << number(h.nomProcess) << ";\n";
  out << "  nom_temperature : " << number(h.nomTemperature) << ";\n";
  out << "  nom_voltage : " << number(h.nomVoltage) << ";\n";
  out << "  default_operating_conditions : \"" << corner << "\";\n";
  out << "  operating_conditions (\"" << corner << "\") {\n";
  out << "    process : " << number(h.nomProcess) << ";\n";
  out << "    temperature : " << number(h.nomTemperature) << ";\n";
  out << "    voltage : " << number(h.nomVoltage) << ";\n";
  out << "  }\n";
  for (const char *name : {"VPWR", "VPB"}) out << "  voltage_map (\"" << name << "\", " << number(h.nomVoltage) << ");\n";
  for (const char *name : {"VGND", "VNB"}) out << "  voltage_map (\"" << name << "\", 0);\n";

  // TEMPLATES
  for (const auto &cell : grids) {
    std::string slews = list(cell.grid.slew, timeScale), loads = list(cell.grid.load, capScale);
    writeTemplate(out, "lu_table_template", delayTemplate(cell.shortName),
                  {{"input_net_transition", slews}, {"total_output_net_capacitance", loads}});
    writeTemplate(out, "power_lut_template", powerTemplate(cell.shortName),
                  {{"input_transition_time", slews}, {"total_output_net_capacitance", loads}});
    writeTemplate(out, "power_lut_template", inputPowerTemplate(cell.shortName), {{"input_transition_time", slews}});
  }

  // DRIVER WAVEFORM
  const auto &wave = h.driverWaveform;
  writeTemplate(out, "lu_table_template", "ixsat_driver_waveform",
                {{"input_net_transition", list(wave.slews, 1)}, {"normalized_voltage", list(wave.voltages, 1)}});
  out << "  normalized_driver_waveform (\"ixsat_driver_waveform\") {\n";
  out << "    driver_waveform_name : \"ramp\";\n";
  out << "    index_1 (" << list(wave.slews, 1) << ");\n";
  out << "    index_2 (" << list(wave.voltages, 1) << ");\n";
  out << "    values ( \\\n";
  for (size_t row = 0; row < wave.times.size(); ++row)
    out << "      " << list(wave.times[row], 1) << (row + 1 < wave.times.size() ? ", \\\n" : " \\\n");
  out << "    );\n  }\n";
  return out.str();
}

std::string libertyCell(const Kit &kit, const CellLiberty &cell) {
  const auto &h = kit.header;
  double timeScale = h.timeScale;
  double capScale = h.capacitanceScaleFarad;
  double energyScale = capScale * h.voltageScale * h.voltageScale;
  const std::string &shortName = cell.spec.shortName;
  if (cell.grid.slew.empty() || cell.grid.load.empty()) throw std::invalid_argument(shortName + ": empty grid");

  std::ostringstream out;
  out << "  cell (\"" << cell.spec.name << "\") {\n";
  out << "    area : " << number(cell.area) << ";\n";
  out << "    cell_footprint : \"" << cellFootprint(cell.spec.name) << "\";\n";
  out << "    driver_waveform_rise : \"ramp\";\n";
  out << "    driver_waveform_fall : \"ramp\";\n";

  // LEAKAGE
  double sum = 0;
  for (const auto &state : cell.leakage) sum += state.power;
  out << "    cell_leakage_power : " << number(sum / cell.leakage.size() / h.leakageScale) << ";\n";
  for (const auto &state : cell.leakage) {
    out << "    leakage_power () {\n";
    out << "      value : " << number(state.power / h.leakageScale) << ";\n";
    out << "      when : \"" << whenText(state.levels) << "\";\n";
    out << "    }\n";
  }

  // SUPPLY PINS
  struct SupplyPin {
    const char *name, *type, *bias, *connection;
  };
  for (const auto &pin : {SupplyPin{"VGND", "primary_ground", "VNB", nullptr},
                          SupplyPin{"VNB", "pwell", nullptr, "device_layer"},
                          SupplyPin{"VPB", "nwell", nullptr, "device_layer"},
                          SupplyPin{"VPWR", "primary_power", "VPB", nullptr}}) {
    out << "    pg_pin (\"" << pin.name << "\") {\n";
    out << "      pg_type : \"" << pin.type << "\";\n";
    if (pin.bias) out << "      related_bias_pin : \"" << pin.bias << "\";\n";
    if (pin.connection) out << "      physical_connection : \"" << pin.connection << "\";\n";
    out << "      voltage_name : \"" << pin.name << "\";\n";
    out << "    }\n";
  }

  // INPUTS
  for (const auto &pin : cell.spec.inputs) {
    const auto &cap = cell.pins.at(pin);
    out << "    pin (\"" << pin << "\") {\n";
    out << "      direction : \"input\";\n";
    out << "      capacitance : " << number(0.5 * (cap.rise + cap.fall) / capScale) << ";\n";
    out << "      rise_capacitance : " << number(cap.rise / capScale) << ";\n";
    out << "      fall_capacitance : " << number(cap.fall / capScale) << ";\n";
    out << "      max_transition : " << number(cell.grid.slew.back() / timeScale) << ";\n";
    out << "      related_power_pin : \"VPWR\";\n";
    out << "      related_ground_pin : \"VGND\";\n";
    auto power = cell.inputPower.find(pin);
    if (power != cell.inputPower.end()) {
      const auto &input = power->second;
      if (input.slew.empty() || input.rise.size() != input.slew.size() || input.fall.size() != input.slew.size())
        throw std::invalid_argument(cell.spec.name + " pin " + pin + ": input power needs one entry per slew");
      out << "      internal_power () {\n";
      for (auto [name, values] : {std::pair{"rise_power", &input.rise}, std::pair{"fall_power", &input.fall}}) {
        out << "        " << name << " (\"" << inputPowerTemplate(shortName) << "\") {\n";
        out << "          index_1 (" << list(input.slew, timeScale) << ");\n";
        out << "          values (" << list(*values, energyScale) << ");\n";
        out << "        }\n";
      }
      out << "      }\n";
    }
    out << "    }\n";
  }
  for (const auto &entry : cell.inputPower)
    if (std::find(cell.spec.inputs.begin(), cell.spec.inputs.end(), entry.first) == cell.spec.inputs.end())
      throw std::invalid_argument(cell.spec.name + ": input power for " + entry.first + ", which is not an input");

  // OUTPUTS
  for (const auto &output : cell.spec.outputs) {
    out << "    pin (\"" << output.name << "\") {\n";
    out << "      direction : \"output\";\n";
    out << "      function : \"" << output.function.text() << "\";\n";
    if (!output.threeState.empty()) {
      out << "      three_state : \"" << output.threeState << "\";\n";
      // The mean alone, because the deck capacitor of both edges is the index less the mean, and
      // OpenSTA would add a rise or fall capacitance to the net instead.
      const auto &cap = cell.outputPins.at(output.name);
      out << "      capacitance : " << number(0.5 * (cap.rise + cap.fall) / capScale) << ";\n";
    }
    out << "      max_capacitance : " << number(cell.grid.load.back() / capScale) << ";\n";
    out << "      max_transition : " << number(largestTransition(cell, output.name) / timeScale) << ";\n";
    out << "      power_down_function : \"(!VPWR + VGND)\";\n";
    out << "      related_power_pin : \"VPWR\";\n";
    out << "      related_ground_pin : \"VGND\";\n";
    auto timing = [&](const std::string &related, Sense sense, const char *type, const Table &cellRise,
                      const Table &riseTransition, const Table &cellFall, const Table &fallTransition) {
      out << "      timing () {\n";
      out << "        related_pin : \"" << related << "\";\n";
      out << "        timing_sense : \"" << senseName(sense) << "\";\n";
      out << "        timing_type : \"" << type << "\";\n";
      std::string delay = delayTemplate(shortName);
      writeTable(out, "cell_rise", delay, cellRise, timeScale, capScale, timeScale, "        ");
      writeTable(out, "rise_transition", delay, riseTransition, timeScale, capScale, timeScale, "        ");
      writeTable(out, "cell_fall", delay, cellFall, timeScale, capScale, timeScale, "        ");
      writeTable(out, "fall_transition", delay, fallTransition, timeScale, capScale, timeScale, "        ");
      out << "      }\n";
    };
    for (const auto &arc : cell.arcs)
      if (arc.output == output.name && arc.timing)
        timing(arc.related, arc.sense, "combinational", arc.cellRise, arc.riseTransition, arc.cellFall,
               arc.fallTransition);
    for (const auto &arc : cell.threeState)
      if (arc.output == output.name)
        timing(arc.related, arc.sense, arc.enable ? "three_state_enable" : "three_state_disable", arc.cellRise,
               arc.riseTransition, arc.cellFall, arc.fallTransition);
    for (const auto &arc : cell.threeState) {
      if (arc.output != output.name || !arc.enable) continue;
      std::string power = powerTemplate(shortName);
      for (bool rises : {true, false}) {
        out << "      internal_power () {\n";
        out << "        related_pin : \"" << arc.related << "\";\n";
        out << "        when : \"" << (rises ? arc.riseWhen : arc.fallWhen) << "\";\n";
        writeTable(out, rises ? "rise_power" : "fall_power", power, rises ? arc.risePower : arc.fallPower, timeScale,
                   capScale, energyScale, "        ");
        out << "      }\n";
      }
    }
    for (const auto &arc : cell.arcs) {
      if (arc.output != output.name || !arc.power) continue;
      out << "      internal_power () {\n";
      out << "        related_pin : \"" << arc.related << "\";\n";
      std::string power = powerTemplate(shortName);
      writeTable(out, "rise_power", power, arc.risePower, timeScale, capScale, energyScale, "        ");
      writeTable(out, "fall_power", power, arc.fallPower, timeScale, capScale, energyScale, "        ");
      out << "      }\n";
    }
    out << "    }\n";
  }
  out << "  }\n";
  return out.str();
}

std::string writeLiberty(const std::string &libraryName, const Kit &kit, const std::vector<CellLiberty> &cells,
                         const std::string &command) {
  std::vector<CellGrid> grids;
  for (const auto &cell : cells) grids.push_back({cell.spec.shortName, cell.grid});

  std::ostringstream out;
  out << "/* Generated by ixsat from its own ngspice runs: " << command << " */\n";
  out << libertyHeader(libraryName, kit, grids);
  for (const auto &cell : cells) out << libertyCellGroup(kit, cell);
  out << "}\n";
  return out.str();
}

// ASSEMBLY

namespace {

struct Token {
  enum Kind { Word, Quoted, Mark } kind = Word;
  std::string text;   // the word, the string inside its quotes, or the mark
  size_t begin = 0, end = 0;
  int line = 1;

  bool is(char mark) const { return kind == Mark && text[0] == mark; }
  bool isWord(const char *word) const { return kind == Word && text == word; }
};

[[noreturn]] void refuse(const std::string &source, int line, const std::string &message) {
  throw KitError(source + ":" + std::to_string(line) + ": " + message);
}

bool blankCharacter(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }

// Comments and backslash continuations are stepped over, so a brace in a comment or a string
// never counts. Strings end on their line, as the kit's reader has them.
std::vector<Token> libertyTokens(const std::string &text, const std::string &source) {
  const std::string marks = "{}();:,";
  std::vector<Token> tokens;
  size_t at = 0;
  int line = 1;
  while (at < text.size()) {
    char c = text[at];
    if (c == '\n') {
      ++line;
      ++at;
      continue;
    }
    if (blankCharacter(c) || c == '\\') {
      ++at;
      continue;
    }
    if (text.compare(at, 2, "/*") == 0) {
      size_t close = text.find("*/", at + 2);
      if (close == std::string::npos) refuse(source, line, "comment is not closed");
      line += static_cast<int>(std::count(text.begin() + at, text.begin() + close, '\n'));
      at = close + 2;
      continue;
    }

    Token token;
    token.begin = at;
    token.line = line;
    if (c == '"') {
      size_t end = at + 1;
      while (end < text.size() && text[end] != '"') {
        if (text[end] == '\n') refuse(source, token.line, "string is not closed");
        if (text[end] == '\\') {
          size_t next = end + 1;
          while (next < text.size() && (text[next] == ' ' || text[next] == '\t' || text[next] == '\r')) ++next;
          if (next < text.size() && text[next] == '\n') {
            ++line;
            end = next + 1;
            continue;
          }
          ++end;
        }
        ++end;
      }
      if (end >= text.size()) refuse(source, token.line, "string is not closed");
      token.kind = Token::Quoted;
      token.text = text.substr(at + 1, end - at - 1);
      token.end = end + 1;
    } else if (marks.find(c) != std::string::npos) {
      token.kind = Token::Mark;
      token.text = std::string(1, c);
      token.end = at + 1;
    } else {
      size_t end = at;
      while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) &&
             marks.find(text[end]) == std::string::npos && text[end] != '"' && text.compare(end, 2, "/*") != 0)
        ++end;
      token.text = text.substr(at, end - at);
      token.end = end;
    }
    tokens.push_back(token);
    at = token.end;
  }
  return tokens;
}

// Just past the newline that ends the line at from, if only blanks stand before it.
size_t pastLineEnd(const std::string &text, size_t from) {
  for (size_t at = from; at < text.size(); ++at) {
    if (text[at] == '\n') return at + 1;
    if (!blankCharacter(text[at])) return std::string::npos;
  }
  return std::string::npos;
}

bool blank(const std::string &text, size_t begin, size_t end) {
  for (size_t at = begin; at < end; ++at)
    if (!std::isspace(static_cast<unsigned char>(text[at]))) return false;
  return true;
}

// Where the header goes on below its first line, if that line is the comment naming the command.
size_t belowCommentLine(const std::string &header) {
  size_t end = header.find('\n');
  if (end == std::string::npos || header.compare(0, 2, "/*") != 0) return 0;
  std::string first = header.substr(0, end);
  if (!first.empty() && first.back() == '\r') first.pop_back();
  return first.size() >= 4 && first.compare(first.size() - 2, 2, "*/") == 0 ? end + 1 : 0;
}

std::string lineFrom(const std::string &text, size_t begin) {
  if (begin >= text.size()) return "the end of the header";
  size_t end = text.find('\n', begin);
  return "\"" + text.substr(begin, end == std::string::npos ? std::string::npos : end - begin) + "\"";
}

void compareHeaders(const std::string &fresh, const std::string &committed, const std::string &path) {
  size_t start = belowCommentLine(committed);
  std::string below = committed.substr(start);
  if (below == fresh) return;

  size_t common = std::min(below.size(), fresh.size());
  size_t differs = std::mismatch(below.begin(), below.begin() + common, fresh.begin()).first - below.begin();
  size_t newline = differs ? below.rfind('\n', differs - 1) : std::string::npos;
  size_t lineBegin = newline == std::string::npos ? 0 : newline + 1;
  int line = static_cast<int>(std::count(below.begin(), below.begin() + lineBegin, '\n')) + (start ? 2 : 1);
  throw KitError(path + ":" + std::to_string(line) + ": the header differs from the fresh one, which has " +
                 lineFrom(fresh, lineBegin) + " where this file has " + lineFrom(below, lineBegin));
}

}  // namespace

std::string libertyCellGroup(const Kit &kit, const CellLiberty &cell) { return "\n" + libertyCell(kit, cell); }

LibertySections splitLiberty(const std::string &text, const std::string &source) {
  auto tokens = libertyTokens(text, source);
  int lastLine = 1 + static_cast<int>(std::count(text.begin(), text.end(), '\n'));

  // LIBRARY GROUP
  if (tokens.empty() || !tokens[0].isWord("library"))
    refuse(source, tokens.empty() ? lastLine : tokens[0].line, "does not begin with a library group");
  size_t open = 0;
  while (open < tokens.size() && !tokens[open].is('{')) {
    if (tokens[open].is(';') || tokens[open].is('}'))
      refuse(source, tokens[open].line, "does not begin with a library group");
    ++open;
  }
  if (open == tokens.size()) refuse(source, lastLine, "the library group never opens");

  // CELL GROUPS
  LibertySections sections;
  std::map<std::string, int> cellLines;
  bool inCells = false;
  std::string cellName;   // of the cell group being read
  size_t cellBegin = 0;
  size_t itemEnd = pastLineEnd(text, tokens[open].end);   // where the next library-level item may begin
  size_t statement = open + 1;                            // first token of the library-level statement
  int depth = 1;

  for (size_t index = open + 1; index < tokens.size(); ++index) {
    const Token &token = tokens[index];
    if (depth > 1) {
      if (token.is('{')) ++depth;
      if (!token.is('}') || --depth > 1) continue;
      itemEnd = pastLineEnd(text, token.end);
      statement = index + 1;
      if (cellName.empty()) continue;
      if (itemEnd == std::string::npos) {
        if (index + 1 == tokens.size()) refuse(source, lastLine, "the library group has no closing brace");
        refuse(source, token.line, "cell " + cellName + " does not end its line at its closing brace");
      }
      sections.cells.emplace_back(cellName, text.substr(cellBegin, itemEnd - cellBegin));
      cellName.clear();
      continue;
    }

    if (token.is('{')) {
      depth = 2;
      size_t length = index - statement;
      bool cell = length >= 4 && tokens[index - 4].isWord("cell") && tokens[index - 3].is('(') &&
                  tokens[index - 2].kind != Token::Mark && tokens[index - 1].is(')');
      bool startsCell = length > 0 && tokens[statement].isWord("cell");
      if ((cell || startsCell) && !(cell && length == 4))
        refuse(source, token.line, "cannot delimit the cell group that opens here");
      if (!cell) {
        if (inCells)
          refuse(source, token.line,
                 "a " + (length ? tokens[statement].text : std::string("nameless")) + " group follows the cell groups");
        continue;
      }

      const Token &first = tokens[statement];
      std::string name = tokens[index - 2].text;
      if (itemEnd == std::string::npos || !blank(text, itemEnd, first.begin))
        refuse(source, first.line, "cell " + name + " does not begin on a line of its own");
      auto seen = cellLines.find(name);
      if (seen != cellLines.end())
        refuse(source, first.line, "cell " + name + " is written twice, first at line " + std::to_string(seen->second));
      cellLines[name] = first.line;
      if (!inCells) sections.header = text.substr(0, itemEnd);
      inCells = true;
      cellName = name;
      cellBegin = itemEnd;
      continue;
    }

    if (token.is(';')) {
      if (inCells) refuse(source, token.line, "a library attribute follows the cell groups");
      itemEnd = pastLineEnd(text, token.end);
      statement = index + 1;
      continue;
    }

    if (token.is('}')) {
      if (statement != index)
        refuse(source, tokens[statement].line, "the statement before the library's closing brace is not finished");
      if (itemEnd == std::string::npos || !blank(text, itemEnd, token.begin))
        refuse(source, token.line, "the library's closing brace does not stand on a line of its own");
      if (index + 1 != tokens.size() || !blank(text, token.end, text.size()))
        refuse(source, token.line, "text follows the library's closing brace");
      if (!inCells) sections.header = text.substr(0, itemEnd);
      sections.closing = text.substr(itemEnd);
      return sections;
    }
  }

  if (!cellName.empty())
    refuse(source, lastLine,
           "ends inside cell " + cellName + ", which opens at line " + std::to_string(cellLines.at(cellName)) +
               ", so the file is cut short or a brace is missing");
  refuse(source, lastLine, "the library group has no closing brace");
}

std::string assembleLiberty(const std::string &header, const std::map<std::string, std::string> &fresh,
                            const std::string &committed, const std::string &committedPath,
                            const std::vector<std::string> &order, const std::string &command) {
  return assembleLiberty(header, fresh, splitLiberty(committed, committedPath), committedPath, order, command);
}

std::string assembleLiberty(const std::string &header, const std::map<std::string, std::string> &fresh,
                            const LibertySections &committed, const std::string &committedPath,
                            const std::vector<std::string> &order, const std::string &command) {
  for (const auto *text : {&command, &committedPath})
    if (text->find("*/") != std::string::npos)
      throw KitError("'" + *text + "' would close the first comment line of the library");
  compareHeaders(header, committed.header, committedPath);

  std::map<std::string, const std::string *> copied;
  for (const auto &[name, group] : committed.cells) copied[name] = &group;

  std::ostringstream out;
  out << "/* Assembled by ixsat from fresh cell groups and from " << committedPath << ": " << command << " */\n";
  out << header;
  std::set<std::string> placed;
  for (const auto &name : order) {
    if (!placed.insert(name).second) throw KitError(name + " is named twice in the order of cells");
    auto freshGroup = fresh.find(name);
    auto copiedGroup = copied.find(name);
    bool isFresh = freshGroup != fresh.end(), isCopied = copiedGroup != copied.end();
    if (isFresh && isCopied)
      throw KitError(name + " is fresh and also in " + committedPath + ", and a sample cell must come from the fresh run");
    if (!isFresh && !isCopied) throw KitError(name + " is neither fresh nor in " + committedPath);
    out << (isFresh ? freshGroup->second : *copiedGroup->second);
  }
  for (const auto &entry : fresh)
    if (!placed.count(entry.first)) throw KitError("fresh cell " + entry.first + " is not in the order of cells");
  for (const auto &entry : copied)
    if (!placed.count(entry.first))
      throw KitError(committedPath + " holds " + entry.first + ", which is not in the order of cells");
  out << committed.closing;
  return out.str();
}

}  // namespace ixsat
