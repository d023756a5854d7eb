#include "layers.hpp"

#include "geometry.hpp"

namespace emcasc::geom {

const LayerTable& LayerTable::sky130() {
  static const LayerTable table({
      // name               drawing     pin         text        Magic
      {"nwell", {64, 20}, {64, 16}, {64, 5}, MagicForm::Painted, "nwell"},
      {"pwell", {}, {122, 16}, {64, 59}, MagicForm::LabelOnly, "pwell"},
      {"diff", {65, 20}, {65, 16}, {65, 6}, MagicForm::Painted, "diff"},
      {"tap", {65, 44}, {}, {}, MagicForm::Painted, "tap"},
      {"poly", {66, 20}, {66, 16}, {66, 5}, MagicForm::Painted, "poly"},
      {"licon1", {66, 44}, {}, {}, MagicForm::Painted, "licon1"},
      {"li1", {67, 20}, {67, 16}, {67, 5}, MagicForm::Painted, "locali"},
      {"mcon", {67, 44}, {}, {}, MagicForm::Painted, "viali"},
      {"met1", {68, 20}, {68, 16}, {68, 5}, MagicForm::Painted, "metal1"},
      {"via", {68, 44}, {}, {}, MagicForm::Painted, "via1"},
      {"met2", {69, 20}, {69, 16}, {69, 5}, MagicForm::Painted, "metal2"},
      {"nsdm", {93, 44}, {}, {}, MagicForm::Hint, "NSDM"},
      {"psdm", {94, 20}, {}, {}, MagicForm::Hint, "PSDM"},
      {"lvtn", {125, 44}, {}, {}, MagicForm::Hint, "LVTN"},
      {"npc", {95, 20}, {}, {}, MagicForm::Hint, "NPC"},
      {"areaid.standardc", {81, 4}, {}, {}, MagicForm::Hint, "STDCELL"},
      {"prBoundary", {235, 4}, {}, {}, MagicForm::Boundary, "FIXED_BBOX"},
  });
  return table;
}

bool LayerTable::has(const std::string& name) const {
  for (const auto& layer : layers_)
    if (layer.name == name) return true;
  return false;
}

const LayerInfo& LayerTable::at(const std::string& name) const {
  for (const auto& layer : layers_)
    if (layer.name == name) return layer;
  throw GeometryError("unknown layer '" + name + "'");
}

}  // namespace emcasc::geom
