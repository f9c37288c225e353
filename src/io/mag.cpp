#include "io/mag.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>
#include <vector>

#include <boost/polygon/polygon.hpp>

#include "geom/merge.hpp"
#include "io/error.hpp"

namespace vr {

namespace {

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;
using Int = long long;

// One 5 nm grid step is one Magic internal unit at magscale 1 2.
// pwell as Magic's cifinput style sky130 paints it (grow 130, grow 420, shrink 420)
const Int kPwellGrow = 26;
const Int kPwellClose = 84;

// The .lay layers Magic can hold: as paint, as MASKHINTS_* or as FIXED_BBOX.
const std::vector<std::string> kLayers = {"diff", "tap",  "poly", "licon1", "li1", "mcon",      "met1",    "nwell",
                                          "nsdm", "psdm", "lvtn", "hvtp",   "npc", "areaid.sc", "boundary"};

const std::vector<std::pair<std::string, std::string>> kMaskHints = {
    {"hvtp", "HVTP"}, {"lvtn", "LVTN"}, {"npc", "NPC"}, {"nsdm", "NSDM"}, {"psdm", "PSDM"}, {"areaid.sc", "STDCELL"}};

Region both(Region a, const Region& b) {
    a &= b;
    return a;
}

Region without(Region a, const Region& b) {
    a -= b;
    return a;
}

Region either(Region a, const Region& b) {
    a |= b;
    return a;
}

std::string um(const Box& b) { return b.x1.um() + " " + b.y1.um() + " " + b.x2.um() + " " + b.y2.um(); }

std::string steps(const Box& b) {
    return std::to_string(b.x1.steps()) + " " + std::to_string(b.y1.steps()) + " " + std::to_string(b.x2.steps()) +
           " " + std::to_string(b.y2.steps());
}

class Shapes {
public:
    explicit Shapes(const Cell& cell) : cell_(cell) {
        for (const LayRect& r : cell.rects) {
            if (std::find(kLayers.begin(), kLayers.end(), r.rect.layer) == kLayers.end())
                fail(r.line, r.rect.layer + " " + um(r.rect.box) + " has no Magic type");
            layers_[r.rect.layer] |= regionOf(r.rect.box);
        }
        for (const LayPin& p : cell.pins) {
            if (p.layer != "li1" && p.layer != "met1")
                fail(p.line, "pin " + p.name + " on " + p.layer + " has no Magic label type");
            layers_[p.layer] |= regionOf(p.box);
        }
    }

    const Region& operator[](const std::string& layer) const {
        static const Region none;
        auto it = layers_.find(layer);
        return it == layers_.end() ? none : it->second;
    }

    [[noreturn]] void fail(int line, const std::string& what) const {
        throw InputError(cell_.path, line, "cell " + cell_.name + ": " + what);
    }

    // Each shape on `layer` (rect or pin) lies inside `allowed`.
    void inside(const std::string& layer, const Region& allowed, const std::string& what) const {
        each(layer, [&](const Box& b, int line) {
            std::vector<Box> rest = boxesOf(without(regionOf(b), allowed));
            if (!rest.empty()) fail(line, layer + " " + um(rest.front()) + " " + what);
        });
    }

    // No shape on `layer` touches `forbidden`.
    void apart(const std::string& layer, const Region& forbidden, const std::string& what) const {
        each(layer, [&](const Box& b, int line) {
            std::vector<Box> common = boxesOf(both(regionOf(b), forbidden));
            if (!common.empty()) fail(line, layer + " " + um(common.front()) + " " + what);
        });
    }

    // Each connected area on `layer` must be one cut. Magic cuts a contact
    // area into squares itself, so only a single cut comes out as drawn.
    void cuts(const std::string& layer, Coord size) const {
        const Int kCutSteps = size.steps();
        std::vector<gtl::polygon_90_with_holes_data<Int>> parts;
        (*this)[layer].get_polygons(parts);
        for (const auto& p : parts) {
            gtl::rectangle_data<Int> e;
            gtl::extents(e, p);
            if (gtl::delta(e, gtl::HORIZONTAL) == kCutSteps && gtl::delta(e, gtl::VERTICAL) == kCutSteps &&
                gtl::area(p) == kCutSteps * kCutSteps)
                continue;
            Box b{Coord::fromSteps(gtl::xl(e)), Coord::fromSteps(gtl::yl(e)), Coord::fromSteps(gtl::xh(e)),
                  Coord::fromSteps(gtl::yh(e))};
            fail(lineOf(layer, regionOf(b)), layer + " " + um(b) + " is not one " + size.um() + " um square cut");
        }
    }

private:
    template <typename F>
    void each(const std::string& layer, F f) const {
        for (const LayRect& r : cell_.rects)
            if (r.rect.layer == layer) f(r.rect.box, r.line);
        for (const LayPin& p : cell_.pins)
            if (p.layer == layer) f(p.box, p.line);
    }

    int lineOf(const std::string& layer, const Region& area) const {
        int line = 0;
        each(layer, [&](const Box& b, int l) {
            if (line == 0 && !boxesOf(both(regionOf(b), area)).empty()) line = l;
        });
        return line;
    }

    const Cell& cell_;
    std::map<std::string, Region> layers_;
};

struct Label {
    std::string name;
    std::string type;
    Box box;
    std::string use;
    std::string dir;
};

}  // namespace

std::string writeMag(const Cell& cell, const Rules& rules, const std::string& command) {
    const Shapes s(cell);

    // WELLS
    // Painted as Magic's GDS reader paints them: nwell under the well pins,
    // pwell 0.13 around diff and tap outside nwell and under the pwell pins,
    // with gaps below 0.84 closed. pwell writes no GDS shape of its own.
    Region nwell = s["nwell"];
    Region pwellPins;
    for (const BodyPort& b : cell.tmpl.body) {
        if (b.layer == "nwell")
            nwell |= regionOf(b.box);
        else if (b.layer == "pwell")
            pwellPins |= regionOf(b.box);
        else
            throw InputError(cell.tmpl.path, b.line,
                             "body port " + b.name + " on " + b.layer + " has no Magic well type");
    }
    Region pwell = without(either(s["diff"], s["tap"]), nwell);
    gtl::bloat(pwell, kPwellGrow);
    pwell |= pwellPins;
    gtl::bloat(pwell, kPwellClose);
    gtl::shrink(pwell, kPwellClose);
    pwell -= nwell;

    // DIFFUSION AND TAPS
    const Region& diff = s["diff"];
    const Region& tap = s["tap"];
    const Region& poly = s["poly"];
    const Region& nsdm = s["nsdm"];
    const Region& psdm = s["psdm"];
    const Region implant = either(nsdm, psdm);
    const Region doubled = both(nsdm, psdm);
    s.inside("diff", implant, "lies in neither nsdm nor psdm");
    s.apart("diff", doubled, "lies in both nsdm and psdm");
    s.inside("tap", implant, "lies in neither nsdm nor psdm");
    s.apart("tap", doubled, "lies in both nsdm and psdm");
    s.apart("tap", diff, "overlaps diff");
    s.apart("tap", poly, "lies under poly");

    // CONTACTS
    const Region& licon = s["licon1"];
    const Region& li1 = s["li1"];
    const Region& mcon = s["mcon"];
    const Region& met1 = s["met1"];
    const Region gate = both(diff, poly);
    s.apart("licon1", gate, "lies on a gate");
    s.inside("licon1", either(either(diff, tap), poly), "lies on no diff, tap or poly");
    s.inside("licon1", li1, "has no li1 over it");
    s.inside("mcon", li1, "has no li1 under it");
    s.inside("mcon", met1, "has no met1 over it");
    s.cuts("licon1", rules.value("licon.1", RuleKind::Size, {"licon1"}));
    s.cuts("mcon", rules.value("mcon.1", RuleKind::Size, {"mcon"}));

    // OUTLINE
    const std::vector<Box> bound = boxesOf(s["boundary"]);
    if (bound.size() != 1 || steps(bound.front()) != steps(cell.outline))
        s.fail(0, "boundary does not draw the outline " + um(cell.outline) + " alone, so FIXED_BBOX cannot hold it");

    // DEVICES
    // Magic's GDS reader gives lvtn FETs their lvt type whether in areaid.sc or
    // not, and the sc types to the other FETs inside areaid.sc.
    const Region& sc = s["areaid.sc"];
    const Region& lvtn = s["lvtn"];
    const Region& hvtp = s["hvtp"];
    const Region nGate = both(gate, nsdm);
    const Region pGate = both(gate, psdm);
    const Region nStd = without(nGate, lvtn);
    const Region pStd = without(without(pGate, lvtn), hvtp);
    const Region pHvt = both(without(pGate, lvtn), hvtp);
    const Region diffOnly = without(diff, poly);
    const Region ndiff = both(diffOnly, nsdm);
    const Region pdiff = both(diffOnly, psdm);
    const Region psub = both(tap, psdm);
    const Region nsub = both(tap, nsdm);
    const Region polyOnly = without(poly, diff);

    // Types in the order of the tech file's types section; the contact types
    // take the place of the layers below and above them.
    const std::vector<std::pair<std::string, Region>> paint = {
        {"nwell", nwell},
        {"pwell", pwell},
        {"nmos", without(nStd, sc)},
        {"scnmos", both(nStd, sc)},
        {"pmos", without(pStd, sc)},
        {"scpmos", both(pStd, sc)},
        {"scpmoshvt", both(pHvt, sc)},
        {"pmoslvt", both(pGate, lvtn)},
        {"pmoshvt", without(pHvt, sc)},
        {"nmoslvt", both(nGate, lvtn)},
        {"ndiff", without(ndiff, licon)},
        {"pdiff", without(pdiff, licon)},
        {"ndiffc", both(ndiff, licon)},
        {"pdiffc", both(pdiff, licon)},
        {"psubdiff", without(psub, licon)},
        {"nsubdiff", without(nsub, licon)},
        {"psubdiffcont", both(psub, licon)},
        {"nsubdiffcont", both(nsub, licon)},
        {"poly", without(polyOnly, licon)},
        {"polycont", both(polyOnly, licon)},
        {"locali", without(without(li1, licon), mcon)},
        {"viali", mcon},
        {"metal1", without(met1, mcon)},
    };

    // LABELS
    std::vector<Label> labels;
    for (const LayPin& p : cell.pins) {
        std::string dir = p.dir == "inout" ? "bidirectional" : p.dir;
        if (dir != "input" && dir != "output" && dir != "bidirectional")
            s.fail(p.line, "pin " + p.name + " has direction " + p.dir + ", which Magic has no port class for");
        if (p.use != "signal" && p.use != "power" && p.use != "ground")
            s.fail(p.line, "pin " + p.name + " has use " + p.use + ", which Magic has no port use for");
        labels.push_back(Label{p.name, p.layer == "li1" ? "locali" : "metal1", p.box, p.use, dir});
    }
    for (const BodyPort& b : cell.tmpl.body)
        labels.push_back(Label{b.name, b.layer, b.box, b.layer == "pwell" ? "ground" : "power", "bidirectional"});
    std::set<std::string> names;
    for (const Label& l : labels) names.insert(l.name);
    auto port = [&](const std::string& name) { return std::distance(names.begin(), names.find(name)) + 1; };
    std::stable_sort(labels.begin(), labels.end(), [](const Label& a, const Label& b) { return a.name < b.name; });

    std::ostringstream out;
    out << "magic\n";
    out << "# generated by " << command << "; do not edit\n";
    out << "tech sky130A\n";
    out << "magscale 1 2\n";
    out << "timestamp 0\n";
    for (const auto& [type, area] : paint) {
        const std::vector<Box> rects = boxesOf(area);
        if (rects.empty()) continue;
        out << "<< " << type << " >>\n";
        for (const Box& b : rects) out << "rect " << steps(b) << "\n";
    }
    out << "<< labels >>\n";
    for (const Label& l : labels) {
        out << "rlabel " << l.type << " s " << steps(l.box) << " 0 " << l.name << "\n";
        out << "port " << port(l.name) << " nsew " << l.use << " " << l.dir << "\n";
    }
    out << "<< properties >>\n";
    out << "string FIXED_BBOX " << steps(cell.outline) << "\n";
    for (const auto& [layer, hint] : kMaskHints) {
        const std::vector<Box> rects = boxesOf(s[layer]);
        if (rects.empty()) continue;
        out << "string MASKHINTS_" << hint;
        for (const Box& b : rects) out << " " << steps(b);
        out << "\n";
    }
    out << "<< end >>\n";
    return out.str();
}

}  // namespace vr
