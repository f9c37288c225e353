// The source layout format .lay:
//   cell NAME template TEMPLATE
//   rect LAYER X1 Y1 X2 Y2 [net=NET]
//   pin NAME LAYER X1 Y1 X2 Y2 dir=input|output|inout use=signal|power|ground
#pragma once

#include <string>
#include <vector>

#include "geom/rect.hpp"
#include "io/template.hpp"

namespace vr {

struct LayRect {
    Rect rect;
    int line = 0;
};

struct LayPin {
    std::string name;
    std::string layer;  // li1 or met1
    Box box;
    std::string dir;    // input, output, inout
    std::string use;    // signal, power, ground
    int line = 0;
};

struct Cell {
    std::string path;          // the .lay file as named on the command line
    std::string name;          // e.g. vr_sh__th22_1
    std::string lib;           // the part of the name before "__", e.g. vr_sh
    std::string templateName;  // e.g. hd1
    int cellLine = 0;
    std::vector<LayRect> rects;
    std::vector<LayPin> pins;
    Box outline;               // the areaid.sc rect, 0..W x 0..H
    int outlineLine = 0;
    Template tmpl;             // tech/templates/TEMPLATE.tmpl, read and checked
};

// The kit's layer names a .lay may use.
const std::vector<std::string>& layLayers();

// Reads a .lay file and its template from `templatesDir`, checks the outline
// against the template's site; throws InputError naming file and line.
Cell readLay(const std::string& path, const std::string& templatesDir);

}  // namespace vr
