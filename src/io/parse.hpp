// Field parsers shared by the readers; errors carry file and line.
#pragma once

#include <string>
#include <vector>

#include "geom/rect.hpp"

namespace vr {

// A name: letters, digits, '_' (not starting with a digit).
bool isName(const std::string& s);
// A Coord from a field, or InputError(file, line, reason).
Coord parseCoord(const std::string& file, int line, const std::string& field);
// Four coordinates X1 Y1 X2 Y2 from fields[first..first+3]; X1 < X2, Y1 < Y2.
Box parseBox(const std::string& file, int line, const std::vector<std::string>& fields, std::size_t first);
// A non-negative decimal integer no larger than `max`, or InputError.
long parseCount(const std::string& file, int line, const std::string& field, long max);

}  // namespace vr
