#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell.hpp"

namespace emcasc::geom {

struct MagicPlane {
  std::string name;
  std::map<std::string, Region> tiles;  // Magic type to its area on this plane
};

// Splits the drawing into Magic's planes, each a set of disjoint types.
std::vector<MagicPlane> magicPlanes(const Cell& cell);

std::string magText(const Cell& cell);
void writeMag(const Cell& cell, const std::string& path);

}  // namespace emcasc::geom
