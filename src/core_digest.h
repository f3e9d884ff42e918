#pragma once

#include <string>

#include "kit.h"

namespace ixsat {

// SHA-256 of the core's own sources (the model and the stimulus), made by CMake from their contents.
const char *coreSourceDigest();

// The digest that params.json carries from the fit: the core's sources and every value of the kit
// header that shapes the core's input edge, the driver waveform above all. A residual is valid only
// with the core that made it, so the calculator checks the whole fit grid again where the digests
// differ.
std::string coreDigest(const KitHeader &header);

// Whether text has the form of a digest: 64 lower-case hexadecimal digits.
bool isDigest(const std::string &text);

}  // namespace ixsat
