#pragma once

#include <vector>

#include <boost/polygon/polygon.hpp>

#include "geom/rect.hpp"

namespace vr {

// Manhattan area in 5 nm grid steps, which keeps every vertex on the grid.
using Region = boost::polygon::polygon_90_set_data<long long>;

Region regionOf(const Box& box);

// Horizontal slices of the region, sorted by (y1, x1, y2, x2).
std::vector<Box> boxesOf(const Region& region);

// The union of `boxes` as horizontal slices, sorted as boxesOf.
std::vector<Box> mergeBoxes(const std::vector<Box>& boxes);

}  // namespace vr
