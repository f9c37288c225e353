#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "io/lay.hpp"
#include "io/rules.hpp"
#include "retarget/plan.hpp"
#include "retarget/route.hpp"

namespace vr {

enum class Kind { Diff, Poly, PolyPad, DiffContact, GateContact, Li1, Mcon, Met1, Npc };

struct Shape {
    Kind kind = Kind::Li1;
    std::string layer;
    std::string net;
    int half = 0;              // 0 bottom, 1 top (y in the mirrored frame), 2 the middle (fixed y)
    std::int64_t a[4] = {};    // abstract x1 y1 x2 y2: their order is the topology
    std::int64_t w = 0, h = 0; // fixed width and height, 0 when free
    bool fixedY1 = false, fixedY2 = false;
    std::int64_t y1At = 0, y2At = 0;
    std::string cls;           // device class of a diffusion, gate or contact (nfetlvt, pfet)
    bool pType = false;        // diffusion in psdm
    bool end = false;          // diffusion at a strip's end
    bool bridge = false;       // met1 over a row: mcons inside it take the one-direction enclosure along x
    int strip = -1;            // diffusion strip, unique over both halves
    std::vector<int> gates;    // poly column: the strips it crosses
    int column = -1;           // poly column, unique over both halves
    int awayFrom = -1;         // diffusion: the poly column that keeps poly.4 from it though a gate of its strip
    bool pin = false;
    std::string label;
    std::int64_t x1 = 0, y1 = 0, x2 = 0, y2 = 0;  // solved, y in the half's frame
};

struct Layout {
    std::vector<Shape> shapes;
    std::int64_t width = 0;   // nm, a whole number of sites
    std::int64_t extent = 0;  // nm, the compacted right edge before it rounds up to a site
    std::vector<std::string> limit;  // the arcs that hold the right edge where it is
};

// Shapes of a routed plan in abstract coordinates.
Layout generate(const Plan& plan, const Routing& routing, const std::string& ground, const std::string& power,
                const Rules& rules, const Template& t);

// Compacts X, then Y in each half towards its outer rail, snapping pins to
// their tracks; throws CompactError naming the arcs that cannot be met.
// With `xOnly` it stops after X, which is enough to rank plans by width.
void compact(Layout& layout, const Rules& rules, const Template& t, bool xOnly);

// The cell's rects and pins, y back in the cell's frame.
Cell toCell(const Layout& layout, const Cell& source, const std::string& name, const Template& t);

}  // namespace vr
