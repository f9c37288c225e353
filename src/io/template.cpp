#include "io/template.hpp"

#include <algorithm>
#include <filesystem>
#include <map>

#include "io/error.hpp"
#include "io/lines.hpp"
#include "io/parse.hpp"

namespace vr {

bool appliesTo(CellClass record, CellClass cell) { return record == CellClass::Any || record == cell; }

namespace {

bool oneOf(const std::string& s, const std::vector<std::string>& allowed) {
    return std::find(allowed.begin(), allowed.end(), s) != allowed.end();
}

// Fields from `first` on: positional ones first, then key=value ones.
struct Fields {
    std::vector<std::string> positional;
    std::map<std::string, std::string> keys;
};

}  // namespace

Template readTemplate(const std::string& path) {
    RecordFile file = readRecords(path);
    Template t;
    t.path = path;
    t.name = std::filesystem::path(path).stem().string();
    bool haveSite = false, haveSymmetry = false, haveTracks = false, havePins = false;
    for (const Record& r : file.records) {
        const std::string& kind = r.fields[0];
        auto fail = [&](const std::string& what) { throw InputError(path, r.line, what); };
        auto coord = [&](const std::string& field) { return parseCoord(path, r.line, field); };

        // positional fields, then key=value fields from the allowed set
        Fields f;
        for (std::size_t i = 1; i < r.fields.size(); ++i) {
            const std::string& s = r.fields[i];
            std::size_t eq = s.find('=');
            if (eq == std::string::npos) {
                if (!f.keys.empty()) fail("field '" + s + "' after a key=value field");
                f.positional.push_back(s);
            } else {
                std::string key = s.substr(0, eq);
                if (f.keys.count(key)) fail("key '" + key + "' given twice");
                f.keys[key] = s.substr(eq + 1);
            }
        }
        auto expect = [&](std::size_t count, const std::vector<std::string>& keys, const std::string& form) {
            if (f.positional.size() != count) fail("expected '" + form + "'");
            for (const auto& [key, value] : f.keys)
                if (!oneOf(key, keys)) fail("unknown key '" + key + "' (expected '" + form + "')");
        };
        auto cells = [&]() {
            auto it = f.keys.find("for");
            if (it == f.keys.end()) return CellClass::Any;
            if (it->second == "logic") return CellClass::Logic;
            if (it->second == "welltap") return CellClass::Welltap;
            fail("bad 'for=" + it->second + "' (logic or welltap)");
            return CellClass::Any;
        };
        auto net = [&]() -> std::optional<std::string> {
            auto it = f.keys.find("net");
            if (it == f.keys.end()) return std::nullopt;
            if (!isName(it->second)) fail("bad net name '" + it->second + "'");
            return it->second;
        };
        auto ordered = [&](Coord a, Coord b) {
            if (!(a < b)) fail(a.um() + " is not less than " + b.um());
        };
        auto positive = [&](Coord a, const std::string& what) {
            if (a.steps() <= 0) fail(what + " must be positive");
        };

        if (kind == "site") {
            expect(3, {}, "site NAME WIDTH HEIGHT");
            if (haveSite) fail("second site record");
            if (!isName(f.positional[0])) fail("bad site name '" + f.positional[0] + "'");
            t.siteName = f.positional[0];
            t.siteWidth = coord(f.positional[1]);
            t.siteHeight = coord(f.positional[2]);
            positive(t.siteWidth, "site width");
            positive(t.siteHeight, "site height");
            haveSite = true;
        } else if (kind == "symmetry") {
            if (f.positional.empty() || !f.keys.empty()) fail("expected 'symmetry AXES...'");
            if (haveSymmetry) fail("second symmetry record");
            for (const std::string& a : f.positional) {
                if (!oneOf(a, {"X", "Y", "R90"})) fail("unknown symmetry '" + a + "' (X, Y or R90)");
                if (oneOf(a, t.symmetry)) fail("symmetry '" + a + "' given twice");
                t.symmetry.push_back(a);
            }
            haveSymmetry = true;
        } else if (kind == "tracks") {
            expect(5, {}, "tracks LAYER X0 XPITCH Y0 YPITCH");
            if (haveTracks) fail("second tracks record");
            t.tracks.layer = f.positional[0];
            if (t.tracks.layer != "li1") fail("tracks on layer '" + t.tracks.layer + "' (li1 only)");
            t.tracks.x0 = coord(f.positional[1]);
            t.tracks.xPitch = coord(f.positional[2]);
            t.tracks.y0 = coord(f.positional[3]);
            t.tracks.yPitch = coord(f.positional[4]);
            positive(t.tracks.xPitch, "track pitch");
            positive(t.tracks.yPitch, "track pitch");
            t.tracks.line = r.line;
            haveTracks = true;
        } else if (kind == "pins") {
            expect(2, {}, "pins LAYER TRACK_POINTS");
            if (havePins) fail("second pins record");
            t.pinLayer = f.positional[0];
            if (t.pinLayer != "li1") fail("pins on layer '" + t.pinLayer + "' (li1 only)");
            t.pinTrackPoints = static_cast<int>(parseCount(path, r.line, f.positional[1], 100));
            if (t.pinTrackPoints < 1) fail("pins must cover at least one track point");
            havePins = true;
        } else if (kind == "outline") {
            expect(1, {}, "outline LAYER");
            if (!oneOf(f.positional[0], {"boundary", "areaid.sc"}))
                fail("outline on layer '" + f.positional[0] + "' (boundary or areaid.sc)");
            if (oneOf(f.positional[0], t.outline)) fail("outline " + f.positional[0] + " given twice");
            t.outline.push_back(f.positional[0]);
        } else if (kind == "rail") {
            expect(4, {"use"}, "rail NET LAYER Y1 Y2 [use=ground|power]");
            TemplateRail rail;
            rail.net = f.positional[0];
            rail.layer = f.positional[1];
            if (!isName(rail.net)) fail("bad net name '" + rail.net + "'");
            if (!oneOf(rail.layer, {"li1", "met1"})) fail("rail on layer '" + rail.layer + "' (li1 or met1)");
            rail.y1 = coord(f.positional[2]);
            rail.y2 = coord(f.positional[3]);
            ordered(rail.y1, rail.y2);
            if (f.keys.count("use")) {
                rail.use = f.keys["use"];
                if (!oneOf(rail.use, {"ground", "power"})) fail("bad 'use=" + rail.use + "' (ground or power)");
                if (rail.layer != "met1") fail("a rail pin must be on met1");
            }
            rail.line = r.line;
            t.rails.push_back(rail);
        } else if (kind == "vias") {
            expect(7, {}, "vias LAYER NET X0 PITCH SIZE Y1 Y2");
            TemplateVias v;
            v.layer = f.positional[0];
            v.net = f.positional[1];
            if (v.layer != "mcon") fail("vias on layer '" + v.layer + "' (mcon only)");
            if (!isName(v.net)) fail("bad net name '" + v.net + "'");
            v.x0 = coord(f.positional[2]);
            v.pitch = coord(f.positional[3]);
            v.size = coord(f.positional[4]);
            v.y1 = coord(f.positional[5]);
            v.y2 = coord(f.positional[6]);
            positive(v.pitch, "via pitch");
            positive(v.size, "via size");
            ordered(v.y1, v.y2);
            if (v.x0.steps() < 0) fail("first via at x " + v.x0.um() + ", left of the cell");
            v.line = r.line;
            t.vias.push_back(v);
        } else if (kind == "band") {
            expect(4, {"for", "net"}, "band LAYER Y1 Y2 SIDE [for=logic|welltap] [net=NET]");
            TemplateBand b;
            b.layer = f.positional[0];
            if (!oneOf(b.layer, {"nwell", "nsdm", "psdm", "lvtn", "hvtp"}))
                fail("band on layer '" + b.layer + "' (nwell, nsdm, psdm, lvtn or hvtp)");
            b.y1 = coord(f.positional[1]);
            b.y2 = coord(f.positional[2]);
            b.side = coord(f.positional[3]);
            ordered(b.y1, b.y2);
            if (b.side.steps() < 0) fail("side extension " + b.side.um() + " is negative");
            b.cells = cells();
            b.net = net();
            b.line = r.line;
            t.bands.push_back(b);
        } else if (kind == "neighbour") {
            expect(5, {"rule", "net"}, "neighbour LAYER Y1 Y2 OWN_LAYER SPACE rule=ID [net=NET]");
            TemplateNeighbour n;
            n.neighbourLayer = f.positional[0];
            n.y1 = coord(f.positional[1]);
            n.y2 = coord(f.positional[2]);
            n.layer = f.positional[3];
            n.space = coord(f.positional[4]);
            ordered(n.y1, n.y2);
            positive(n.space, "space");
            if (!f.keys.count("rule") || f.keys["rule"].empty()) fail("neighbour without 'rule=ID'");
            n.rule = f.keys["rule"];
            n.net = net();
            n.line = r.line;
            t.neighbours.push_back(n);
        } else if (kind == "row") {
            expect(3, {}, "row n|p Y1 Y2");
            TemplateRow row;
            row.type = f.positional[0];
            if (!oneOf(row.type, {"n", "p"})) fail("row type '" + row.type + "' (n or p)");
            for (const TemplateRow& o : t.rows)
                if (o.type == row.type) fail("second row of type " + row.type);
            row.y1 = coord(f.positional[1]);
            row.y2 = coord(f.positional[2]);
            ordered(row.y1, row.y2);
            row.line = r.line;
            t.rows.push_back(row);
        } else if (kind == "body") {
            expect(6, {"for"}, "body PORT LAYER X1 Y1 X2 Y2 [for=logic|welltap]");
            BodyPort b;
            b.name = f.positional[0];
            b.layer = f.positional[1];
            b.line = r.line;
            if (!isName(b.name)) fail("bad port name '" + b.name + "'");
            if (b.layer != "pwell" && b.layer != "nwell") fail("body layer '" + b.layer + "' is not pwell or nwell");
            for (const BodyPort& o : t.body)
                if (o.name == b.name) fail("body port " + b.name + " given twice");
            b.box = parseBox(path, r.line, r.fields, 3);
            b.cells = cells();
            t.body.push_back(b);
        } else {
            fail("unknown record '" + kind + "'");
        }
    }
    int last = std::max(file.lineCount, 1);
    if (!haveSite) throw InputError(path, last, "no site record");
    if (!haveSymmetry) throw InputError(path, last, "no symmetry record");
    if (!haveTracks) throw InputError(path, last, "no tracks record");
    if (!havePins) throw InputError(path, last, "no pins record");
    if (t.outline.empty()) throw InputError(path, last, "no outline record");
    if (std::none_of(t.rails.begin(), t.rails.end(), [](const TemplateRail& r) { return !r.use.empty(); }))
        throw InputError(path, last, "no rail with use=ground or use=power");
    for (const char* type : {"n", "p"})
        if (std::none_of(t.rows.begin(), t.rows.end(), [&](const TemplateRow& r) { return r.type == type; }))
            throw InputError(path, last, std::string("no row of type ") + type);
    return t;
}

const TemplateRow& Template::row(const std::string& type) const {
    for (const TemplateRow& r : rows)
        if (r.type == type) return r;
    throw InputError(path, 0, "no row of type " + type);
}

}  // namespace vr
