#pragma once

#include <string>

namespace ixsat {

std::string sha256Hex(const std::string &data);

}  // namespace ixsat
