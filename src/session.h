#pragma once

#include <string>
#include <vector>

#include "cell.h"
#include "deck.h"
#include "grid.h"
#include "kit.h"
#include "records.h"

namespace ixsat {

struct ArcState {
  Arc arc;
  size_t state;
  bool outputRisesFirst;   // output edge when the related input rises
};

std::vector<ArcState> arcStates(const CellSpec &cell);

// Transition points of every arc and side state over slews x loads at one supply, in an order
// where each point's neighbour has the same slew and the next smaller load, or the next smaller
// slew at the smallest load.
std::vector<Point> sweepPoints(const CellSpec &cell, const std::vector<double> &slews,
                               const std::vector<double> &loads, double vdd, const std::string &prefix,
                               unsigned roles);
std::vector<Point> leakagePoints(const CellSpec &cell, double vdd);

// Kit grid of the cell at nominal supply: slew and load index of its first arc's delay table, in SI.
Grid kitGrid(const Kit &kit, const CellSpec &cell);

std::string sha256Hex(const std::string &data);
// Content of a SPICE file and, in order, of every file that it includes or libs.
std::string spiceContentClosure(const std::string &path);
std::string ngspiceVersion();

// SHA-256 of the deck, the content of the netlist and the model files it includes, and the
// ngspice version.
std::string sessionKey(const std::string &deck, const std::string &netlistPath, const std::string &modelLibrary);

struct SessionResult {
  std::vector<Record> records;
  std::string key;
  bool fromCache = false;
  double seconds = 0;
};

// One ngspice session for a cell: build the deck, use the cache when its record set is complete,
// or run ngspice in runDir and cache what it printed.
SessionResult runSession(const std::string &deck, const std::vector<Point> &points, const Kit &kit,
                         const std::string &netlistPath, const std::string &modelLibrary,
                         const std::string &runDir, const std::string &cacheDir);

std::string readFile(const std::string &path);
void writeFile(const std::string &path, const std::string &text);

}  // namespace ixsat
