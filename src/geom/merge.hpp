// Merging of rectangles on one layer (Boost.Polygon), giving rectangles back.
#pragma once

#include <vector>

#include "geom/rect.hpp"

namespace vr {

// The union of `boxes` as non-overlapping rectangles (horizontal slices),
// sorted by (y1, x1, y2, x2).
std::vector<Box> mergeBoxes(const std::vector<Box>& boxes);

}  // namespace vr
