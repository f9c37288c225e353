// Writing of output files: each to a temporary name in its target folder,
// then renamed; on any error no output file of the set is left.
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace vr {

// (path, contents) pairs. Creates the parent folders; throws InputError
// naming the file that could not be written.
void writeFiles(const std::vector<std::pair<std::string, std::string>>& files);

}  // namespace vr
