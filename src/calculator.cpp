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

EdgeModel edgeFromJson(const nlohmann::json &json, int stages) {
  EdgeModel edge;
  if (stages == 2) {
    edge.internalDelay = json.at("internal_delay").get<double>();
    edge.internalEdge = json.at("internal_edge").get<double>();
    edge.internalDelaySlope = json.at("internal_delay_slope").get<double>();
    edge.internalEdgeSlope = json.at("internal_edge_slope").get<double>();
  }
  edge.network.k = json.at("k").get<double>();
  edge.network.vth = json.at("vth").get<double>();
  edge.network.alpha = json.at("alpha").get<double>();
  edge.network.kv = json.at("kv").get<double>();
  edge.cpar = json.at("cpar").get<double>();
  edge.miller = json.at("miller").get<double>();
  return edge;
}

nlohmann::json edgeToJson(const EdgeModel &edge, int stages) {
  nlohmann::json json = {{"k", edge.network.k},   {"vth", edge.network.vth}, {"alpha", edge.network.alpha},
                          {"kv", edge.network.kv}, {"cpar", edge.cpar},       {"miller", edge.miller}};
  if (stages == 2) {
    json["internal_delay"] = edge.internalDelay;
    json["internal_edge"] = edge.internalEdge;
    json["internal_delay_slope"] = edge.internalDelaySlope;
    json["internal_edge_slope"] = edge.internalEdgeSlope;
  }
  return json;
}

std::vector<LoadedArc> loadParameters(const nlohmann::json &params, const KitHeader &header,
                                      const std::string &source) {
  std::vector<LoadedArc> arcs;
  try {
    for (const auto &entry : params.at("arcs")) {
      LoadedArc arc;
      arc.arc = entry.at("arc").get<std::string>();
      arc.sense = entry.at("sense").get<std::string>();
      arc.states = entry.at("states").get<std::vector<size_t>>();
      arc.cell = entry.at("cell").get<std::string>();
      arc.related = entry.at("related").get<std::string>();
      arc.output = entry.at("output").get<std::string>();
      int stages = entry.at("stages").get<int>();
      if (stages != 1 && stages != 2) throw KitError(source + ": " + arc.name() + " has " + std::to_string(stages) + " stages");
      arc.model = {edgeFromJson(entry.at("fall"), stages), edgeFromJson(entry.at("rise"), stages), stages};
      arc.droop = entry.at("droop").get<bool>();
      arc.calibration = calibrationFromJson(entry.at("calibration"));
      try {
        verifyCalibration(arc.calibration, arc.model, header);
      } catch (const CalibrationError &error) {
        throw CalibrationError(arc.name() + ": " + error.what());
      }
      arcs.push_back(arc);
    }
  } catch (const nlohmann::json::exception &error) {
    throw KitError(source + ": " + error.what());
  } catch (const CalibrationError &error) {
    throw KitError(source + ": " + error.what());
  }
  return arcs;
}

Answer answer(const std::vector<LoadedArc> &arcs, const KitHeader &header, const Question &question) {
  std::vector<const LoadedArc *> matching;
  for (const auto &arc : arcs)
    if (arc.cell == question.cell && arc.related == question.pin &&
        (question.sense.empty() || arc.sense == question.sense))
      matching.push_back(&arc);
  if (matching.empty())
    throw std::invalid_argument("no model for " + question.cell + " pin " + question.pin +
                                (question.sense.empty() ? "" : " " + question.sense) +
                                ": the arc is not characterised or missed its hold-out grid (see signoff/pending)");
  if (matching.size() > 1)
    throw std::invalid_argument(question.cell + " pin " + question.pin +
                                " has a timing group of each sense; name one (positive_unate or negative_unate)");
  const LoadedArc &arc = *matching.front();

  const auto &supplies = arc.calibration.supplies;
  if (!arc.droop && supplies.size() > 1 && question.vdd > supplies.front().vdd * (1 + 1e-9) &&
      question.vdd < supplies.back().vdd * (1 - 1e-9)) {
    char text[200];
    std::snprintf(text, sizeof text,
                  "%s missed its hold-out points between the fitted supplies, so %g V is refused (see signoff/pending)",
                  arc.name().c_str(), question.vdd);
    throw std::invalid_argument(text);
  }
  Figure delay = question.outputRises ? Figure::DelayRise : Figure::DelayFall;
  Figure transition = question.outputRises ? Figure::TransitionRise : Figure::TransitionFall;
  Answer result;
  result.arc = arc.name();
  result.delay =
      calibratedAnswer(arc.calibration, arc.model, header, delay, question.slew, question.load, question.vdd);
  result.transition =
      calibratedAnswer(arc.calibration, arc.model, header, transition, question.slew, question.load, question.vdd);
  result.core = predict(arc.model, stimulusFor(header, question.vdd, question.slew, question.load, question.outputRises),
                        question.outputRises);
  return result;
}

}  // namespace ixsat
