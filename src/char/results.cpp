#include "results.hpp"

#include "text.hpp"

#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>
#include <stdexcept>

namespace emcasc::chr {

namespace {

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

Measures readMeasures(const Plan& plan, const std::string& logText) {
  const std::string where = plan.card.name + " at " + plan.corner.name + ": ";
  std::vector<std::string> keys = plan.expectedKeys();
  std::set<std::string> expected(keys.begin(), keys.end());

  Measures measures;
  std::istringstream stream(logText);
  std::string line;
  int number = 0;
  while (std::getline(stream, line)) {
    ++number;
    std::istringstream words(line);
    std::string first;
    words >> first;
    std::vector<std::string> parts;
    std::string word;
    while (words >> word) parts.push_back(word);
    if (first == "emchar" && !parts.empty() && parts[0] == "error") {
      std::string text;
      for (std::size_t i = 1; i < parts.size(); ++i) text += (i > 1 ? " " : "") + parts[i];
      throw std::runtime_error(where + "the deck reported: " + text);
    }

    std::string folded = lower(line);
    if (contains(folded, "error") || contains(folded, "failed") || contains(folded, "aborted") ||
        contains(folded, "timestep too small") || contains(folded, "singular matrix"))
      throw std::runtime_error(where + "ngspice reported, at line " + std::to_string(number) + " of its log: " + line);
    if (first != "emchar") continue;
    if (parts.size() == 1 && parts[0] == "end") {
      if (measures.count("end")) throw std::runtime_error(where + "the deck ended twice");
      measures["end"] = 1;
      continue;
    }
    if (parts.size() < 2) throw std::runtime_error(where + "line " + std::to_string(number) + " has no value: " + line);
    std::string key;
    for (std::size_t i = 0; i + 1 < parts.size(); ++i) key += (i ? " " : "") + parts[i];
    const std::string& text = parts.back();
    if (!expected.count(key)) {
      // A measure that printed nothing leaves its key as the last word.
      std::string longer = key + " " + text;
      if (expected.count(longer))
        throw std::runtime_error(where + plan.describe(longer) + " has no value (line " + std::to_string(number) + ")");
      throw std::runtime_error(where + "unexpected line " + std::to_string(number) + ": " + line);
    }
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
      throw std::runtime_error(where + plan.describe(key) + " reads '" + text + "', which is not a number");
    if (measures.count(key)) throw std::runtime_error(where + plan.describe(key) + " was printed twice");
    measures[key] = value;
  }

  if (!measures.count("end")) throw std::runtime_error(where + "the deck stopped before its last line");
  for (const auto& key : keys)
    if (!measures.count(key)) throw std::runtime_error(where + plan.describe(key) + " has no value");
  return measures;
}

}  // namespace emcasc::chr
