// The template file tech/templates/NAME.tmpl (minimal form):
//   site NAME WIDTH HEIGHT
//   symmetry AXES...
//   body PORT LAYER X1 Y1 X2 Y2
#pragma once

#include <string>
#include <vector>

#include "geom/rect.hpp"

namespace vr {

struct BodyPort {
    std::string name;   // e.g. VNB
    std::string layer;  // pwell or nwell
    Box box;
    int line = 0;
};

struct Template {
    std::string path;
    std::string name;   // the file's base name without .tmpl
    std::string siteName;
    Coord siteWidth, siteHeight;
    std::vector<std::string> symmetry;  // e.g. {"X", "Y"}
    std::vector<BodyPort> body;
};

// Reads and checks a template file; throws InputError with file and line.
Template readTemplate(const std::string& path);

}  // namespace vr
