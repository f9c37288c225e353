#pragma once

#include <optional>
#include <string>
#include <vector>

#include "geom/rect.hpp"

namespace vr {

// Cells a record applies to: every cell, logic cells only, or well taps only.
enum class CellClass { Any, Logic, Welltap };

struct Tracks {
    std::string layer;
    Coord x0, xPitch, y0, yPitch;
    int line = 0;
};

struct TemplateRail {
    std::string net;
    std::string layer;
    Coord y1, y2;
    std::string use;  // ground or power when the rail is the net's pin, else empty
    int line = 0;
};

struct TemplateVias {
    std::string layer;
    std::string net;
    Coord x0, pitch, size, y1, y2;
    int line = 0;
};

struct TemplateBand {
    std::string layer;
    Coord y1, y2, side;  // x from -side to W + side
    CellClass cells = CellClass::Any;
    std::optional<std::string> net;
    int line = 0;
};

// A shape that kit cells placed beside the cell carry up to their side edge,
// and the space the cell's own shapes on `layer` keep from it.
struct TemplateNeighbour {
    std::string neighbourLayer;
    Coord y1, y2;
    std::string layer;
    Coord space;
    std::string rule;
    std::optional<std::string> net;  // a shape of this net meeting the edge along Y1..Y2 continues the neighbour's shape
    int line = 0;
};

// The y range of one device row of the bottom half (the top half of a
// double-height template is its mirror): diffusion of type `type` lies within.
struct TemplateRow {
    std::string type;  // n or p
    Coord y1, y2;
    int line = 0;
};

struct BodyPort {
    std::string name;   // VNB, VPB
    std::string layer;  // pwell or nwell
    Box box;
    CellClass cells = CellClass::Any;
    int line = 0;
};

struct Template {
    std::string path;
    std::string name;  // the file's base name without .tmpl
    std::string siteName;
    Coord siteWidth, siteHeight;
    std::vector<std::string> symmetry;  // e.g. {"X", "Y"}
    Tracks tracks;
    std::string pinLayer;
    int pinTrackPoints = 0;
    std::vector<std::string> outline;  // layers drawn over 0..W x 0..H
    std::vector<TemplateRail> rails;
    std::vector<TemplateVias> vias;
    std::vector<TemplateBand> bands;
    std::vector<TemplateNeighbour> neighbours;
    std::vector<TemplateRow> rows;
    std::vector<BodyPort> body;
    // The row of each type; the template's rail pins (use=) part it into halves.
    const TemplateRow& row(const std::string& type) const;
};

bool appliesTo(CellClass record, CellClass cell);

// Throws InputError with file and line.
Template readTemplate(const std::string& path);

}  // namespace vr
