#include "crosscheck.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>

#include "files.h"
#include "liberty_writer.h"
#include "params.h"
#include "points.h"
#include "session.h"

namespace ixsat {

bool stepConverged(double coarse, double fine, const ConvergenceRule &rule) {
  if (!std::isfinite(coarse) || !std::isfinite(fine)) return false;
  return std::fabs(coarse - fine) <= std::max(rule.percent / 100 * std::fabs(fine), rule.floor);
}

bool withinPercent(double value, double reference, double percent) {
  if (!std::isfinite(value) || !std::isfinite(reference) || reference == 0) return false;
  return std::fabs(value - reference) <= percent / 100 * std::fabs(reference);
}

double quasiStaticCharge(const std::vector<double> &sweep, double vdd, double ramp) {
  if (sweep.size() < 2 || !(vdd > 0) || !(ramp >= 0)) throw std::invalid_argument("a quasi-static charge needs a sweep");
  double step = vdd / static_cast<double>(sweep.size() - 1), integral = 0;
  for (size_t k = 0; k + 1 < sweep.size(); ++k) integral += 0.5 * (sweep[k] + sweep[k + 1]) * step;
  return ramp / vdd * integral;
}

bool peakWithinDc(double peak, double dcPeak) { return dcPeak > 0 && peak >= 0.5 * dcPeak && peak <= dcPeak; }

std::vector<CheckRow> convergenceRows(const std::string &cell, const std::vector<Record> &coarse,
                                      const std::vector<Record> &fine, const ConvergenceRule &rule) {
  std::map<std::string, const Record *> byPlace;
  auto place = [](const Record &record) {
    const auto &p = record.point;
    char buffer[160];
    std::snprintf(buffer, sizeof buffer, "%s-%s state %zu, slew %.4g ps, load %.4g fF", p.related.c_str(),
                  p.output.c_str(), p.state, p.slew * 1e12, p.load * 1e15);
    return std::string(buffer);
  };
  for (const auto &record : fine) byPlace[place(record)] = &record;

  std::vector<CheckRow> rows;
  for (const auto &record : coarse) {
    auto found = byPlace.find(place(record));
    if (found == byPlace.end()) throw RecordError(cell + ": no half-step record for " + place(record));
    bool risesFirst = record.point.outputRisesFirst;
    for (const char *field : {"d_r", "d_f", "s_r", "s_f"}) {
      bool firstEdge = field[2] == 'r';
      bool outputRises = firstEdge == risesFirst;
      CheckRow row;
      row.cell = cell;
      row.what = std::string(field[0] == 'd' ? "delay" : "transition") + (outputRises ? " rise" : " fall");
      row.where = place(record);
      row.value = record.field(field);
      row.reference = found->second->field(field);
      row.unit = "ps";
      row.pass = stepConverged(row.value, row.reference, rule);
      rows.push_back(row);
    }
  }
  return rows;
}

std::vector<CheckRow> crowbarRailRows(const std::string &cell, const Record &record, const Record &reference) {
  const Point &p = record.point, &q = reference.point;
  if (p.kind != PointKind::Transition || q.kind != PointKind::Transition)
    throw RecordError(cell + ": the crowbar against the rail takes transition records, not " + p.id + " and " + q.id);
  if (p.id == q.id || p.related != q.related || p.output != q.output || p.levels != q.levels ||
      std::fabs(p.vdd - q.vdd) > 1e-9 * p.vdd || p.outputRisesFirst != q.outputRisesFirst)
    throw RecordError(cell + ": " + q.id + " is not another point of the arc, state and supply of " + p.id);
  std::vector<CheckRow> rows;
  for (bool first : {true, false}) {
    bool rises = first == p.outputRisesFirst;
    const char *half = first ? "_r" : "_f";
    // the charge the rail delivers over the edge: VPWR's current is negative while it delivers
    auto rail = [&](const Record &r) {
      return rises ? r.field(std::string("qg") + half) : -r.field(std::string("q") + half);
    };
    double state = rail(reference) - reference.field(std::string("qc") + half);
    double expected = p.vdd * (rail(record) - state), value = p.vdd * record.field(std::string("qc") + half);
    bool pass = std::isfinite(expected) && std::isfinite(value) &&
                std::fabs(value - expected) <= std::max(0.10 * std::fabs(expected), 2e-15);
    char where[160];
    std::snprintf(where, sizeof where, "%s-%s at %s, %.4g ps, %.4g fF, %.3g V; state charge from %s", p.related.c_str(),
                  p.output.c_str(), SideState{p.levels}.label().c_str(), p.slew * 1e12, p.load * 1e15, p.vdd,
                  q.id.c_str());
    rows.push_back({cell, std::string("crowbar energy, ") + (rises ? "rising output, against VGND" : "falling output, against VPWR") +
                              " less the state charge (10% or 2 fJ)",
                    where, expected, value, "fJ", pass, ""});
  }
  return rows;
}

std::string checkTable(const std::vector<CheckRow> &rows) {
  std::ostringstream text;
  text << "| cell | figure | point | reference | value | difference | pass |\n";
  text << "|---|---|---|---|---|---|---|\n";
  for (const auto &row : rows) {
    double scale = row.unit == "ps" || row.unit == "pW" ? 1e12 : row.unit == "uA" ? 1e6 : row.unit == "V" ? 1 : 1e15;
    char buffer[320];
    double percent = row.reference != 0 ? 100 * (row.value - row.reference) / std::fabs(row.reference) : NAN;
    std::snprintf(buffer, sizeof buffer, "| %s | %s | %s | %.4f %s | %.4f %s | %+.3f%% | %s |\n", row.cell.c_str(),
                  row.what.c_str(), row.where.c_str(), row.reference * scale, row.unit.c_str(), row.value * scale,
                  row.unit.c_str(), percent,
                  row.pass ? "yes" : row.listed.empty() ? "NO" : ("NO, listed as " + row.listed).c_str());
    text << buffer;
  }
  return text.str();
}

Crossover crossover(const Network &pullDownNetwork, const Network &pullUpNetwork, double vdd) {
  Crossover result;
  auto difference = [&](double level) {
    return saturationCurrent(pullDownNetwork, level - pullDownNetwork.vth) -
           saturationCurrent(pullUpNetwork, vdd - level + pullUpNetwork.vth);
  };
  double low = pullDownNetwork.vth, high = vdd + pullUpNetwork.vth;
  if (!(low > 0) || !(pullUpNetwork.vth < 0) || !(high > low)) return result;
  for (int i = 0; i < 200; ++i) {
    double middle = 0.5 * (low + high);
    (difference(middle) < 0 ? low : high) = middle;
  }
  result.level = 0.5 * (low + high);
  result.current = saturationCurrent(pullDownNetwork, result.level - pullDownNetwork.vth);
  result.found = result.current > 0;
  return result;
}

Crossover sweepPeak(const std::vector<double> &sweep, double vdd) {
  if (sweep.size() < 2 || !(vdd > 0)) throw std::invalid_argument("a sweep's peak needs a sweep of two levels");
  size_t at = 0;
  for (size_t k = 0; k < sweep.size(); ++k) {
    if (!std::isfinite(sweep[k])) throw std::invalid_argument("a sweep's current is not a number");
    if (sweep[k] > sweep[at]) at = k;
  }
  return {true, vdd * static_cast<double>(at) / static_cast<double>(sweep.size() - 1), sweep[at]};
}

bool crossoverLevelWithin(const Crossover &core, const Crossover &sweep, double vdd, const CrossoverRule &rule) {
  return core.found && sweep.found && std::isfinite(core.level) && std::isfinite(sweep.level) &&
         std::fabs(core.level - sweep.level) <= rule.levelShare * vdd;
}

std::map<std::string, double> parseHandLog(const std::string &text, const std::string &source) {
  std::map<std::string, double> values;
  std::istringstream lines(text);
  std::string line;
  int found = 0, number = 0;
  while (std::getline(lines, line)) {
    ++number;
    std::string where = source + ":" + std::to_string(number);
    if (isFailureLine(line)) throw RecordError(where + ": ngspice reports a failure: " + line);
    if (line.rfind("hand ", 0) != 0) continue;
    if (++found > 1) throw RecordError(where + ": a second line of measures");
    std::istringstream words(line.substr(5));
    std::string word;
    while (words >> word) {
      auto equals = word.find('=');
      double value = 0;
      if (equals == std::string::npos || equals == 0 || !parseNumber(word.substr(equals + 1), value))
        throw RecordError(where + ": " + word + " is no measure with a number");
      if (!values.emplace(word.substr(0, equals), value).second)
        throw RecordError(where + ": " + word.substr(0, equals) + " is given twice");
    }
  }
  if (found == 0) throw RecordError(source + ": no line of measures, so the hand deck did not finish");
  return values;
}

std::vector<CheckRow> enableRows(const std::string &cell, const std::vector<Record> &records,
                                 const std::string &output, const std::map<std::string, double> &hand,
                                 double referenceDelay, double referenceTransition, const EnableCheckRule &rule) {
  std::vector<const Record *> falls;
  for (const auto &record : records)
    if (record.point.kind == PointKind::Enable && record.point.output == output && !record.point.outputRisesFirst)
      falls.push_back(&record);
  if (falls.size() < 2) throw RecordError(cell + ": the enable check needs two falling enables of " + output);
  for (const auto *record : falls)
    if (std::fabs(record->point.slew - falls.front()->point.slew) > 1e-6 * falls.front()->point.slew)
      throw RecordError(cell + ": the falling enables of " + output + " are not at one slew");
  std::sort(falls.begin(), falls.end(),
            [](const Record *a, const Record *b) { return a->point.deckLoad < b->point.deckLoad; });
  const Record &small = *falls[0], &next = *falls[1];
  auto measure = [&](const char *name) {
    auto found = hand.find(name);
    if (found == hand.end()) throw RecordError(cell + ": the hand deck gives no " + name);
    return found->second;
  };
  auto place = [](const Record &record) {
    char buffer[120];
    std::snprintf(buffer, sizeof buffer, "slew %.4g ps, deck capacitor %.4g fF", record.point.slew * 1e12,
                  record.point.deckLoad * 1e15);
    return std::string(buffer);
  };

  std::vector<CheckRow> rows;
  auto row = [&](const std::string &what, const std::string &where, double reference, double value, const char *unit,
                 bool pass) { rows.push_back({cell, what, where, reference, value, unit, pass, ""}); };
  row("fall transition at the next deck capacitor", place(next), small.field("s"), next.field("s"), "ps",
      withinPercent(next.field("s"), small.field("s"), rule.stepPercent));
  double vdd = small.point.vdd;
  for (const Record *record : {&small, &next}) {
    double begins = record->field("vz0");
    row("output where the edge begins", place(*record), vdd, begins, "V",
        std::fabs(begins - vdd) <= rule.railFraction * vdd);
  }
  row("delay against the hand deck", place(small), measure("d"), small.field("d"), "ps",
      stepConverged(small.field("d"), measure("d"), rule.hand));
  row("transition against the hand deck", place(small), measure("s"), small.field("s"), "ps",
      stepConverged(small.field("s"), measure("s"), rule.hand));
  row("hand deck's output where the edge begins", "hand deck", vdd, measure("vz0"), "V",
      std::fabs(measure("vz0") - vdd) <= rule.railFraction * vdd);
  row("delay against the first DC-state run", place(small), referenceDelay, small.field("d"), "ps",
      withinPercent(small.field("d"), referenceDelay, rule.referencePercent));
  row("transition against the first DC-state run", place(small), referenceTransition, small.field("s"), "ps",
      withinPercent(small.field("s"), referenceTransition, rule.referencePercent));
  return rows;
}

CrosscheckResult crosscheckCell(const Kit &kit, const CellSpec &cell, const DeckSettings &settings,
                                const std::vector<Record> &records, const std::vector<Record> &parked,
                                const Grid &grid, const std::vector<PendingRow> &pending,
                                const CrosscheckPlaces &where) {
  auto near = [](double a, double b) { return std::abs(a - b) <= 1e-6 * std::max(std::abs(a), std::abs(b)); };
  auto mainRecord = [&](const Point &point) -> const Record & {
    for (const auto &record : records) {
      const auto &p = record.point;
      if (p.kind == PointKind::Transition && p.related == point.related && p.output == point.output &&
          p.state == point.state && near(p.slew, point.slew) && near(p.load, point.load))
        return record;
    }
    throw RecordError(cell.shortName + ": no record at " + point.id);
  };

  // step halving at the table corners, and a ten times longer window at the largest load
  double vdd = kit.header.nomVoltage * kit.header.voltageScale;
  std::vector<double> slews = {grid.slew.front(), grid.slew.back()};
  std::vector<double> loads = {grid.load.front(), grid.load.back()};
  auto coarse = sweepPoints(cell, slews, loads, vdd, "c", 0);
  auto fine = sweepPoints(cell, slews, loads, vdd, "h", 0);
  auto longWindow = sweepPoints(cell, {grid.slew.front()}, {grid.load.back()}, vdd, "w", 0);
  std::vector<Point> points;
  for (auto *set : {&coarse, &fine, &longWindow}) {
    for (auto &point : *set) {
      const Record &earlier = mainRecord(point);
      point.neighbour.clear();
      point.stretch = 1;
      point.expectLow = std::min(earlier.field("s_r"), earlier.field("s_f"));
      point.expectHigh = std::max(earlier.field("s_r"), earlier.field("s_f"));
      point.expectDelay = std::max(earlier.field("d_r"), earlier.field("d_f"));
      if (set == &fine) point.stepScale = 2;
      if (set == &longWindow) point.windowScale = 10;
      points.push_back(point);
    }
  }
  auto stillLong = inputEnergyPoints(cell, {grid.slew.front()}, grid.load.front(), vdd, "x");
  for (auto &point : stillLong) {
    point.windowScale = 10;
    points.push_back(point);
  }
  auto stillFine = inputEnergyPoints(cell, {grid.slew.front()}, grid.load.front(), vdd, "y");
  for (auto &point : stillFine) {
    point.stepScale = 2;
    points.push_back(point);
  }
  const std::string &cache = where.cache, &run = where.run;
  std::string netlist = settings.netlistPath, models = settings.modelLibrary;
  auto deck = buildDeck(readFile(where.decks + "/comb.sp"), kit, cell, points, settings);
  auto arcResult = runSession(deck, points, kit, netlist, models, run + "/arcs", cache);

  std::vector<Record> coarseRecords, fineRecords, longRecords, stillLongRecords, stillFineRecords;
  for (const auto &record : arcResult.records) {
    char prefix = record.point.id[0];
    (prefix == 'c'   ? coarseRecords
     : prefix == 'h' ? fineRecords
     : prefix == 'x' ? stillLongRecords
     : prefix == 'y' ? stillFineRecords
                     : longRecords)
        .push_back(record);
  }
  auto convergence = convergenceRows(cell.shortName, coarseRecords, fineRecords);

  // the written figures, read back from the library
  const std::string &libraryPath = where.liberty;
  auto written = readWrittenCell(readLibertyFile(libraryPath), cell.name);

  std::vector<CheckRow> energy;
  for (const auto &arc : cell.combinationalArcs()) {
    std::vector<const Record *> states;
    for (const auto &record : longRecords)
      if (record.point.related == arc.related && record.point.output == arc.output) states.push_back(&record);
    if (states.empty()) throw RecordError(arc.related + "-" + arc.output + ": no long-window record");
    auto edgeEnergy = [&](const Record &from, bool first) {
      return internalEnergy(from, first, leakageCurrent(records, levelsAfter(from.point, first), from.point.vdd));
    };
    // each edge from its slowest side state, as the table was written
    auto slowest = [&](bool rises) {
      std::vector<double> delays;
      for (const auto *record : states) {
        bool first = record->point.outputRisesFirst == rises;
        delays.push_back(mainRecord(record->point).field(first ? "d_r" : "d_f"));
      }
      const Record *record = states[slowestState(delays)];
      return edgeEnergy(*record, record->point.outputRisesFirst == rises);
    };
    if (!written.risePower.count(arc.related)) throw RecordError(libraryPath + ": no internal_power from " + arc.related);
    double slew = grid.slew.front(), load = grid.load.back();
    double rise = written.risePower.at(arc.related).interpolate(slew, load);
    double fall = written.fallPower.at(arc.related).interpolate(slew, load);
    std::string where = arc.related + "-" + arc.output + ", smallest slew, largest load";
    auto row = [&](const std::string &what, double value, double reference) {
      CheckRow entry{cell.shortName, what, where, reference, value, "fJ", withinPercent(value, reference, 10), ""};
      energy.push_back(entry);
    };
    row("internal energy rise plus fall, window x10", rise + fall, slowest(true) + slowest(false));
    row("internal energy rise, window x10", rise, slowest(true));
    row("internal energy fall, window x10", fall, slowest(false));
  }

  // input pins: the mean over the still states, as written
  for (const auto &state : stillStates(cell))
    if (!written.inputPower.count(state.pin))
      throw RecordError(libraryPath + ": no input internal_power on " + cell.shortName + " pin " + state.pin);
  for (const auto &[pin, writtenPower] : written.inputPower) {
    if (writtenPower.slew.empty() || std::abs(writtenPower.slew.front() - grid.slew.front()) > 1e-6 * grid.slew.front())
      throw RecordError(libraryPath + ": input power of " + pin + " does not start at the grid's smallest slew");
    auto mean = [&](const std::vector<Record> &set, bool rise) {
      double sum = 0;
      int states = 0;
      for (const auto &record : set) {
        if (record.point.related != pin) continue;
        const Point &p = record.point;
        sum += inputEdgeEnergy(record, rise, leakageCurrent(records, levelsAfter(p, rise), p.vdd));
        ++states;
      }
      if (!states) throw RecordError(cell.shortName + ": no second input-energy record of " + pin);
      return sum / states;
    };
    std::string where = "pin " + pin + ", smallest slew, output still";
    auto row = [&](const std::string &what, double value, double reference, const std::string &listed) {
      CheckRow entry{cell.shortName, what, where, reference, value, "fJ", withinPercent(value, reference, 10), ""};
      if (!entry.pass) entry.listed = listed;
      energy.push_back(entry);
    };
    row("input internal energy rise, half step", writtenPower.rise.front(), mean(stillFineRecords, true), "");
    row("input internal energy fall, half step", writtenPower.fall.front(), mean(stillFineRecords, false), "");
    // a stack node charges in subthreshold after the edge, so this energy grows with the log of
    // the window and the row is a known miss while its pending row stands
    std::string windowRow = "spec:power:input_energy_window";
    std::string listed = hasRow(pending, windowRow) ? windowRow : "";
    row("input internal energy rise, window x10", writtenPower.rise.front(), mean(stillLongRecords, true), listed);
    row("input internal energy fall, window x10", writtenPower.fall.front(), mean(stillLongRecords, false), listed);
  }

  // pin capacitance from a straight ramp in a deck of its own
  auto place = capacitancePoint(kitGrid(kit, cell, grid.ownCapacitance));
  std::vector<Point> pinPoints;
  for (const auto &entry : arcStates(cell)) {
    Point point;
    point.kind = PointKind::PinCharge;
    point.id = "q" + std::to_string(pinPoints.size());
    point.related = entry.arc.related;
    point.output = entry.arc.output;
    point.state = entry.state;
    point.levels = entry.arc.states[entry.state].levels;
    point.vdd = vdd;
    point.slew = place.slew;
    point.load = point.deckLoad = place.load;
    if (!written.pins.count(point.related)) throw RecordError(libraryPath + ": no capacitance of " + point.related);
    pinPoints.push_back(point);
  }
  auto pinDeck = buildPinDeck(readFile(where.decks + "/pincap.sp"), kit, cell, pinPoints, settings);
  auto pinResult = runSession(pinDeck, pinPoints, kit, netlist, models, run + "/pins", cache);
  std::vector<CheckRow> capacitance;
  for (const auto &pin : cell.inputs) {
    double rise = 0, fall = 0;
    bool any = false;
    for (const auto &record : pinResult.records) {
      if (record.point.related != pin) continue;
      rise = std::max(rise, -record.field("q_r") / vdd);
      fall = std::max(fall, record.field("q_f") / vdd);
      any = true;
    }
    if (!any) continue;
    char where[96];
    std::snprintf(where, sizeof where, "straight ramp of %.4g ps, load %.4g fF", place.slew * 1e12, place.load * 1e15);
    capacitance.push_back({cell.shortName, "capacitance " + pin + " rise", where, rise, written.pins.at(pin).rise,
                           "fF", withinPercent(written.pins.at(pin).rise, rise, 10), ""});
    capacitance.push_back({cell.shortName, "capacitance " + pin + " fall", where, fall, written.pins.at(pin).fall,
                           "fF", withinPercent(written.pins.at(pin).fall, fall, 10), ""});
  }

  // leakage reached by a DC sweep of VPWR instead of an operating point
  auto sweeps = leakagePoints(cell, vdd);
  for (auto &point : sweeps) {
    point.id = "s" + point.id;
    point.sweepSupply = true;
  }
  auto sweepDeck = buildDeck(readFile(where.decks + "/comb.sp"), kit, cell, sweeps, settings);
  auto sweepResult = runSession(sweepDeck, sweeps, kit, netlist, models, run + "/leakage", cache);
  std::vector<CheckRow> leakage;
  for (const auto &record : sweepResult.records) {
    std::string when = whenText(record.point.levels);
    if (!written.leakage.count(when)) throw RecordError(libraryPath + ": no leakage_power when " + when);
    double reference = record.point.vdd * (record.field("il") + record.field("ib"));
    leakage.push_back({cell.shortName, "leakage " + when, "DC sweep of VPWR to " + std::to_string(vdd).substr(0, 4) +
                       " V", reference, written.leakage.at(when), "pW",
                       withinPercent(written.leakage.at(when), reference, 10), ""});
  }

  // crowbar against the quasi-static charge of the parked sweep of the same state, at the slowest
  // slew and smallest load, where the output follows the input closely
  std::vector<CheckRow> supply;
  auto sweepOf = [&](const Point &point) -> const Record * {
    for (const auto &record : parked)
      if (record.point.kind == PointKind::Parked && record.point.related == point.related &&
          record.point.levels == point.levels && std::fabs(record.point.vdd - point.vdd) < 1e-6)
        return &record;
    return nullptr;
  };
  const auto firstArc = cell.combinationalArcs().at(0);
  for (const auto &record : records) {
    const auto &p = record.point;
    if (p.kind != PointKind::Transition || p.related != firstArc.related || p.output != firstArc.output ||
        std::fabs(p.slew - grid.slew.back()) > 1e-6 * p.slew || std::fabs(p.load - grid.load.front()) > 1e-6 * p.load)
      continue;
    const Record *sweep = sweepOf(p);
    if (!sweep) throw RecordError(cell.shortName + ": no parked sweep of " + p.related + " at the state of " + p.id);
    auto times = waveformTimes(kit.header.driverWaveform, kit.header.timeScale, p.slew);
    double quasiStatic = quasiStaticCharge(sweep->sweep("ipwr"), p.vdd, times.back() - times.front());
    double peak = sweep->field("ipk");
    std::string where = p.related + "-" + p.output + " at " + SideState{p.levels}.label() + ", slowest slew, smallest load";
    for (bool first : {true, false}) {
      bool rises = first == p.outputRisesFirst;
      const char *edge = rises ? "rising output" : "falling output";
      double charge = record.field(first ? "qc_r" : "qc_f"), current = record.field(first ? "pc_r" : "pc_f");
      CheckRow row{cell.shortName, std::string("crowbar charge, ") + edge + ", against the quasi-static charge",
                   where, quasiStatic, charge, "fC", withinPercent(charge, quasiStatic, 25), ""};
      // a known miss where signoff/pending lists it
      std::string key = "spec:supply:" + cell.shortName + "/" + p.related + "-" + p.output + ":quasi_static_crowbar";
      if (!row.pass && hasRow(pending, key)) row.listed = key;
      supply.push_back(row);
      supply.push_back({cell.shortName, std::string("crowbar peak, ") + edge + ", against the DC peak (0.5 to 1.0)",
                        where, peak, current, "uA", peakWithinDc(current, peak), ""});
    }
  }
  if (supply.empty()) throw RecordError(cell.shortName + ": no record at the slowest slew and smallest load");

  // the crowbar against the rail at the middle slew and smallest load, where the opposing devices
  // carry much of the input's Miller charge back, with the state charge from the slowest slew and
  // largest load of the same state
  auto recordAt = [&](double slew, double load, const Record *sameState) -> const Record * {
    for (const auto &record : records) {
      const auto &p = record.point;
      if (p.kind == PointKind::Transition && p.related == firstArc.related && p.output == firstArc.output &&
          std::fabs(p.vdd - vdd) < 1e-6 && std::fabs(p.slew - slew) <= 1e-6 * slew &&
          std::fabs(p.load - load) <= 1e-6 * load && (!sameState || p.levels == sameState->point.levels))
        return &record;
    }
    return nullptr;
  };
  const Record *middle = recordAt(grid.slew.at(grid.slew.size() / 2), grid.load.front(), nullptr);
  const Record *slowest = middle ? recordAt(grid.slew.back(), grid.load.back(), middle) : nullptr;
  if (!middle || !slowest)
    throw RecordError(cell.shortName + ": no records of " + firstArc.related + "-" + firstArc.output +
                      " at the middle slew and smallest load and at the slowest slew and largest load");
  for (auto &row : crowbarRailRows(cell.shortName, *middle, *slowest)) supply.push_back(row);

  // the cycle's VPWR energy at the largest load, which the load's C VDD^2 all but makes up
  for (const auto &record : records) {
    const auto &p = record.point;
    if (p.kind != PointKind::Transition || p.related != firstArc.related || p.output != firstArc.output ||
        p.state != 0 || std::fabs(p.slew - grid.slew.front()) > 1e-6 * p.slew ||
        std::fabs(p.load - grid.load.back()) > 1e-6 * p.load)
      continue;
    double cycle = -p.vdd * (record.field("q_r") + record.field("q_f")), hand = p.deckLoad * p.vdd * p.vdd;
    supply.push_back({cell.shortName, "cycle energy against the load's C VDD^2",
                      p.related + "-" + p.output + ", smallest slew, largest load", hand, cycle, "fJ",
                      withinPercent(cycle, hand, 10), ""});
  }

  // a parked current against an operating point at the same level
  Point level;
  level.kind = PointKind::ParkedLevel;
  level.id = "op0";
  level.related = firstArc.related;
  level.levels = firstArc.states.at(0).levels;
  level.vdd = vdd;
  level.level = 0.5;
  const Record *levelSweep = sweepOf(level);
  if (!levelSweep) throw RecordError(cell.shortName + ": no parked sweep of " + level.related + " at nominal");
  auto levelDeck = buildDeck(readFile(where.decks + "/comb.sp"), kit, cell, {level}, settings);
  auto levelResult = runSession(levelDeck, {level}, kit, netlist, models, run + "/parked", cache);
  const auto &swept = levelSweep->sweep("ipwr");
  double midway = swept.at((swept.size() - 1) / 2);
  supply.push_back({cell.shortName, "parked current at level 0.5 against an operating point",
                    level.related + " at " + SideState{level.levels}.label(), levelResult.records.at(0).field("il"),
                    midway, "uA", withinPercent(midway, levelResult.records.at(0).field("il"), 1), ""});

  // the first arc's core: its crowbar peak against the fresh run at the fastest slew and smallest load,
  // where the two edges differ most, and its crossover against the parked sweep's peak
  const std::string &paramsPath = where.params;
  const LoadedArc *arc = nullptr;
  auto arcs = readParameters(readJsonFile(paramsPath), paramsPath);
  for (const auto &candidate : arcs)
    if (candidate.cell == cell.shortName && candidate.related == firstArc.related &&
        candidate.output == firstArc.output && !candidate.enable())
      arc = &candidate;
  if (!arc) throw KitError(paramsPath + ": no arc " + firstArc.related + "-" + firstArc.output + " of " + cell.shortName);
  checkArc(*arc, kit.header, paramsPath);
  if (arc->model.stages != 1) throw KitError(arc->name() + ": the core's crossover needs a one-stage arc");
  std::vector<CheckRow> core;
  auto listed = [&](const std::string &what) {
    std::string key = "spec:supply:" + arc->name() + ":" + what;
    return hasRow(pending, key) ? key : std::string();
  };
  for (bool rises : {false, true}) {
    const Record *fresh = nullptr;
    double slowest = -INFINITY;
    for (const auto &record : coarseRecords) {
      const auto &p = record.point;
      if (p.related != firstArc.related || p.output != firstArc.output ||
          std::fabs(p.slew - grid.slew.front()) > 1e-6 * p.slew || std::fabs(p.load - grid.load.front()) > 1e-6 * p.load ||
          std::find(arc->states.begin(), arc->states.end(), p.state) == arc->states.end())
        continue;
      bool first = p.outputRisesFirst == rises;
      if (record.field(first ? "d_r" : "d_f") > slowest) {
        slowest = record.field(first ? "d_r" : "d_f");
        fresh = &record;
      }
    }
    if (!fresh) throw RecordError(cell.shortName + ": no fresh record of " + arc->name() + " at the first grid corner");
    const Point &p = fresh->point;
    auto predicted = predict(arc->model, stimulusFor(kit.header, p.vdd, p.slew, p.load, rises), rises);
    if (!predicted.valid) throw KitError(arc->name() + ": the core gives no edge at the first grid corner");
    double measured = fresh->field(p.outputRisesFirst == rises ? "pc_r" : "pc_f");
    CheckRow row{cell.shortName, std::string("core's crowbar peak, ") + (rises ? "rising" : "falling") +
                 " output, against a fresh run (25%)", arc->name() + ", fastest slew, smallest load", measured,
                 predicted.crowbarPeak, "uA", withinPercent(predicted.crowbarPeak, measured, 25), ""};
    if (!row.pass) row.listed = listed("core_crowbar_peak");
    core.push_back(row);
  }
  Point nominalState;
  nominalState.related = firstArc.related;
  nominalState.levels = firstArc.states.at(arc->states.at(0)).levels;
  nominalState.vdd = vdd;
  const Record *peakSweep = sweepOf(nominalState);
  if (!peakSweep) throw RecordError(cell.shortName + ": no parked sweep of " + firstArc.related + " at nominal");
  auto measuredPeak = sweepPeak(peakSweep->sweep("ipwr"), vdd);
  auto fitted = crossover(arc->model.fall.network, arc->model.rise.network, vdd);
  CrossoverRule rule;
  std::string state = arc->name() + " at " + SideState{nominalState.levels}.label();
  CheckRow levelRow{cell.shortName, "core's crossover level against the sweep's peak level (0.05 of the supply)", state,
                    measuredPeak.level, fitted.level, "V", crossoverLevelWithin(fitted, measuredPeak, vdd, rule), ""};
  CheckRow currentRow{cell.shortName, "core's crossover current against the sweep's peak (25%)", state,
                      measuredPeak.current, fitted.current, "uA",
                      fitted.found && withinPercent(fitted.current, measuredPeak.current, rule.percent), ""};
  for (CheckRow *row : {&levelRow, &currentRow}) {
    if (!row->pass) row->listed = listed("core_crossover");
    core.push_back(*row);
  }

  std::ostringstream report;
  report << "## " << cell.shortName << "\n\n";
  report << "Step halving: the tables' corners at the production step against half of it (0.2% or 0.1 ps).\n\n"
         << checkTable(convergence) << "\n";
  report << "Internal energy: output pins at the smallest slew and largest load against a window ten times "
            "longer, input pins at the smallest slew against half the step and a window ten times longer (10%). "
            "A row marked listed is a known miss with a row in signoff/pending.\n\n"
         << checkTable(energy) << "\n";
  report << "Pin capacitance: the written figure against the charge while the pin's own edge moves, from a straight "
            "ramp of the same slew in a deck of its own (10%).\n\n"
         << checkTable(capacitance) << "\n";
  report << "Leakage: the written figure against the same state reached by a DC sweep of VPWR (10%).\n\n"
         << checkTable(leakage) << "\n";
  report << "Supply current: the crowbar charge of each edge against the quasi-static charge of the parked sweep "
            "of its state, ramp time over VDD times the integral of the DC current over the input level (25%), "
            "its peak within 0.5 to 1.0 of the sweep's, the crowbar energy of each edge against the rail charge of "
            "the same run less the state charge (10% or 2 fJ), the cycle's VPWR energy at the largest load against the "
            "load's C VDD^2 (10%), and a parked current against an operating point (1%).\n\n"
         << checkTable(supply) << "\n";
  report << "The core's cross-conduction, from " << paramsPath << ": the first arc's crowbar peak on both edges "
            "against the fresh run at the fastest slew and smallest load (25%), and the level and current where its two "
            "fitted laws carry equal current against the parked sweep's peak (0.05 of the supply, 25%).\n\n"
         << checkTable(core) << "\n";
  CrosscheckResult result;
  result.report = report.str();
  for (const auto *rows : {&convergence, &energy, &capacitance, &leakage, &supply, &core})
    for (const auto &row : *rows) {
      result.failures += row.pass || !row.listed.empty() ? 0 : 1;
      ++result.figures;
    }
  return result;
}

}  // namespace ixsat
