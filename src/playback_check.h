#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "kit.h"
#include "params.h"
#include "pending.h"
#include "playback.h"

namespace ixsat {

// What a playback reads and writes.
struct PlaybackPlaces {
  std::string params;                  // the parameter file played back
  std::vector<std::string> cells;      // every arc of these cells in params
  std::string cellsDir = "cells";
  std::string recordsDir;              // full sessions, CELL/records.csv
  std::string holdoutDir;              // hold-out-only sessions, for a cell without a full one, or empty
  std::string holdoutList = "tests/cases/holdout.csv";
  std::string pending = "signoff/pending";
  std::string deck = "decks/playback.sp";
  std::string runDir;                  // playback.sp and playback.log
  std::string report;                  // written whether the gates pass or not
  std::string run;                     // the command and commit that the report names
  std::string recordsRun;              // the run that made the records, where another one did
};

// The lines that fail a playback: an edge that misses a gate without a spec:playback:ARC row, and a
// row for an arc played back here that passes. A listed miss goes to listed instead.
std::vector<std::string> playbackFailures(const std::vector<PlaybackEdge> &edges, const std::vector<PendingRow> &rows,
                                          const std::string &pendingPath, std::vector<std::string> &listed);

// Plays back every arc of the cells at every hold-out point of its records, in one ngspice session,
// and writes the report. A listed point without a record, an arc without records or a log that is
// not taken throws. Each failure is a line on err, the summary a line on out; returns the number of
// failures.
int playbackCheck(const KitHeader &header, const PlaybackPlaces &where, const PlaybackSettings &settings,
                  std::ostream &out, std::ostream &err);

// The subcircuits of every arc of a cell for a user's own deck, after a first line that names the
// command that wrote them, with the template's law.
std::string playbackFile(const std::string &templ, const std::vector<LoadedArc> &arcs, const std::string &cell,
                         const std::string &command, const std::string &source);

}  // namespace ixsat
