#include "playback.h"

#include <fcntl.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "deck.h"
#include "error.h"
#include "files.h"
#include "netlist.h"
#include "records.h"
#include "session.h"

namespace ixsat {

namespace fs = std::filesystem;

namespace {

// Parameters of the model go into the subcircuits to the last bit, so the playback integrates the
// C++ core's own numbers.
std::string exact(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.17g", value);
  return buffer;
}

std::string number(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.12g", value);
  return buffer;
}

std::string networkLine(const char *name, const char *rail, double polarity, const std::string &gate,
                        const Network &network) {
  std::ostringstream line;
  line << name << " out " << rail << " I=ixsat_network(" << (polarity > 0 ? "1" : "-1") << ", v(" << gate << ", "
       << rail << "), v(out, " << rail << "), " << exact(network.k) << ", " << exact(network.vth) << ", "
       << exact(network.alpha) << ", " << exact(network.kv) << ")\n";
  return line.str();
}

}  // namespace

// SUBCIRCUITS

std::string playbackName(const std::string &arc, bool outputRises) {
  std::string name = "ixsat_";
  for (char c : arc) name += std::isalnum(static_cast<unsigned char>(c)) || c == '_' ? c : '_';
  return name + (outputRises ? "_rise" : "_fall");
}

std::string playbackSubcircuit(const std::string &arc, const ArcModel &model, bool outputRises) {
  const EdgeModel &edge = outputRises ? model.rise : model.fall;
  int stages = model.stagesOf(outputRises);
  if (stages < 1 || stages > 3)
    throw std::invalid_argument(arc + ": the playback takes one to three stages, not " + std::to_string(stages));

  std::ostringstream text;
  text << "* " << arc << ", output " << (outputRises ? "rises" : "falls") << ", " << stages
       << (stages == 1 ? " stage" : " stages") << (model.opposed ? "" : ", no opposing network") << "\n";
  text << ".subckt " << playbackName(arc, outputRises) << " in out vpwr vgnd";
  std::string gate = "in";
  if (stages >= 2) {
    text << " params: vdd=1 tcross=0 ramp=0\n";
    text << ".param first_edge={(" << exact(edge.internalEdge) << ") + (" << exact(edge.internalEdgeSlope)
         << ") * ramp}\n";
    text << ".param first_middle={tcross + (" << exact(edge.internalDelay) << ") + (" << exact(edge.internalDelaySlope)
         << ") * ramp}\n";
    if (stages == 3) {
      text << ".param gate_edge={(" << exact(edge.secondEdge) << ") + (" << exact(edge.secondEdgeSlope)
           << ") * first_edge}\n";
      text << ".param gate_middle={first_middle + (" << exact(edge.secondDelay) << ") + ("
           << exact(edge.secondDelaySlope) << ") * first_edge}\n";
    } else {
      text << ".param gate_edge={first_edge}\n";
      text << ".param gate_middle={first_middle}\n";
    }
    // the last stage's gate moves opposite to the output
    std::string from = outputRises ? "{vdd}" : "0", to = outputRises ? "0" : "{vdd}";
    text << "Vgate gate vgnd PWL(0 " << from << " {gate_middle - gate_edge / 2} " << from
         << " {gate_middle + gate_edge / 2} " << to << ")\n";
    gate = "gate";
  } else {
    text << "\n";
  }
  if (edge.cpar > 0) text << "Cpar out vgnd " << exact(edge.cpar) << "\n";
  if (edge.miller > 0) text << "Cm " << gate << " out " << exact(edge.miller) << "\n";
  // the switching network, and the other edge's network where it opposes this one
  if (!outputRises || model.opposed) text << networkLine("Bpull_down", "vgnd", pullDown, gate, model.fall.network);
  if (outputRises || model.opposed) text << networkLine("Bpull_up", "vpwr", pullUp, gate, model.rise.network);
  text << ".ends\n";
  return text.str();
}

std::string playbackLaw(const std::string &templ) {
  const std::string first = "* THE SIGNED LAW", last = "* END OF THE LAW";
  size_t begin = templ.find(first), end = templ.find(last);
  if (begin == std::string::npos || end == std::string::npos || end < begin)
    throw KitError("the playback template has no section from '" + first + "' to '" + last + "'");
  return templ.substr(begin, end + last.size() - begin) + "\n";
}

// POINTS

PlaybackPoint playbackPoint(const KitHeader &header, size_t arc, bool outputRises, double vdd, double slew,
                            double load) {
  PlaybackPoint point;
  point.arc = arc;
  point.outputRises = outputRises;
  point.slew = slew;
  point.stimulus = stimulusFor(header, vdd, slew, load, outputRises);
  auto times = waveformTimes(header.driverWaveform, header.timeScale, slew);
  for (double time : times) point.waveTimes.push_back(time - times.front());
  point.waveVoltages = header.driverWaveform.voltages;
  return point;
}

std::vector<PlaybackPoint> playbackPoints(const KitHeader &header, const std::vector<std::vector<Target>> &targets) {
  std::vector<PlaybackPoint> points;
  for (size_t arc = 0; arc < targets.size(); ++arc)
    for (const auto &target : targets[arc])
      for (bool rises : {false, true}) {
        points.push_back(playbackPoint(header, arc, rises, target.vdd, target.slew, target.load));
        points.back().id = "p" + std::to_string(points.size() - 1);
      }
  return points;
}

namespace {

bool inputRisesOf(const ArcModel &model, bool outputRises) {
  return model.stagesOf(outputRises) == 2 ? outputRises : !outputRises;
}

double thresholdOf(const Stimulus &stimulus, bool inputRises) {
  return inputRises ? stimulus.inputThresholdRise : stimulus.inputThresholdFall;
}

}  // namespace

PlaybackTiming playbackTiming(const ArcModel &model, const PlaybackPoint &point, const PlaybackSettings &settings) {
  const EdgeModel &edge = point.outputRises ? model.rise : model.fall;
  const Stimulus &stimulus = point.stimulus;
  double ramp = stimulus.ramp;
  int stages = model.stagesOf(point.outputRises);
  if (!(ramp > 0)) throw std::invalid_argument(point.id + ": the input edge needs a time above zero");

  bool inputRises = inputRisesOf(model, point.outputRises);
  double threshold = thresholdOf(stimulus, inputRises);
  PlaybackTiming timing;
  timing.inputCross = (inputRises ? threshold : 1 - threshold) * ramp;
  double gateStart = 0, gateEdge = ramp;
  if (stages >= 2) {
    double firstEdge = edge.internalEdge + edge.internalEdgeSlope * ramp;
    double middle = timing.inputCross + edge.internalDelay + edge.internalDelaySlope * ramp;
    gateEdge = firstEdge;
    if (stages == 3 && firstEdge > 0) {
      middle += edge.secondDelay + edge.secondDelaySlope * firstEdge;
      gateEdge = edge.secondEdge + edge.secondEdgeSlope * firstEdge;
    }
    if (!(firstEdge > 0) || !(gateEdge > 0) || !std::isfinite(middle))
      throw std::invalid_argument(point.id + ": an internal edge time of " + number(std::min(firstEdge, gateEdge)) +
                                  " s at an input ramp of " + number(ramp) + " s, which a PWL source cannot take");
    gateStart = middle - 0.5 * gateEdge;
  }

  // the input starts late enough for an internal ramp that begins before it
  timing.inputStart = settings.start + std::max(0.0, -gateStart);
  timing.inputCross += timing.inputStart;
  timing.gateStart = timing.inputStart + gateStart;
  timing.gateEdge = gateEdge;

  double polarity = point.outputRises ? pullUp : pullDown;
  double isat = saturationCurrent(edge.network, polarity * (polarity * stimulus.vdd - edge.network.vth));
  double capacitance = stimulus.load + edge.cpar + edge.miller;
  if (!(isat > 0) || !std::isfinite(isat) || !(capacitance > 0))
    throw std::invalid_argument(point.id + ": the switching network carries no current at full overdrive");
  double scale = capacitance * stimulus.vdd / isat;
  timing.stop = std::max(timing.inputStart + ramp, timing.gateStart + gateEdge) + settings.windowScales * scale;
  timing.step = std::max(gateEdge, scale) / settings.stepDivisor;
  return timing;
}

// DECK

std::string buildPlaybackDeck(const std::string &templ, const std::vector<PlaybackArc> &arcs,
                              const std::vector<PlaybackPoint> &points, const PlaybackSettings &settings) {
  if (points.empty()) throw std::invalid_argument("the playback has no point");
  const auto &voltages = points.front().waveVoltages;
  if (voltages.size() < 2) throw std::invalid_argument("the input waveform needs two points");
  for (const auto &point : points) {
    if (point.arc >= arcs.size()) throw std::invalid_argument(point.id + " names no arc of the deck");
    if (point.waveVoltages != voltages || point.waveTimes.size() != voltages.size())
      throw std::invalid_argument(point.id + ": every point of a deck takes the waveform's voltages");
    checkPlainName(point.id, "playback point");
  }

  std::map<std::string, std::string> values;
  values["VDD"] = number(points.front().stimulus.vdd);
  values["RELTOL"] = number(settings.reltol);
  std::string waveParams = ".param", wave = "0 {vin0}";
  for (size_t k = 0; k < voltages.size(); ++k) {
    std::string w = "w" + std::to_string(k);
    // increasing until the first point sets them, so the first reading of the deck takes the PWL
    waveParams += " " + w + "=" + std::to_string(k) + "p";
    wave += " {tin+" + w + "} {vin0+(vin1-vin0)*" + number(voltages[k]) + "}";
  }
  values["WAVE_PARAMS"] = waveParams;
  values["INPUT_WAVE"] = wave;

  std::set<std::string> names;
  for (const auto &arc : arcs)
    if (!names.insert(playbackName(arc.name, false)).second)
      throw std::invalid_argument(arc.name + ": another arc of the deck takes the same subcircuit names");
  std::string subcircuits, instances;
  for (size_t i = 0; i < arcs.size(); ++i)
    for (bool rises : {false, true}) {
      subcircuits += playbackSubcircuit(arcs[i].name, arcs[i].model, rises);
      instances += (instances.empty() ? ".if (arc == " : ".elseif (arc == ") + std::to_string(2 * i + rises + 1) + ")\n";
      instances += "Xplay in out vpwr 0 " + playbackName(arcs[i].name, rises);
      if (arcs[i].model.stagesOf(rises) >= 2) instances += " vdd={vdd} tcross={tcross} ramp={ramp}";
      instances += "\n";
    }
  values["SUBCIRCUITS"] = subcircuits;
  values["INSTANCES"] = instances + ".endif";

  std::ostringstream control;
  control << ".control\nset num_threads=1\necho \"session begin playback\"\n";
  for (const auto &point : points) {
    const PlaybackArc &arc = arcs[point.arc];
    const Stimulus &stimulus = point.stimulus;
    auto timing = playbackTiming(arc.model, point, settings);
    double vdd = stimulus.vdd;
    bool rises = point.outputRises, inputRises = inputRisesOf(arc.model, rises);
    control << "\n* " << point.id << " " << arc.name << " output " << (rises ? "rise" : "fall") << " slew "
            << number(point.slew) << " load " << number(stimulus.load) << " vdd " << number(vdd) << "\n";
    auto set = [&](const std::string &name, double value) {
      control << "alterparam " << name << "=" << number(value) << "\n";
    };
    control << "alterparam arc=" << 2 * point.arc + rises + 1 << "\n";
    set("vdd", vdd);
    set("cload", stimulus.load);
    set("tin", timing.inputStart);
    set("vin0", inputRises ? 0 : vdd);
    set("vin1", inputRises ? vdd : 0);
    set("vout0", rises ? 0 : vdd);
    set("tcross", timing.inputCross);
    set("ramp", stimulus.ramp);
    for (size_t k = 0; k < point.waveTimes.size(); ++k) set("w" + std::to_string(k), point.waveTimes[k]);
    control << "reset\n";

    // reset forgets the save list, so the opposing network's current is saved at every point
    std::string opposing = rises ? "@b.xplay.bpull_down[i]" : "@b.xplay.bpull_up[i]";
    bool opposed = arc.model.opposed;
    control << "save all" << (opposed ? " " + opposing : "") << "\n";
    control << "tran " << number(timing.step) << " " << number(timing.stop) << " 0 " << number(timing.step) << "\n";

    const char *inEdge = inputRises ? "rise" : "fall", *outEdge = rises ? "rise" : "fall";
    double inLevel = thresholdOf(stimulus, inputRises) * vdd, outLevel = stimulus.outputThreshold * vdd;
    double low = stimulus.lowFraction * vdd, high = stimulus.highFraction * vdd;
    double inLow = point.inputLow * vdd, inHigh = point.inputHigh * vdd;
    control << "meas tran d trig v(in) val=" << number(inLevel) << " " << inEdge << "=1 targ v(out) val="
            << number(outLevel) << " " << outEdge << "=1\n";
    control << "meas tran s trig v(out) val=" << number(rises ? low : high) << " " << outEdge
            << "=1 targ v(out) val=" << number(rises ? high : low) << " " << outEdge << "=1\n";
    control << "meas tran sin trig v(in) val=" << number(inputRises ? inLow : inHigh) << " " << inEdge
            << "=1 targ v(in) val=" << number(inputRises ? inHigh : inLow) << " " << inEdge << "=1\n";
    if (opposed) {
      // in the crowbar direction: a B source's current runs from its first node, the output, into
      // its rail, so the pull-down's is taken as it is and the pull-up's turned round
      control << "let cb = " << (rises ? "" : "-") << opposing << "\n";
      control << "meas tran q integ cb from=0 to=" << number(timing.stop) << "\n";
    }
    control << "let vdd_rb = v(vpwr)[0]\n";
    control << "let cl_rb = @cload[capacitance]\n";
    control << "let last = time[length(time)-1]\n";
    control << "echo \"playback " << point.id << " d=$&d s=$&s" << (opposed ? " q=$&q" : "")
            << " sin=$&sin vdd=$&vdd_rb cload=$&cl_rb last=$&last\"\n";
    control << "destroy all\n";
  }
  control << "echo \"session end playback\"\nquit\n.endc";
  values["CONTROL"] = control.str();
  return instantiate(templ, values);
}

// LOG

std::vector<PlaybackMeasure> parsePlaybackLog(const std::string &log, const std::vector<PlaybackArc> &arcs,
                                              const std::vector<PlaybackPoint> &points,
                                              const PlaybackSettings &settings, const std::string &source) {
  std::vector<std::string> problems;
  std::map<std::string, size_t> index;
  for (size_t i = 0; i < points.size(); ++i) index[points[i].id] = i;
  std::vector<std::map<std::string, double>> fields(points.size());
  std::vector<int> seen(points.size(), 0);
  bool begun = false, ended = false;

  std::istringstream lines(log);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    std::string where = source + ":" + std::to_string(number);
    if (line == "session begin playback") begun = true;
    if (line == "session end playback") ended = true;
    // a behavioural deck has no cause to warn, and a warned PWL or node is not what the point asked
    if (isFailureLine(line) || lowerCase(line).find("warning") != std::string::npos) {
      problems.push_back(where + ": " + line);
      continue;
    }
    if (line.rfind("playback ", 0) != 0) continue;
    std::istringstream words(line.substr(9));
    std::string id, word;
    words >> id;
    auto found = index.find(id);
    if (found == index.end()) {
      problems.push_back(where + ": unexpected point " + id);
      continue;
    }
    if (++seen[found->second] > 1) {
      problems.push_back(where + ": point " + id + " a second time");
      continue;
    }
    while (words >> word) {
      size_t equals = word.find('=');
      double value = 0;
      if (equals == std::string::npos || !parseNumber(word.substr(equals + 1), value)) {
        problems.push_back(where + ": " + id + " field '" + word + "' is not name=number");
        continue;
      }
      fields[found->second][word.substr(0, equals)] = value;
    }
  }
  if (!begun) problems.push_back(source + ": the session never began");
  if (!ended) problems.push_back(source + ": the session did not end");

  std::vector<PlaybackMeasure> measures(points.size());
  for (size_t i = 0; i < points.size(); ++i) {
    const auto &point = points[i];
    if (!seen[i]) {
      problems.push_back(source + ": no record of point " + point.id);
      continue;
    }
    bool opposed = arcs.at(point.arc).model.opposed;
    std::vector<std::string> required = {"d", "s", "sin", "vdd", "cload", "last"};
    if (opposed) required.push_back("q");
    bool complete = true;
    for (const auto &name : required)
      if (!fields[i].count(name)) {
        problems.push_back(source + ": point " + point.id + " has no field " + name);
        complete = false;
      }
    if (!complete) continue;
    const auto &f = fields[i];
    auto timing = playbackTiming(arcs[point.arc].model, point, settings);
    auto differs = [&](const char *what, double read, double asked, double allowed) {
      if (std::fabs(read - asked) <= allowed) return;
      char text[200];
      std::snprintf(text, sizeof text, ": point %s read back %s %.6g where it asked %.6g", point.id.c_str(), what, read,
                    asked);
      problems.push_back(source + text);
    };
    differs("load", f.at("cload"), point.stimulus.load, 1e-4 * point.stimulus.load);
    differs("supply", f.at("vdd"), point.stimulus.vdd, 1e-4);
    differs("input slew", f.at("sin"), point.slew, std::max(0.01 * point.slew, 0.05e-12));
    // the log gives six digits
    differs("last time point", f.at("last"), timing.stop, 1e-5 * timing.stop);
    measures[i].delay = f.at("d");
    measures[i].transition = f.at("s");
    measures[i].crowbarCharge = opposed ? f.at("q") : 0;
  }
  if (!problems.empty()) {
    std::string text = "the playback log " + source + " is not taken:";
    for (const auto &problem : problems) text += "\n  " + problem;
    throw RecordError(text);
  }
  return measures;
}

std::string runPlaybackDeck(const std::string &deck, const std::string &runDir) {
  fs::create_directories(runDir);
  RunFolderLock lock(runDir);
  std::string logPath = (fs::path(runDir) / "playback.log").string();
  writeFile((fs::path(runDir) / "playback.sp").string(), deck);
  int log = ::open(logPath.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
  if (log < 0) throw RecordError("cannot write " + logPath);
  // -n keeps a user's .spiceinit out of the run
  int status = runProgram({ngspiceBinary(), "-n", "-b", "playback.sp"}, runDir, log, lock.descriptor());
  ::close(log);
  if (status != 0) throw RecordError("ngspice " + exitText(status) + "; its log is " + logPath);
  return readFile(logPath);
}

// JUDGEMENT

double integrationBound(double core) { return std::max(0.01 * std::fabs(core), 0.5e-12); }
double crowbarChargeBound(double core) { return std::max(0.02 * std::fabs(core), 0.5e-15); }

namespace {

void consider(PlaybackWorst &worst, const char *figure, double value, double reference, double bound,
              const PlaybackRow &row) {
  bool known = std::isfinite(value) && std::isfinite(reference) && std::isfinite(bound) && bound > 0;
  double ratio = known ? std::fabs(value - reference) / bound : INFINITY;
  ++worst.count;
  if (ratio <= 1) ++worst.within;
  if (worst.count > 1 && !(ratio > worst.ratio)) return;
  worst.ratio = ratio;
  worst.value = value;
  worst.reference = reference;
  worst.figure = figure;
  worst.vdd = row.vdd;
  worst.slew = row.slew;
  worst.load = row.load;
}

bool within(const PlaybackWorst &worst) { return worst.count > 0 && worst.ratio <= 1; }

std::string pointText(const PlaybackWorst &worst) {
  char text[120];
  std::snprintf(text, sizeof text, "%.3g V, slew %.4g ps, load %.4g fF", worst.vdd, worst.slew * 1e12,
                worst.load * 1e15);
  return text;
}

// The difference in percent of the reference, and in ps or fC.
std::string differenceText(const PlaybackWorst &worst) {
  if (worst.count == 0) return "none";
  if (!std::isfinite(worst.ratio)) return "no value";
  bool charge = worst.figure == "crowbar charge";
  double scale = charge ? 1e15 : 1e12;
  char text[120];
  if (worst.reference != 0)
    std::snprintf(text, sizeof text, "%+.3f%% (%+.3f %s)", 100 * (worst.value - worst.reference) / std::fabs(worst.reference),
                  (worst.value - worst.reference) * scale, charge ? "fC" : "ps");
  else
    std::snprintf(text, sizeof text, "%+.3f %s", (worst.value - worst.reference) * scale, charge ? "fC" : "ps");
  return text;
}

std::string worstCells(const PlaybackWorst &worst) {
  if (worst.count == 0) return "none | | |";
  char ratio[40];
  std::snprintf(ratio, sizeof ratio, "%.3f", worst.ratio);
  return worst.figure + " " + differenceText(worst) + " | " + (std::isfinite(worst.ratio) ? ratio : "inf") + " | " +
         pointText(worst) + " | " + std::to_string(worst.within) + " of " + std::to_string(worst.count);
}

}  // namespace

bool PlaybackEdge::passes() const { return within(integration) && within(crowbar) && within(calibrated); }

std::vector<PlaybackEdge> judgePlayback(const std::vector<PlaybackRow> &rows) {
  std::vector<PlaybackEdge> edges;
  for (const auto &row : rows) {
    auto found = std::find_if(edges.begin(), edges.end(), [&](const PlaybackEdge &edge) {
      return edge.arc == row.arc && edge.outputRises == row.outputRises;
    });
    if (found == edges.end()) {
      edges.push_back({});
      edges.back().arc = row.arc;
      edges.back().outputRises = row.outputRises;
      found = edges.end() - 1;
    }
    PlaybackEdge &edge = *found;
    double coreDelay = row.core.valid ? row.core.delay : NAN;
    double coreTransition = row.core.valid ? row.core.transition : NAN;
    double coreCharge = row.core.valid ? row.core.crowbarCharge : NAN;
    const auto &played = row.playback;
    consider(edge.integration, "delay", played.delay, coreDelay, integrationBound(coreDelay), row);
    consider(edge.integration, "transition", played.transition, coreTransition, integrationBound(coreTransition), row);
    consider(edge.crowbar, "crowbar charge", played.crowbarCharge, coreCharge, crowbarChargeBound(coreCharge), row);
    if (!row.simulated) continue;
    double delay = row.simulatedDelay, transition = row.simulatedTransition;
    consider(edge.alone, "delay", played.delay, delay, acceptanceBound(delay), row);
    consider(edge.alone, "transition", played.transition, transition, acceptanceBound(transition), row);
    if (!row.answered) continue;
    consider(edge.calibrated, "delay", played.delay + row.residualDelay, delay, acceptanceBound(delay), row);
    consider(edge.calibrated, "transition", played.transition + row.residualTransition, transition,
             acceptanceBound(transition), row);
  }
  return edges;
}

std::vector<std::string> playbackMisses(const std::vector<PlaybackEdge> &edges) {
  std::vector<std::string> misses;
  for (const auto &edge : edges) {
    std::string name = edge.arc + (edge.outputRises ? " rise" : " fall");
    auto judge = [&](const PlaybackWorst &worst, const char *what) {
      if (within(worst)) return;
      if (worst.count == 0) {
        misses.push_back(name + ": " + what + " has no point to judge");
        return;
      }
      char ratio[40];
      std::snprintf(ratio, sizeof ratio, "%.3f", worst.ratio);
      misses.push_back(name + ": " + what + " misses by " + worst.figure + " " + differenceText(worst) + " (" + ratio +
                       " bounds) at " + pointText(worst));
    };
    judge(edge.integration, "the playback against the C++ core");
    judge(edge.crowbar, "the playback's crowbar charge against the C++ core");
    judge(edge.calibrated, "the playback with the residual against the transistor netlist");
  }
  return misses;
}

std::string playbackReport(const std::vector<PlaybackEdge> &edges, const std::string &run,
                           const std::vector<std::string> &notes) {
  std::ostringstream text;
  text << "Made by " << run << ".\n\n";
  text << "# Playback of the compact model in ngspice\n\n";
  text << "Each arc and output edge of model/params.json runs in ngspice as a subcircuit of behavioural elements "
          "(decks/playback.sp), driven by the kit's driver waveform at every hold-out point of the arc at nominal, "
          "0.90 and 0.95 of nominal. Each column gives the worst figure over those points, its difference, its ratio "
          "to the bound, its point and how many figures lie within the bound.\n\n";
  text << "| gate | bound |\n|---|---|\n";
  text << "| the playback against the C++ core, delay and transition | 1% or 0.5 ps |\n";
  text << "| the playback against the C++ core, crowbar charge | 2% or 0.5 fC |\n";
  text << "| the playback plus the stored residual, interpolated as the calculator does, against the transistor "
          "netlist | 5% or 2 ps |\n\n";
  text << "The playback alone against the transistor netlist is the core's own error and no gate.\n\n";

  text << "## Worst figure per arc and edge, in bounds\n\n";
  text << "| arc | edge | against the C++ core, delay and transition | against the C++ core, crowbar charge | "
          "with the residual against the transistor netlist | alone against the transistor netlist, no gate | "
          "gates |\n|---|---|---|---|---|---|---|\n";
  auto ratio = [](const PlaybackWorst &worst) {
    if (worst.count == 0) return std::string("none");
    if (!std::isfinite(worst.ratio)) return std::string("inf");
    char value[40];
    std::snprintf(value, sizeof value, "%.3f", worst.ratio);
    return std::string(value);
  };
  for (const auto &edge : edges)
    text << "| " << edge.arc << " | " << (edge.outputRises ? "rise" : "fall") << " | " << ratio(edge.integration) << " | "
         << ratio(edge.crowbar) << " | " << ratio(edge.calibrated) << " | " << ratio(edge.alone) << " | "
         << (edge.passes() ? "pass" : "miss") << " |\n";
  text << "\n";

  struct Column {
    const char *title;
    PlaybackWorst PlaybackEdge::*worst;
  };
  const Column columns[] = {{"The playback against the C++ core, delay and transition", &PlaybackEdge::integration},
                            {"The playback against the C++ core, crowbar charge", &PlaybackEdge::crowbar},
                            {"The playback with the residual against the transistor netlist", &PlaybackEdge::calibrated},
                            {"The playback alone against the transistor netlist, no gate", &PlaybackEdge::alone}};
  for (const auto &column : columns) {
    text << "## " << column.title << "\n\n";
    text << "| arc | edge | worst | bounds | at | within |\n|---|---|---|---|---|---|\n";
    for (const auto &edge : edges)
      text << "| " << edge.arc << " | " << (edge.outputRises ? "rise" : "fall") << " | " << worstCells(edge.*column.worst)
           << " |\n";
    text << "\n";
  }

  auto misses = playbackMisses(edges);
  text << "## Result\n\n";
  if (misses.empty()) text << "Every arc and edge meets the three gates.\n";
  for (const auto &miss : misses) text << "- " << miss << "\n";
  for (const auto &note : notes) text << "\n" << note << "\n";
  return text.str();
}

}  // namespace ixsat
