#pragma once

#include <string>
#include <vector>

namespace emcasc::geom {

// How Magic gets a layer back when it reads a .mag and writes GDS.
enum class MagicForm {
  Painted,   // tiles of a Magic type
  Hint,      // a MASKHINTS_ property, ORed into what Magic grows itself
  Boundary,  // the FIXED_BBOX property
  LabelOnly  // never drawn, only carries labels
};

struct GdsPair {
  int layer = -1;
  int datatype = -1;
  bool valid() const { return layer >= 0; }
};

struct LayerInfo {
  std::string name;
  GdsPair drawing;
  GdsPair pin;    // pin shapes under a port label
  GdsPair text;   // label text
  MagicForm form = MagicForm::Painted;
  std::string magicType;  // painted type, label type or hint name
};

class LayerTable {
 public:
  static const LayerTable& sky130();

  const LayerInfo& at(const std::string& name) const;
  bool has(const std::string& name) const;
  const std::vector<LayerInfo>& all() const { return layers_; }

 private:
  explicit LayerTable(std::vector<LayerInfo> layers) : layers_(std::move(layers)) {}
  std::vector<LayerInfo> layers_;
};

}  // namespace emcasc::geom
