#include "files.h"

#include <unistd.h>

#include <filesystem>
#include <fstream>

#include "error.h"

namespace ixsat {

namespace fs = std::filesystem;

std::string readFile(const std::string &path, const std::string &what) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw KitError("cannot read " + (what.empty() ? "" : what + " ") + path);
  std::string text;
  char buffer[1 << 16];
  while (file.read(buffer, sizeof buffer) || file.gcount() > 0) text.append(buffer, static_cast<size_t>(file.gcount()));
  if (file.bad()) throw KitError("cannot read " + path);
  return text;
}

void writeFile(const std::string &path, const std::string &text) {
  fs::path target(path);
  std::error_code error;
  if (fs::is_directory(target, error)) throw KitError("cannot write " + path + ": it is a folder");
  if (target.has_parent_path()) fs::create_directories(target.parent_path());
  std::string temporary = path + ".part" + std::to_string(getpid());
  bool written = false;
  {
    std::ofstream file(temporary, std::ios::binary);
    file << text;
    written = static_cast<bool>(file);
  }
  if (written) fs::rename(temporary, target, error);
  if (!written || error) {
    fs::remove(temporary, error);
    throw KitError("cannot write " + path);
  }
}

}  // namespace ixsat
