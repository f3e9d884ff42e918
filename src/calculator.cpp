#include "calculator.h"

#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "fit.h"

namespace ixsat {

nlohmann::json readJsonFile(const std::string &path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw KitError("cannot read " + path);
  std::stringstream text;
  text << file.rdbuf();
  try {
    return nlohmann::json::parse(text.str());
  } catch (const nlohmann::json::exception &error) {
    throw KitError(path + ": " + error.what());
  }
}

EdgeModel edgeFromJson(const nlohmann::json &json) {
  EdgeModel edge;
  edge.network.k = json.at("k").get<double>();
  edge.network.vth = json.at("vth").get<double>();
  edge.cpar = json.at("cpar").get<double>();
  edge.miller = json.at("miller").get<double>();
  return edge;
}

nlohmann::json edgeToJson(const EdgeModel &edge) {
  return {{"k", edge.network.k}, {"vth", edge.network.vth}, {"cpar", edge.cpar}, {"miller", edge.miller}};
}

Answer answer(const nlohmann::json &params, const KitHeader &header, const Question &question) {
  for (const auto &entry : params.at("arcs")) {
    if (entry.at("cell") != question.cell || entry.at("related") != question.pin) continue;
    auto inside = [&](const char *name, double value) {
      double low = entry.at(name)[0].get<double>(), high = entry.at(name)[1].get<double>();
      if (value >= low * (1 - 1e-9) && value <= high * (1 + 1e-9)) return;
      char text[200];
      std::snprintf(text, sizeof text, "%s %g is outside the characterised range %g to %g", name, value, low, high);
      throw std::invalid_argument(text);
    };
    inside("slew", question.slew);
    inside("load", question.load);
    inside("vdd", question.vdd);
    ArcModel model{edgeFromJson(entry.at("fall")), edgeFromJson(entry.at("rise"))};
    Answer result;
    result.arc = question.cell + "/" + question.pin + "-" + entry.at("output").get<std::string>();
    result.prediction = predict(model, stimulusFor(header, question.vdd, question.slew, question.load,
                                                   question.outputRises),
                                question.outputRises);
    if (!result.prediction.valid) throw std::invalid_argument("the model gives no edge at this point");
    return result;
  }
  throw std::invalid_argument("no model for " + question.cell + " pin " + question.pin +
                              ": the arc is not characterised or missed its hold-out grid (see signoff/pending)");
}

}  // namespace ixsat
