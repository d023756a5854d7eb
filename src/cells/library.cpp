#include "library.hpp"

namespace emcasc::cells {

const std::vector<Generator>& library() {
  static const std::vector<Generator> generators = {
      {"em_inv_1", [] { return inverter("em_inv_1"); }},
      {"em_tap_1", [] { return tap("em_tap_1"); }},
  };
  return generators;
}

}  // namespace emcasc::cells
