// Magic .mag writer of our own (tech sky130A, magscale 1 2: one unit is 5 nm).
#pragma once
#include <string>

#include "common/layout.hpp"
#include "rules/rules.hpp"

namespace rotlay {

// Writes `cell` as <dir>/<cell.name>.mag. Layers become Magic types by the
// expressions in layers.txt (contacts cut out of the layers they join, since Magic
// keeps one type per tile on a plane).
void writeMag(const CellLayout& cell, const LayerMap& layers, const std::string& dir);
// The text of that file.
std::string magText(const CellLayout& cell, const LayerMap& layers);

}  // namespace rotlay
