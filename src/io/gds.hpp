#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "io/lay.hpp"
#include "io/rules.hpp"

namespace vr {

// The GDSII 8-byte real of `v` (excess-64, base 16), most significant byte first.
std::uint64_t gdsReal8(double v);

// One library and one structure, 1 nm units, fixed timestamps. Give it the cell
// after drawTemplate. Pins are drawn on the drawing and pin purposes with their
// name on the label purpose at the box centre (rounded down to the 5 nm grid);
// body ports on the well's pin purpose with their label.
std::string writeGds(const Cell& cell, const Rules& rules);

}  // namespace vr
