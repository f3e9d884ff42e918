#include "files.h"

#include <fcntl.h>
#include <sys/mman.h>
#include <sys/stat.h>
#include <unistd.h>

#include <cctype>
#include <cerrno>
#include <cstring>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <set>

#include "error.h"

namespace ixsat {

namespace fs = std::filesystem;

namespace {

// The text with its control characters shown as \xNN, for a message.
std::string printable(const std::string &text) {
  std::string shown;
  for (char c : text) {
    auto code = static_cast<unsigned char>(c);
    if (code < 0x20 || code == 0x7f) {
      char escaped[8];
      std::snprintf(escaped, sizeof escaped, "\\x%02x", code);
      shown += escaped;
    } else {
      shown += c;
    }
  }
  return shown;
}

}  // namespace

namespace {

// The files this process has read, by their canonical path, which no output may replace.
std::mutex readLock;
std::set<std::string> &filesRead() {
  static std::set<std::string> paths;
  return paths;
}

}  // namespace

void checkInputFile(const std::string &path, const std::string &what) {
  std::string name = (what.empty() ? "" : what + " ") + path;
  struct stat status;
  if (::stat(path.c_str(), &status) != 0) throw KitError("cannot read " + name + ": " + std::strerror(errno));
  if (!S_ISREG(status.st_mode)) throw KitError("cannot read " + name + ": it is not a regular file");
  if (status.st_size > maxInputBytes)
    throw KitError("cannot read " + name + ": it holds " + std::to_string(status.st_size) + " bytes, more than the " +
                   std::to_string(maxInputBytes) + " an input may have");
}

namespace {

void noteInput(const std::string &path) {
  std::error_code error;
  auto canonical = fs::canonical(path, error);
  if (!error) {
    std::lock_guard<std::mutex> guard(readLock);
    filesRead().insert(canonical.string());
  }
}

}  // namespace

std::string readFile(const std::string &path, const std::string &what) {
  std::string name = (what.empty() ? "" : what + " ") + path;
  checkInputFile(path, what);
  std::ifstream file(path, std::ios::binary);
  if (!file) throw KitError("cannot read " + name);
  std::string text;
  char buffer[1 << 16];
  while (file.read(buffer, sizeof buffer) || file.gcount() > 0) {
    text.append(buffer, static_cast<size_t>(file.gcount()));
    if (static_cast<long long>(text.size()) > maxInputBytes) throw KitError("cannot read " + name + ": it grew while read");
  }
  if (file.bad()) throw KitError("cannot read " + name);
  noteInput(path);
  return text;
}

// Mapping a file from the page cache costs a fraction of copying it into fresh memory, whose every
// page faults on first touch. A file cut short in place while mapped would end the process with
// SIGBUS; our writers replace a file by renaming, which leaves the mapped one whole.
MappedFile::MappedFile(const std::string &path, const std::string &what) {
  std::string name = (what.empty() ? "" : what + " ") + path;
  checkInputFile(path, what);
  int descriptor = ::open(path.c_str(), O_RDONLY | O_CLOEXEC);
  if (descriptor < 0) throw KitError("cannot read " + name + ": " + std::strerror(errno));
  struct stat status;
  if (::fstat(descriptor, &status) != 0 || !S_ISREG(status.st_mode) || status.st_size > maxInputBytes) {
    ::close(descriptor);
    throw KitError("cannot read " + name);
  }
  size_ = static_cast<size_t>(status.st_size);
  if (size_ > 0) {
    void *mapped = ::mmap(nullptr, size_, PROT_READ, MAP_PRIVATE | MAP_POPULATE, descriptor, 0);
    if (mapped == MAP_FAILED) {
      ::close(descriptor);
      throw KitError("cannot read " + name + ": " + std::strerror(errno));
    }
    data_ = static_cast<const char *>(mapped);
  }
  ::close(descriptor);
  noteInput(path);
}

MappedFile::~MappedFile() {
  if (data_) ::munmap(const_cast<char *>(data_), size_);
}

void writeFile(const std::string &path, const std::string &text) {
  fs::path target(path);
  std::error_code error;
  struct stat status;
  if (::lstat(path.c_str(), &status) == 0) {
    if (S_ISDIR(status.st_mode)) throw KitError("cannot write " + path + ": it is a folder");
    if (S_ISLNK(status.st_mode)) throw KitError("cannot write " + path + ": it is a link, and an output replaces only a regular file");
    if (!S_ISREG(status.st_mode))
      throw KitError("cannot write " + path + ": it is a device, a FIFO or a socket, and an output replaces only a regular file");
    if ((status.st_mode & (S_IWUSR | S_IWGRP | S_IWOTH)) == 0 || ::access(path.c_str(), W_OK) != 0)
      throw KitError("cannot write " + path + ": it is read-only");
    auto canonical = fs::canonical(target, error);
    std::lock_guard<std::mutex> guard(readLock);
    if (!error && filesRead().count(canonical.string()))
      throw KitError("cannot write " + path + ": it is one of this command's inputs");
  }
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

// NAMES AND PATHS THAT ENTER A DECK

bool plainIdentifier(const std::string &name) {
  if (name.empty() || !(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_')) return false;
  for (char c : name)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
  return true;
}

void checkPlainName(const std::string &name, const std::string &what) {
  if (!plainIdentifier(name))
    throw KitError(what + " '" + printable(name) + "' is not a plain name of letters, digits and underscores");
}

void checkDeckText(const std::string &text, const std::string &what) {
  if (text.empty()) throw KitError(what + " is empty");
  for (char c : text) {
    auto code = static_cast<unsigned char>(c);
    if (c == '"' || c == '\'' || c == '`' || code < 0x20 || code == 0x7f)
      throw KitError(what + " '" + printable(text) + "' holds a quote or a control character, which a deck cannot take");
  }
}

}  // namespace ixsat
