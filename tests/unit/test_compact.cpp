#include "check.hpp"
#include "compact/graph.hpp"
#include "io/rules.hpp"
#include "io/template.hpp"
#include "retarget/layout.hpp"

namespace {

vr::Shape li1(const std::string& net, std::int64_t x1, std::int64_t y1, std::int64_t x2, std::int64_t y2) {
    vr::Shape s;
    s.kind = vr::Kind::Li1;
    s.layer = "li1";
    s.net = net;
    s.a[0] = x1, s.a[1] = y1, s.a[2] = x2, s.a[3] = y2;
    s.h = 170;
    s.label = "li1 " + net;
    return s;
}

// CompactError whose message holds every part
bool fails(vr::Layout layout, const vr::Rules& rules, const vr::Template& t, const std::vector<std::string>& parts,
           std::string& got) {
    try {
        vr::compact(layout, rules, t, false);
        got = "(no error)";
        return false;
    } catch (const vr::CompactError& e) {
        got = e.what();
        for (const std::string& p : parts)
            if (got.find(p) == std::string::npos) return false;
        return true;
    }
}

}  // namespace

int main(int argc, char** argv) {
    const std::string src = vrtest::sourceDir(argc, argv);
    const vr::Rules rules = vr::readRules(src + "/tech/sky130A.rules");
    const vr::Template t = vr::readTemplate(src + "/tech/templates/dh1.tmpl");
    std::string got;

    // TWO WIRES a spacing apart, in both orders of the shapes
    for (int order = 0; order < 2; ++order) {
        vr::Layout l;
        vr::Shape a = li1("P", 100000, 100000, 104000, 100170);
        vr::Shape b = li1("Q", 108000, 100000, 112000, 100170);
        if (order) l.shapes = {b, a};
        else l.shapes = {a, b};
        vr::compact(l, rules, t, false);
        const vr::Shape& left = l.shapes[order ? 1 : 0];
        const vr::Shape& right = l.shapes[order ? 0 : 1];
        CHECK(right.x1 - left.x2 == 170);  // li.3, no more
        CHECK(left.x1 == 85);              // half of li.3 from the left edge
        CHECK(l.width % 460 == 0 && l.width >= right.x2 + 85);
        CHECK(left.y1 == right.y1);        // side by side, not stacked
    }

    // ONE ABOVE THE OTHER: spacing in y only where they face each other
    {
        vr::Layout l;
        l.shapes = {li1("P", 100000, 100000, 104000, 100170), li1("Q", 100000, 110000, 104000, 110170)};
        vr::compact(l, rules, t, false);
        CHECK(l.shapes[1].y1 - l.shapes[0].y2 == 170);
        CHECK(l.shapes[0].y1 == 255);  // li.3 from the ground li1 rail
        // two slots apart they do not face each other, so both sit at the rail's spacing
        l.shapes = {li1("P", 100000, 100000, 104000, 100170), li1("Q", 112000, 110000, 116000, 110170)};
        vr::compact(l, rules, t, false);
        CHECK(l.shapes[0].y1 == 255 && l.shapes[1].y1 == 255);
        CHECK(l.shapes[1].x1 - l.shapes[0].x2 == 170);  // side by side now, li.3 in x
    }

    // PIN SNAPPING to the track grid (x 0.23 + 0.46 i, y 0.17 + 0.34 j)
    {
        vr::Layout l;
        vr::Shape q = li1("Q", 100000, 100000, 100500, 100170);
        vr::Shape p = li1("A", 104000, 100000, 104200, 100170);
        p.pin = true;
        l.shapes = {q, p};
        vr::compact(l, rules, t, false);
        const vr::Shape& pin = l.shapes[1];
        const std::int64_t first = 230 + (pin.x1 - 230 + 459) / 460 * 460;
        CHECK(pin.x1 <= first && pin.x2 >= first + 460);  // two track points in x
        CHECK(pin.x2 == first + 460);                       // and no longer than that
        bool onTrack = false;
        for (std::int64_t y = 170; y < 2720; y += 340) onTrack = onTrack || (pin.y1 <= y && y <= pin.y2);
        CHECK(onTrack);
    }

    // A POSITIVE CYCLE names its arcs: a gate contact's li1 must reach 0.08 past it in x (li.5)
    {
        vr::Layout l;
        vr::Shape c;
        c.kind = vr::Kind::GateContact;
        c.layer = "licon1";
        c.net = "A";
        c.a[0] = 100000, c.a[1] = 100000, c.a[2] = 100170, c.a[3] = 100170;
        c.w = c.h = 170;
        c.label = "contact A";
        vr::Shape pad = li1("A", 100000, 100000, 100170, 100170);
        pad.w = 170;
        pad.label = "narrow pad A";
        l.shapes = {c, pad};
        CHECK(fails(l, rules, t, {"positive cycle", "li.5", "narrow pad A"}, got));
        if (got.find("positive cycle") == std::string::npos) std::cerr << got << "\n";
    }

    // A CHAIN THAT DOES NOT FIT: N diffusion taller than its row (0.235..0.690)
    {
        vr::Layout l;
        vr::Shape d;
        d.kind = vr::Kind::Diff;
        d.layer = "diff";
        d.net = "X";
        d.strip = 0;
        d.a[0] = 100000, d.a[1] = 1000, d.a[2] = 101000, d.a[3] = 1460;
        d.h = 460;
        d.label = "tall N diffusion";
        l.shapes = {d};
        CHECK(fails(l, rules, t, {"tall N diffusion", "in its row"}, got));
        d.h = 455;  // the row's height exactly
        d.a[3] = 1455;
        l.shapes = {d};
        vr::compact(l, rules, t, false);
        CHECK(l.shapes[0].y1 == 235 && l.shapes[0].y2 == 690);
    }

    // LVTN.4B holds an lvt gate where the row alone would not
    {
        const vr::Template wide = vr::readTemplate(src + "/tests/cases/retarget/dh1_wide_rows.tmpl");
        vr::Shape g;
        g.kind = vr::Kind::Diff;
        g.layer = "diff";
        g.strip = 0;
        g.cls = "nfetlvt";
        g.a[0] = 100000, g.a[1] = 1000, g.a[2] = 100150, g.a[3] = 1460;
        g.w = 150;
        g.h = 460;
        g.label = "lvt gate";
        vr::Layout l;
        l.shapes = {g};
        CHECK(fails(l, rules, wide, {"lvt gate", "lvtn.4b lvtn"}, got));
        l.shapes[0].h = 455;
        vr::compact(l, rules, wide, false);
        CHECK(l.shapes[0].y1 == 235 && l.shapes[0].y2 == 690);
        // diffusion beside the gate is no gate: lvtn.4b leaves it, nsd.5a (1.015 - 0.125) holds it
        vr::Shape r = g;
        r.w = 0;
        r.h = 660;
        r.label = "N region";
        l.shapes = {r};
        CHECK(fails(l, rules, wide, {"N region"}, got));
        l.shapes[0].h = 655;
        vr::compact(l, rules, wide, false);
        CHECK(l.shapes[0].y2 == 890);
    }

    // SHORT: two nets drawn crossing on one layer
    {
        vr::Layout l;
        vr::Shape a = li1("P", 100000, 100000, 104000, 100170);
        vr::Shape b = li1("Q", 102000, 90000, 102170, 110000);
        b.h = 0;
        b.w = 170;
        l.shapes = {a, b};
        CHECK(fails(l, rules, t, {"short on li1 between P and Q"}, got));
    }
    return vrtest::finish("compact");
}
