#include "geom/merge.hpp"

#include <algorithm>
#include <tuple>

namespace vr {

namespace gtl = boost::polygon;

Region regionOf(const Box& box) {
    Region r;
    r.insert(gtl::rectangle_data<long long>(box.x1.steps(), box.y1.steps(), box.x2.steps(), box.y2.steps()));
    return r;
}

std::vector<Box> boxesOf(const Region& region) {
    std::vector<gtl::rectangle_data<long long>> out;
    region.get_rectangles(out);
    std::vector<Box> result;
    result.reserve(out.size());
    for (const auto& r : out)
        result.push_back(Box{Coord::fromSteps(gtl::xl(r)), Coord::fromSteps(gtl::yl(r)), Coord::fromSteps(gtl::xh(r)),
                             Coord::fromSteps(gtl::yh(r))});
    std::sort(result.begin(), result.end(), [](const Box& a, const Box& b) {
        return std::make_tuple(a.y1, a.x1, a.y2, a.x2) < std::make_tuple(b.y1, b.x1, b.y2, b.x2);
    });
    return result;
}

std::vector<Box> mergeBoxes(const std::vector<Box>& boxes) {
    Region set;
    for (const Box& b : boxes) set.insert(regionOf(b));
    return boxesOf(set);
}

}  // namespace vr
