#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace ixsat {

struct KitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// A Liberty group as read from a file: attributes in order, child groups in order.
// Quoted arguments of a complex attribute are split on commas and flattened, so
// values("a, b", "c, d") holds four entries; a table's rows follow from its index lengths.
struct LibertyGroup {
  std::string type;                 // library, cell, pin, timing, cell_rise ...
  std::vector<std::string> names;   // the arguments in parentheses
  std::vector<std::pair<std::string, std::string>> simple;     // name : value
  std::vector<std::pair<std::string, std::vector<std::string>>> complex;  // name ( a, b )
  std::vector<LibertyGroup> groups;

  const std::string *attribute(const std::string &name) const;
  const std::vector<std::string> *complexAttribute(const std::string &name) const;
  std::vector<const LibertyGroup *> children(const std::string &type) const;
  const LibertyGroup *child(const std::string &type, const std::string &name) const;
  std::vector<double> numbers(const std::string &name) const;  // complex attribute, throws
};

// Semicolons after attributes may be left out at the end of a line, as Liberty allows;
// two statements on one line still need one. Syntax errors throw KitError with source:line.
LibertyGroup parseLiberty(const std::string &text, const std::string &source);
LibertyGroup readLibertyFile(const std::string &path);

// The library group as far as its first cell group, which is the whole header; the file is read
// only that far. A file with no cell group is read whole.
LibertyGroup readLibertyHeader(const std::string &path);

struct DriverWaveform {
  std::vector<double> slews;      // index_1, in time units
  std::vector<double> voltages;   // index_2, normalized
  std::vector<std::vector<double>> times;  // values, one row per slew
};

struct KitHeader {
  std::string libraryName;
  std::string timeUnit;           // as written, e.g. "1ns"
  std::string voltageUnit;
  std::string currentUnit;
  std::string leakagePowerUnit;
  double capacitanceScale = 0;    // capacitive_load_unit value
  std::string capacitanceUnit;    // "pf" or "ff"
  double timeScale = 0;           // seconds per time unit
  double capacitanceScaleFarad = 0;  // farad per capacitance unit
  double voltageScale = 0;
  double currentScale = 0;
  double leakageScale = 0;        // watt per leakage unit

  double inputThresholdRise = 0, inputThresholdFall = 0;     // percent
  double outputThresholdRise = 0, outputThresholdFall = 0;
  double slewLowerRise = 0, slewUpperRise = 0;
  double slewLowerFall = 0, slewUpperFall = 0;
  double slewDerate = 0;
  double nomVoltage = 0, nomTemperature = 0, nomProcess = 0;
  DriverWaveform driverWaveform;
};

struct CellIndices {
  std::vector<double> slew;   // index_1 of the delay tables, library time units
  std::vector<double> load;   // index_2, library capacitance units
};

struct Kit {
  std::string name;           // sky130_fd_sc_hd
  std::string libertyPath;
  std::string lefPath;
  std::string gdsPath;
  KitHeader header;
  LibertyGroup library;

  const LibertyGroup &cell(const std::string &cellName) const;  // throws if missing

  // Index of the delay tables of the arc from relatedPin to outputPin of cell. The first
  // timing group of that arc with a cell_rise (else cell_fall) table is used, so for a
  // three-state enable pin this is the three_state_enable arc.
  CellIndices delayIndices(const std::string &cell, const std::string &outputPin,
                           const std::string &relatedPin) const;
  std::vector<std::string> pins(const std::string &cell) const;  // signal pins, Liberty order
  double area(const std::string &cell) const;                     // from the LEF SIZE, um^2
};

// The kit root: the option when given, else the environment's PDK_ROOT. One root feeds the
// Liberty header, the LEF and the device models.
std::string kitRoot(const std::string &option, const char *environment);
std::string deviceModels(const std::string &root);   // the combined sky130 model library

// Opens the kit under pdkRoot by library name; only sky130_fd_sc_hd is known.
Kit openKit(const std::string &pdkRoot, const std::string &kitName);
// The same kit's header alone, for the calculator.
KitHeader openKitHeader(const std::string &pdkRoot, const std::string &kitName);
KitHeader readHeader(const LibertyGroup &library);
double lefArea(const std::string &lefText, const std::string &cell);

}  // namespace ixsat
