#pragma once

#include <string>
#include <string_view>

namespace ixsat {

// Both throw KitError naming the file, and what it is for where given ("Liberty file").
// An input must be a regular file (a link to one is followed) of at most maxInputBytes, so a device
// or a FIFO in its place is refused before it is read.
// An output may only be a new file or an existing regular file that may be written, never a link,
// a device, a FIFO or a folder, and never a file that this process has read. It is written under a
// temporary name and renamed, so a reader never sees half of it.
constexpr long long maxInputBytes = 512LL << 20;
void checkInputFile(const std::string &path, const std::string &what = "");
std::string readFile(const std::string &path, const std::string &what = "");
void writeFile(const std::string &path, const std::string &text);

// An input mapped read-only instead of copied, for a large file of which a command reads a little,
// checked and counted as an input as readFile does.
class MappedFile {
 public:
  explicit MappedFile(const std::string &path, const std::string &what = "");
  ~MappedFile();
  MappedFile(const MappedFile &) = delete;
  MappedFile &operator=(const MappedFile &) = delete;

  std::string_view text() const { return {data_, size_}; }

 private:
  const char *data_ = nullptr;
  size_t size_ = 0;
};

// NAMES AND PATHS THAT ENTER A DECK
// A cell or pin name is a plain identifier (a letter or underscore, then letters, digits and
// underscores). A path or device name that enters a deck or a control script holds no quote and no
// control character, so it cannot end its string or its line there. Both throw KitError naming what
// it is for.
bool plainIdentifier(const std::string &name);
void checkPlainName(const std::string &name, const std::string &what);
void checkDeckText(const std::string &text, const std::string &what);

}  // namespace ixsat
