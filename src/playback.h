#pragma once

#include <string>
#include <vector>

#include "kit.h"
#include "model.h"
#include "stimulus.h"
#include "target.h"

namespace ixsat {

// SUBCIRCUITS
// Each arc and output edge becomes one subcircuit with ports in, out, vpwr and vgnd: Cpar from the
// output to vgnd, Cm from the output to the last stage's gate, and the switching and opposing
// networks as B-source currents through the template's signed law. The gate is the input on a
// one-stage edge. On an edge of two or three stages it is an internal PWL node that moves opposite
// to the output, timed from the instance parameters tcross (the input's threshold crossing) and
// ramp (its 0 to 100% time), with vdd its swing.
std::string playbackName(const std::string &arc, bool outputRises);   // ixsat_mux2i_1_S_Y_positive_rise
std::string playbackSubcircuit(const std::string &arc, const ArcModel &model, bool outputRises);

// The template's law, from its "* THE SIGNED LAW" line to its "* END OF THE LAW" line, for a deck
// that includes the subcircuits without the template. Throws KitError when either line is missing.
std::string playbackLaw(const std::string &templ);

// POINTS
struct PlaybackArc {
  std::string name;                   // inv_8/A-Y, as params.json names it
  ArcModel model;
};

// One output edge of one arc at one slew, load and supply, driven by the input edge of the records.
struct PlaybackPoint {
  std::string id;                     // p0, p1, ...
  size_t arc = 0;                     // into the deck's arcs
  bool outputRises = false;
  double slew = 0;                    // s, the input's time between its slew thresholds
  Stimulus stimulus;                  // as the C++ core takes it
  std::vector<double> waveTimes;      // the input edge from its start, s
  std::vector<double> waveVoltages;   // fractions of the swing, from the old level to the new
  double inputLow = 0.2, inputHigh = 0.8;   // the input's slew thresholds, fractions of VDD
};

// The kit's driver waveform at the slew, with the kit's thresholds, as the records' decks drive it.
PlaybackPoint playbackPoint(const KitHeader &header, size_t arc, bool outputRises, double vdd, double slew,
                            double load);

// Both output edges of every target of every arc, in order, with ids p0, p1 and on.
std::vector<PlaybackPoint> playbackPoints(const KitHeader &header, const std::vector<std::vector<Target>> &targets);

// Where a point's transient puts the input edge and how long and how finely it runs. The input
// starts late enough for an internal ramp that begins before it (mux2i_1 S rise has an internal
// delay of -36.8 ps) to begin after the start. Throws std::invalid_argument for an internal edge
// time at or below zero, which no PWL source can take.
// The settings were chosen on the hold-out points of the five characterised cells: at a tolerance
// of 1e-6 the worst figure against the C++ core was 0.65 bounds, and at 1e-7 0.18 bounds for a
// quarter more time. An edge still moving when the window ends fails on its measures.
struct PlaybackSettings {
  double start = 20e-12;              // earliest start of the input or the gate
  double windowScales = 10;           // C VDD / Isat after the last ramp, C the output's whole capacitance
  double stepDivisor = 50;            // of the longer of the gate's ramp and C VDD / Isat, the largest step
  double reltol = 1e-7;
};
struct PlaybackTiming {
  double inputStart = 0;              // s
  double inputCross = 0;              // s, the input's threshold crossing
  double gateStart = 0, gateEdge = 0; // s, the last stage's gate
  double stop = 0, step = 0;          // s, transient end and largest step
};
PlaybackTiming playbackTiming(const ArcModel &model, const PlaybackPoint &point, const PlaybackSettings &settings);

// The deck: every subcircuit of the arcs, one instance chosen per point, and one transient per
// point with its measures echoed as "playback ID field=value ...".
std::string buildPlaybackDeck(const std::string &templ, const std::vector<PlaybackArc> &arcs,
                              const std::vector<PlaybackPoint> &points, const PlaybackSettings &settings);

struct PlaybackMeasure {
  double delay = 0, transition = 0;   // s
  double crowbarCharge = 0;           // C, the opposing network's current over the transient
};

// The measures of every point in order. Throws RecordError listing every problem: a point missing,
// repeated or unknown, a field that is not a number, a read-back (load, supply, input slew, last time
// point) that differs from what the point asked, a failure or warning line, or a session that did
// not end.
std::vector<PlaybackMeasure> parsePlaybackLog(const std::string &log, const std::vector<PlaybackArc> &arcs,
                                              const std::vector<PlaybackPoint> &points,
                                              const PlaybackSettings &settings, const std::string &source);

// One ngspice session under the run folder's lock (playback.sp, playback.log); the log's text.
std::string runPlaybackDeck(const std::string &deck, const std::string &runDir);

// JUDGEMENT
// The bounds of the three gates: the playback against the C++ core for delay and transition and for
// the crowbar charge, and the playback with the stored residual against the transistor netlist.
double integrationBound(double core);     // 1% or 0.5 ps, the larger
double crowbarChargeBound(double core);   // 2% or 0.5 fC

// One point and output edge: the C++ core, its playback, and where the records give one, the
// transistor netlist's figures and the residual that the calculator adds there.
struct PlaybackRow {
  std::string arc;
  bool outputRises = false;
  double vdd = 0, slew = 0, load = 0;
  Prediction core;
  PlaybackMeasure playback;
  bool simulated = false;             // the records hold the point
  double simulatedDelay = 0, simulatedTransition = 0;
  bool answered = false;              // the calculator answers here, so the third gate judges it
  double residualDelay = 0, residualTransition = 0;
};

// The worst of one figure over an arc's edge: its ratio to the bound (infinite where a value is
// missing or not finite), the values and the point.
struct PlaybackWorst {
  double ratio = 0;
  double value = 0, reference = 0;
  std::string figure;                 // delay, transition or crowbar charge
  double vdd = 0, slew = 0, load = 0;
  int count = 0, within = 0;
};

struct PlaybackEdge {
  std::string arc;
  bool outputRises = false;
  PlaybackWorst integration;          // the playback against the C++ core, delay and transition
  PlaybackWorst crowbar;              // the same, crowbar charge
  PlaybackWorst calibrated;           // the playback and the residual against the transistor netlist
  PlaybackWorst alone;                // the playback alone against the transistor netlist, no gate
  bool passes() const;                // the first three within their bounds, each with a figure
};

// Per arc and edge in the order the rows first name them.
std::vector<PlaybackEdge> judgePlayback(const std::vector<PlaybackRow> &rows);

// A failure line for each edge that misses a gate, or is empty where every edge passes.
std::vector<std::string> playbackMisses(const std::vector<PlaybackEdge> &edges);

// The report: the run that made it, then per arc and edge the worst of each figure.
std::string playbackReport(const std::vector<PlaybackEdge> &edges, const std::string &run,
                           const std::vector<std::string> &notes);

}  // namespace ixsat
