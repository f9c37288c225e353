#pragma once

#include <string>
#include <utility>
#include <vector>

namespace vr {

struct RetargetOptions {
    std::string lay, cdl;      // the source cell
    std::string name;          // the new cell, e.g. vr_dh__th22_1
    std::string templateName;  // e.g. dh1
    std::string table = "sizing/table.tsv";
    std::string rules = "tech/sky130A.rules";
    std::string templates = "tech/templates";
    std::string out = "build";
    std::string command;       // for the first lines of written files
    bool verbose = false;      // each plan and what became of it, on stderr
};

struct RetargetResult {
    std::vector<std::pair<std::string, std::string>> files;  // path, contents
    std::string plan;      // the plan taken
    long width = 0;        // nm
    int plansTried = 0;
};

// Throws InputError (input files) or CompactError (no plan compacts).
RetargetResult retarget(const RetargetOptions& options);

}  // namespace vr
