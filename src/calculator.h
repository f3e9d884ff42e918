#pragma once

#include <nlohmann/json.hpp>
#include <string>

#include "kit.h"
#include "model.h"

namespace ixsat {

// A JSON file; a parse error names the file.
nlohmann::json readJsonFile(const std::string &path);

// One edge of an arc as params.json holds it.
EdgeModel edgeFromJson(const nlohmann::json &json);
nlohmann::json edgeToJson(const EdgeModel &edge);

struct Question {
  std::string cell, pin;
  bool outputRises = false;
  double slew = 0, load = 0, vdd = 0;   // SI units
};

struct Answer {
  std::string arc;
  Prediction prediction;
};

// Answers from params.json only. Throws std::invalid_argument naming the reason for an arc
// that is not there or a point outside the slews, loads and supplies it was fitted and judged on.
Answer answer(const nlohmann::json &params, const KitHeader &header, const Question &question);

}  // namespace ixsat
