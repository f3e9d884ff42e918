#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "error.h"
#include "liberty_reader.h"

namespace ixsat {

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
