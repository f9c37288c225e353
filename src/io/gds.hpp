// GDSII stream writer: one library, one structure named as the cell, units
// 1e-3 um per database unit (1 nm). Timestamps are fixed, so the bytes depend
// only on the input.
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "io/lay.hpp"
#include "io/rules.hpp"

namespace vr {

// The GDSII 8-byte real of `v` (excess-64, base 16), most significant byte first.
std::uint64_t gdsReal8(double v);

// The GDS stream of `cell`: every .lay rect on its layer's drawing purpose;
// a boundary rect 0..W x 0..H; each pin as its box on the layer's drawing and
// pin purposes and its name as text on the label purpose at the box centre
// (rounded down to the 5 nm grid); each template body port as its box on the
// well layer's pin purpose and its name on the label purpose.
std::string writeGds(const Cell& cell, const Rules& rules);

}  // namespace vr
