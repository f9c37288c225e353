#include "geom/merge.hpp"

#include <algorithm>
#include <tuple>

#include <boost/polygon/polygon.hpp>

namespace vr {

namespace gtl = boost::polygon;

std::vector<Box> mergeBoxes(const std::vector<Box>& boxes) {
    // Coordinates are in 5 nm grid steps, which keeps them on the grid.
    using Int = long long;
    gtl::polygon_90_set_data<Int> set;
    for (const Box& b : boxes)
        set.insert(gtl::rectangle_data<Int>(b.x1.steps(), b.y1.steps(), b.x2.steps(), b.y2.steps()));
    std::vector<gtl::rectangle_data<Int>> out;
    set.get_rectangles(out);
    std::vector<Box> result;
    result.reserve(out.size());
    for (const auto& r : out) {
        result.push_back(Box{Coord::fromSteps(gtl::xl(r)), Coord::fromSteps(gtl::yl(r)),
                             Coord::fromSteps(gtl::xh(r)), Coord::fromSteps(gtl::yh(r))});
    }
    std::sort(result.begin(), result.end(), [](const Box& a, const Box& b) {
        return std::make_tuple(a.y1, a.x1, a.y2, a.x2) < std::make_tuple(b.y1, b.x1, b.y2, b.x2);
    });
    return result;
}

}  // namespace vr
