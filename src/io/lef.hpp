#pragma once

#include <string>

#include "io/lay.hpp"

namespace vr {

// One MACRO from the cell after drawTemplate: PINs sorted by name, body ports
// as pins, OBS for every li1 and met1 shape that no PORT holds, rectangles
// merged per layer. `command` goes into the first line.
std::string writeLef(const Cell& cell, const std::string& command);

// The SITE of a template, CLASS CORE.
std::string writeSiteLef(const Template& t, const std::string& command);

}  // namespace vr
