#include "model.h"

#include <cmath>
#include <vector>

namespace ixsat {

double pullDownCurrent(const Network &network, double vin, double vout) {
  double overdrive = vin - network.vth;
  if (overdrive <= 0) return 0;
  if (vout >= overdrive) return network.k * overdrive * overdrive;
  return network.k * (2 * overdrive * vout - vout * vout);
}

// VGS and VDS from VDD: both are negative while the pull-up conducts, so the products stay positive.
double pullUpCurrent(const Network &network, double vin, double vout, double vdd) {
  double overdrive = (vin - vdd) - network.vth;
  if (overdrive >= 0) return 0;
  double vds = vout - vdd;
  if (vds <= overdrive) return network.k * overdrive * overdrive;
  return network.k * (2 * overdrive * vds - vds * vds);
}

namespace {

struct Crossing {
  bool found = false;
  double time = 0;
};

}  // namespace

Prediction predict(const ArcModel &model, const Stimulus &stimulus, bool outputRises) {
  Prediction result;
  const EdgeModel &edge = outputRises ? model.rise : model.fall;
  const Network &opposing = outputRises ? model.fall.network : model.rise.network;
  double vdd = stimulus.vdd;
  double capacitance = stimulus.load + edge.cpar;
  double total = capacitance + edge.miller;
  if (!(total > 0) || !(edge.network.k > 0) || !(vdd > 0)) return result;

  result.isat = outputRises ? pullUpCurrent(edge.network, 0, 0, vdd) : pullDownCurrent(edge.network, vdd, vdd);
  if (!(result.isat > 0)) return result;
  result.boundLow = 0.5 * capacitance * vdd / result.isat;
  result.boundHigh = std::log(2.0) * capacitance * vdd / result.isat;

  // the input moves opposite to the output on an inverting arc
  double ramp = stimulus.ramp;
  auto input = [&](double time) {
    double fraction = ramp > 0 ? std::min(std::max(time / ramp, 0.0), 1.0) : 1.0;
    return outputRises ? vdd * (1 - fraction) : vdd * fraction;
  };
  double slope = ramp > 0 ? (outputRises ? -vdd : vdd) / ramp : 0;
  auto derivative = [&](double time, double vout) {
    double vin = input(time);
    double inputSlope = ramp > 0 && time < ramp ? slope : 0;
    double current = 0;
    if (outputRises) {
      current += pullUpCurrent(edge.network, vin, vout, vdd);
      if (stimulus.opposing) current -= pullDownCurrent(opposing, vin, vout);
    } else {
      current -= pullDownCurrent(edge.network, vin, vout);
      if (stimulus.opposing) current += pullUpCurrent(opposing, vin, vout, vdd);
    }
    return (edge.miller * inputSlope + current) / total;
  };
  // positive while the switching network is saturated (or off)
  auto saturationMargin = [&](double time, double vout) {
    double vin = input(time);
    if (outputRises) return ((vin - vdd) - edge.network.vth) - (vout - vdd);
    return vout - (vin - edge.network.vth);
  };

  // a step input couples its whole swing through the Miller capacitance at once
  double vout = outputRises ? 0 : vdd;
  if (ramp <= 0) vout += (outputRises ? -vdd : vdd) * edge.miller / total;

  double inputCross = (outputRises ? 1 - stimulus.inputThreshold : stimulus.inputThreshold) * ramp;

  double tail = 8 * total * vdd / result.isat;
  std::vector<double> times, values;
  times.reserve(rampSteps + tailSteps + 1);
  values.reserve(rampSteps + tailSteps + 1);
  double time = 0;
  times.push_back(time);
  values.push_back(vout);
  bool leftSaturation = false;
  double margin = saturationMargin(time, vout);
  auto advance = [&](double step, int count) {
    for (int i = 0; i < count; ++i) {
      double k1 = derivative(time, vout);
      double k2 = derivative(time + step / 2, vout + step / 2 * k1);
      double k3 = derivative(time + step / 2, vout + step / 2 * k2);
      double k4 = derivative(time + step, vout + step * k3);
      vout += step / 6 * (k1 + 2 * k2 + 2 * k3 + k4);
      time += step;
      times.push_back(time);
      values.push_back(vout);
      double next = saturationMargin(time, vout);
      if (!leftSaturation && next < 0) {
        leftSaturation = true;
        result.saturated = time - step * next / (next - margin);
      }
      margin = next;
    }
  };
  if (ramp > 0) advance(ramp / rampSteps, rampSteps);
  advance(tail / tailSteps, tailSteps);

  // first crossing in the direction of the edge
  auto cross = [&](double fraction) {
    Crossing crossing;
    double level = fraction * vdd;
    for (size_t i = 1; i < values.size(); ++i) {
      bool passes = outputRises ? (values[i - 1] < level && values[i] >= level)
                                : (values[i - 1] > level && values[i] <= level);
      if (!passes) continue;
      double u = (level - values[i - 1]) / (values[i] - values[i - 1]);
      crossing.found = true;
      crossing.time = times[i - 1] + u * (times[i] - times[i - 1]);
      return crossing;
    }
    return crossing;
  };
  Crossing middle = cross(stimulus.outputThreshold);
  Crossing low = cross(stimulus.lowFraction);
  Crossing high = cross(stimulus.highFraction);
  if (!middle.found || !low.found || !high.found) return result;

  result.delay = middle.time - inputCross;
  result.transition = std::fabs(high.time - low.time);
  result.valid = true;
  return result;
}

}  // namespace ixsat
