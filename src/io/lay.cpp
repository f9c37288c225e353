#include "io/lay.hpp"

#include <algorithm>

#include "io/error.hpp"
#include "io/lines.hpp"
#include "io/parse.hpp"

namespace vr {

const std::vector<std::string>& layLayers() {
    static const std::vector<std::string> layers = {"diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "npc"};
    return layers;
}

namespace {

const std::vector<std::string> kTemplateLayers = {"boundary", "areaid.sc", "nwell", "pwell", "nsdm", "psdm", "lvtn", "hvtp"};

}  // namespace

namespace {

bool isLayLayer(const std::string& s) {
    const auto& l = layLayers();
    return std::find(l.begin(), l.end(), s) != l.end();
}

bool isCellName(const std::string& s) {
    for (char c : s)
        if (!((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_')) return false;
    std::size_t cut = s.find("__");
    return cut != std::string::npos && cut > 0 && cut + 2 < s.size() && s[0] >= 'a' && s[0] <= 'z';
}

// Splits "key=value"; returns false if the field is not of that form.
bool keyValue(const std::string& field, const std::string& key, std::string& value) {
    if (field.size() <= key.size() + 1 || field.compare(0, key.size() + 1, key + "=") != 0) return false;
    value = field.substr(key.size() + 1);
    return true;
}

}  // namespace

Cell readLay(const std::string& path, const std::string& templatesDir) {
    RecordFile file = readRecords(path);
    Cell cell;
    cell.path = path;
    bool haveCell = false;
    for (const Record& r : file.records) {
        const std::string& kind = r.fields[0];
        const auto& f = r.fields;
        auto fail = [&](const std::string& what) { throw InputError(path, r.line, what); };
        if (kind == "cell") {
            const char* form = "expected 'cell NAME template TEMPLATE width W [class=welltap]'";
            if (haveCell) fail("second cell record");
            if ((f.size() != 6 && f.size() != 7) || f[2] != "template" || f[4] != "width") fail(form);
            if (!isCellName(f[1])) fail("bad cell name '" + f[1] + "' (expected LIB__GATE_DRIVE in lower case)");
            if (!isName(f[3])) fail("bad template name '" + f[3] + "'");
            cell.name = f[1];
            cell.lib = f[1].substr(0, f[1].find("__"));
            cell.templateName = f[3];
            cell.outline.x2 = parseCoord(path, r.line, f[5]);
            if (cell.outline.x2.steps() <= 0) fail("cell width " + cell.outline.x2.um() + " is not positive");
            if (f.size() == 7) {
                std::string cls;
                if (!keyValue(f[6], "class", cls) || cls != "welltap") fail(form);
                cell.cellClass = CellClass::Welltap;
            }
            cell.cellLine = r.line;
            haveCell = true;
        } else if (kind == "rect") {
            if (!haveCell) fail("rect before the cell record");
            if (f.size() != 6 && f.size() != 7) fail("expected 'rect LAYER X1 Y1 X2 Y2 [net=NET]'");
            if (std::find(kTemplateLayers.begin(), kTemplateLayers.end(), f[1]) != kTemplateLayers.end())
                fail("layer " + f[1] + " is drawn from the template, not in a .lay");
            if (!isLayLayer(f[1])) fail("unknown layer '" + f[1] + "'");
            LayRect lr;
            lr.line = r.line;
            lr.rect.layer = f[1];
            lr.rect.box = parseBox(path, r.line, f, 2);
            if (f.size() == 7) {
                std::string net;
                if (!keyValue(f[6], "net", net)) fail("expected 'net=NET', got '" + f[6] + "'");
                if (!isName(net)) fail("bad net name '" + net + "'");
                lr.rect.net = net;
            }
            cell.rects.push_back(lr);
        } else if (kind == "pin") {
            if (!haveCell) fail("pin before the cell record");
            if (f.size() != 9) fail("expected 'pin NAME LAYER X1 Y1 X2 Y2 dir=DIR use=USE'");
            LayPin p;
            p.line = r.line;
            p.name = f[1];
            p.layer = f[2];
            if (!isName(p.name)) fail("bad pin name '" + p.name + "'");
            if (!isLayLayer(p.layer)) fail("unknown layer '" + p.layer + "'");
            if (p.layer != "li1" && p.layer != "met1") fail("pin " + p.name + " on layer " + p.layer + " (pins only on li1 or met1)");
            p.box = parseBox(path, r.line, f, 3);
            if (!keyValue(f[7], "dir", p.dir)) fail("expected 'dir=input|output|inout', got '" + f[7] + "'");
            if (p.dir != "input" && p.dir != "output" && p.dir != "inout") fail("bad pin direction '" + p.dir + "'");
            if (!keyValue(f[8], "use", p.use)) fail("expected 'use=signal|power|ground', got '" + f[8] + "'");
            if (p.use != "signal" && p.use != "power" && p.use != "ground") fail("bad pin use '" + p.use + "'");
            for (const LayPin& o : cell.pins)
                if (o.name == p.name && (o.dir != p.dir || o.use != p.use))
                    fail("pin " + p.name + " has another dir/use at line " + std::to_string(o.line));
            cell.pins.push_back(p);
        } else {
            fail("unknown record '" + kind + "'");
        }
    }
    if (!haveCell) throw InputError(path, std::max(file.lineCount, 1), "no cell record");

    // template
    std::string tmplPath = templatesDir + "/" + cell.templateName + ".tmpl";
    try {
        cell.tmpl = readTemplate(tmplPath);
    } catch (const InputError& e) {
        if (e.line() == 0)
            throw InputError(path, cell.cellLine, "template " + cell.templateName + ": " + e.what());
        throw;
    }
    for (const LayPin& p : cell.pins) {
        for (const BodyPort& b : cell.tmpl.body)
            if (p.name == b.name)
                throw InputError(path, p.line, "pin " + p.name + " is a body port of template " + cell.templateName);
        for (const TemplateRail& rail : cell.tmpl.rails)
            if (!rail.use.empty() && p.name == rail.net)
                throw InputError(path, p.line, "pin " + p.name + " is a rail of template " + cell.templateName);
    }

    // outline: H the site height, W a whole number of sites
    cell.outline.y2 = cell.tmpl.siteHeight;
    if (cell.outline.x2.steps() % cell.tmpl.siteWidth.steps() != 0)
        throw InputError(path, cell.cellLine,
                         "cell width " + cell.outline.x2.um() + " is not a whole number of " + cell.tmpl.siteName +
                             " sites (" + cell.tmpl.siteWidth.um() + ") of template " + cell.templateName);
    return cell;
}

Cell drawTemplate(const Cell& cell) {
    const Template& t = cell.tmpl;
    const Coord zero = Coord::fromSteps(0);
    const Coord width = cell.outline.x2;
    Cell out = cell;
    auto add = [&](const std::string& layer, Box box, std::optional<std::string> net) {
        LayRect r;
        r.rect.layer = layer;
        r.rect.box = box;
        r.rect.net = std::move(net);
        out.rects.push_back(r);
    };

    // OUTLINE
    for (const std::string& layer : t.outline) add(layer, cell.outline, std::nullopt);

    // RAILS
    for (const TemplateRail& rail : t.rails) {
        Box box{zero, rail.y1, width, rail.y2};
        if (rail.use.empty()) {
            add(rail.layer, box, rail.net);
            continue;
        }
        LayPin pin;
        pin.name = rail.net;
        pin.layer = rail.layer;
        pin.box = box;
        pin.dir = "inout";
        pin.use = rail.use;
        out.pins.push_back(pin);
    }
    for (const TemplateVias& v : t.vias)
        for (Coord x = v.x0; x + v.size <= width; x = x + v.pitch) add(v.layer, Box{x, v.y1, x + v.size, v.y2}, v.net);

    // WELLS, IMPLANTS, LVTN
    for (const TemplateBand& b : t.bands)
        if (appliesTo(b.cells, cell.cellClass))
            add(b.layer, Box{zero - b.side, b.y1, width + b.side, b.y2}, b.net);

    // BODY PORTS
    out.tmpl.body.clear();
    for (const BodyPort& b : t.body)
        if (appliesTo(b.cells, cell.cellClass)) out.tmpl.body.push_back(b);
    return out;
}

}  // namespace vr
