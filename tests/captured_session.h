#pragma once

#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "cell.h"
#include "deck.h"
#include "points.h"
#include "session.h"

// A file of the project, read whole; tests run from the project root.
inline std::string projectText(const std::string &relative) {
  std::ifstream file(std::string(IXSAT_SOURCE_DIR) + "/" + relative, std::ios::binary);
  std::stringstream buffer;
  buffer << file.rdbuf();
  return buffer.str();
}

inline bool projectFileExists(const std::string &relative) {
  return std::ifstream(std::string(IXSAT_SOURCE_DIR) + "/" + relative).good();
}

// The points of tests/fixtures/ngspice/inv_8_small.log: inv_8 at two slews and two loads, then
// leakage.
inline std::vector<ixsat::Point> smallSession() {
  auto cell = ixsat::readCellSpec(IXSAT_SOURCE_DIR "/cells", "inv_8");
  auto points = ixsat::sweepPoints(cell, {1e-11, 2.30506e-11}, {5e-16, 9.447513e-16}, 1.8, "n", ixsat::RoleRefine);
  auto leakage = ixsat::leakagePoints(cell, 1.8);
  points.insert(points.end(), leakage.begin(), leakage.end());
  return points;
}
