#pragma once

#include <string>

namespace emcasc::chr {

std::string lower(std::string text);
std::string upper(std::string text);
std::string deckNumber(double value);   // nine significant digits, for ngspice
std::string plainNumber(double value);  // as a stream prints it, for messages
std::string readFile(const std::string& path, const std::string& what);

}  // namespace emcasc::chr
