// How the tests read a refusal: the message that an action throws.
#pragma once

#include <functional>
#include <string>

// The message of the Error that the action throws, or "" when it throws none.
template <typename Error>
std::string thrown(const std::function<void()> &action) {
  try {
    action();
  } catch (const Error &error) {
    return error.what();
  }
  return "";
}

inline bool contains(const std::string &text, const std::string &part) { return text.find(part) != std::string::npos; }
