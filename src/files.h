#pragma once

#include <string>

namespace ixsat {

// Both throw KitError naming the file, and what it is for where given ("Liberty file"). A file is
// written under a temporary name and renamed, so a reader never sees half of it, and a folder in
// its place is refused.
std::string readFile(const std::string &path, const std::string &what = "");
void writeFile(const std::string &path, const std::string &text);

}  // namespace ixsat
