#include "io/table.hpp"

#include <filesystem>
#include <fstream>
#include <stdexcept>

#include "io/error.hpp"
#include "io/parse.hpp"

namespace vr {

namespace {

const std::string kHeader = "library\tcell\tdevice\tmodel\tw_um\tl_um\tfingers\tsource";

std::vector<std::string> splitTabs(const std::string& s) {
    std::vector<std::string> out;
    std::size_t start = 0;
    while (true) {
        std::size_t tab = s.find('\t', start);
        out.push_back(s.substr(start, tab == std::string::npos ? std::string::npos : tab - start));
        if (tab == std::string::npos) break;
        start = tab + 1;
    }
    return out;
}

// LIB__GATE_DRIVE in lower case, or LIB__GATE_DRIVE__gNN for a point of the sizing grid; returns LIB, or ""
// when the name has another form
std::string cellLibrary(std::string cell) {
    for (char c : cell)
        if (!((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_')) return "";
    const std::size_t point = cell.rfind("__g");
    if (point != std::string::npos && point > 0 && point + 3 < cell.size() &&
        cell.find_first_not_of("0123456789", point + 3) == std::string::npos)
        cell.erase(point);
    std::size_t split = cell.find("__");
    if (split == std::string::npos || split == 0) return "";
    std::string library = cell.substr(0, split);
    std::string gate = cell.substr(split + 2);
    std::size_t underscore = gate.rfind('_');
    if (!isName(library) || library.back() == '_' || underscore == std::string::npos || underscore == 0 ||
        underscore + 1 == gate.size())
        return "";
    std::string drive = gate.substr(underscore + 1);
    gate.erase(underscore);
    if (!isName(gate) || gate[0] == '_' || gate.back() == '_') return "";
    for (char c : drive)
        if (c < '0' || c > '9') return "";
    return library;
}

Coord positive(const std::string& path, int line, const std::string& column, const std::string& field) {
    Coord c;
    std::string why;
    if (!Coord::parse(field, c, why)) throw InputError(path, line, "bad " + column + ": " + why);
    if (c <= Coord()) throw InputError(path, line, column + " " + field + " is not positive");
    return c;
}

}  // namespace

SizingTable readTable(const std::string& path) {
    std::error_code ec;
    if (!std::filesystem::is_regular_file(path, ec)) throw InputError(path, 0, "cannot open");
    std::ifstream in(path, std::ios::binary);
    if (!in) throw InputError(path, 0, "cannot open");

    SizingTable table;
    table.path_ = path;
    bool header = false;
    int line = 0;
    std::string text;
    while (std::getline(in, text)) {
        ++line;
        if (!text.empty() && text.back() == '\r') text.pop_back();
        if (text.find_first_not_of(" \t") == std::string::npos || text[0] == '#') continue;
        auto fail = [&](const std::string& what) { throw InputError(path, line, what); };

        if (!header) {
            if (text != kHeader)
                fail("expected the header 'library cell device model w_um l_um fingers source' with tabs between");
            header = true;
            continue;
        }

        std::vector<std::string> f = splitTabs(text);
        if (f.size() != 8)
            fail("expected 8 tab-separated fields (library cell device model w_um l_um fingers source), not " +
                 std::to_string(f.size()));
        TableRow row;
        row.line = line;

        // names
        std::string library = cellLibrary(f[1]);
        if (library.empty()) fail("bad cell name '" + f[1] + "' (expected LIB__GATE_DRIVE or LIB__GATE_DRIVE__gNN in lower case)");
        if (f[0] != library) fail("library '" + f[0] + "' is not the library of cell " + f[1]);
        if (!isName(f[2])) fail("bad device name '" + f[2] + "'");
        if (!isName(f[3])) fail("bad model name '" + f[3] + "'");
        row.library = f[0];
        row.cell = f[1];
        row.device = f[2];
        row.model = f[3];

        // sizes
        row.w = positive(path, line, "w_um", f[4]);
        row.l = positive(path, line, "l_um", f[5]);
        const std::string& fingers = f[6];
        bool count = !fingers.empty() && fingers.size() <= 3 && fingers[0] >= '1' && fingers[0] <= '9';
        for (char c : fingers)
            if (c < '0' || c > '9') count = false;
        if (!count) fail("fingers '" + fingers + "' is not a count from 1 to 999");
        row.fingers = std::stoi(fingers);
        if (row.w.steps() < row.fingers)
            fail("w_um " + f[4] + " cannot be split into " + f[6] + " fingers on the 0.005 grid");

        if (f[7].empty() || f[7].find_first_of(" \v\f") != std::string::npos)
            fail("bad source '" + f[7] + "' (non-empty, no blanks)");
        row.source = f[7];

        for (const TableRow& o : table.rows_)
            if (o.cell == row.cell && o.device == row.device)
                fail("second row for cell " + row.cell + " device " + row.device + " (the first is at line " +
                     std::to_string(o.line) + ")");
        table.rows_.push_back(row);
    }
    if (in.bad()) throw InputError(path, 0, "cannot read");
    if (!header) throw InputError(path, line > 0 ? line : 1, "no header line (library cell device model ...)");
    return table;
}

const TableRow& SizingTable::row(const std::string& cell, const std::string& device) const {
    bool cellSeen = false;
    for (const TableRow& r : rows_) {
        if (r.cell != cell) continue;
        if (r.device == device) return r;
        cellSeen = true;
    }
    if (!cellSeen) throw InputError(path_, 0, "no row for cell " + cell);
    throw InputError(path_, 0, "no row for device " + device + " of cell " + cell);
}

std::vector<Coord> fingerWidths(Coord w, int fingers) {
    if (fingers < 1) throw std::invalid_argument("finger count " + std::to_string(fingers) + " is less than 1");
    std::int64_t q = w.steps() / fingers;
    std::int64_t r = w.steps() % fingers;
    if (q <= 0) throw std::invalid_argument("W " + w.um() + " is narrower than " + std::to_string(fingers) + " grid steps");
    std::vector<Coord> widths;
    for (int i = 0; i < fingers; ++i) widths.push_back(Coord::fromSteps(i < r ? q + 1 : q));
    return widths;
}

}  // namespace vr
