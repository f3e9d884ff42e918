#include "core_digest.h"

#include <cstdio>

#include "digest.h"

namespace ixsat {

namespace {

void append(std::string &text, const char *name, double value) {
  char line[80];
  std::snprintf(line, sizeof line, "%s %.17g\n", name, value);
  text += line;
}

}  // namespace

std::string coreDigest(const KitHeader &header) {
  std::string text = std::string("sources ") + coreSourceDigest() + "\n";
  append(text, "time_scale", header.timeScale);
  append(text, "input_threshold_rise", header.inputThresholdRise);
  append(text, "input_threshold_fall", header.inputThresholdFall);
  append(text, "output_threshold_rise", header.outputThresholdRise);
  append(text, "output_threshold_fall", header.outputThresholdFall);
  append(text, "slew_lower_rise", header.slewLowerRise);
  append(text, "slew_upper_rise", header.slewUpperRise);
  append(text, "slew_lower_fall", header.slewLowerFall);
  append(text, "slew_upper_fall", header.slewUpperFall);

  const auto &waveform = header.driverWaveform;
  for (double slew : waveform.slews) append(text, "waveform_slew", slew);
  for (double voltage : waveform.voltages) append(text, "waveform_voltage", voltage);
  for (const auto &row : waveform.times) {
    text += "waveform_row\n";
    for (double time : row) append(text, "waveform_time", time);
  }
  return sha256Hex(text);
}

bool isDigest(const std::string &text) {
  if (text.size() != 64) return false;
  for (char c : text)
    if (!((c >= '0' && c <= '9') || (c >= 'a' && c <= 'f'))) return false;
  return true;
}

}  // namespace ixsat
