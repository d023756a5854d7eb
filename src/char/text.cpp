#include "text.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace emcasc::chr {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string upper(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::toupper(c); });
  return text;
}

std::string deckNumber(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

std::string plainNumber(double value) {
  std::ostringstream stream;
  stream << value;
  return stream.str();
}

std::string readFile(const std::string& path, const std::string& what) {
  std::ifstream stream(path);
  if (!stream) throw std::runtime_error("cannot read " + what + " " + path);
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

}  // namespace emcasc::chr
