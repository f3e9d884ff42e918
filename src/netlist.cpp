#include "netlist.h"

#include "error.h"

#include <algorithm>
#include <cctype>
#include <sstream>

namespace ixsat {

namespace {

// TEXT HELPERS

bool sameName(const std::string &a, const std::string &b) { return lowerCase(a) == lowerCase(b); }

std::string trimRight(const std::string &line) {
  size_t end = line.find_last_not_of(" \t\r\f\v");
  return end == std::string::npos ? std::string() : line.substr(0, end + 1);
}

bool hasKeyword(const std::string &line, const std::string &keyword) {
  std::vector<std::string> parts = spiceWords(line);
  return !parts.empty() && lowerCase(parts[0]) == keyword;
}

// Magic ends a capacitor line on a node it found floating with "**FLOATING", or with
// "$ **FLOATING" in its ngspice format. ngspice reads the bare marker as a parameter and
// rejects the whole deck, so both forms go.
std::string stripMarkers(const std::string &line) {
  std::string text = trimRight(line);
  if (isSpiceComment(text)) return text;

  static const std::string marker = "**FLOATING";
  if (text.size() < marker.size() || text.compare(text.size() - marker.size(), marker.size(), marker) != 0)
    return text;
  text = trimRight(text.substr(0, text.size() - marker.size()));
  if (!text.empty() && text.back() == '$') text = trimRight(text.substr(0, text.size() - 1));
  return text;
}

}  // namespace

// SPICE TEXT

std::string lowerCase(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::vector<std::string> spiceWords(const std::string &line) {
  std::istringstream stream(line);
  std::vector<std::string> result;
  std::string word;
  while (stream >> word) result.push_back(word);
  return result;
}

bool isSpiceComment(const std::string &line) {
  size_t start = line.find_first_not_of(" \t\r");
  return start == std::string::npos || line[start] == '*';
}

bool isSpiceParameter(const std::string &word) {
  return word.find('=') != std::string::npos || lowerCase(word) == "params:";
}

// CLEAN

CleanNetlist cleanNetlist(const std::string &raw, const std::string &cell, const std::vector<std::string> &kitPins) {
  std::vector<std::string> lines;
  std::istringstream stream(raw);
  std::string line;
  while (std::getline(stream, line)) lines.push_back(stripMarkers(line));

  CleanNetlist result;
  for (const std::string &text : lines) result.text += text + "\n";

  // Subcircuit header
  size_t header = lines.size();
  for (size_t i = 0; i < lines.size(); ++i) {
    std::vector<std::string> parts = spiceWords(lines[i]);
    if (parts.size() >= 2 && lowerCase(parts[0]) == ".subckt" && sameName(parts[1], cell)) {
      header = i;
      break;
    }
  }
  if (header == lines.size()) throw KitError("netlist has no .subckt " + cell);

  // Ports, with + continuations
  std::vector<std::string> tokens = spiceWords(lines[header]);
  tokens.erase(tokens.begin(), tokens.begin() + 2);
  size_t next = header + 1;
  for (; next < lines.size(); ++next) {
    const std::string &text = lines[next];
    if (isSpiceComment(text)) continue;
    size_t start = text.find_first_not_of(" \t");
    if (text[start] != '+') break;
    for (const std::string &word : spiceWords(text.substr(start + 1))) tokens.push_back(word);
  }
  for (const std::string &token : tokens) {
    if (isSpiceParameter(token)) break;
    result.ports.push_back(token);
  }

  // Body
  bool ended = false;
  for (size_t i = next; i < lines.size() && !ended; ++i) {
    if (hasKeyword(lines[i], ".subckt")) break;
    ended = hasKeyword(lines[i], ".ends");
  }
  if (!ended) throw KitError("subcircuit " + cell + " has no .ends");

  // Kit pins
  for (const std::string &pin : kitPins) {
    bool found = std::any_of(result.ports.begin(), result.ports.end(),
                             [&](const std::string &port) { return sameName(port, pin); });
    if (!found) throw KitError("pin " + pin + " of " + cell + " is not a port of its extracted subcircuit");
  }
  return result;
}

}  // namespace ixsat
