#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "cell.hpp"

namespace emcasc::geom {

// GDSII stream of one library holding one structure. A database unit is 1 nm.
std::vector<std::uint8_t> gdsBytes(const Cell& cell);
void writeGds(const Cell& cell, const std::string& path);

// GDSII eight-byte real (excess-64, base 16).
std::uint64_t gdsReal(double value);

}  // namespace emcasc::geom
