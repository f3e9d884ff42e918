#pragma once

#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>

// A project file by its path from the project root, where ctest runs the tests.
inline std::string projectPath(const std::string &relative) {
  return std::filesystem::absolute(std::filesystem::path(IXSAT_SOURCE_DIR) / relative).lexically_normal().string();
}

// An empty folder of the test's own under the system's temporary folder.
inline std::string scratch(const std::string &name) {
  auto folder = std::filesystem::temp_directory_path() / ("ixsat_test_" + name);
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  return folder.string();
}

inline std::string put(const std::string &path, const std::string &text) {
  std::ofstream file(path, std::ios::binary);
  file << text;
  if (!file) throw std::runtime_error("cannot write " + path);
  return path;
}
