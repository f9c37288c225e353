#pragma once

#include <string>
#include <vector>

#include "geom/coord.hpp"

namespace vr {

// library cell device model w_um l_um fingers source, tab-separated
struct TableRow {
    std::string library;  // vr_sh, vr_dh
    std::string cell;     // e.g. vr_dh__th22_1
    std::string device;   // the CDL device name, e.g. MNSA
    std::string model;    // e.g. nfet_01v8_lvt
    Coord w;              // total width of all fingers
    Coord l;
    int fingers = 1;
    std::string source;   // the run or file the row comes from
    int line = 0;
};

class SizingTable {
public:
    const std::string& path() const { return path_; }
    const std::vector<TableRow>& rows() const { return rows_; }
    // Throws InputError naming the table when the cell has no row, or the
    // device has none in that cell.
    const TableRow& row(const std::string& cell, const std::string& device) const;

    friend SizingTable readTable(const std::string& path);

private:
    std::string path_;
    std::vector<TableRow> rows_;
};

// Throws InputError naming file and line.
SizingTable readTable(const std::string& path);

// Finger widths of a device: W split into `fingers` parts on the 5 nm grid,
// the first W mod n parts one step wider.
std::vector<Coord> fingerWidths(Coord w, int fingers);

}  // namespace vr
