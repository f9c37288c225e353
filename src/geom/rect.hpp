// A rectangle on a named layer, with an optional net.
#pragma once

#include <optional>
#include <string>

#include "geom/coord.hpp"

namespace vr {

struct Box {
    Coord x1, y1, x2, y2;  // x1 < x2, y1 < y2
};

struct Rect {
    std::string layer;
    Box box;
    std::optional<std::string> net;
};

}  // namespace vr
