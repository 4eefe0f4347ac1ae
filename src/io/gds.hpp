// GDSII stream writer of our own (binary, big-endian records, 1 nm database unit).
#pragma once
#include <string>

#include "common/layout.hpp"
#include "rules/rules.hpp"

namespace rotlay {

// Writes every cell of `lib` (instances must refer to cells of `lib`). Pins become
// boxes on "<layer>.pin" and a text on "<layer>.label"; the boundary goes on
// prBoundary. Written to a temporary file first, then renamed, so a failure leaves
// no half-written output. Bytes are reproducible (fixed timestamps).
void writeGds(const Library& lib, const LayerMap& layers, const std::string& path);
// The bytes of that file.
std::string gdsBytes(const Library& lib, const LayerMap& layers);

}  // namespace rotlay
