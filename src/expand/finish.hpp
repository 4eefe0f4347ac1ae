// Finishing passes over drawn shapes: same-net gaps closed (notches), holes filled,
// groups grown to the minimum area. They read every shape of a flat view (a leaf, or
// a macro with its leaves flattened) and add rectangles to `out`.
#pragma once
#include <string>
#include <vector>

#include "common/layout.hpp"

namespace rotlay {

// Same-net shapes closer than `spacing` (with facing edges): the gap is filled. Where the
// two face each other over less than `minWidth` (offset shapes), the fill is a block at
// least `minWidth` on each side that overlaps each shape by `minWidth` along the facing
// edges, so the joint is no neck of the layer (a plain fill would leave a diagonal one).
std::vector<Rect> bridgeGaps(const std::vector<Rect>& flat, const std::string& layer, Coord spacing,
                             Coord minWidth = 0);
// Holes inside one net's shape: filled.
std::vector<Rect> fillHoles(const std::vector<Rect>& flat, const std::string& layer);
// Touching groups below `minArea` (nm^2) grown along x, else y, where no other net's
// shape comes within `spacing` and the growth stays inside `limit`; throws
// LayoutError when a group cannot be grown.
std::vector<Rect> growSmallAreas(const std::vector<Rect>& flat, const std::string& layer, long double minArea,
                                 Coord spacing, const Box& limit);

}  // namespace rotlay
