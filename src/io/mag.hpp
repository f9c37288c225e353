#pragma once

#include <string>

#include "io/lay.hpp"
#include "io/rules.hpp"

namespace vr {

// Magic's .mag text (tech sky130A, magscale 1 2, timestamp 0, `command` in the
// first comment) of the cell after
// drawTemplate. Types come from the geometry as Magic's GDS reader makes them;
// implants, lvtn, hvtp, npc and areaid.sc go into MASKHINTS_* properties and the
// outline into FIXED_BBOX. Pins and body ports are labels with ports numbered
// by name. Contact cuts take their size from the rules. Throws InputError
// naming the cell and the place of a shape that Magic cannot hold as drawn.
std::string writeMag(const Cell& drawn, const Rules& rules, const std::string& command);

}  // namespace vr
