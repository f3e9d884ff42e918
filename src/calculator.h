#pragma once

#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "calibration.h"
#include "kit.h"
#include "model.h"

namespace ixsat {

// A JSON file; a parse error names the file.
nlohmann::json readJsonFile(const std::string &path);

// One edge of an arc as params.json holds it; a two-stage arc adds its internal stage.
EdgeModel edgeFromJson(const nlohmann::json &json, int stages);
nlohmann::json edgeToJson(const EdgeModel &edge, int stages);

// One arc of params.json: its core, and the calibration that was made with that core.
struct LoadedArc {
  std::string arc;                      // the timing group's name, cell/S-Y or cell/S-Y/positive
  std::string cell, related, output;
  std::string sense;                    // positive_unate or negative_unate
  std::vector<size_t> states;           // the group's side states
  ArcModel model;
  Calibration calibration;
  bool droop = false;   // passed its hold-out points between the fitted supplies
  std::string name() const { return arc; }
};

// Loading recomputes the core at every fit point of every arc and refuses the file on any
// difference beyond rounding, because a residual is valid only with the core that made it.
std::vector<LoadedArc> loadParameters(const nlohmann::json &params, const KitHeader &header,
                                      const std::string &source);

struct Question {
  std::string cell, pin;
  std::string sense;                    // positive_unate or negative_unate; needed where a pin has both
  bool outputRises = false;
  double slew = 0, load = 0, vdd = 0;   // SI units
};

struct Answer {
  std::string arc;
  Prediction core;                      // the core alone, with its two bounds
  CalibratedAnswer delay, transition;   // core, residual and their sum
};

// Throws std::invalid_argument naming the reason for an arc that is not loaded, a point outside
// the fitted slews, loads and supplies, or a supply between the fitted ones on an arc that
// missed its hold-out points there.
Answer answer(const std::vector<LoadedArc> &arcs, const KitHeader &header, const Question &question);

}  // namespace ixsat
