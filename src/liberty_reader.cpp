#include "liberty_reader.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <fstream>
#include <array>
#include <string_view>

#include "files.h"

namespace ixsat {

std::string_view trimBlanks(std::string_view text) {
  const char *blanks = " \t\r\n";
  size_t first = text.find_first_not_of(blanks);
  if (first == std::string_view::npos) return {};
  size_t last = text.find_last_not_of(blanks);
  return text.substr(first, last - first + 1);
}

bool libertyNumber(std::string_view text, double &value) {
  text = trimBlanks(text);
  if (!text.empty() && text.front() == '+') text.remove_prefix(1);
  if (text.empty()) return false;
  auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
  return error == std::errc() && end == text.data() + text.size() && std::isfinite(value);
}

std::string describe(const LibertyGroup &group) {
  std::string text = group.type + " (";
  for (size_t i = 0; i < group.names.size(); ++i) text += (i ? ", " : "") + group.names[i];
  return text + ")";
}

namespace {

// LIBERTY PARSER

class LibertyReader {
 public:
  LibertyReader(const std::string &text, const std::string &source)
      : position_(text.data()), end_(text.data() + text.size()), source_(source) {
    for (unsigned char c : std::string_view(" \t\r\n\f\v\"(){}:;,\\")) delimiter_[c] = true;
  }

  LibertyGroup read() {
    skipSpace(true);
    if (position_ == end_) fail("no library group");

    LibertyGroup top;
    int openLine = line_;
    top.type = readWord();
    if (top.type.empty()) fail(std::string("unexpected '") + *position_ + "'");
    skipSpace(true);
    if (!consume('(')) fail("expected '(' after " + top.type + " at the top level");
    top.names = readArguments(top.type);
    skipSpace(true);
    if (!consume('{')) fail("expected '{' after " + describe(top));
    readBody(top, openLine);

    skipSpace(true);
    if (position_ != end_) fail("unexpected text after the end of " + describe(top));
    return top;
  }

 private:
  const char *position_;
  const char *end_;
  const std::string &source_;
  int line_ = 1;
  std::array<bool, 256> delimiter_{};

  [[noreturn]] void fail(const std::string &message, int line = 0) const {
    throw KitError(source_ + ":" + std::to_string(line ? line : line_) + ": " + message);
  }

  bool atEnd() const { return position_ == end_; }
  bool at(char c) const { return position_ != end_ && *position_ == c; }

  bool consume(char c) {
    if (!at(c)) return false;
    ++position_;
    return true;
  }

  bool atWordChar() const {
    if (position_ == end_ || delimiter_[static_cast<unsigned char>(*position_)]) return false;
    return !(*position_ == '/' && position_ + 1 < end_ && position_[1] == '*');
  }

  // Skips blanks, comments and backslash continuations; newlines only if acrossLines.
  void skipSpace(bool acrossLines) {
    while (position_ != end_) {
      char c = *position_;
      if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
        ++position_;
      } else if (c == '\n') {
        if (!acrossLines) return;
        ++line_;
        ++position_;
      } else if (c == '\\') {
        const char *next = position_ + 1;
        while (next != end_ && (*next == ' ' || *next == '\t' || *next == '\r')) ++next;
        if (next != end_ && *next != '\n') return;
        if (next != end_) ++line_, ++next;
        position_ = next;
      } else if (c == '/' && position_ + 1 < end_ && position_[1] == '*') {
        int openLine = line_;
        const char *close = position_ + 2;
        while (close + 1 < end_ && !(close[0] == '*' && close[1] == '/')) {
          if (*close == '\n') ++line_;
          ++close;
        }
        if (close + 1 >= end_) fail("comment is not closed", openLine);
        position_ = close + 2;
      } else {
        return;
      }
    }
  }

  std::string readWord() {
    const char *start = position_;
    while (atWordChar()) ++position_;
    return std::string(start, position_);
  }

  // A backslash before a newline joins the lines; other escapes are kept as written.
  std::string readQuoted() {
    int openLine = line_;
    ++position_;
    std::string text;
    const char *chunk = position_;
    while (true) {
      if (position_ == end_ || *position_ == '\n') fail("string is not closed", openLine);
      char c = *position_;
      if (c == '"') break;
      if (c != '\\') {
        ++position_;
        continue;
      }

      const char *next = position_ + 1;
      while (next != end_ && (*next == ' ' || *next == '\t' || *next == '\r')) ++next;
      if (next != end_ && *next == '\n') {
        text.append(chunk, position_);
        ++line_;
        position_ = next + 1;
        chunk = position_;
      } else {
        position_ += position_ + 1 < end_ ? 2 : 1;
      }
    }
    text.append(chunk, position_);
    ++position_;
    return text;
  }

  std::vector<std::string> readArguments(const std::string &owner) {
    std::vector<std::string> arguments;
    skipSpace(true);
    if (consume(')')) return arguments;

    while (true) {
      skipSpace(true);
      if (atEnd()) fail("argument list of " + owner + " is not closed");
      if (at('"')) {
        arguments.push_back(readQuoted());
      } else {
        std::string word = readWord();
        if (word.empty()) fail(std::string("unexpected '") + *position_ + "' in arguments of " + owner);
        arguments.push_back(std::move(word));
      }

      skipSpace(true);
      if (consume(')')) return arguments;
      if (!consume(',')) {
        if (atEnd()) fail("argument list of " + owner + " is not closed");
        fail("expected ',' or ')' in arguments of " + owner);
      }
    }
  }

  bool atStatementEnd() const { return atEnd() || at('\n') || at('}'); }

  void readSimple(LibertyGroup &group, std::string name) {
    skipSpace(false);
    if (atStatementEnd() || at(';')) fail("missing value of " + name);

    std::string value;
    if (at('"')) {
      value = readQuoted();
    } else {
      value = readWord();
      if (value.empty()) fail(std::string("unexpected '") + *position_ + "' in the value of " + name);
      skipSpace(false);
      while (atWordChar()) {
        value += ' ';
        value += readWord();
        skipSpace(false);
      }
    }

    skipSpace(false);
    if (!consume(';') && !atStatementEnd()) fail("expected ';' after the value of " + name);
    group.simple.emplace_back(std::move(name), std::move(value));
  }

  void addComplex(LibertyGroup &group, std::string name, std::vector<std::string> arguments) {
    std::vector<std::string> entries;
    entries.reserve(arguments.size());
    for (const std::string &argument : arguments) {
      std::string_view rest(argument);
      while (true) {
        size_t comma = rest.find(',');
        std::string_view piece = trimBlanks(rest.substr(0, comma));
        if (!piece.empty()) entries.emplace_back(piece);
        if (comma == std::string_view::npos) break;
        rest.remove_prefix(comma + 1);
      }
    }
    group.complex.emplace_back(std::move(name), std::move(entries));
  }

  void readBody(LibertyGroup &group, int openLine) {
    while (true) {
      skipSpace(true);
      if (atEnd()) fail(describe(group) + " opened on line " + std::to_string(openLine) + " is not closed");
      if (consume('}')) {
        skipSpace(false);
        consume(';');
        return;
      }

      int statementLine = line_;
      std::string name = readWord();
      if (name.empty()) fail(std::string("unexpected '") + *position_ + "' in " + describe(group));
      skipSpace(false);

      if (consume(':')) {
        readSimple(group, std::move(name));
        continue;
      }
      if (!consume('(')) fail("expected ':' or '(' after " + name);
      std::vector<std::string> arguments = readArguments(name);

      // The brace of a group may sit on the next line.
      skipSpace(false);
      bool isGroup = at('{');
      if (!isGroup && at('\n')) {
        const char *saved = position_;
        int savedLine = line_;
        skipSpace(true);
        isGroup = at('{');
        if (!isGroup) position_ = saved, line_ = savedLine;
      }

      if (isGroup) {
        ++position_;
        LibertyGroup child;
        child.type = std::move(name);
        child.names = std::move(arguments);
        readBody(child, statementLine);
        group.groups.push_back(std::move(child));
      } else {
        if (!consume(';') && !atStatementEnd()) fail("expected ';' after " + name + "(...)");
        addComplex(group, std::move(name), std::move(arguments));
      }
    }
  }
};

}  // namespace

// LIBERTY GROUP

const std::string *LibertyGroup::attribute(const std::string &name) const {
  for (const auto &[key, value] : simple)
    if (key == name) return &value;
  return nullptr;
}

const std::vector<std::string> *LibertyGroup::complexAttribute(const std::string &name) const {
  for (const auto &[key, values] : complex)
    if (key == name) return &values;
  return nullptr;
}

std::vector<const LibertyGroup *> LibertyGroup::children(const std::string &childType) const {
  std::vector<const LibertyGroup *> found;
  for (const LibertyGroup &group : groups)
    if (group.type == childType) found.push_back(&group);
  return found;
}

const LibertyGroup *LibertyGroup::child(const std::string &childType, const std::string &name) const {
  for (const LibertyGroup &group : groups)
    if (group.type == childType && std::find(group.names.begin(), group.names.end(), name) != group.names.end())
      return &group;
  return nullptr;
}

std::vector<double> LibertyGroup::numbers(const std::string &name) const {
  const std::vector<std::string> *texts = complexAttribute(name);
  if (!texts) throw KitError(describe(*this) + " has no " + name);

  std::vector<double> values(texts->size());
  for (size_t i = 0; i < texts->size(); ++i)
    if (!libertyNumber((*texts)[i], values[i]))
      throw KitError(name + " of " + describe(*this) + " has a non-number '" + (*texts)[i] + "'");
  return values;
}

LibertyGroup parseLiberty(const std::string &text, const std::string &source) {
  return LibertyReader(text, source).read();
}

LibertyGroup readLibertyFile(const std::string &path) {
  return parseLiberty(readFile(path, "Liberty file"), path);
}

namespace {

// Start of the first line, at or after from, that opens a cell group; only whole lines count.
size_t firstCellLine(const std::string &text, size_t from, size_t &scanned) {
  size_t line = from;
  while (true) {
    size_t end = text.find('\n', line);
    if (end == std::string::npos) {
      scanned = line;
      return std::string::npos;
    }
    std::string_view content(text.data() + line, end - line);
    content = trimBlanks(content);
    if (content.size() > 4 && content.compare(0, 4, "cell") == 0) {
      std::string_view rest = trimBlanks(content.substr(4));
      if (!rest.empty() && rest.front() == '(') return line;
    }
    line = end + 1;
  }
}

}  // namespace

LibertyGroup readLibertyHeader(const std::string &path) {
  checkInputFile(path, "Liberty file");
  std::ifstream stream(path, std::ios::binary);
  if (!stream) throw KitError("cannot read Liberty file " + path);
  std::string text;
  size_t scanned = 0;
  char buffer[1 << 16];
  while (stream.read(buffer, sizeof buffer) || stream.gcount() > 0) {
    text.append(buffer, static_cast<size_t>(stream.gcount()));
    size_t cut = firstCellLine(text, scanned, scanned);
    if (cut == std::string::npos) continue;
    text.resize(cut);
    text += "}\n";
    return parseLiberty(text, path);
  }
  return parseLiberty(text, path);
}


}  // namespace ixsat
