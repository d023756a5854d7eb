#pragma once

#include <string>
#include <vector>

#include "model.hpp"

namespace emcasc::chr {

// One Liberty library for one corner, cells in the order given.
std::string libertyText(const std::string& library, const Corner& corner, const std::vector<CellModel>& cells,
                        const std::string& generator);

// A Verilog model from the card, with specify delays from the typical corner's model.
std::string verilogText(const CellModel& typical, const std::string& generator, const std::string& libertyPath);

// A datasheet from the same cell's models at every corner, typical first.
std::string datasheetText(const std::vector<CellModel>& corners, const std::string& generator,
                          const std::string& deckPattern);

// The cell's area from its LEF's SIZE.
double lefArea(const std::string& lefText, const std::string& cell);

}  // namespace emcasc::chr
