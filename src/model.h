#pragma once

namespace ixsat {

// One switching network in signed form: currents and VTH are measured from the network's own
// rail, so a pull-down has VTH > 0 and a pull-up VTH < 0.
struct Network {
  double k = 0;     // A/V^2, Isat = k (VGS - VTH)^2
  double vth = 0;   // V
};

// Parameters of one output edge: its switching network, the output's own capacitance and the
// input-to-output coupling through which the ramp acts on the output.
struct EdgeModel {
  Network network;
  double cpar = 0;     // F
  double miller = 0;   // F
};

// Both edges of an arc; each edge's opposing network is the other edge's switching network.
struct ArcModel {
  EdgeModel fall;      // pull-down, output falls
  EdgeModel rise;      // pull-up, output rises
};

struct Stimulus {
  double vdd = 0;
  double ramp = 0;            // 0 to 100% time of the input edge, s; 0 is a step
  double inputThreshold = 0.5;
  double load = 0;            // F
  double outputThreshold = 0.5;
  double lowFraction = 0.2;   // transition thresholds, fractions of VDD
  double highFraction = 0.8;
  bool opposing = true;       // the other network conducts while both are on
};

struct Prediction {
  bool valid = false;
  double delay = 0;           // s, input threshold to output threshold
  double transition = 0;      // s, between the transition thresholds
  double saturated = 0;       // s, from the edge until the network leaves saturation
  double isat = 0;            // A, the switching network with its gate at the far rail
  double boundLow = 0;        // 0.5 C VDD / Isat, C = load + Cpar
  double boundHigh = 0;       // ln2 C VDD / Isat
};

double pullDownCurrent(const Network &network, double vin, double vout);
double pullUpCurrent(const Network &network, double vin, double vout, double vdd);

// Integration uses a fixed number of steps during the ramp and after it.
constexpr int rampSteps = 600;
constexpr int tailSteps = 900;

Prediction predict(const ArcModel &model, const Stimulus &stimulus, bool outputRises);

}  // namespace ixsat
