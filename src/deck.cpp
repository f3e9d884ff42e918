#include "deck.h"

#include "files.h"
#include "netlist.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace ixsat {

std::string deckNumber(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

bool isSupplyPort(const std::string &port) {
  return port == "VPWR" || port == "VGND" || port == "VPB" || port == "VNB";
}

namespace {

std::string number(double value) { return deckNumber(value); }
bool isSupply(const std::string &port) { return isSupplyPort(port); }

}  // namespace

std::string deviceCurrent(const Transistor &device) {
  checkDeckText(device.name, "device");
  checkDeckText(device.model, "device model");
  return "@m.xdut." + lowerCase(device.name) + ".m" + lowerCase(device.model) + "[id]";
}

std::map<std::string, std::array<std::vector<CrowbarDevice>, 2>> crowbarDevices(const StageGraph &graph,
                                                                               const CellSpec &cell) {
  // a port is the deck's node of the same name, any other net a node inside Xdut
  auto node = [&](int net) {
    const std::string &name = graph.nets.at(net);
    checkDeckText(name, "net");
    for (const auto &port : graph.ports)
      if (lowerCase(port) == lowerCase(name)) return "v(" + port + ")";
    return "v(xdut." + lowerCase(name) + ")";
  };
  std::map<std::string, std::array<std::vector<CrowbarDevice>, 2>> devices;
  for (const auto &output : cell.outputs)
    for (int rises : {0, 1})
      for (const auto *device : opposingDevices(graph, output.name, rises == 1)) {
        int rail = rises ? graph.ground : graph.supply;
        int other = device->drain == rail ? device->source : device->drain;
        std::string high = node(rises ? other : rail), low = node(rises ? rail : other);
        std::string current = deviceCurrent(*device);
        devices[output.name][rises].push_back(
            {current, "abs(" + current + ") * ((" + high + " gt " + low + ") - (" + high + " lt " + low + "))"});
      }
  return devices;
}

std::string roleText(unsigned roles) {
  std::string text;
  auto add = [&](unsigned bit, const char *name) {
    if (!(roles & bit)) return;
    if (!text.empty()) text += '+';
    text += name;
  };
  add(RoleLiberty, "liberty");
  add(RoleFit, "fit");
  add(RoleHoldout, "holdout");
  add(RoleRefine, "refine");
  return text.empty() ? "none" : text;
}

unsigned parseRoles(const std::string &text) {
  unsigned roles = 0;
  std::istringstream parts(text);
  std::string part;
  while (std::getline(parts, part, '+')) {
    if (part == "liberty") roles |= RoleLiberty;
    else if (part == "fit") roles |= RoleFit;
    else if (part == "holdout") roles |= RoleHoldout;
    else if (part == "refine") roles |= RoleRefine;
    else if (part != "none") throw std::invalid_argument("unknown role " + part);
  }
  return roles;
}

std::string instantiate(const std::string &templ, const std::map<std::string, std::string> &values) {
  std::string text;
  size_t position = 0;
  while (position < templ.size()) {
    size_t open = templ.find('@', position);
    if (open == std::string::npos) {
      text += templ.substr(position);
      break;
    }
    size_t close = templ.find('@', open + 1);
    if (close == std::string::npos) throw std::invalid_argument("unclosed @ in deck template");
    std::string key = templ.substr(open + 1, close - open - 1);
    auto found = values.find(key);
    if (found == values.end()) throw std::invalid_argument("deck template key @" + key + "@ has no value");
    text += templ.substr(position, open - position) + found->second;
    position = close + 1;
  }
  return text;
}

// DECK AND CONTROL

namespace {

struct Thresholds {
  double inRise, inFall, outRise, outFall, lowRise, highRise, lowFall, highFall;
};

Thresholds thresholds(const KitHeader &header) {
  return {header.inputThresholdRise / 100, header.inputThresholdFall / 100,
          header.outputThresholdRise / 100, header.outputThresholdFall / 100,
          header.slewLowerRise / 100,       header.slewUpperRise / 100,
          header.slewLowerFall / 100,       header.slewUpperFall / 100};
}

// Whether output moves when the point's related pin does, the other inputs at their levels.
bool switches(const CellSpec &cell, const Point &point, const std::string &output) {
  auto levels = point.levels;
  levels[point.related] = false;
  bool low = cell.output(output).function.evaluate(levels);
  levels[point.related] = true;
  return low != cell.output(output).function.evaluate(levels);
}

// On a cell of several outputs, which of them carry the point's load: on a transition those that
// the related pin moves, the others the template's fixed load; on every other point all of them.
// Each point sets them all, because alterparam holds a value until the next one.
void outputLoads(std::ostringstream &control, const CellSpec &cell, const Point *transition) {
  if (cell.outputs.size() < 2) return;
  for (const auto &output : cell.outputs)
    control << "alterparam osel_" << output.name << "="
            << (!transition || switches(cell, *transition, output.name) ? 1 : 0) << "\n";
}

// The supply, load, input waveform and levels of a point whose related pin rises and falls while
// every other input holds its side level.
void edgeSetup(std::ostringstream &control, const Point &point, const CellSpec &cell, const std::vector<double> &times) {
  control << "alterparam vdd=" << number(point.vdd) << "\n";
  control << "alterparam cload=" << number(point.deckLoad) << "\n";
  outputLoads(control, cell, point.kind == PointKind::Transition ? &point : nullptr);
  for (size_t k = 0; k < times.size(); ++k)
    control << "alterparam w" << k << "=" << number(times[k] - times.front()) << "\n";
  for (const auto &pin : cell.inputs) {
    double low = 0, high = point.vdd;
    if (pin != point.related) low = high = point.levels.at(pin) ? point.vdd : 0;
    control << "alterparam va0_" << pin << "=" << number(low) << "\n";
    control << "alterparam va1_" << pin << "=" << number(high) << "\n";
  }
}

// What a point reads back to show what it simulated: the output before each edge ends, the
// supply, the load capacitor and the last time point.
void readBacks(std::ostringstream &control, const Point &point, const std::string &out) {
  control << "meas tran vo_r find " << out << " at=$&tend1\n";
  control << "meas tran vo_f find " << out << " at=$&tend2\n";
  control << "meas tran vdd_rb find v(VPWR) at=$&t1\n";
  control << "let cl_rb = @cload_" << lowerCase(point.output) << "[capacitance]\n";
  control << "let last = time[length(time)-1]\n";
}

// The step and window of an edge: from an earlier run of the point, else from the output
// transitions that its neighbour set in the variables of these prefixes. Where a prefix of delays
// is given, the window also covers the neighbour's longer delay, because a cell of several stages
// with a strong output stage keeps a short edge far behind the input's (fa_1 SUM: 600 ps behind,
// 50 ps long).
void edgeStep(std::ostringstream &control, const Point &point, const DeckSettings &settings, const std::string &low,
              const std::string &high, const std::string &delay = "") {
  bool delays = !delay.empty();
  if (point.expectLow > 0 && point.expectHigh > 0) {
    control << "let txlo = " << number(point.expectLow) << "\n";
    control << "let txhi = " << number(point.expectHigh) << "\n";
    if (delays) control << "let dlhi = " << number(std::max(point.expectDelay, 0.0)) << "\n";
  } else if (point.neighbour.empty()) {
    // Nothing simulated yet sizes this point, so the guesses grow with its load: a drive stronger
    // than the strongest cell's sets the step, and one weaker than the weakest sets the window.
    double first = std::max(settings.firstTransition, point.load * settings.firstStepResistance);
    double window = std::max(settings.firstWindow, point.load * settings.firstWindowResistance);
    control << "let txlo = " << number(first) << "\n";
    control << "let txhi = " << number(window) << "\n";
    if (delays) control << "let dlhi = 0\n";
  } else {
    control << "let txlo = $" << low << point.neighbour << "\n";
    control << "let txhi = $" << high << point.neighbour << "\n";
    if (delays) control << "let dlhi = $" << delay << point.neighbour << "\n";
  }
  control << "let tmax = txlo / " << number(settings.stepDivisor * point.stepScale) << "\n";
  control << "let window = " << number(settings.settleTransitions * point.stretch * point.windowScale)
          << " * txhi + " << number(settings.settleFloor * point.windowScale);
  if (delays) control << " + " << number(point.stretch) << " * dlhi";
  control << "\n";
}

// One transient for the points of a cell with several outputs that share their related pin, side
// levels, slew, load and supply: every output that the pin moves carries the point's load, every
// other output the template's fixed load, and each point measures its own output. A point of one
// output gives the same transient whether the other output's point is in the deck or not.
void transitionPoints(std::ostringstream &control, const std::vector<const Point *> &group, const Kit &kit,
                      const CellSpec &cell, const DeckSettings &settings) {
  const Point &point = *group.front();
  const auto &header = kit.header;
  Thresholds th = thresholds(header);
  auto times = waveformTimes(header.driverWaveform, header.timeScale, point.slew);
  double ramp = times.back() - times.front();
  double vdd = point.vdd;
  std::string in = "v(" + point.related + ")";
  std::string source = "v" + lowerCase(point.related);

  control << "\n* " << point.id << " " << point.related << " to " << point.output;
  for (size_t k = 1; k < group.size(); ++k) control << " and " << group[k]->id << " to " << group[k]->output;
  control << " slew " << number(point.slew) << " load " << number(point.load) << " vdd " << number(vdd) << "\n";
  edgeSetup(control, point, cell, times);

  // the group's step follows its fastest neighbour and its window the slowest
  edgeStep(control, point, settings, "txlo_", "txhi_", "dlhi_");
  for (size_t k = 1; k < group.size(); ++k) {
    std::ostringstream other;
    edgeStep(other, *group[k], settings, "txlo_", "txhi_", "dlhi_");
    std::string text = other.str();
    control << text.substr(0, text.find("let tmax"));
    double divisor = settings.stepDivisor * group[k]->stepScale;
    control << "let tmax = (tmax le txlo / " << number(divisor) << ") * tmax + (tmax gt txlo / " << number(divisor)
            << ") * txlo / " << number(divisor) << "\n";
    control << "let slower = " << number(settings.settleTransitions * group[k]->stretch * group[k]->windowScale)
            << " * txhi + " << number(settings.settleFloor * group[k]->windowScale) << " + "
            << number(group[k]->stretch) << " * dlhi\n";
    control << "let window = (window ge slower) * window + (window lt slower) * slower\n";
  }
  control << "let t1 = " << number(settings.start + ramp) << " + window\n";
  control << "let tstop = t1 + " << number(ramp) << " + window\n";
  control << "let tend1 = t1 - tmax\n";
  control << "let tend2 = tstop - tmax\n";
  control << "alterparam t1=$&t1\n";
  control << "reset\n";
  // reset forgets the save list, so the device currents are saved again at every point
  control << "save all";
  for (const Point *member : group) {
    auto found = settings.crowbar.find(member->output);
    if (found == settings.crowbar.end()) throw std::invalid_argument(cell.name + ": no crowbar devices of " + member->output);
    for (const auto *devices : {&found->second[0], &found->second[1]})
      for (const auto &device : *devices) control << " " << device.current;
  }
  control << "\n";
  control << "tran $&tmax $&tstop 0 $&tmax\n";

  std::string from1 = "from=" + number(settings.start) + " to=$&t1";
  std::string from2 = "from=$&t1 to=$&tstop";
  auto slewMeasure = [&](const std::string &name, const std::string &node, bool rising) {
    double low = (rising ? th.lowRise : th.lowFall) * vdd;
    double high = (rising ? th.highRise : th.highFall) * vdd;
    const char *edge = rising ? "rise" : "fall";
    control << "meas tran " << name << " trig " << node << " val=" << number(rising ? low : high) << " "
            << edge << "=1 targ " << node << " val=" << number(rising ? high : low) << " " << edge << "=1\n";
  };
  slewMeasure("sin_r", in, true);
  slewMeasure("sin_f", in, false);
  control << "meas tran q_r integ i(vpwr) " << from1 << "\n";
  control << "meas tran q_f integ i(vpwr) " << from2 << "\n";
  control << "meas tran qg_r integ i(vgnd) " << from1 << "\n";
  control << "meas tran qg_f integ i(vgnd) " << from2 << "\n";
  control << "meas tran il_r find i(vpwr) at=$&tend1\n";
  control << "meas tran il_f find i(vpwr) at=$&tend2\n";
  control << "meas tran pk_r min i(vpwr) " << from1 << "\n";
  control << "meas tran pk_f min i(vpwr) " << from2 << "\n";
  // the pin's charge while its own edge moves, the driver's share of it: the receiver's Miller
  // charge after its output has switched comes too late to slow a fast driver
  control << "let t1ramp = t1 + " << number(ramp) << "\n";
  control << "meas tran qin_r integ i(" << source << ") from=" << number(settings.start)
          << " to=" << number(settings.start + ramp) << "\n";
  control << "meas tran qin_f integ i(" << source << ") from=$&t1 to=$&t1ramp\n";
  control << "meas tran vdd_rb find v(VPWR) at=$&t1\n";
  control << "let last = time[length(time)-1]\n";

  auto sum = [](const std::vector<CrowbarDevice> &devices) {
    std::string text;
    for (const auto &device : devices) text += (text.empty() ? "" : " + ") + device.signedCurrent;
    return text;
  };
  for (size_t k = 0; k < group.size(); ++k) {
    const Point &member = *group[k];
    std::string tag = k == 0 ? "" : "_" + std::to_string(k + 1);
    std::string out = "v(" + member.output + ")";
    const char *first = member.outputRisesFirst ? "rise" : "fall";
    const char *second = member.outputRisesFirst ? "fall" : "rise";
    double outFirst = (member.outputRisesFirst ? th.outRise : th.outFall) * vdd;
    double outSecond = (member.outputRisesFirst ? th.outFall : th.outRise) * vdd;
    const auto &[pullUp, pullDown] = settings.crowbar.at(member.output);
    control << "let cb_up" << tag << " = " << sum(pullUp) << "\n";
    control << "let cb_down" << tag << " = " << sum(pullDown) << "\n";
    // the peak is the largest current in the crowbar direction, none where all of it flows back
    control << "let pk_up" << tag << " = (cb_up" << tag << " gt 0) * cb_up" << tag << "\n";
    control << "let pk_down" << tag << " = (cb_down" << tag << " gt 0) * cb_down" << tag << "\n";
    control << "meas tran d_r" << tag << " trig " << in << " val=" << number(th.inRise * vdd) << " rise=1 targ " << out
            << " val=" << number(outFirst) << " " << first << "=1\n";
    control << "meas tran d_f" << tag << " trig " << in << " val=" << number(th.inFall * vdd) << " fall=1 targ " << out
            << " val=" << number(outSecond) << " " << second << "=1\n";
    slewMeasure("s_r" + tag, out, member.outputRisesFirst);
    slewMeasure("s_f" + tag, out, !member.outputRisesFirst);
    // the network that opposes each edge: the pull-down while the output rises
    std::string firstOpposing = (member.outputRisesFirst ? "cb_down" : "cb_up") + tag;
    std::string secondOpposing = (member.outputRisesFirst ? "cb_up" : "cb_down") + tag;
    control << "meas tran qc_r" << tag << " integ " << firstOpposing << " " << from1 << "\n";
    control << "meas tran qc_f" << tag << " integ " << secondOpposing << " " << from2 << "\n";
    std::string firstPeak = (member.outputRisesFirst ? "pk_down" : "pk_up") + tag;
    std::string secondPeak = (member.outputRisesFirst ? "pk_up" : "pk_down") + tag;
    control << "meas tran pc_r" << tag << " max " << firstPeak << " " << from1 << "\n";
    control << "meas tran pc_f" << tag << " max " << secondPeak << " " << from2 << "\n";
    control << "meas tran vo_r" << tag << " find " << out << " at=$&tend1\n";
    control << "meas tran vo_f" << tag << " find " << out << " at=$&tend2\n";
    control << "let cl_rb" << tag << " = @cload_" << lowerCase(member.output) << "[capacitance]\n";
    control << "echo \"point " << member.id << " cload=$&cl_rb" << tag
            << " vdd=$&vdd_rb sin_r=$&sin_r sin_f=$&sin_f last=$&last tstop=$&tstop"
            << " d_r=$&d_r" << tag << " d_f=$&d_f" << tag << " s_r=$&s_r" << tag << " s_f=$&s_f" << tag
            << " q_r=$&q_r q_f=$&q_f qg_r=$&qg_r qg_f=$&qg_f il_r=$&il_r il_f=$&il_f pk_r=$&pk_r pk_f=$&pk_f qin_r=$&qin_r qin_f=$&qin_f"
            << " vo_r=$&vo_r" << tag << " vo_f=$&vo_f" << tag << " qc_r=$&qc_r" << tag << " qc_f=$&qc_f" << tag
            << " pc_r=$&pc_r" << tag << " pc_f=$&pc_f" << tag << " window=$&window t1=$&t1 t0="
            << number(settings.start) << "\"\n";
    control << "let txlo = (s_r" << tag << " le s_f" << tag << ") * s_r" << tag << " + (s_r" << tag << " gt s_f" << tag
            << ") * s_f" << tag << "\n";
    control << "let txhi = (s_r" << tag << " ge s_f" << tag << ") * s_r" << tag << " + (s_r" << tag << " lt s_f" << tag
            << ") * s_f" << tag << "\n";
    control << "set txlo_" << member.id << " = $&txlo\n";
    control << "set txhi_" << member.id << " = $&txhi\n";
    control << "let dlhi = (d_r" << tag << " ge d_f" << tag << ") * d_r" << tag << " + (d_r" << tag << " lt d_f" << tag
            << ") * d_f" << tag << "\n";
    control << "let dlhi = (dlhi gt 0) * dlhi\n";
    control << "set dlhi_" << member.id << " = $&dlhi\n";
  }
  control << "destroy all\n";
}

// An input edge at a side state that leaves the output still: only the supply charge and the
// read-backs, because the output has no edge to measure.
void inputEnergyPoint(std::ostringstream &control, const Point &point, const Kit &kit, const CellSpec &cell,
                      const DeckSettings &settings) {
  const auto &header = kit.header;
  Thresholds th = thresholds(header);
  auto times = waveformTimes(header.driverWaveform, header.timeScale, point.slew);
  double ramp = times.back() - times.front();
  double vdd = point.vdd;
  std::string in = "v(" + point.related + ")";
  std::string out = "v(" + point.output + ")";

  control << "\n* " << point.id << " " << point.related << " with the output still, slew " << number(point.slew)
          << " vdd " << number(vdd) << "\n";
  edgeSetup(control, point, cell, times);
  double step = std::min(ramp / 20, settings.inputEnergyStep) / point.stepScale;
  double window = settings.inputEnergySettle * point.windowScale;
  double t1 = settings.start + ramp + window;
  double tstop = t1 + ramp + window;
  control << "let tmax = " << number(step) << "\n";
  control << "let window = " << number(window) << "\n";
  control << "let t1 = " << number(t1) << "\n";
  control << "let tstop = " << number(tstop) << "\n";
  control << "let tend1 = t1 - tmax\n";
  control << "let tend2 = tstop - tmax\n";
  control << "alterparam t1=$&t1\n";
  control << "reset\n";
  control << "tran $&tmax $&tstop 0 $&tmax\n";

  for (bool rising : {true, false}) {
    double low = (rising ? th.lowRise : th.lowFall) * vdd;
    double high = (rising ? th.highRise : th.highFall) * vdd;
    const char *edge = rising ? "rise" : "fall";
    control << "meas tran sin_" << edge[0] << " trig " << in << " val=" << number(rising ? low : high) << " " << edge
            << "=1 targ " << in << " val=" << number(rising ? high : low) << " " << edge << "=1\n";
  }
  control << "meas tran q_r integ i(vpwr) from=" << number(settings.start) << " to=$&t1\n";
  control << "meas tran q_f integ i(vpwr) from=$&t1 to=$&tstop\n";
  readBacks(control, point, out);
  control << "echo \"point " << point.id
          << " cload=$&cl_rb vdd=$&vdd_rb sin_r=$&sin_r sin_f=$&sin_f last=$&last tstop=$&tstop"
             " q_r=$&q_r q_f=$&q_f vo_r=$&vo_r vo_f=$&vo_f window=$&window t1=$&t1 t0="
          << number(settings.start) << "\"\n";
  control << "destroy all\n";
}

void leakagePoint(std::ostringstream &control, const Point &point, const CellSpec &cell) {
  control << "\n* " << point.id << " leakage vdd " << number(point.vdd) << "\n";
  control << "alterparam vdd=" << number(point.vdd) << "\n";
  control << "alterparam cload=0\n";
  outputLoads(control, cell, nullptr);
  for (const auto &pin : cell.inputs) {
    double level = point.levels.at(pin) ? point.vdd : 0;
    control << "alterparam va0_" << pin << "=" << number(level) << "\n";
    control << "alterparam va1_" << pin << "=" << number(level) << "\n";
  }
  control << "reset\n";
  if (point.sweepSupply) {
    control << "dc vpwr 0 " << number(point.vdd) << " " << number(point.vdd / 36) << "\n";
    control << "let last = length(v(VPWR)) - 1\n";
    control << "let il = -i(vpwr)[$&last]\n";
    control << "let ib = -i(vpb)[$&last]\n";
    control << "let vdd_rb = v(VPWR)[$&last]\n";
  } else {
    control << "op\n";
    control << "let il = -i(vpwr)\n";
    control << "let ib = -i(vpb)\n";
    control << "let vdd_rb = v(VPWR)\n";
  }
  std::string levels;
  for (const auto &pin : cell.inputs) {
    control << "let lv_" << lowerCase(pin) << " = v(" << pin << ")" << (point.sweepSupply ? "[$&last]" : "") << "\n";
    levels += " v_" + pin + "=$&lv_" + lowerCase(pin);
  }
  control << "echo \"point " << point.id << " vdd=$&vdd_rb il=$&il ib=$&ib" << levels << "\"\n";
  control << "destroy all\n";
}

// A DC sweep of the related pin with the other inputs at their levels. The parked sweep steps
// VDD / steps from 0 to VDD; the half-step sweep steps the same between the levels halfway
// around its neighbour's peak; the level point is an operating point at one level.
void parkedPoint(std::ostringstream &control, const Point &point, const CellSpec &cell) {
  double vdd = point.vdd, step = vdd / point.steps;
  std::string pin = point.related, source = "v" + lowerCase(pin);
  control << "\n* " << point.id << " " << pin << " parked, vdd " << number(vdd) << "\n";
  control << "alterparam vdd=" << number(vdd) << "\n";
  control << "alterparam cload=0\n";
  outputLoads(control, cell, nullptr);
  for (const auto &input : cell.inputs) {
    double level = input == pin ? point.level * vdd : (point.levels.at(input) ? vdd : 0);
    control << "alterparam va0_" << input << "=" << number(level) << "\n";
    control << "alterparam va1_" << input << "=" << number(level) << "\n";
  }
  control << "reset\n";
  std::string at = "";
  if (point.kind == PointKind::ParkedLevel) {
    control << "op\n";
    control << "let ipwr = -i(vpwr)\n";
    control << "let lv = v(" << pin << ")\n";
  } else {
    if (point.kind == PointKind::Parked) {
      control << "let lo = 0\n";
      control << "let hi = " << number(vdd) << "\n";
    } else {
      // the half steps stay inside the rails, so a peak near one moves them inwards
      double below = (point.halfSteps - 0.5) * step, lowest = 0.5 * step;
      double highest = vdd - (2 * point.halfSteps - 0.5) * step;
      control << "let lo = $lpk_" << point.neighbour << " - " << number(below) << "\n";
      control << "let lo = (lo lt " << number(lowest) << ") * " << number(lowest) << " + (lo ge " << number(lowest)
              << ") * lo\n";
      control << "let lo = (lo gt " << number(highest) << ") * " << number(highest) << " + (lo le " << number(highest)
              << ") * lo\n";
      control << "let hi = lo + " << number((2 * point.halfSteps - 1) * step) << "\n";
    }
    control << "dc " << source << " $&lo $&hi " << number(step) << "\n";
    control << "let ipwr = -i(vpwr)\n";
    control << "let n = length(ipwr)\n";
    control << "let lfirst = v(" << pin << ")[0]\n";
    control << "let llast = v(" << pin << ")[length(ipwr)-1]\n";
    at = "[0]";
    if (point.kind == PointKind::Parked) {
      control << "meas dc ipk max ipwr\n";
      control << "meas dc lpk max_at ipwr\n";
      control << "set lpk_" << point.id << " = $&lpk\n";
    }
  }
  control << "let vdd_rb = v(VPWR)" << at << "\n";
  std::string levels;
  for (const auto &input : cell.inputs) {
    if (input == pin) continue;
    control << "let lv_" << lowerCase(input) << " = v(" << input << ")" << at << "\n";
    levels += " v_" + input + "=$&lv_" + lowerCase(input);
  }
  control << "echo \"point " << point.id << " vdd=$&vdd_rb" << levels;
  if (point.kind == PointKind::ParkedLevel) control << " lv=$&lv il=$&ipwr\"\n";
  else if (point.kind == PointKind::Parked) control << " n=$&n first=$&lfirst last=$&llast ipk=$&ipk lpk=$&lpk ipwr\" $&ipwr\n";
  else control << " n=$&n first=$&lfirst last=$&llast ipwr\" $&ipwr\n";
  control << "destroy all\n";
}

std::map<std::string, std::string> commonValues(const Kit &kit, const CellSpec &cell, const DeckSettings &settings) {
  const auto &header = kit.header;
  std::map<std::string, std::string> values;
  values["VDD"] = number(header.nomVoltage * header.voltageScale);
  values["TEMP"] = number(header.nomTemperature);
  checkDeckText(settings.modelLibrary, "device model library");
  checkDeckText(settings.netlistPath, "netlist");
  checkPlainName(cell.name, "cell");
  checkPlainName(cell.shortName, "cell");
  values["MODELS"] = settings.modelLibrary;
  values["NETLIST"] = settings.netlistPath;
  values["CELL"] = cell.name;
  values["GMIN"] = number(settings.gmin);

  std::string ports;
  for (const auto &port : settings.ports) {
    if (!isSupply(port)) {
      bool known = std::find(cell.inputs.begin(), cell.inputs.end(), port) != cell.inputs.end();
      for (const auto &out : cell.outputs) known = known || out.name == port;
      if (!known) throw KitError(cell.name + ": netlist port " + port + " is not in cells/" + cell.shortName);
    }
    ports += (ports.empty() ? "" : " ") + port;
  }
  values["PORTS"] = ports;

  std::string levelParams = ".param";
  for (const auto &pin : cell.inputs) levelParams += " va0_" + pin + "=0 va1_" + pin + "=0";
  values["LEVEL_PARAMS"] = levelParams;

  std::string loads;
  for (const auto &out : cell.outputs) loads += "Cload_" + out.name + " " + out.name + " 0 {cload}\n";
  values["LOADS"] = loads;
  return values;
}

// The template's common values and the driver waveform's times at the kit's first slew, which the
// points scale to their own slews.
std::map<std::string, std::string> waveValues(const Kit &kit, const CellSpec &cell, const DeckSettings &settings,
                                              std::vector<double> &times) {
  const auto &header = kit.header;
  const auto &waveform = header.driverWaveform;
  times = waveformTimes(waveform, header.timeScale, waveform.slews.front() * header.timeScale);
  auto values = commonValues(kit, cell, settings);
  std::string waveParams = ".param";
  for (size_t k = 0; k < times.size(); ++k)
    waveParams += " w" + std::to_string(k) + "=" + number(times[k] - times.front());
  values["WAVE_PARAMS"] = waveParams;
  return values;
}

std::string controlBlock(const CellSpec &cell, const std::string &body) {
  return ".control\nset num_threads=1\necho \"session begin " + cell.shortName + "\"\n" + body +
         "echo \"session end " + cell.shortName + "\"\nquit\n.endc";
}

void pinChargePoint(std::ostringstream &control, const Point &point, const Kit &kit, const CellSpec &cell,
                    const DeckSettings &settings) {
  double vdd = point.vdd;
  std::string pin = point.related;
  auto times = waveformTimes(kit.header.driverWaveform, kit.header.timeScale, point.slew);
  double ramp = times.back() - times.front();
  if (!(ramp > 0)) throw std::invalid_argument(point.id + ": no ramp at slew " + number(point.slew));
  double t1 = settings.start + ramp + settings.firstWindow;

  control << "\n* " << point.id << " charge into " << pin << " while its straight ramp moves\n";
  control << "alterparam vdd=" << number(vdd) << "\n";
  control << "alterparam cload=" << number(point.deckLoad) << "\n";
  control << "alterparam edge=" << number(ramp) << "\n";
  control << "alterparam t1=" << number(t1) << "\n";
  for (const auto &input : cell.inputs) {
    bool driven = input == pin;
    double low = driven ? 0 : (point.levels.at(input) ? vdd : 0);
    double high = driven ? vdd : low;
    control << "alterparam va0_" << input << "=" << number(low) << "\n";
    control << "alterparam va1_" << input << "=" << number(high) << "\n";
  }
  double step = ramp / 200, tstop = t1 + ramp + settings.firstWindow;
  control << "reset\n";
  control << "tran " << number(step) << " " << number(tstop) << " 0 " << number(step) << "\n";
  std::string source = "v" + lowerCase(pin);
  control << "meas tran q_r integ i(" << source << ") from=" << number(settings.start)
          << " to=" << number(settings.start + ramp) << "\n";
  control << "meas tran q_f integ i(" << source << ") from=" << number(t1) << " to=" << number(t1 + ramp) << "\n";
  control << "meas tran vp_r find v(" << pin << ") at=" << number(t1) << "\n";
  control << "meas tran vp_f find v(" << pin << ") at=" << number(tstop - step) << "\n";
  control << "meas tran vdd_rb find v(VPWR) at=" << number(t1) << "\n";
  control << "let last = time[length(time)-1]\n";
  control << "echo \"point " << point.id
          << " vdd=$&vdd_rb q_r=$&q_r q_f=$&q_f vp_r=$&vp_r vp_f=$&vp_f last=$&last tstop=" << number(tstop) << "\"\n";
  control << "destroy all\n";
}


// THREE-STATE POINTS

// The inputs move at most twice: a fast edge at tm from level 0 to 1, then the related pin's
// measured edge at te from 1 to 2.
void inputLevels(std::ostringstream &control, const CellSpec &cell, const std::map<std::string, std::array<double, 3>> &levels,
                 const std::map<std::string, double> &moves) {
  for (const auto &pin : cell.inputs) {
    const auto &level = levels.at(pin);
    for (int k = 0; k < 3; ++k) control << "alterparam x" << k << "_" << pin << "=" << number(level[k]) << "\n";
    auto move = moves.find(pin);
    control << "alterparam tm_" << pin << "=" << number(move == moves.end() ? 0 : move->second) << "\n";
  }
}

struct Holding {
  double hold0 = 0, hold1 = 0, holdAt = 0;   // keeper source and the time it ramps
  bool keep0 = false, keep1 = false;
  double keepAt = 0;                        // the keeper opens or closes here
  bool pull = false;
  double rail = 0;
};

void outputHolding(std::ostringstream &control, const std::string &output, const Holding &holding) {
  std::string o = "_" + output;
  control << "alterparam h0" << o << "=" << number(holding.hold0) << "\n";
  control << "alterparam h1" << o << "=" << number(holding.hold1) << "\n";
  control << "alterparam th" << o << "=" << number(holding.holdAt) << "\n";
  control << "alterparam k0" << o << "=" << (holding.keep0 ? 1 : 0) << "\n";
  control << "alterparam k1" << o << "=" << (holding.keep1 ? 1 : 0) << "\n";
  control << "alterparam tk" << o << "=" << number(holding.keepAt) << "\n";
  control << "alterparam pon" << o << "=" << (holding.pull ? 1 : 0) << "\n";
  control << "alterparam vrail" << o << "=" << number(holding.rail) << "\n";
}

// Fixed levels for every input, as the point's levels give them
std::map<std::string, std::array<double, 3>> heldLevels(const CellSpec &cell, const Point &point) {
  std::map<std::string, std::array<double, 3>> levels;
  for (const auto &pin : cell.inputs) {
    double level = point.levels.count(pin) && point.levels.at(pin) ? point.vdd : 0;
    levels[pin] = {level, level, level};
  }
  return levels;
}

void outputChargePoint(std::ostringstream &control, const Point &point, const CellSpec &cell,
                       const DeckSettings &settings) {
  double vdd = point.vdd, fast = settings.threeStateFastEdge;
  control << "\n* " << point.id << " charge into " << point.output << " with the driver off\n";
  control << "alterparam vdd=" << number(vdd) << "\n";
  control << "alterparam cload=0\n";
  inputLevels(control, cell, heldLevels(cell, point), {});
  double window = settings.outputChargeSettle;
  double t1 = settings.start + fast + window, tstop = t1 + fast + window;
  Holding holding{0, vdd, settings.start, true, true, 0, false, 0};
  outputHolding(control, point.output, holding);
  control << "alterparam t1=" << number(t1) << "\n";
  control << "alterparam te=" << number(tstop) << "\n";
  control << "let tmax = " << number(settings.outputChargeStep) << "\n";
  control << "let tstop = " << number(tstop) << "\n";
  control << "let tend2 = tstop - tmax\n";
  control << "reset\n";
  control << "tran $&tmax $&tstop 0 $&tmax\n";
  std::string source = "vhold_" + lowerCase(point.output);
  control << "meas tran q_r integ i(" << source << ") from=" << number(settings.start) << " to=" << number(t1) << "\n";
  control << "meas tran q_f integ i(" << source << ") from=" << number(t1) << " to=$&tstop\n";
  control << "meas tran vp_r find v(" << point.output << ") at=" << number(t1) << "\n";
  control << "meas tran vp_f find v(" << point.output << ") at=$&tend2\n";
  control << "meas tran vdd_rb find v(VPWR) at=" << number(t1) << "\n";
  control << "let last = time[length(time)-1]\n";
  control << "echo \"point " << point.id
          << " vdd=$&vdd_rb q_r=$&q_r q_f=$&q_f vp_r=$&vp_r vp_f=$&vp_f last=$&last tstop=$&tstop\"\n";
  control << "destroy all\n";
}

void enablePoint(std::ostringstream &control, const Point &point, const Kit &kit, const CellSpec &cell,
                 const DeckSettings &settings) {
  const auto &header = kit.header;
  Thresholds th = thresholds(header);
  const auto &output = cell.output(point.output);
  auto times = waveformTimes(header.driverWaveform, header.timeScale, point.slew);
  double ramp = times.back() - times.front(), vdd = point.vdd;
  bool rises = point.outputRisesFirst;

  // The transient starts from the DC state of the disabled cell, the data inputs already at their
  // new levels and the output held at its old rail by the keeper. A history of disable, data move
  // and a short settle left the stack node behind the output device far below where an idle bus
  // leaves it, and the output then sagged before the enable edge (doc/design_review.rst, FR-1).
  auto enable = Expression::parse(output.threeState);
  auto at = point.levels;
  at[point.related] = false;
  bool disabledLow = enable.evaluate(at);
  double on = disabledLow ? vdd : 0, off = disabledLow ? 0 : vdd;
  double te = settings.start + settings.threeStateFastEdge, keepAt = te - settings.keeperRelease;
  std::map<std::string, std::array<double, 3>> levels = heldLevels(cell, point);
  levels[point.related] = {off, off, on};
  double oldRail = rises ? 0 : vdd;

  control << "\n* " << point.id << " " << point.related << " enables " << point.output << " (" << (rises ? "rise" : "fall")
          << ") slew " << number(point.slew) << " load " << number(point.load) << " vdd " << number(vdd) << "\n";
  control << "alterparam vdd=" << number(vdd) << "\n";
  control << "alterparam cload=" << number(point.deckLoad) << "\n";
  for (size_t k = 0; k < times.size(); ++k)
    control << "alterparam w" << k << "=" << number(times[k] - times.front()) << "\n";
  inputLevels(control, cell, levels, {});
  for (const auto &other : cell.outputs)
    if (!other.threeState.empty())
      outputHolding(control, other.name, Holding{oldRail, oldRail, 0, true, false, keepAt, false, 0});
  edgeStep(control, point, settings, "tx_", "tx_");
  control << "let tstop = " << number(te + ramp) << " + window\n";
  control << "let tend = tstop - tmax\n";
  control << "alterparam te=" << number(te) << "\n";
  control << "alterparam t1=$&tstop\n";
  control << "reset\n";
  // the devices that oppose the edge, which the data input holds off
  auto found = settings.crowbar.find(point.output);
  if (found == settings.crowbar.end()) throw std::invalid_argument(cell.name + ": no crowbar devices of " + point.output);
  const auto &opposing = found->second[rises ? 1 : 0];
  control << "save all";
  for (const auto &device : opposing) control << " " << device.current;
  control << "\n";
  control << "tran $&tmax $&tstop 0 $&tmax\n";
  std::string sum;
  for (const auto &device : opposing) sum += (sum.empty() ? "" : " + ") + device.signedCurrent;
  control << "let cb = " << sum << "\n";
  control << "let pk = (cb gt 0) * cb\n";

  std::string in = "v(" + point.related + ")", out = "v(" + point.output + ")";
  const char *edge = rises ? "rise" : "fall";
  bool pinFalls = on < off;
  const char *pinEdge = pinFalls ? "fall" : "rise";
  double inThreshold = (pinFalls ? th.inFall : th.inRise) * vdd;
  double outThreshold = (rises ? th.outRise : th.outFall) * vdd;
  control << "meas tran d trig " << in << " val=" << number(inThreshold) << " " << pinEdge << "=1 targ " << out
          << " val=" << number(outThreshold) << " " << edge << "=1\n";
  double low = (rises ? th.lowRise : th.lowFall) * vdd, high = (rises ? th.highRise : th.highFall) * vdd;
  control << "meas tran s trig " << out << " val=" << number(rises ? low : high) << " " << edge << "=1 targ " << out
          << " val=" << number(rises ? high : low) << " " << edge << "=1\n";
  double inLow = (pinFalls ? th.lowFall : th.lowRise) * vdd, inHigh = (pinFalls ? th.highFall : th.highRise) * vdd;
  control << "meas tran sin trig " << in << " val=" << number(pinFalls ? inHigh : inLow) << " " << pinEdge
          << "=1 targ " << in << " val=" << number(pinFalls ? inLow : inHigh) << " " << pinEdge << "=1\n";
  control << "meas tran vz0 find " << out << " at=" << number(te) << "\n";
  control << "meas tran q integ i(vpwr) from=" << number(te) << " to=$&tstop\n";
  control << "meas tran il find i(vpwr) at=$&tend\n";
  control << "meas tran qin integ i(v" << lowerCase(point.related) << ") from=" << number(te)
          << " to=" << number(te + ramp) << "\n";
  control << "meas tran qc integ cb from=" << number(te) << " to=$&tstop\n";
  control << "meas tran pc max pk from=" << number(te) << " to=$&tstop\n";
  control << "meas tran vo find " << out << " at=$&tend\n";
  control << "meas tran vdd_rb find v(VPWR) at=" << number(te) << "\n";
  control << "let cl_rb = @cload_" << lowerCase(point.output) << "[capacitance]\n";
  control << "let last = time[length(time)-1]\n";
  control << "echo \"point " << point.id
          << " cload=$&cl_rb vdd=$&vdd_rb sin=$&sin last=$&last tstop=$&tstop d=$&d s=$&s vz0=$&vz0"
             " q=$&q il=$&il qin=$&qin qc=$&qc pc=$&pc vo=$&vo window=$&window te="
          << number(te) << "\"\n";
  control << "set tx_" << point.id << " = $&s\n";
  control << "destroy all\n";
}

void disablePoint(std::ostringstream &control, const Point &point, const Kit &kit, const CellSpec &cell,
                  const DeckSettings &settings) {
  const auto &header = kit.header;
  Thresholds th = thresholds(header);
  const auto &output = cell.output(point.output);
  auto times = waveformTimes(header.driverWaveform, header.timeScale, point.slew);
  double ramp = times.back() - times.front(), vdd = point.vdd;
  bool rises = point.outputRisesFirst;   // pulled up: the output was low

  auto enable = Expression::parse(output.threeState);
  auto at = point.levels;
  at[point.related] = false;
  bool disabledLow = enable.evaluate(at);
  double on = disabledLow ? vdd : 0, off = disabledLow ? 0 : vdd;
  auto levels = heldLevels(cell, point);
  levels[point.related] = {on, on, off};
  double te = settings.start + settings.threeStateFastEdge;

  control << "\n* " << point.id << " " << point.related << " disables " << point.output << " into the pull to "
          << (rises ? "VPWR" : "VGND") << ", slew " << number(point.slew) << " load " << number(point.load) << " vdd "
          << number(vdd) << "\n";
  control << "alterparam vdd=" << number(vdd) << "\n";
  control << "alterparam cload=" << number(point.deckLoad) << "\n";
  for (size_t k = 0; k < times.size(); ++k)
    control << "alterparam w" << k << "=" << number(times[k] - times.front()) << "\n";
  inputLevels(control, cell, levels, {});
  for (const auto &other : cell.outputs)
    if (!other.threeState.empty())
      outputHolding(control, other.name,
                    Holding{0, 0, 0, false, false, 0, other.name == point.output, rises ? vdd : 0});
  // the output leaves its level at the pull's time constant at most, and passes 80% of its way to
  // the pull's rail after 1.6 of them
  double window = settings.disableWindow * point.resistance * point.load + settings.settleFloor;
  double tstop = te + ramp + window;
  double tmax = std::min(ramp, settings.disableFraction * point.resistance * point.load) / settings.stepDivisor;
  tmax = std::max(tmax, settings.disableStepFloor) / point.stepScale;
  control << "let tmax = " << number(tmax) << "\n";
  control << "let tstop = " << number(tstop) << "\n";
  control << "alterparam te=" << number(te) << "\n";
  control << "alterparam t1=$&tstop\n";
  control << "reset\n";
  control << "tran $&tmax $&tstop 0 $&tmax\n";

  std::string in = "v(" + point.related + ")", out = "v(" + point.output + ")";
  const char *edge = rises ? "rise" : "fall";
  bool pinRises = off > on;
  const char *pinEdge = pinRises ? "rise" : "fall";
  double inThreshold = (pinRises ? th.inRise : th.inFall) * vdd;
  control << "meas tran v0 find " << out << " at=" << number(te) << "\n";
  control << "let target = v0 " << (rises ? "+ " : "- ") << number(settings.disableFraction * vdd) << "\n";
  control << "meas tran d trig " << in << " val=" << number(inThreshold) << " " << pinEdge << "=1 targ " << out
          << " val=$&target " << edge << "=1\n";
  // the transition: the slew thresholds of the output's way from where it stood to the pull's rail
  double rail = rises ? vdd : 0;
  double low = rises ? th.lowRise : th.highFall, high = rises ? th.highRise : th.lowFall;
  control << "let way = " << number(rail) << " - v0\n";
  control << "let from = v0 + " << number(rises ? low : 1 - low) << " * way\n";
  control << "let to = v0 + " << number(rises ? high : 1 - high) << " * way\n";
  control << "meas tran s trig " << out << " val=$&from " << edge << "=1 targ " << out << " val=$&to " << edge
          << "=1\n";
  double inLow = (pinRises ? th.lowRise : th.lowFall) * vdd, inHigh = (pinRises ? th.highRise : th.highFall) * vdd;
  control << "meas tran sin trig " << in << " val=" << number(pinRises ? inLow : inHigh) << " " << pinEdge
          << "=1 targ " << in << " val=" << number(pinRises ? inHigh : inLow) << " " << pinEdge << "=1\n";
  control << "meas tran q integ i(vpwr) from=" << number(te) << " to=$&tstop\n";
  control << "meas tran qin integ i(v" << lowerCase(point.related) << ") from=" << number(te)
          << " to=" << number(te + ramp) << "\n";
  control << "meas tran vdd_rb find v(VPWR) at=" << number(te) << "\n";
  control << "let cl_rb = @cload_" << lowerCase(point.output) << "[capacitance]\n";
  control << "let rp_rb = @rpull_" << lowerCase(point.output) << "[resistance]\n";
  control << "let last = time[length(time)-1]\n";
  control << "echo \"point " << point.id
          << " cload=$&cl_rb vdd=$&vdd_rb rp=$&rp_rb sin=$&sin last=$&last tstop=$&tstop d=$&d s=$&s v0=$&v0"
             " q=$&q qin=$&qin te="
          << number(te) << "\"\n";
  control << "destroy all\n";
}

}  // namespace

std::string buildPinDeck(const std::string &templ, const Kit &kit, const CellSpec &cell,
                         const std::vector<Point> &points, const DeckSettings &settings) {
  auto values = commonValues(kit, cell, settings);
  std::string sources;
  for (const auto &pin : cell.inputs) {
    std::string a = "{va0_" + pin + "}", b = "{va1_" + pin + "}";
    std::string start = number(settings.start);
    sources += "V" + pin + " " + pin + " 0 PWL(0 " + a + " " + start + " " + a + " {" + start + "+edge} " + b +
               " {t1} " + b + " {t1+edge} " + a + ")\n";
  }
  values["INPUT_SOURCES"] = sources;

  std::ostringstream body;
  for (const auto &point : points) {
    if (point.kind != PointKind::PinCharge) throw std::invalid_argument(point.id + " is not a pin charge point");
    pinChargePoint(body, point, kit, cell, settings);
  }
  values["CONTROL"] = controlBlock(cell, body.str());
  return instantiate(templ, values);
}

std::string buildDeck(const std::string &templ, const Kit &kit, const CellSpec &cell,
                   const std::vector<Point> &points, const DeckSettings &settings) {
  const auto &waveform = kit.header.driverWaveform;
  std::vector<double> times;
  auto values = waveValues(kit, cell, settings, times);

  std::string sources;
  for (const auto &pin : cell.inputs) {
    std::string a = "va0_" + pin, b = "va1_" + pin;
    std::string line = "V" + pin + " " + pin + " 0 PWL(0 {" + a + "}";
    for (size_t k = 0; k < times.size(); ++k)
      line += " {" + number(settings.start) + "+w" + std::to_string(k) + "} {" + a + "+(" + b + "-" + a + ")*" +
              number(waveform.voltages[k]) + "}";
    for (size_t k = 0; k < times.size(); ++k)
      line += " {t1+w" + std::to_string(k) + "} {" + b + "+(" + a + "-" + b + ")*" + number(waveform.voltages[k]) +
              "}";
    sources += line + ")\n";
  }
  values["INPUT_SOURCES"] = sources;

  // a cell of several outputs loads each with the point's load or the fixed one
  if (cell.outputs.size() > 1) {
    std::string loads;
    for (const auto &out : cell.outputs) {
      const std::string &o = out.name;
      loads += "Cload_" + o + " " + o + " 0 {cload*osel_" + o + "+cother*(1-osel_" + o + ")}\n";
      values["LEVEL_PARAMS"] += " osel_" + o + "=1";
    }
    values["LOADS"] = loads;
  }

  // the points of one sweep that share their related pin, side state, slew, load and supply share a
  // transient; they are points of different outputs, as a sweep holds one point of an arc and state
  // at each slew and load
  std::map<std::string, std::vector<const Point *>> transients;
  auto transientKey = [](const Point &point) {
    size_t digits = point.id.find_first_of("0123456789"), place = point.id.rfind('s');
    std::string key = point.id.substr(0, digits) + " " + (place == std::string::npos ? point.id : point.id.substr(place)) +
                      " " + point.related + " " + number(point.slew) + " " + number(point.load) + " " +
                      number(point.vdd) + " " + number(point.stepScale) + " " + number(point.windowScale);
    for (const auto &[pin, level] : point.levels) key += " " + pin + "=" + (level ? "1" : "0");
    return key;
  };
  for (const auto &point : points)
    if (point.kind == PointKind::Transition) transients[transientKey(point)].push_back(&point);

  std::ostringstream body;
  for (const auto &point : points) {
    if (point.kind == PointKind::Transition) {
      auto found = transients.find(transientKey(point));
      if (found == transients.end()) continue;
      transitionPoints(body, found->second, kit, cell, settings);
      transients.erase(found);
    }
    else if (point.kind == PointKind::Leakage) leakagePoint(body, point, cell);
    else if (point.kind == PointKind::InputEnergy) inputEnergyPoint(body, point, kit, cell, settings);
    else if (point.kind == PointKind::Parked || point.kind == PointKind::ParkedHalf ||
             point.kind == PointKind::ParkedLevel)
      parkedPoint(body, point, cell);
    else throw std::invalid_argument(point.id + " does not belong in the arc deck");
  }
  values["CONTROL"] = controlBlock(cell, body.str());
  return instantiate(templ, values);
}

double deckParameter(const std::string &templ, const std::string &name) {
  std::istringstream lines(templ);
  std::string line;
  while (std::getline(lines, line)) {
    if (line.rfind(".param", 0) != 0) continue;
    std::istringstream words(line.substr(6));
    std::string word;
    while (words >> word) {
      if (word.rfind(name + "=", 0) != 0) continue;
      std::string text = word.substr(name.size() + 1);
      double scale = 1;
      if (!text.empty() && (text.back() == 'k' || text.back() == 'K')) {
        scale = 1e3;
        text.pop_back();
      }
      char *end = nullptr;
      double value = std::strtod(text.c_str(), &end);
      if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw std::invalid_argument("deck template: ." "param " + name + " is not a number: " + word);
      return value * scale;
    }
  }
  throw std::invalid_argument("deck template gives no ." "param " + name);
}

std::string buildThreeStateDeck(const std::string &templ, const Kit &kit, const CellSpec &cell,
                                const std::vector<Point> &points, const DeckSettings &settings) {
  const auto &waveform = kit.header.driverWaveform;
  std::vector<double> times;
  auto values = waveValues(kit, cell, settings, times);

  std::string levelParams = ".param";
  std::string sources;
  for (const auto &pin : cell.inputs) {
    std::string x0 = "x0_" + pin, x1 = "x1_" + pin, x2 = "x2_" + pin, tm = "tm_" + pin;
    levelParams += " " + x0 + "=0 " + x1 + "=0 " + x2 + "=0 " + tm + "=0";
    std::string line = "V" + pin + " " + pin + " 0 PWL(0 {" + x0 + "} {" + tm + "+1e-15} {" + x0 + "} {" + tm +
                       "+fast} {" + x1 + "}";
    for (size_t k = 0; k < times.size(); ++k)
      line += " {te+w" + std::to_string(k) + "} {" + x1 + "+(" + x2 + "-" + x1 + ")*" +
              number(waveform.voltages[k]) + "}";
    sources += line + ")\n";
  }
  values["INPUT_SOURCES"] = sources;

  std::string loads;
  for (const auto &out : cell.outputs) {
    const std::string &o = out.name;
    loads += "Cload_" + o + " " + o + " 0 {cload}\n";
    if (out.threeState.empty()) continue;
    for (const char *name : {"h0", "h1", "th", "k0", "k1", "tk", "pon", "vrail"})
      levelParams += std::string(" ") + name + "_" + o + "=0";
    loads += "Vhold_" + o + " " + o + "_hold 0 PWL(0 {h0_" + o + "} {th_" + o + "+1e-15} {h0_" + o + "} {th_" + o +
             "+fast} {h1_" + o + "} {t1} {h1_" + o + "} {t1+fast} {h0_" + o + "})\n";
    loads += "Vkeep_" + o + " " + o + "_keep 0 PWL(0 {k0_" + o + "} {tk_" + o + "+1e-15} {k0_" + o + "} {tk_" + o +
             "+10p} {k1_" + o + "})\n";
    loads += "Skeep_" + o + " " + o + " " + o + "_hold " + o + "_keep 0 keeper\n";
    loads += "Rpull_" + o + " " + o + " " + o + "_pull {rpull}\n";
    loads += "Vpon_" + o + " " + o + "_pon 0 {pon_" + o + "}\n";
    loads += "Vrail_" + o + " " + o + "_rail 0 {vrail_" + o + "}\n";
    loads += "Spull_" + o + " " + o + "_pull " + o + "_rail " + o + "_pon 0 keeper\n";
  }
  values["LEVEL_PARAMS"] = levelParams;
  values["LOADS"] = loads;
  values["FAST"] = number(settings.threeStateFastEdge);

  std::ostringstream body;
  for (const auto &point : points) {
    if (point.kind == PointKind::OutputCharge) outputChargePoint(body, point, cell, settings);
    else if (point.kind == PointKind::Enable) enablePoint(body, point, kit, cell, settings);
    else if (point.kind == PointKind::Disable) disablePoint(body, point, kit, cell, settings);
    else throw std::invalid_argument(point.id + " does not belong in the three-state deck");
  }
  values["CONTROL"] = controlBlock(cell, body.str());
  return instantiate(templ, values);
}

}  // namespace ixsat
