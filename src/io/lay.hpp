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
    CellClass cellClass = CellClass::Logic;
    int cellLine = 0;
    std::vector<LayRect> rects;
    std::vector<LayPin> pins;
    Box outline;               // 0..W x 0..H, H the template's site height
    Template tmpl;             // tech/templates/TEMPLATE.tmpl
};

// The kit's layer names a .lay may use; wells, implants, lvtn and the outline
// are the template's.
const std::vector<std::string>& layLayers();

// Reads a .lay file and its template from `templatesDir`; throws InputError
// naming file and line.
Cell readLay(const std::string& path, const std::string& templatesDir);

// The cell with the template's shapes added: outline, rails and their pins,
// vias, bands and the body ports that apply to the cell's class.
Cell drawTemplate(const Cell& cell);

}  // namespace vr
