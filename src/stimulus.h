#pragma once

#include <vector>

#include "kit.h"

namespace ixsat {

// Time of each normalized voltage of the driver waveform for one slew, from the start of
// the edge; slews between the waveform's rows are interpolated, beyond them extrapolated.
std::vector<double> waveformTimes(const DriverWaveform &waveform, double timeScale, double slew);
double waveformSlew(const DriverWaveform &waveform, double timeScale, double slew,
                    double lowFraction, double highFraction);

// The input edge of the core at one point, with the kit's thresholds.
struct Stimulus {
  double vdd = 0;
  double ramp = 0;            // 0 to 100% time of the input edge, s; 0 is a step
  double inputThresholdRise = 0.5;   // fractions of VDD
  double inputThresholdFall = 0.5;
  double load = 0;            // F
  double outputThreshold = 0.5;
  double lowFraction = 0.2;   // transition thresholds, fractions of VDD
  double highFraction = 0.8;
  bool opposing = true;       // the other network conducts while both are on
};

Stimulus stimulusFor(const KitHeader &header, double vdd, double slew, double load, bool outputRises);

}  // namespace ixsat
