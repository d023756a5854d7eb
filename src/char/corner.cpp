#include "corner.hpp"
#include "text.hpp"

#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace emcasc::chr {

std::string Corner::conditions() const {
  char text[64];
  long hundredths = std::lround(vdd * 100);
  if (temp < 0)
    std::snprintf(text, sizeof text, "%s_n%02ldC_%ldv%02ld", process.c_str(), std::lround(-temp), hundredths / 100,
                  hundredths % 100);
  else
    std::snprintf(text, sizeof text, "%s_%03ldC_%ldv%02ld", process.c_str(), std::lround(temp), hundredths / 100,
                  hundredths % 100);
  return text;
}

std::vector<Corner> parseCorners(const std::string& text, const std::string& source) {
  toml::table root;
  try {
    root = toml::parse(text, source);
  } catch (const toml::parse_error& error) {
    std::ostringstream message;
    message << source << ": line " << error.source().begin.line << ": " << error.description();
    throw std::runtime_error(message.str());
  }
  const toml::array* corners = root["corner"].as_array();
  if (!corners || corners->empty()) throw std::runtime_error(source + ": no [[corner]] tables");

  const std::set<std::string> processes = {"tt", "ss", "ff", "sf", "fs"};
  std::vector<Corner> result;
  for (const toml::node& node : *corners) {
    const toml::table* table = node.as_table();
    if (!table) throw std::runtime_error(source + ": corner is not a table");
    Corner corner;
    auto name = (*table)["name"].value<std::string>();
    auto process = (*table)["process"].value<std::string>();
    auto vdd = (*table)["vdd"].value<double>();
    auto temp = (*table)["temp"].value<double>();
    if (!name) throw std::runtime_error(source + ": a corner has no name");
    if (!process || !processes.count(*process))
      throw std::runtime_error(source + ": corner " + *name + " has no known process");
    if (!vdd || !std::isfinite(*vdd) || *vdd <= 0) throw std::runtime_error(source + ": corner " + *name + " has no vdd");
    if (!temp || !std::isfinite(*temp)) throw std::runtime_error(source + ": corner " + *name + " has no temp");
    corner.name = *name;
    corner.process = *process;
    corner.vdd = *vdd;
    corner.temp = *temp;
    for (const auto& other : result)
      if (other.name == corner.name) throw std::runtime_error(source + ": corner " + corner.name + " is listed twice");
    result.push_back(corner);
  }
  return result;
}

std::vector<Corner> readCorners(const std::string& path) {
  return parseCorners(readFile(path, "the corners"), path);
}

}  // namespace emcasc::chr
