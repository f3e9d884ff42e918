#pragma once

#include <initializer_list>
#include <string>
#include <string_view>

namespace ixsat {

std::string sha256Hex(const std::string &data);
std::string sha256Hex(std::initializer_list<std::string_view> parts);   // of the parts end to end

}  // namespace ixsat
