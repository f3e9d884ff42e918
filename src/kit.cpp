#include "kit.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <sstream>
#include <string_view>

#include "files.h"

namespace ixsat {

namespace {

// UNITS

double prefixScale(std::string_view prefix) {
  if (prefix.empty()) return 1;
  if (prefix.size() != 1) return 0;
  switch (prefix.front()) {
    case 'k': return 1e3;
    case 'm': return 1e-3;
    case 'u': return 1e-6;
    case 'n': return 1e-9;
    case 'p': return 1e-12;
    case 'f': return 1e-15;
    default: return 0;
  }
}

bool endsWithUnit(std::string_view text, std::string_view unit) {
  if (text.size() < unit.size()) return false;
  std::string_view tail = text.substr(text.size() - unit.size());
  return std::equal(tail.begin(), tail.end(), unit.begin(), [](char a, char b) {
    return std::tolower(static_cast<unsigned char>(a)) == std::tolower(static_cast<unsigned char>(b));
  });
}

// Scale of a unit such as "1ns" or "100uA" in SI units of unit.
double unitScale(const std::string &text, std::string_view unit, const std::string &field) {
  std::string_view rest = trimBlanks(text);
  size_t numberLength = rest.find_first_not_of("0123456789.");
  double count = 0;
  if (numberLength == 0 || numberLength == std::string_view::npos ||
      !libertyNumber(rest.substr(0, numberLength), count) || count <= 0 || !endsWithUnit(rest, unit))
    throw KitError(field + " '" + text + "' is not a unit of " + std::string(unit));

  std::string_view prefix = rest.substr(numberLength, rest.size() - numberLength - unit.size());
  double scale = prefixScale(prefix);
  if (scale == 0) throw KitError(field + " '" + text + "' has an unknown prefix");
  return count * scale;
}

// HEADER FIELDS

std::string requiredText(const LibertyGroup &library, const std::string &field) {
  const std::string *value = library.attribute(field);
  if (!value) throw KitError(describe(library) + " has no " + field);
  return *value;
}

double requiredNumber(const LibertyGroup &library, const std::string &field) {
  std::string text = requiredText(library, field);
  double value = 0;
  if (!libertyNumber(text, value)) throw KitError(field + " '" + text + "' of " + describe(library) + " is not a number");
  return value;
}

double requiredPercent(const LibertyGroup &library, const std::string &field) {
  double value = requiredNumber(library, field);
  if (value < 0 || value > 100) throw KitError(field + " of " + describe(library) + " is not a percentage");
  return value;
}

std::vector<double> requiredNumbers(const LibertyGroup &group, const std::string &name, const std::string &field) {
  if (!group.complexAttribute(name)) throw KitError(field + " has no " + name);
  return group.numbers(name);
}

DriverWaveform readDriverWaveform(const LibertyGroup &library) {
  const std::string field = "normalized_driver_waveform";
  std::vector<const LibertyGroup *> groups = library.children(field);
  if (groups.empty()) throw KitError(describe(library) + " has no " + field);

  const LibertyGroup &table = *groups.front();
  DriverWaveform waveform;
  waveform.slews = requiredNumbers(table, "index_1", field);
  waveform.voltages = requiredNumbers(table, "index_2", field);
  std::vector<double> values = requiredNumbers(table, "values", field);
  size_t columns = waveform.voltages.size();
  if (waveform.slews.empty() || columns == 0 || values.size() != waveform.slews.size() * columns)
    throw KitError(field + " has " + std::to_string(values.size()) + " values for " +
                   std::to_string(waveform.slews.size()) + " slews and " + std::to_string(columns) + " voltages");

  for (size_t row = 0; row < waveform.slews.size(); ++row)
    waveform.times.emplace_back(values.begin() + row * columns, values.begin() + (row + 1) * columns);
  return waveform;
}

// KNOWN KITS

struct KnownKit {
  const char *name;
  const char *technology;
  const char *corner;
};

constexpr KnownKit knownKits[] = {
    {"sky130_fd_sc_hd", "sky130A", "tt_025C_1v80"},
};

std::vector<std::string> splitWords(const std::string &text) {
  std::vector<std::string> words;
  std::istringstream stream(text);
  for (std::string word; stream >> word;) words.push_back(word);
  return words;
}

}  // namespace

// HEADER

KitHeader readHeader(const LibertyGroup &library) {
  if (library.type != "library") throw KitError("expected a library group, found " + describe(library));
  if (library.names.empty()) throw KitError("library group has no name");

  KitHeader header;
  header.libraryName = library.names.front();

  // Units
  header.timeUnit = requiredText(library, "time_unit");
  header.voltageUnit = requiredText(library, "voltage_unit");
  header.currentUnit = requiredText(library, "current_unit");
  header.leakagePowerUnit = requiredText(library, "leakage_power_unit");
  header.timeScale = unitScale(header.timeUnit, "s", "time_unit");
  header.voltageScale = unitScale(header.voltageUnit, "V", "voltage_unit");
  header.currentScale = unitScale(header.currentUnit, "A", "current_unit");
  header.leakageScale = unitScale(header.leakagePowerUnit, "W", "leakage_power_unit");

  // Capacitance unit
  const std::vector<std::string> *load = library.complexAttribute("capacitive_load_unit");
  if (!load) throw KitError(describe(library) + " has no capacitive_load_unit");
  if (load->size() != 2 || !libertyNumber((*load)[0], header.capacitanceScale) || header.capacitanceScale <= 0)
    throw KitError("capacitive_load_unit of " + describe(library) + " is not (number, unit)");
  header.capacitanceUnit = (*load)[1];
  std::transform(header.capacitanceUnit.begin(), header.capacitanceUnit.end(), header.capacitanceUnit.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  header.capacitanceScaleFarad =
      header.capacitanceScale * unitScale("1" + header.capacitanceUnit, "f", "capacitive_load_unit");

  // Thresholds
  header.inputThresholdRise = requiredPercent(library, "input_threshold_pct_rise");
  header.inputThresholdFall = requiredPercent(library, "input_threshold_pct_fall");
  header.outputThresholdRise = requiredPercent(library, "output_threshold_pct_rise");
  header.outputThresholdFall = requiredPercent(library, "output_threshold_pct_fall");
  header.slewLowerRise = requiredPercent(library, "slew_lower_threshold_pct_rise");
  header.slewUpperRise = requiredPercent(library, "slew_upper_threshold_pct_rise");
  header.slewLowerFall = requiredPercent(library, "slew_lower_threshold_pct_fall");
  header.slewUpperFall = requiredPercent(library, "slew_upper_threshold_pct_fall");
  if (header.slewLowerRise >= header.slewUpperRise || header.slewLowerFall >= header.slewUpperFall)
    throw KitError(describe(library) + " has slew lower thresholds at or above the upper ones");
  header.slewDerate = requiredNumber(library, "slew_derate_from_library");

  // Nominal corner
  header.nomVoltage = requiredNumber(library, "nom_voltage");
  header.nomTemperature = requiredNumber(library, "nom_temperature");
  header.nomProcess = requiredNumber(library, "nom_process");

  header.driverWaveform = readDriverWaveform(library);
  return header;
}

// KIT

std::string kitRoot(const std::string &option, const char *environment) {
  std::string root = option.empty() && environment ? environment : option;
  if (root.empty()) throw KitError("no kit: give --pdk-root or set PDK_ROOT");
  return root;
}

std::string deviceModels(const std::string &root) { return root + "/sky130A/libs.tech/combined/sky130.lib.spice"; }

namespace {

// The kit's files under the root, each checked to exist; the library group is not read yet.
Kit kitFiles(const std::string &pdkRoot, const std::string &kitName, bool headerOnly) {
  const KnownKit *known = nullptr;
  for (const KnownKit &candidate : knownKits)
    if (kitName == candidate.name) known = &candidate;
  if (!known) throw KitError("unknown kit '" + kitName + "'; the known kit is sky130_fd_sc_hd");
  if (pdkRoot.empty()) throw KitError("no PDK root given for kit " + kitName);

  namespace fs = std::filesystem;
  fs::path reference = fs::path(pdkRoot) / known->technology / "libs.ref" / kitName;
  Kit kit;
  kit.name = kitName;
  kit.libertyPath = (reference / "lib" / (kitName + "__" + known->corner + ".lib")).string();
  kit.lefPath = (reference / "lef" / (kitName + ".lef")).string();
  kit.gdsPath = (reference / "gds" / (kitName + ".gds")).string();
  std::vector<const std::string *> needed = {&kit.libertyPath};
  if (!headerOnly) needed = {&kit.libertyPath, &kit.lefPath, &kit.gdsPath};
  for (const std::string *path : needed)
    if (!fs::is_regular_file(*path)) throw KitError("kit " + kitName + " is missing " + *path);
  return kit;
}

}  // namespace

Kit openKit(const std::string &pdkRoot, const std::string &kitName) {
  Kit kit = kitFiles(pdkRoot, kitName, false);
  kit.library = readLibertyFile(kit.libertyPath);
  kit.header = readHeader(kit.library);
  return kit;
}

KitHeader openKitHeader(const std::string &pdkRoot, const std::string &kitName) {
  return readHeader(readLibertyHeader(kitFiles(pdkRoot, kitName, true).libertyPath));
}

const LibertyGroup &Kit::cell(const std::string &cellName) const {
  const LibertyGroup *found = library.child("cell", cellName);
  if (!found) throw KitError("kit " + name + " has no cell " + cellName);
  return *found;
}

CellIndices Kit::delayIndices(const std::string &cellName, const std::string &outputPin,
                              const std::string &relatedPin) const {
  const LibertyGroup &cellGroup = cell(cellName);
  const LibertyGroup *pin = cellGroup.child("pin", outputPin);
  if (!pin) throw KitError("cell " + cellName + " has no pin " + outputPin);
  std::string arc = relatedPin + " -> " + outputPin + " of " + cellName;

  bool arcFound = false;
  for (const LibertyGroup *timing : pin->children("timing")) {
    const std::string *related = timing->attribute("related_pin");
    if (!related) continue;
    std::vector<std::string> relatedPins = splitWords(*related);
    if (std::find(relatedPins.begin(), relatedPins.end(), relatedPin) == relatedPins.end()) continue;
    arcFound = true;

    std::vector<const LibertyGroup *> tables = timing->children("cell_rise");
    if (tables.empty()) tables = timing->children("cell_fall");
    if (tables.empty()) continue;
    const LibertyGroup &table = *tables.front();

    // The template's own indices are placeholders; only its variable order is used.
    if (table.names.empty()) throw KitError(table.type + " of " + arc + " names no template");
    const LibertyGroup *tableTemplate = library.child("lu_table_template", table.names.front());
    if (!tableTemplate) throw KitError(table.type + " of " + arc + " uses unknown template " + table.names.front());
    const std::string *first = tableTemplate->attribute("variable_1");
    const std::string *second = tableTemplate->attribute("variable_2");
    bool slewFirst = first && second && *first == "input_net_transition" && *second == "total_output_net_capacitance";
    bool loadFirst = first && second && *first == "total_output_net_capacitance" && *second == "input_net_transition";
    if (!slewFirst && !loadFirst)
      throw KitError("template " + table.names.front() + " is not indexed by input_net_transition and total_output_net_capacitance");

    std::string field = table.type + " of " + arc;
    CellIndices indices;
    indices.slew = requiredNumbers(table, slewFirst ? "index_1" : "index_2", field);
    indices.load = requiredNumbers(table, slewFirst ? "index_2" : "index_1", field);
    return indices;
  }

  if (!arcFound) throw KitError("no timing group for " + arc);
  throw KitError("no cell_rise or cell_fall table for " + arc);
}

std::vector<std::string> Kit::pins(const std::string &cellName) const {
  std::vector<std::string> names;
  for (const LibertyGroup *pin : cell(cellName).children("pin"))
    names.insert(names.end(), pin->names.begin(), pin->names.end());
  return names;
}

double Kit::area(const std::string &cellName) const {
  if (lefPath.empty()) throw KitError("kit " + name + " has no LEF");
  return lefArea(readFile(lefPath, "LEF file"), cellName);
}

// LEF

double lefArea(const std::string &lefText, const std::string &cell) {
  std::string_view text(lefText);
  size_t position = 0;
  auto nextToken = [&]() -> std::string_view {
    while (position < text.size()) {
      char c = text[position];
      if (c == '#') {
        position = text.find('\n', position);
        if (position == std::string_view::npos) position = text.size();
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++position;
      } else {
        break;
      }
    }
    size_t start = position;
    while (position < text.size() && !std::isspace(static_cast<unsigned char>(text[position]))) ++position;
    return text.substr(start, position - start);
  };

  // Find the macro
  bool found = false;
  for (std::string_view token = nextToken(); !token.empty(); token = nextToken()) {
    if (token == "MACRO" && nextToken() == cell) {
      found = true;
      break;
    }
  }
  if (!found) throw KitError("LEF has no macro " + cell);

  // SIZE inside the macro
  for (std::string_view token = nextToken(); !token.empty(); token = nextToken()) {
    if (token == "END" && nextToken() == cell) break;
    if (token != "SIZE") continue;

    double width = 0, height = 0;
    std::string_view widthText = nextToken(), by = nextToken(), heightText = nextToken();
    if (!libertyNumber(widthText, width) || by != "BY" || !libertyNumber(heightText, height) || width <= 0 || height <= 0)
      throw KitError("SIZE of LEF macro " + cell + " is malformed");
    return width * height;
  }
  throw KitError("LEF macro " + cell + " has no SIZE");
}

}  // namespace ixsat
