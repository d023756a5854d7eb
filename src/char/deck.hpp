#pragma once

#include <string>
#include <vector>

#include "plan.hpp"

namespace emcasc::chr {

// The .subckt line of an extracted netlist: the cell's ports in order.
std::vector<std::string> subcktPorts(const std::string& netlistText, const std::string& cell);

// One ngspice deck that runs every leakage state, arc and table point of the plan.
std::string deckText(const Plan& plan, const std::string& netlistPath, const std::vector<std::string>& ports,
                     const std::string& modelLibrary);

// The title, models, supplies, sources and the cell, up to the .control section.
std::string deckHeader(const Plan& plan, const std::string& netlistPath, const std::vector<std::string>& ports,
                       const std::string& modelLibrary);

// A flop's deck for the plan's clock edge: leakage, clock-to-Q tables, setup and hold searches.
std::string flopDeckText(const Plan& plan, const std::string& header);

}  // namespace emcasc::chr
