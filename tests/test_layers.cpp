#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <string>

namespace fs = std::filesystem;

namespace {

using Graph = std::map<std::string, std::set<std::string>>;

// A unit is a header with its source, named by its path under src/ without the extension.
Graph includeGraph() {
  Graph graph;
  std::regex include("^#include \"([a-z_/]+)\\.h\"");
  fs::path root = fs::path(IXSAT_SOURCE_DIR) / "src";
  for (const auto &entry : fs::recursive_directory_iterator(root)) {
    std::string extension = entry.path().extension().string();
    if (extension != ".h" && extension != ".cpp") continue;
    std::string unit = fs::relative(entry.path(), root).replace_extension("").string();
    auto &edges = graph[unit];
    std::ifstream file(entry.path());
    for (std::string line; std::getline(file, line);) {
      std::smatch match;
      if (std::regex_search(line, match, include) && match[1] != unit) edges.insert(match[1]);
    }
  }
  return graph;
}

// Units reached from start, start left out.
std::set<std::string> reached(const Graph &graph, const std::string &start) {
  std::set<std::string> seen;
  std::vector<std::string> open = {start};
  while (!open.empty()) {
    std::string unit = open.back();
    open.pop_back();
    auto found = graph.find(unit);
    if (found == graph.end()) continue;
    for (const auto &next : found->second)
      if (seen.insert(next).second) open.push_back(next);
  }
  return seen;
}

}  // namespace

// Issue 14: no two units include each other, and none includes one above it, so the units form
// layers with no cycle.
TEST(Layers, NoUnitReachesItselfThroughItsIncludes) {
  Graph graph = includeGraph();
  ASSERT_GT(graph.size(), 20u);
  for (const auto &[unit, edges] : graph) {
    EXPECT_EQ(reached(graph, unit).count(unit), 0u) << unit << " includes itself through other units";
    for (const auto &next : edges) EXPECT_TRUE(graph.count(next)) << unit << " includes " << next << ", no unit";
  }
}

TEST(Layers, MainOnlyDispatches) {
  Graph graph = includeGraph();
  EXPECT_EQ(graph.at("main"), (std::set<std::string>{"commands/commands"}));
}

// A question runs downhill: the calculator reaches the stimulus below the model, and never the
// fitter, the deck writer, the records or the sessions.
TEST(Layers, CalculatorTakesTheStimulusFromBelowTheModel) {
  Graph graph = includeGraph();
  auto calculator = reached(graph, "calculator");
  for (const char *below : {"params", "calibration", "model", "stimulus", "kit", "liberty_reader"})
    EXPECT_TRUE(calculator.count(below)) << below;
  for (const char *above : {"fit", "fitting", "deck", "records", "session", "points", "liberty_writer"})
    EXPECT_FALSE(calculator.count(above)) << "the calculator reaches " << above;
  EXPECT_TRUE(reached(graph, "model").count("stimulus"));
  EXPECT_FALSE(reached(graph, "stimulus").count("model"));
  for (const char *user : {"fit", "deck", "calibration"}) EXPECT_TRUE(reached(graph, user).count("stimulus")) << user;
  EXPECT_FALSE(reached(graph, "kit").count("cell"));
  EXPECT_FALSE(reached(graph, "liberty_reader").count("kit"));
}
