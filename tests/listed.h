// How a test reads a known miss: a row of signoff/pending, which CI prints.
#pragma once

#include <fstream>
#include <sstream>
#include <string>

#include "pending.h"

// Whether signoff/pending holds the row key; the file must be there and read.
inline bool listedMiss(const std::string &key) {
  std::ifstream file(IXSAT_SOURCE_DIR "/signoff/pending");
  if (!file) throw std::runtime_error("signoff/pending cannot be read");
  std::ostringstream text;
  text << file.rdbuf();
  return ixsat::hasRow(ixsat::parsePending(text.str(), "signoff/pending"), key);
}
