#include "io/cdl.hpp"

#include <filesystem>
#include <fstream>
#include <sstream>

#include "io/error.hpp"
#include "io/parse.hpp"

namespace vr {

namespace {

const char* const kDeviceForm = "expected 'MNAME DRAIN GATE SOURCE BODY MODEL w=W l=L'";

// a statement with its '+' lines joined, or a '*' comment
struct Item {
    int line = 0;
    bool comment = false;
    std::string text;                 // comment text
    std::vector<std::string> fields;  // statement fields
};

std::string lower(std::string s) {
    for (char& c : s)
        if (c >= 'A' && c <= 'Z') c = static_cast<char>(c - 'A' + 'a');
    return s;
}

void appendFields(std::vector<std::string>& fields, const std::string& text) {
    std::istringstream in(text);
    std::string field;
    while (in >> field) fields.push_back(field);
}

// 0.420 -> 0.42, 1.000 -> 1
std::string trimmedUm(Coord c) {
    std::string s = c.um();
    while (s.back() == '0') s.pop_back();
    if (s.back() == '.') s.pop_back();
    return s;
}

std::vector<Item> readItems(const std::string& path, int& lineCount) {
    std::error_code ec;
    if (!std::filesystem::is_regular_file(path, ec)) throw InputError(path, 0, "cannot open");
    std::ifstream in(path, std::ios::binary);
    if (!in) throw InputError(path, 0, "cannot open");
    std::vector<Item> items;
    int statement = -1;  // index of the last statement, continued by '+'
    std::string text;
    lineCount = 0;
    while (std::getline(in, text)) {
        ++lineCount;
        if (!text.empty() && text.back() == '\r') text.pop_back();
        std::size_t start = text.find_first_not_of(" \t");
        if (start == std::string::npos) continue;

        if (text[start] == '*') {
            Item item;
            item.line = lineCount;
            item.comment = true;
            item.text = text.substr(start + 1);
            if (!item.text.empty() && item.text[0] == ' ') item.text.erase(0, 1);
            items.push_back(item);
            continue;
        }

        // comments and blank lines may stand between a statement and its '+' lines, as in SPICE
        if (text[start] == '+') {
            if (statement < 0) throw InputError(path, lineCount, "'+' line continues no statement");
            appendFields(items[statement].fields, text.substr(start + 1));
            continue;
        }

        Item item;
        item.line = lineCount;
        appendFields(item.fields, text);
        statement = static_cast<int>(items.size());
        items.push_back(item);
    }
    if (in.bad()) throw InputError(path, 0, "cannot read");
    return items;
}

CdlDevice readDevice(const std::string& path, const Item& item) {
    const auto& f = item.fields;
    auto fail = [&](const std::string& what) { throw InputError(path, item.line, what); };
    CdlDevice d;
    d.line = item.line;
    d.name = f[0];
    if (!isName(d.name)) fail("bad device name '" + d.name + "'");

    // terminals and model
    std::size_t positional = 0;
    while (positional < f.size() && f[positional].find('=') == std::string::npos) ++positional;
    if (positional != 6) fail(kDeviceForm);
    std::string* nodes[] = {&d.drain, &d.gate, &d.source, &d.body};
    const char* roles[] = {"drain", "gate", "source", "body"};
    for (int i = 0; i < 4; ++i) {
        if (!isName(f[1 + i])) fail("bad " + std::string(roles[i]) + " node '" + f[1 + i] + "' of device " + d.name);
        *nodes[i] = f[1 + i];
    }
    if (!isName(f[5])) fail("bad model name '" + f[5] + "' of device " + d.name);
    d.model = f[5];

    // parameters
    bool hasW = false, hasL = false;
    for (std::size_t i = 6; i < f.size(); ++i) {
        std::size_t eq = f[i].find('=');
        if (eq == std::string::npos) fail(kDeviceForm);
        std::string key = lower(f[i].substr(0, eq));
        std::string value = f[i].substr(eq + 1);
        if (key != "w" && key != "l")
            fail("unknown parameter '" + f[i].substr(0, eq) + "' of device " + d.name + " (w and l only)");
        bool& seen = key == "w" ? hasW : hasL;
        if (seen) fail("parameter " + key + " twice in device " + d.name);
        seen = true;
        Coord c;
        std::string why;
        if (!Coord::parse(value, c, why)) fail("bad " + key + " of device " + d.name + ": " + why);
        if (c <= Coord()) fail(key + " " + value + " of device " + d.name + " is not positive");
        (key == "w" ? d.w : d.l) = c;
    }
    if (!hasW) fail("device " + d.name + " has no w");
    if (!hasL) fail("device " + d.name + " has no l");
    return d;
}

}  // namespace

Subckt readCdl(const std::string& path) {
    int lineCount = 0;
    std::vector<Item> items = readItems(path, lineCount);
    if (items.empty()) throw InputError(path, 1, "empty file, expected '.SUBCKT NAME PORTS...'");

    enum class State { Before, Inside, After };
    State state = State::Before;
    Subckt s;
    s.path = path;
    for (const Item& item : items) {
        if (item.comment) {
            if (state == State::Before) s.comments.push_back(item.text);
            continue;
        }
        const auto& f = item.fields;
        auto fail = [&](const std::string& what) { throw InputError(path, item.line, what); };
        std::string keyword = lower(f[0]);

        if (keyword == ".subckt") {
            if (state != State::Before) fail("second .SUBCKT (the first is at line " + std::to_string(s.line) + ")");
            if (f.size() < 2) fail("expected '.SUBCKT NAME PORTS...'");
            if (!isName(f[1])) fail("bad subckt name '" + f[1] + "'");
            s.name = f[1];
            s.line = item.line;
            for (std::size_t i = 2; i < f.size(); ++i) {
                if (!isName(f[i])) fail("bad port name '" + f[i] + "'");
                for (const std::string& p : s.ports)
                    if (lower(p) == lower(f[i])) fail("port " + f[i] + " twice");
                s.ports.push_back(f[i]);
            }
            state = State::Inside;
            continue;
        }
        if (state == State::After) fail("text after .ENDS (only comments may follow)");

        if (keyword == ".ends") {
            if (state == State::Before) fail(".ENDS before .SUBCKT");
            if (f.size() > 2) fail("expected '.ENDS [NAME]'");
            if (f.size() == 2 && f[1] != s.name)
                fail(".ENDS names '" + f[1] + "', not the .SUBCKT '" + s.name + "' of line " + std::to_string(s.line));
            state = State::After;
            continue;
        }

        if (keyword[0] == 'm') {
            if (state == State::Before) fail("device " + f[0] + " outside .SUBCKT");
            CdlDevice d = readDevice(path, item);
            for (const CdlDevice& o : s.devices)
                if (lower(o.name) == lower(d.name))
                    fail("device " + d.name + " twice (the first is at line " + std::to_string(o.line) + ")");
            s.devices.push_back(d);
            continue;
        }

        if (keyword[0] == '.') fail("unsupported control line '" + f[0] + "'");
        fail("expected a MOS device (M...), .SUBCKT, .ENDS or a '*' comment, not '" + f[0] + "'");
    }

    if (state == State::Before) throw InputError(path, lineCount, "no .SUBCKT");
    if (state == State::Inside)
        throw InputError(path, lineCount, "missing .ENDS of .SUBCKT " + s.name + " (line " + std::to_string(s.line) + ")");
    return s;
}

std::string writeCdl(const Subckt& subckt, const std::vector<std::string>& header) {
    std::string out;
    for (const std::string& h : header) out += h.empty() ? "*\n" : "* " + h + "\n";

    out += ".SUBCKT " + subckt.name;
    for (const std::string& p : subckt.ports) out += " " + p;
    out += "\n";

    for (const CdlDevice& d : subckt.devices)
        out += d.name + " " + d.drain + " " + d.gate + " " + d.source + " " + d.body + " " + d.model +
               " w=" + trimmedUm(d.w) + " l=" + trimmedUm(d.l) + "\n";

    out += ".ENDS " + subckt.name + "\n";
    return out;
}

}  // namespace vr
