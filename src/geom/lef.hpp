#pragma once

#include <string>

#include "cell.hpp"

namespace emcasc::geom {

// `generator` names the program for the first line of the file.
std::string lefText(const Cell& cell, const std::string& generator);
std::string siteLefText(const Site& site, const std::string& generator);
void writeText(const std::string& text, const std::string& path);

}  // namespace emcasc::geom
