#include "stimulus.h"

#include <algorithm>
#include <stdexcept>

namespace ixsat {

std::vector<double> waveformTimes(const DriverWaveform &waveform, double timeScale, double slew) {
  const auto &slews = waveform.slews;
  if (slews.size() < 2 || waveform.times.size() != slews.size())
    throw std::invalid_argument("driver waveform needs two slews");
  double value = slew / timeScale;
  size_t row = std::upper_bound(slews.begin(), slews.end(), value) - slews.begin();
  row = row == 0 ? 0 : std::min(row - 1, slews.size() - 2);
  double u = (value - slews[row]) / (slews[row + 1] - slews[row]);
  std::vector<double> times;
  for (size_t k = 0; k < waveform.voltages.size(); ++k) {
    double low = waveform.times[row].at(k), high = waveform.times[row + 1].at(k);
    times.push_back(((1 - u) * low + u * high) * timeScale);
  }
  return times;
}

double waveformSlew(const DriverWaveform &waveform, double timeScale, double slew,
                    double lowFraction, double highFraction) {
  auto times = waveformTimes(waveform, timeScale, slew);
  auto timeAt = [&](double fraction) {
    const auto &volts = waveform.voltages;
    for (size_t k = 0; k + 1 < volts.size(); ++k)
      if (fraction >= volts[k] && fraction <= volts[k + 1])
        return times[k] + (fraction - volts[k]) / (volts[k + 1] - volts[k]) * (times[k + 1] - times[k]);
    throw std::invalid_argument("threshold outside the driver waveform");
  };
  return timeAt(highFraction) - timeAt(lowFraction);
}

Stimulus stimulusFor(const KitHeader &header, double vdd, double slew, double load, bool outputRises) {
  Stimulus stimulus;
  stimulus.vdd = vdd;
  auto times = waveformTimes(header.driverWaveform, header.timeScale, slew);
  stimulus.ramp = times.back() - times.front();
  stimulus.load = load;
  stimulus.inputThresholdRise = header.inputThresholdRise / 100;
  stimulus.inputThresholdFall = header.inputThresholdFall / 100;
  stimulus.outputThreshold = (outputRises ? header.outputThresholdRise : header.outputThresholdFall) / 100;
  stimulus.lowFraction = (outputRises ? header.slewLowerRise : header.slewLowerFall) / 100;
  stimulus.highFraction = (outputRises ? header.slewUpperRise : header.slewUpperFall) / 100;
  return stimulus;
}

}  // namespace ixsat
