#include "liberty.h"

#include "session.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <memory>
#include <sstream>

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

ArcTables arcTables(const std::vector<Record> &records, const Arc &arc, const Grid &grid) {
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
        (rising ? tables.cellRise : tables.cellFall).values.push_back(worst->field(first ? "d_r" : "d_f"));
        (rising ? tables.riseTransition : tables.fallTransition)
            .values.push_back(worst->field(first ? "s_r" : "s_f"));
        double leakage = leakageCurrent(records, levelsAfter(worst->point, first), worst->point.vdd);
        (rising ? tables.risePower : tables.fallPower).values.push_back(internalEnergy(*worst, first, leakage));
      }
    }
  }
  return tables;
}

FigureLookup figureLookup(const std::vector<Record> &records, const CellSpec &cell, double vdd) {
  // records by arc and state, then by place
  struct Place {
    double slew, load;
    const Record *record;
  };
  auto arcs = cell.combinationalArcs();
  auto byState = std::make_shared<std::vector<std::vector<std::vector<Place>>>>();
  for (const auto &arc : arcs) {
    std::vector<std::vector<Place>> states(arc.states.size());
    for (const auto &record : records) {
      const auto &p = record.point;
      if (p.kind != PointKind::Transition || p.related != arc.related || p.output != arc.output) continue;
      if (std::fabs(p.vdd - vdd) > 1e-6 * vdd) continue;
      if (p.state >= arc.states.size()) throw RecordError(p.id + ": side state out of range");
      states[p.state].push_back({p.slew, p.load, &record});
    }
    byState->push_back(states);
  }
  return [byState](double slew, double load) {
    std::vector<double> figures;
    for (const auto &states : *byState) {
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

CellLiberty cellLiberty(const std::vector<Record> &records, const Kit &kit, const CellSpec &cell,
                        const Grid &grid, double capacitanceSlew, double capacitanceLoad) {
  CellLiberty liberty;
  liberty.spec = cell;
  liberty.area = kit.area(cell.name);
  liberty.grid = grid;
  for (const auto &arc : cell.combinationalArcs()) {
    try {
      liberty.arcs.push_back(arcTables(records, arc, grid));
    } catch (const RecordError &error) {
      throw RecordError(cell.name + ": " + error.what());
    }
  }
  liberty.pins = pinCapacitances(records, cell, capacitanceSlew, capacitanceLoad);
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
    for (const auto *power : pin->children("internal_power")) {
      const std::string *related = power->attribute("related_pin");
      if (!related) throw KitError(cellName + ": internal_power without related_pin");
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
    if (arc.output != output) continue;
    for (const Table *table : {&arc.riseTransition, &arc.fallTransition})
      for (double value : table->values) {
        largest = any ? std::max(largest, value) : value;
        any = true;
      }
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
    if (!output.threeState.empty()) out << "      three_state : \"" << output.threeState << "\";\n";
    out << "      max_capacitance : " << number(cell.grid.load.back() / capScale) << ";\n";
    out << "      max_transition : " << number(largestTransition(cell, output.name) / timeScale) << ";\n";
    out << "      power_down_function : \"(!VPWR + VGND)\";\n";
    out << "      related_power_pin : \"VPWR\";\n";
    out << "      related_ground_pin : \"VGND\";\n";
    for (const auto &arc : cell.arcs) {
      if (arc.output != output.name) continue;
      out << "      timing () {\n";
      out << "        related_pin : \"" << arc.related << "\";\n";
      out << "        timing_sense : \"" << senseName(arc.sense) << "\";\n";
      out << "        timing_type : \"combinational\";\n";
      std::string delay = delayTemplate(shortName);
      writeTable(out, "cell_rise", delay, arc.cellRise, timeScale, capScale, timeScale, "        ");
      writeTable(out, "rise_transition", delay, arc.riseTransition, timeScale, capScale, timeScale, "        ");
      writeTable(out, "cell_fall", delay, arc.cellFall, timeScale, capScale, timeScale, "        ");
      writeTable(out, "fall_transition", delay, arc.fallTransition, timeScale, capScale, timeScale, "        ");
      out << "      }\n";
    }
    for (const auto &arc : cell.arcs) {
      if (arc.output != output.name) continue;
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
  for (const auto &cell : cells) out << "\n" << libertyCell(kit, cell);
  out << "}\n";
  return out.str();
}

}  // namespace ixsat
