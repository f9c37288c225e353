#pragma once

#include <string>
#include <vector>

#include "geom/coord.hpp"

namespace vr {

// MNAME DRAIN GATE SOURCE BODY MODEL w=W l=L
struct CdlDevice {
    std::string name;    // e.g. MNSA
    std::string drain, gate, source, body;
    std::string model;   // e.g. nfet_01v8
    Coord w, l;
    int line = 0;
};

struct Subckt {
    std::string path;
    std::string name;                 // e.g. vr_sh__th22_1
    std::vector<std::string> ports;   // in the .SUBCKT line's order
    std::vector<CdlDevice> devices;   // in the file's order
    std::vector<std::string> comments;  // the '*' lines before .SUBCKT, without the '*'
    int line = 0;                     // the .SUBCKT line
};

// Throws InputError naming file and line.
Subckt readCdl(const std::string& path);

// The subcircuit as CDL: `header` lines as '*' comments, then .SUBCKT, one
// device a line and .ENDS.
std::string writeCdl(const Subckt& subckt, const std::vector<std::string>& header);

}  // namespace vr
