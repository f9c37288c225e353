#pragma once

#include <string>
#include <vector>

#include "geom/rect.hpp"
#include "io/cdl.hpp"
#include "io/lay.hpp"

namespace vr {

enum class DeviceType { N, P };

struct Gate {
    Box box;              // poly over diff
    std::string net;      // the poly's net
    DeviceType type;      // from the implant under it
    int strip = -1;
    int device = -1;      // index into Subckt::devices
    int line = 0;         // the .lay line of the poly rectangle
};

// Diffusion between gates (or between a gate and the strip's end).
struct Diffusion {
    Box box;
    std::string net;      // from its contacts, or from the match when uncontacted
    bool contacted = false;
    int strip = -1;
};

// A diffusion strip, left to right: region, gate, region, ..., region.
struct Strip {
    DeviceType type;
    Box box;
    std::vector<int> regions;  // into Recognised::regions, one more than gates
    std::vector<int> gates;    // into Recognised::gates
};

struct Recognised {
    std::vector<Gate> gates;
    std::vector<Diffusion> regions;
    std::vector<Strip> strips;        // N strips first, each type by x then y
    std::vector<std::string> pins;    // pin names in the .lay's order
};

// `cell` as drawTemplate gives it (implant bands included). Throws
// InputError naming the .lay, the cell, the device and its place when a gate
// matches no device, a device matches no gate, or the match is not unique.
Recognised recognise(const Cell& cell, const Subckt& schematic);

}  // namespace vr
