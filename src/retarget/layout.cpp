#include "retarget/layout.hpp"

#include <algorithm>
#include <map>
#include <optional>
#include <set>
#include <tuple>

#include "compact/graph.hpp"
#include "retarget/route.hpp"
#include "io/error.hpp"

namespace vr {

namespace {

// Shapes are generated on an abstract grid far coarser than any rule: only
// the order and the overlaps of their edges carry meaning, and the
// compactor gives every length from the rule table.
constexpr std::int64_t kPitch = 4000;   // abstract x of one slot
constexpr std::int64_t kLevel0 = 100000;  // abstract y of channel level 0
constexpr std::int64_t kLevelPitch = 10000;
constexpr std::int64_t kPRow = 200000;  // abstract y of the P row's outer edge
constexpr std::int64_t kMiddle = 300000;  // abstract y of the middle

std::int64_t slotX(long position) { return (position + 2) * kPitch; }

// where the halves meet: the middle of the power rail pin, which is the top
// edge in a template of one half
std::int64_t middleOf(const Template& t) {
    for (const TemplateRail& r : t.rails)
        if (r.use == "power") return (r.y1.nm() + r.y2.nm()) / 2;
    return t.siteHeight.nm() / 2;
}

}  // namespace

// GENERATE

Layout generate(const Plan& plan, const Routing& routing, const std::string& ground, const std::string& power,
                const Rules& rules, const Template& t) {
    Layout out;
    std::vector<Shape>& shapes = out.shapes;
    const std::int64_t contact = rules.value("licon.1", RuleKind::Size, {"licon1"}).nm();
    const std::int64_t via = rules.value("mcon.1", RuleKind::Size, {"mcon"}).nm();
    const std::int64_t li1 = rules.value("li.1", RuleKind::Width, {"li1"}).nm();
    const std::int64_t half = contact / 2;
    const std::int64_t wire = li1 / 2;
    const std::int64_t middle = middleOf(t);
    // the ground li1 rail of the lower edge; the top half's is its mirror
    std::int64_t groundRail = 0;
    for (const TemplateRail& r : t.rails)
        if (r.layer == "li1" && r.net == ground && r.y1.nm() < middle) groundRail = (r.y1.nm() + r.y2.nm()) / 2;

    auto shape = [](Kind kind, const std::string& net, int half, std::int64_t x1, std::int64_t y1, std::int64_t x2,
                    std::int64_t y2, const std::string& label) {
        static const std::map<Kind, const char*> layers = {
            {Kind::Diff, "diff"},     {Kind::Poly, "poly"}, {Kind::PolyPad, "poly"}, {Kind::DiffContact, "licon1"},
            {Kind::GateContact, "licon1"}, {Kind::Li1, "li1"}, {Kind::Mcon, "mcon"}, {Kind::Met1, "met1"},
            {Kind::Npc, "npc"}};
        Shape s;
        s.kind = kind;
        s.layer = layers.at(kind);
        s.net = net;
        s.half = half;
        s.a[0] = x1, s.a[1] = y1, s.a[2] = x2, s.a[3] = y2;
        s.label = label;
        return s;
    };
    auto add = [&](const Shape& s) { shapes.push_back(s); };
    auto levelY = [](int level) { return kLevel0 + kLevelPitch * level; };
    const std::int64_t poly = rules.value("poly.1a", RuleKind::Width, {"poly"}).nm();
    // a poly bar under a gate contact of the first level, from the N diffusion up to the P diffusion
    const std::int64_t padPast = rules.value("licon.8a", RuleKind::Enclosure1, {"licon1", "poly"}).nm();
    const std::int64_t barUnderContact = rules.value("poly.4", RuleKind::Spacing, {"poly", "diff"}).nm() + poly +
                                         rules.value("poly.2", RuleKind::Spacing, {"poly", "poly"}).nm() + padPast + contact +
                                         rules.value("licon.9+psdm.5a", RuleKind::Spacing, {"licon1", "diff"}).nm();
    int stripBase = 0, columnBase = 0;
    auto columnId = [&](long position) { return columnBase + static_cast<int>(position + 1000); };  // unique over both halves

    const Grid& grid = routing.grid;
    if (levelY(grid.levels) >= kPRow)
        throw CompactError("a channel of " + std::to_string(grid.levels) + " levels does not fit the abstract grid");
    const std::int64_t metal = via / 2 + 30;  // abstract half width of met1: an mcon inside with room
    // abstract y of a row in its half's frame; a wire ending on a contact row takes the contact's y (endY)
    auto rowY = [&](int r) -> std::int64_t {
        const GridRow& row = grid.rows[r];
        switch (row.kind) {
            case RowKind::N: return 1210;
            case RowKind::Level: return levelY(row.level);
            case RowKind::P: return kPRow - 210;
            case RowKind::Middle: return kMiddle;
        }
        return 0;
    };
    std::map<std::pair<int, long>, std::int64_t> contactY[2];  // (row, position) -> y of a diffusion contact, a half

    for (int h = 0; h < 2; ++h) {
        const std::vector<Slot>& slots = plan.half[h].slots;
        if (slots.empty()) continue;
        std::map<std::pair<std::string, long>, std::vector<std::int64_t>> gateY;  // (net, position) -> y of its gate contacts
        for (const NetNode& c : routing.contacts)
            if (grid.rows[c.row].half == h) gateY[{c.net, c.column}].push_back(rowY(c.row));
        // A poly bar runs under the channel's first level. Where the rows leave no room for it under a
        // gate contact of that level, it runs along the lower edge of the contact's pad instead.
        auto barY = [&](const PolyBar& bar) {
            std::int64_t n = 0, p = 0;  // tallest N and P gates of the bar and beside it
            for (const Slot& s : slots)
                if (s.gate && s.position >= bar.left - 2 && s.position <= bar.right + 2) {
                    if (s.device[kN] >= 0) n = std::max(n, s.width[kN].nm());
                    if (s.device[kP] >= 0) p = std::max(p, s.width[kP].nm());
                }
            const bool room = t.row("n").y1.nm() + n + barUnderContact <= t.row("p").y2.nm() - p;
            for (long column : {bar.left, bar.right}) {
                auto it = gateY.find({bar.net, column});
                if (!room && it != gateY.end() && std::count(it->second.begin(), it->second.end(), levelY(0)) > 0)
                    return levelY(0) - half - padPast - poly / 2;
            }
            return levelY(0) - kLevelPitch / 2;
        };

        // DIFFUSION
        // strip heights: N aligned at its outer (lower) edge, P at its outer (upper) edge
        std::map<std::pair<int, int>, std::int64_t> stripMax;  // (strip, row) -> tallest W
        for (const Slot& s : slots)
            if (s.gate)
                for (int row : {kN, kP})
                    if (s.device[row] >= 0) {
                        auto& m = stripMax[{s.strip[row], row}];
                        m = std::max(m, s.width[row].nm());
                    }
        auto rowSpan = [&](int row, std::int64_t height, int strip) {
            if (row == kN) return std::make_pair(std::int64_t(1000), std::int64_t(1000) + height);
            const std::int64_t top = kPRow + stripMax[{strip, kP}];
            return std::make_pair(top - height, top);
        };
        for (std::size_t i = 0; i < slots.size(); ++i) {
            const Slot& s = slots[i];
            const std::int64_t cx = slotX(s.position);
            for (int row : {kN, kP}) {
                const int strip = stripBase + s.strip[row] * 2 + row;
                if (s.gate) {
                    if (s.device[row] < 0) continue;
                    auto [y1, y2] = rowSpan(row, s.width[row].nm(), s.strip[row]);
                    const std::int64_t l2 = s.length.nm() / 2;
                    Shape d = shape(Kind::Diff, "", h, cx - l2, y1, cx + s.length.nm() - l2, y2, "gate diffusion");
                    d.strip = strip;
                    d.pType = row == kP;
                    d.w = s.length.nm();
                    d.h = s.width[row].nm();
                    d.cls = deviceClass(s.model[row]);
                    add(d);
                    continue;
                }
                if (!s.net[row]) continue;
                // region: from the gate on its left (or its own end) to the gate on its right
                auto hasGate = [&](std::size_t j) {
                    return j < slots.size() && slots[j].gate && slots[j].strip[row] == s.strip[row] && slots[j].device[row] >= 0;
                };
                const bool left = i > 0 && hasGate(i - 1);
                const bool right = hasGate(i + 1);
                std::int64_t height = 0;
                if (left) height = std::max(height, slots[i - 1].width[row].nm());
                if (right) height = std::max(height, slots[i + 1].width[row].nm());
                if (height == 0) continue;
                const std::string& net = *s.net[row];
                auto [y1, y2] = rowSpan(row, height, s.strip[row]);
                const Slot& g = left ? slots[i - 1] : slots[i + 1];
                const std::int64_t l2 = g.length.nm() / 2;
                const std::int64_t x1 = left ? slotX(g.position) + g.length.nm() - l2 : cx - 1000;
                const std::int64_t x2 = right ? slotX(slots[i + 1].position) - l2 : cx + 1000;
                const std::string label = std::string(row == kN ? "N" : "P") + " diffusion " + net;
                Shape d = shape(Kind::Diff, net, h, x1, y1, x2, y2, label);
                d.strip = strip;
                d.pType = row == kP;
                d.end = !left || !right;
                d.cls = deviceClass(g.model[row]);
                // between gates of two widths the region steps down away from the narrower
                // gate, whose poly keeps poly.4 from the taller part
                if (left && right && slots[i - 1].width[row] != slots[i + 1].width[row]) {
                    const bool leftTall = slots[i - 1].width[row] > slots[i + 1].width[row];
                    auto [n1, n2] = rowSpan(row, std::min(slots[i - 1].width[row], slots[i + 1].width[row]).nm(), s.strip[row]);
                    Shape narrow = d;
                    narrow.a[1] = n1;
                    narrow.a[3] = n2;
                    narrow.label = label + " at the narrower gate";
                    add(narrow);
                    if (leftTall) d.a[2] = cx + half + 500;
                    else d.a[0] = cx - half - 500;
                    d.awayFrom = columnId((leftTall ? slots[i + 1] : slots[i - 1]).position);
                }
                add(d);
                if (!s.contacted[row]) continue;

                // diffusion contact and its li1
                const std::int64_t cy = (y1 + y2) / 2;
                contactY[h][{row, s.position}] = cy;
                Shape c = shape(Kind::DiffContact, net, h, cx - half, cy - half, cx + half, cy + half, "contact " + net);
                c.pType = d.pType;
                c.cls = d.cls;
                c.w = c.h = contact;
                add(c);
                Shape pad = shape(Kind::Li1, net, h, cx - half, cy - half - 80, cx + half, cy + half + 80, "li1 pad " + net);
                pad.w = li1;
                add(pad);

                if (row == kN && net == ground) {
                    Shape stub = pad;
                    stub.a[1] = -wire;
                    stub.fixedY1 = true;
                    stub.y1At = groundRail;
                    stub.label = "li1 to the rail " + net;
                    add(stub);
                } else if (row == kP && net == power) {
                    Shape m = shape(Kind::Mcon, net, h, cx - via / 2, cy - via / 2, cx + via / 2, cy + via / 2, "mcon " + net);
                    m.w = m.h = via;
                    add(m);
                    Shape drop = shape(Kind::Met1, net, h, cx - half - 30, cy - half - 60, cx + half + 30, kMiddle,
                                       "met1 to the rail " + net);
                    drop.fixedY2 = true;
                    drop.y2At = middle;
                    add(drop);
                }
            }
        }

        // POLY COLUMNS AND GATE CONTACTS
        for (const Slot& s : slots) {
            if (!s.gate) continue;
            const std::int64_t cx = slotX(s.position);
            std::int64_t y1 = kMiddle, y2 = -1;
            std::vector<int> gates;
            for (int row : {kN, kP})
                if (s.device[row] >= 0) {
                    auto [a, b] = rowSpan(row, s.width[row].nm(), s.strip[row]);
                    y1 = std::min(y1, a - 130);
                    y2 = std::max(y2, b + 130);
                    gates.push_back(stripBase + s.strip[row] * 2 + row);
                }
            auto it = gateY.find({s.gateNet, s.position});
            if (it != gateY.end())
                for (std::int64_t ly : it->second) {
                    y1 = std::min(y1, ly - half - 80);
                    y2 = std::max(y2, ly + half + 80);
                }
            for (const PolyBar& bar : routing.bars)
                if (bar.half == h && (bar.left == s.position || bar.right == s.position)) {
                    y1 = std::min(y1, barY(bar) - poly / 2);
                    y2 = std::max(y2, barY(bar) + poly / 2);
                }
            bool shared = false;
            for (const Slot& o : plan.half[1 - h].slots)
                shared = shared || (o.gate && o.position == s.position && o.gateNet == s.gateNet);
            const std::int64_t l2 = s.length.nm() / 2;
            Shape p = shape(Kind::Poly, s.gateNet, h, cx - l2, y1, cx + s.length.nm() - l2, shared ? kMiddle : y2,
                            "poly " + s.gateNet);
            p.column = columnId(s.position);
            p.gates = gates;
            p.w = s.length.nm();
            if (shared) {
                p.fixedY2 = true;
                p.y2At = middle;
            }
            add(p);
            if (it == gateY.end()) continue;
            for (std::int64_t ly : it->second) {
                add(shape(Kind::PolyPad, s.gateNet, h, cx - half - 50, ly - half - 80, cx + half + 50, ly + half + 80,
                          "poly pad " + s.gateNet));
                Shape c = shape(Kind::GateContact, s.gateNet, h, cx - half, ly - half, cx + half, ly + half,
                                "gate contact " + s.gateNet);
                c.w = c.h = contact;
                add(c);
                Shape li = shape(Kind::Li1, s.gateNet, h, cx - half - 80, ly - half, cx + half + 80, ly + half,
                                 "li1 on gate contact " + s.gateNet);
                li.h = li1;
                add(li);
            }
        }

        // POLY BARS between the fingers of one device
        for (const PolyBar& bar : routing.bars) {
            if (bar.half != h) continue;
            const std::int64_t y = barY(bar);
            Shape b = shape(Kind::Poly, bar.net, h, slotX(bar.left) - poly / 2, y - poly / 2, slotX(bar.right) + poly / 2,
                            y + poly / 2, "poly bar " + bar.net);
            b.h = poly;
            add(b);
        }

        // NPC over the channel's gate contacts
        std::optional<Shape> npc;
        for (const Shape& s : shapes) {
            if (s.half != h || s.kind != Kind::GateContact) continue;
            if (!npc) npc = shape(Kind::Npc, "", h, s.a[0] - 100, s.a[1] - 100, s.a[2] + 100, s.a[3] + 100, "npc");
            npc->a[0] = std::min(npc->a[0], s.a[0] - 100);
            npc->a[1] = std::min(npc->a[1], s.a[1] - 100);
            npc->a[2] = std::max(npc->a[2], s.a[2] + 100);
            npc->a[3] = std::max(npc->a[3], s.a[3] + 100);
        }
        if (npc) add(*npc);
        int strips = 0;
        for (const Slot& s : slots) strips = std::max({strips, s.strip[kN] + 1, s.strip[kP] + 1});
        stripBase += strips * 2;
        columnBase += 100000;
    }

    // WIRES: y at a contact row is the contact's own; a wire through the middle
    // is a piece in each half and one under the rail
    auto endY = [&](int r, long column) {
        const GridRow& row = grid.rows[r];
        if (row.kind == RowKind::N || row.kind == RowKind::P) {
            const auto& ys = contactY[row.half];
            auto it = ys.find({row.kind == RowKind::N ? kN : kP, column});
            if (it != ys.end()) return it->second;
        }
        return rowY(r);
    };
    for (const Wire& w : routing.wires) {
        const std::int64_t hw = w.layer == kLi1 ? wire : metal;
        const Kind kind = w.layer == kLi1 ? Kind::Li1 : Kind::Met1;
        if (w.r1 == w.r2) {
            const GridRow& row = grid.rows[w.r1];
            const std::int64_t y = row.kind == RowKind::N || row.kind == RowKind::P ? endY(w.r1, w.c1) : rowY(w.r1);
            const int half = row.half;
            Shape s = shape(kind, w.net, half, slotX(w.c1) - hw, y - hw, slotX(w.c2) + hw, y + hw,
                            std::string(w.layer == kLi1 ? "li1" : "met1") + " along " + w.net);
            // a pin stripe may grow upwards to reach its track: free in height, and its
            // top a hair over what it joins, so that the kept order lets it pass them
            s.h = w.layer == kLi1 && !w.pin ? li1 : 0;
            if (w.pin) s.a[3] += 1;
            s.bridge = w.layer == kMet1;
            s.pin = w.pin;
            if (half == 2) {
                s.fixedY1 = s.fixedY2 = true;
                s.y1At = middle - wire;
                s.y2At = middle + wire;
            }
            add(s);
            continue;
        }
        // vertical: split at the middle into the halves' frames, and a li1 one at its
        // gate contacts, which it meets at their li1 pads' edges
        const std::int64_t cx = slotX(w.c1);
        std::vector<int> cuts = {w.r1};
        if (w.layer == kLi1)
            for (const NetNode& c : routing.contacts)
                if (c.net == w.net && c.column == w.c1 && c.row > w.r1 && c.row < w.r2) cuts.push_back(c.row);
        cuts.push_back(w.r2);
        std::sort(cuts.begin(), cuts.end());
        auto isContact = [&](int r) {
            if (w.layer != kLi1) return false;
            for (const NetNode& c : routing.contacts)
                if (c.net == w.net && c.column == w.c1 && c.row == r) return true;
            return false;
        };
        auto isVia = [&](int r) {
            for (const NetNode& v : routing.vias)
                if (v.net == w.net && v.column == w.c1 && v.row == r) return true;
            return false;
        };
        for (std::size_t k = 0; k + 1 < cuts.size(); ++k) {
            const int ra = cuts[k], rb = cuts[k + 1];
            for (int h = 0; h < 2; ++h) {
                int lo = -1, hi = -1;
                for (int r = ra; r <= rb; ++r)
                    if (grid.rows[r].half == h) {
                        lo = lo < 0 ? r : lo;
                        hi = r;
                    }
                if (lo < 0) continue;
                bool throughMiddle = false;
                for (int r = ra; r <= rb; ++r) throughMiddle = throughMiddle || grid.rows[r].half == 2;
                // ends in the half's frame, the one nearer its N row first
                const bool flipped = h == 1;
                const int nearRow = flipped ? hi : lo, farRow = flipped ? lo : hi;
                std::int64_t y1 = endY(nearRow, w.c1) - hw, y2 = endY(farRow, w.c1) + hw;
                if (isContact(nearRow)) y1 = endY(nearRow, w.c1) + half;
                if (isContact(farRow)) y2 = endY(farRow, w.c1) - half;
                // met1 ends at the middle of an mcon and leaves its enclosure to the pad round it
                if (w.layer == kMet1 && isVia(nearRow)) y1 = endY(nearRow, w.c1);
                if (w.layer == kMet1 && isVia(farRow)) y2 = endY(farRow, w.c1);
                if (y2 <= y1) continue;
                Shape s = shape(kind, w.net, h, cx - hw, y1, cx + hw, y2,
                                std::string(w.layer == kLi1 ? "li1" : "met1") + " across " + w.net);
                s.w = w.layer == kLi1 ? li1 : 0;
                if (throughMiddle) {
                    s.a[3] = kMiddle + wire;
                    s.fixedY2 = true;
                    s.y2At = middle + wire;
                }
                add(s);
            }
        }
        // through the middle: a piece under the rail joins the halves' pieces
        bool throughMiddle = false;
        for (int r = w.r1; r <= w.r2; ++r) throughMiddle = throughMiddle || grid.rows[r].half == 2;
        if (throughMiddle) {
            Shape m = shape(kind, w.net, 2, cx - hw, kMiddle - wire, cx + hw, kMiddle + wire, "li1 under the middle rail " + w.net);
            m.w = li1;
            m.fixedY1 = m.fixedY2 = true;
            m.y1At = middle - wire;
            m.y2At = middle + wire;
            add(m);
        }
    }
    // VIAS: an mcon with met1 round it, on the li1 that reaches the node
    for (const NetNode& v : routing.vias) {
        const GridRow& row = grid.rows[v.row];
        const std::int64_t cx = slotX(v.column), cy = endY(v.row, v.column);
        Shape m = shape(Kind::Mcon, v.net, row.half, cx - via / 2, cy - via / 2, cx + via / 2, cy + via / 2, "mcon " + v.net);
        m.w = m.h = via;
        add(m);
        Shape pad = shape(Kind::Met1, v.net, row.half, cx - metal, cy - metal, cx + metal, cy + metal, "met1 on mcon " + v.net);
        pad.bridge = true;
        add(pad);
    }
    return out;
}

// COMPACT

namespace {

struct Rule {
    std::int64_t value = 0;
    std::string id;
};

class Arcs {
public:
    Arcs(const Rules& rules, const Template& t) : rules_(rules), t_(t), extension_(diffusionExtension(rules)) {}

    // layers that a spacing rule may hold apart
    static bool spacedLayers(const std::string& a, const std::string& b) {
        auto is = [&](const char* x, const char* y) { return (a == x && b == y) || (a == y && b == x); };
        return a == b || is("poly", "diff") || is("licon1", "diff") || is("licon1", "npc") || is("licon1", "poly");
    }

    // rule values, each looked up once
    std::int64_t value(const char* id, RuleKind kind, std::initializer_list<const char*> layers, const std::string& cls = "") const {
        const char* first = layers.size() > 0 ? *layers.begin() : nullptr;
        const char* second = layers.size() > 1 ? *(layers.begin() + 1) : nullptr;
        const auto key = std::make_tuple(id, static_cast<int>(kind), first, second, cls);
        auto it = values_.find(key);
        if (it != values_.end()) return it->second;
        const std::int64_t v = rules_.value(id, kind, std::vector<std::string>(layers.begin(), layers.end()), cls).nm();
        values_.emplace(key, v);
        return v;
    }

    std::optional<Rule> spacing(const Shape& a, const Shape& b) const {
        auto rule = [&](const char* id, std::initializer_list<const char*> layers, const std::string& cls = "") {
            return Rule{value(id, RuleKind::Spacing, layers, cls), id};
        };
        const std::string& la = a.layer;
        const std::string& lb = b.layer;
        if (!spacedLayers(la, lb)) return std::nullopt;
        auto is = [&](const char* x, const char* y) { return (la == x && lb == y) || (la == y && lb == x); };
        if (la == lb) {
            if (la == "diff") return rule("diff/tap.3", {"diff", "diff"});
            if (la == "poly") return rule("poly.2", {"poly", "poly"});
            if (la == "licon1") return rule("licon.2", {"licon1", "licon1"});
            if (la == "li1") return rule("li.3", {"li1", "li1"});
            if (la == "mcon") return rule("mcon.2", {"mcon", "mcon"});
            if (la == "met1") return rule("met1.2", {"met1", "met1"});
            if (la == "npc") return rule("npc.2", {"npc", "npc"});
            return std::nullopt;
        }
        if (is("poly", "diff")) {
            const Shape& p = la == "poly" ? a : b;
            const Shape& d = la == "poly" ? b : a;
            if (p.kind == Kind::Poly && std::find(p.gates.begin(), p.gates.end(), d.strip) != p.gates.end() &&
                d.awayFrom != p.column)
                return std::nullopt;
            return rule("poly.4", {"poly", "diff"});
        }
        if (is("licon1", "diff")) {
            const Shape& c = la == "licon1" ? a : b;
            const Shape& d = la == "licon1" ? b : a;
            if (c.kind != Kind::GateContact) return std::nullopt;
            Rule r = rule("licon.14", {"licon1", "diff"});
            if (d.pType) {
                Rule p = rule("licon.9+psdm.5a", {"licon1", "diff"});
                if (p.value > r.value) r = p;
            }
            return r;
        }
        if (is("licon1", "npc")) {
            const Shape& c = la == "licon1" ? a : b;
            if (c.kind != Kind::DiffContact) return std::nullopt;
            return rule("licon.4", {"licon1", "npc"});
        }
        if (is("licon1", "poly")) {
            const Shape& c = la == "licon1" ? a : b;
            if (c.kind != Kind::DiffContact) return std::nullopt;
            return rule("licon.11", {"licon1", "gate"}, c.cls);
        }
        return std::nullopt;
    }

    // inner within outer: the enclosure all round and the one-direction value
    std::optional<std::pair<Rule, Rule>> enclosure(const Shape& inner, const Shape& outer) const {
        auto val = [&](const char* id, RuleKind k, std::initializer_list<const char*> layers) {
            return Rule{value(id, k, layers), id};
        };
        const std::string& i = inner.layer;
        const std::string& o = outer.layer;
        if (i == "licon1" && o == "diff")
            return std::make_pair(val("licon.5a", RuleKind::Enclosure, {"licon1", "diff"}),
                                  val("licon.5c", RuleKind::Enclosure1, {"licon1", "diff"}));
        if (i == "licon1" && o == "poly")
            return std::make_pair(val("licon.8", RuleKind::Enclosure, {"licon1", "poly"}),
                                  val("licon.8a", RuleKind::Enclosure1, {"licon1", "poly"}));
        if (i == "licon1" && o == "li1")
            return std::make_pair(Rule{0, "li.5"}, val("li.5", RuleKind::Enclosure1, {"licon1", "li1"}));
        if (i == "licon1" && o == "npc") {
            Rule r = val("licon.15", RuleKind::Enclosure, {"licon1", "npc"});
            return std::make_pair(r, r);
        }
        if (i == "mcon" && o == "met1")
            return std::make_pair(val("met1.4", RuleKind::Enclosure, {"mcon", "met1"}),
                                  val("met1.5", RuleKind::Enclosure1, {"mcon", "met1"}));
        if (i == "mcon" && o == "li1") return std::make_pair(Rule{0, "mcon in li1"}, Rule{0, "mcon in li1"});
        return std::nullopt;
    }

    std::int64_t width(const Shape& s) const {
        const std::string& l = s.layer;
        if (l == "diff") return value("diff/tap.1", RuleKind::Width, {"diff"});
        if (l == "poly") return value("poly.1a", RuleKind::Width, {"poly"});
        if (l == "li1") return value("li.1", RuleKind::Width, {"li1"});
        if (l == "met1") return value("met1.1", RuleKind::Width, {"met1"});
        if (l == "npc") return value("npc.1", RuleKind::Width, {"npc"});
        return 0;
    }

    // clearance from the cell's side edges: half the layer's spacing, so that
    // any neighbour drawn the same way keeps the rule
    std::int64_t sideClearance(const Shape& s, std::int64_t y1, std::int64_t y2) const {
        std::int64_t c = 0;
        Shape same = s;
        if (auto r = spacing(s, same)) c = halfUp(r->value);
        for (const TemplateNeighbour& n : t_.neighbours) {
            if (n.layer != s.layer || n.neighbourLayer != s.layer) continue;
            if (n.net && *n.net == s.net) continue;
            if (y2 > n.y1.nm() - n.space.nm() && y1 < n.y2.nm() + n.space.nm()) c = std::max(c, n.space.nm());
        }
        return c;
    }

    Rule rule(const char* id, RuleKind kind, std::initializer_list<const char*> layers, const std::string& cls = "") const {
        return Rule{value(id, kind, layers, cls), id};
    }

    std::int64_t polyExtension(const std::string& cls) const {
        return value("poly.8", RuleKind::Extension, {"poly", "gate"}, cls);
    }

    std::int64_t diffExtension() const { return extension_; }

private:
    const Rules& rules_;
    const Template& t_;
    std::int64_t extension_;
    mutable std::map<std::tuple<const char*, int, const char*, const char*, std::string>, std::int64_t> values_;
};

bool touchOrOverlap(std::int64_t a1, std::int64_t a2, std::int64_t b1, std::int64_t b2) { return a1 <= b2 && b1 <= a2; }
bool overlap(std::int64_t a1, std::int64_t a2, std::int64_t b1, std::int64_t b2) { return a1 < b2 && b1 < a2; }

std::int64_t gap(std::int64_t a1, std::int64_t a2, std::int64_t b1, std::int64_t b2) {
    if (a2 <= b1) return b1 - a2;
    if (b2 <= a1) return a1 - b2;
    return -1;
}

// absolute y of a solved shape
std::pair<std::int64_t, std::int64_t> absY(const Shape& s, std::int64_t height) {
    if (s.half == 1) return {height - s.y2, height - s.y1};
    return {s.y1, s.y2};
}

// One axis: 0 x, 1 y. For y, `graphHalf` picks the half (shapes of the middle are fixed there).
struct AxisGraph {
    ConstraintGraph g;
    std::vector<int> n1, n2;  // nodes of each shape's low and high edge, -1 when not in this graph
    int zero = -1, right = -1;
};

}  // namespace

void compact(Layout& layout, const Rules& rules, const Template& t, bool xOnly) {
    std::vector<Shape>& shapes = layout.shapes;
    const Arcs arcs(rules, t);
    const std::int64_t height = t.siteHeight.nm();
    const std::int64_t middle = middleOf(t);
    const std::size_t n = shapes.size();

    // a number a layer, and the pairs of layers that a spacing rule may hold apart
    std::vector<std::string> layers;
    std::vector<int> code(n);
    for (std::size_t i = 0; i < n; ++i) {
        auto it = std::find(layers.begin(), layers.end(), shapes[i].layer);
        code[i] = static_cast<int>(it - layers.begin());
        if (it == layers.end()) layers.push_back(shapes[i].layer);
    }
    std::vector<std::vector<bool>> spaced(layers.size(), std::vector<bool>(layers.size()));
    for (std::size_t x = 0; x < layers.size(); ++x)
        for (std::size_t y = 0; y < layers.size(); ++y) spaced[x][y] = Arcs::spacedLayers(layers[x], layers[y]);

    // near in the other axis: by the solved positions, by the abstract ones, or
    // by abstract slots next to each other for the first pass
    auto nearBy = [&](const Shape& a, const Shape& b, int axis, std::int64_t distance, int mode) {
        const int lo = 1 - axis;  // the other axis
        const std::int64_t aa1 = a.a[lo], aa2 = a.a[lo + 2], ba1 = b.a[lo], ba2 = b.a[lo + 2];
        if (a.half == b.half || a.half == 2 || b.half == 2) {
            if (overlap(aa1, aa2, ba1, ba2)) return true;
        }
        if (mode == 0) {  // abstract, x only: slots next to each other
            std::int64_t gp = gap(aa1, aa2, ba1, ba2);
            return gp < kPitch;
        }
        std::int64_t p1, p2, q1, q2;
        if (lo == 0) {
            p1 = a.x1, p2 = a.x2, q1 = b.x1, q2 = b.x2;
        } else {
            std::tie(p1, p2) = absY(a, height);
            std::tie(q1, q2) = absY(b, height);
        }
        return gap(p1, p2, q1, q2) < distance;
    };

    // a third shape of the net touches both and covers their facing width, so
    // the three are one polygon with no notch between the two
    auto bridged = [&](std::size_t i, std::size_t j, int axis) {
        const Shape& a = shapes[i];
        const Shape& b = shapes[j];
        const int o = 1 - axis;
        const std::int64_t f1 = std::max(a.a[o], b.a[o]), f2 = std::min(a.a[o + 2], b.a[o + 2]);
        for (std::size_t k = 0; k < n; ++k) {
            const Shape& c = shapes[k];
            if (k == i || k == j || c.layer != a.layer || c.net != a.net || c.half != a.half) continue;
            auto touches = [&](const Shape& x) {
                return touchOrOverlap(x.a[0], x.a[2], c.a[0], c.a[2]) && touchOrOverlap(x.a[1], x.a[3], c.a[1], c.a[3]);
            };
            if (touches(a) && touches(b) && c.a[o] <= f1 && f2 <= c.a[o + 2]) return true;
        }
        return false;
    };

    auto solveAxis = [&](int axis, int graphHalf, int nearMode, const std::vector<std::pair<int, std::int64_t>>& pinFixes,
                         std::int64_t rightAt) {
        AxisGraph ag;
        ag.n1.assign(n, -1);
        ag.n2.assign(n, -1);
        ag.zero = ag.g.addFixed("origin", 0);
        auto inGraph = [&](const Shape& s) {
            if (axis == 0) return true;
            return s.half == graphHalf || s.half == 2;
        };
        for (std::size_t i = 0; i < n; ++i) {
            const Shape& s = shapes[i];
            if (!inGraph(s)) continue;
            const std::string nm = s.label + " #" + std::to_string(i);
            if (axis == 1 && s.half == 2) {
                ag.n1[i] = ag.g.addFixed(nm + " y1", s.y1At);
                ag.n2[i] = ag.g.addFixed(nm + " y2", s.y2At);
                continue;
            }
            ag.n1[i] = ag.g.addNode(nm + (axis == 0 ? " x1" : " y1"));
            ag.n2[i] = ag.g.addNode(nm + (axis == 0 ? " x2" : " y2"));
            if (axis == 1 && s.fixedY1) ag.g.addEqual(ag.zero, ag.n1[i], s.y1At, nm + " fixed y1");
            if (axis == 1 && s.fixedY2) ag.g.addEqual(ag.zero, ag.n2[i], s.y2At, nm + " fixed y2");
            const std::int64_t fixed = axis == 0 ? s.w : s.h;
            if (fixed > 0) ag.g.addEqual(ag.n1[i], ag.n2[i], fixed, nm + (axis == 0 ? " L/size" : " W/size"));
            else ag.g.addArc(ag.n1[i], ag.n2[i], std::max<std::int64_t>(arcs.width(s), 5), nm + " width");
        }
        if (axis == 0) {
            ag.right = ag.g.addNode("right boundary");
            if (rightAt > 0) ag.g.addArc(ag.zero, ag.right, rightAt, "right boundary on a site");
        }

        // FRAME
        for (std::size_t i = 0; i < n; ++i) {
            const Shape& s = shapes[i];
            if (ag.n1[i] < 0 || (axis == 1 && s.half == 2)) continue;
            const std::string nm = s.label + " #" + std::to_string(i);
            if (axis == 0) {
                auto [y1, y2] = absY(s, height);
                if (s.half == 2) y1 = s.y1At, y2 = s.y2At;
                const std::int64_t c = arcs.sideClearance(s, y1, y2);
                ag.g.addArc(ag.zero, ag.n1[i], c, nm + " from the left edge");
                ag.g.addArc(ag.n2[i], ag.right, c, nm + " from the right edge");
                continue;
            }
            if (s.layer == "diff") {
                const TemplateRow& row = t.row(s.pType ? "p" : "n");
                ag.g.addArc(ag.zero, ag.n1[i], row.y1.nm(), nm + " in its row");
                ag.g.addArc(ag.n2[i], ag.zero, -row.y2.nm(), nm + " in its row");
                // the template's wells, implants and lvtn, as this half sees them
                for (const TemplateBand& b : t.bands) {
                    if (!appliesTo(b.cells, CellClass::Logic)) continue;
                    const std::int64_t y1 = b.y1.nm(), y2 = b.y2.nm();
                    if (y1 >= middle) continue;  // the top half's own band is the mirror of a lower one
                    auto below = [&](std::int64_t limit, const Rule& r) {  // the diffusion stays under limit - r
                        ag.g.addArc(ag.n2[i], ag.zero, -(limit - r.value), nm + " " + r.id + " " + b.layer);
                    };
                    auto above = [&](std::int64_t limit, const Rule& r) {
                        ag.g.addArc(ag.zero, ag.n1[i], limit + r.value, nm + " " + r.id + " " + b.layer);
                    };
                    if (b.layer == "nwell") {
                        if (s.pType) above(y1, arcs.rule("diff/tap.8", RuleKind::Enclosure, {"diff", "nwell"}));
                        else below(y1, arcs.rule("diff/tap.9", RuleKind::Spacing, {"diff", "nwell"}));
                    } else if (b.layer == "nsdm" && !s.pType) {
                        below(y2, arcs.rule("nsd.5a", RuleKind::Enclosure, {"diff", "nsdm"}));
                    } else if (b.layer == "psdm" && s.pType) {
                        above(y1, arcs.rule("psd.5a", RuleKind::Enclosure, {"diff", "psdm"}));
                    } else if (b.layer == "lvtn" && !s.pType && s.w > 0 && s.cls == "nfetlvt") {
                        below(y2, arcs.rule("lvtn.4b", RuleKind::Enclosure, {"gate", "lvtn"}, "nfetlvt"));
                    }
                }
                continue;
            }
            Shape same = s;
            const std::int64_t c = arcs.spacing(s, same) ? halfUp(arcs.spacing(s, same)->value) : 0;
            const bool railNet = s.layer == "li1" && s.fixedY1;
            if (!railNet && s.layer != "licon1" && s.layer != "mcon") ag.g.addArc(ag.zero, ag.n1[i], c, nm + " from the cell edge");
            if (!s.fixedY2) ag.g.addArc(ag.n2[i], ag.zero, -(middle - c), nm + " from the middle");
        }
        // template rails and their vias, fixed in y: other shapes of the layer keep its spacing
        if (axis == 1) {
            struct Fixed {
                std::string layer, net;
                std::int64_t y1, y2;
                bool joins;  // a shape of the net connects to it
            };
            std::vector<Fixed> fixedBands;
            for (const TemplateRail& r : t.rails)
                if (r.layer == "li1" || r.layer == "met1") fixedBands.push_back({r.layer, r.net, r.y1.nm(), r.y2.nm(), true});
            for (const TemplateVias& v : t.vias) fixedBands.push_back({v.layer, v.net, v.y1.nm(), v.y2.nm(), false});
            for (const Fixed& f : fixedBands) {
                if (f.y1 > middle) continue;  // the mirror of one below
                for (std::size_t i = 0; i < n; ++i) {
                    const Shape& sh = shapes[i];
                    if (ag.n1[i] < 0 || sh.layer != f.layer || sh.half == 2 || (f.joins && sh.net == f.net)) continue;
                    Shape band = sh;
                    band.net = f.net;
                    const auto r = arcs.spacing(sh, band);
                    if (!r) continue;
                    const std::string nm = sh.label + " #" + std::to_string(i) + " " + r->id + " from the " + f.layer + " of " + f.net;
                    if (f.y2 < middle) ag.g.addArc(ag.zero, ag.n1[i], f.y2 + r->value, nm);
                    else ag.g.addArc(ag.n2[i], ag.zero, -(f.y1 - r->value), nm);
                }
            }
        }

        // PAIRS
        const int lo = axis, hi = axis + 2;
        for (std::size_t i = 0; i < n; ++i) {
            if (ag.n1[i] < 0) continue;
            for (std::size_t j = i + 1; j < n; ++j) {
                if (ag.n1[j] < 0) continue;
                const Shape& a = shapes[i];
                const Shape& b = shapes[j];
                if (axis == 1 && a.half == 2 && b.half == 2) continue;
                if (axis == 0 && a.half != b.half && a.half != 2 && b.half != 2) {
                    // halves meet only through shared poly columns
                    if (a.kind == Kind::Poly && b.kind == Kind::Poly && a.column % 100000 == b.column % 100000 &&
                        a.net == b.net && a.fixedY2 && b.fixedY2) {
                        ag.g.addEqual(ag.n1[i], ag.n1[j], 0, a.label + " shared column");
                        ag.g.addEqual(ag.n2[i], ag.n2[j], 0, a.label + " shared column");
                    }
                    continue;
                }
                auto tag = [&]() { return a.label + " #" + std::to_string(i) + " / " + b.label + " #" + std::to_string(j); };
                const bool connectA = touchOrOverlap(a.a[lo], a.a[hi], b.a[lo], b.a[hi]);
                const bool connectB = touchOrOverlap(a.a[1 - axis], a.a[3 - axis], b.a[1 - axis], b.a[3 - axis]);
                const bool inside = connectA && connectB;

                // the planned order of the four edge pairs
                auto keepOrder = [&](const std::string& why) {
                    const int ea[2] = {ag.n1[i], ag.n2[i]};
                    const int eb[2] = {ag.n1[j], ag.n2[j]};
                    for (int p = 0; p < 2; ++p)
                        for (int q = 0; q < 2; ++q) {
                            const std::int64_t va = a.a[lo + 2 * p], vb = b.a[lo + 2 * q];
                            if (va < vb) ag.g.addArc(ea[p], eb[q], 0, tag() + " " + why);
                            else if (vb < va) ag.g.addArc(eb[q], ea[p], 0, tag() + " " + why);
                            else ag.g.addEqual(ea[p], eb[q], 0, tag() + " " + why);
                        }
                };
                const bool sameLayer = code[i] == code[j];
                // diffusion pieces of one strip, parted by gates
                if (sameLayer && a.kind == Kind::Diff && a.strip == b.strip) {
                    keepOrder("one strip");
                    continue;
                }
                if (sameLayer && inside) {
                    if (a.net != b.net)
                        throw CompactError("short on " + a.layer + " between " + a.net + " and " + b.net + ": " + tag());
                    keepOrder("connected");
                    continue;
                }
                const bool crossing = overlap(a.a[0], a.a[2], b.a[0], b.a[2]) && overlap(a.a[1], a.a[3], b.a[1], b.a[3]);
                if (!sameLayer && crossing) {
                    // enclosure, either way round
                    const Shape* in = nullptr;
                    const Shape* out = nullptr;
                    std::size_t ii = 0, oi = 0;
                    auto encloses = [&](const Shape& x, const Shape& y) {
                        return arcs.enclosure(x, y) && y.kind != Kind::Poly;  // the pad, not the column, holds a gate contact
                    };
                    if (encloses(a, b)) in = &a, out = &b, ii = i, oi = j;
                    else if (encloses(b, a)) in = &b, out = &a, ii = j, oi = i;
                    if (in) {
                        auto [all, one] = *arcs.enclosure(*in, *out);
                        // the one-direction value: y for diffusion contacts and all but li1 over gate contacts
                        const bool alongX = (in->kind == Kind::GateContact && out->layer == "li1") || out->bridge;
                        const bool alongY = !alongX;
                        const std::int64_t e = ((axis == 0 && alongX) || (axis == 1 && alongY)) ? std::max(all.value, one.value) : all.value;
                        const std::string id = ((axis == 0 && alongX) || (axis == 1 && alongY)) && one.value > all.value ? one.id : all.id;
                        ag.g.addArc(ag.n1[oi], ag.n1[ii], e, tag() + " " + id);
                        ag.g.addArc(ag.n2[ii], ag.n2[oi], e, tag() + " " + id);
                        continue;
                    }
                    // gate: poly over its diffusion
                    const Shape* p = a.layer == "poly" ? &a : (b.layer == "poly" ? &b : nullptr);
                    const Shape* d = a.layer == "diff" ? &a : (b.layer == "diff" ? &b : nullptr);
                    if (p && d && p->kind == Kind::Poly) {
                        const int pi = p == &a ? static_cast<int>(i) : static_cast<int>(j);
                        const int di = d == &a ? static_cast<int>(i) : static_cast<int>(j);
                        if (axis == 0) {
                            ag.g.addEqual(ag.n1[pi], ag.n1[di], 0, tag() + " gate");
                            ag.g.addEqual(ag.n2[pi], ag.n2[di], 0, tag() + " gate");
                        } else {
                            const std::int64_t e = arcs.polyExtension(d->cls);
                            if (!p->fixedY2 || p->a[3] < d->a[3]) ag.g.addArc(ag.n2[di], ag.n2[pi], e, tag() + " poly.8");
                            ag.g.addArc(ag.n1[pi], ag.n1[di], e, tag() + " poly.8");
                        }
                    }
                    continue;
                }
                if (!spaced[code[i]][code[j]]) continue;
                auto rule = arcs.spacing(a, b);
                if (!rule) continue;
                if (sameLayer && !a.net.empty() && a.net == b.net && bridged(i, j, axis)) continue;
                if (!nearBy(a, b, axis, rule->value, nearMode)) continue;
                if (a.a[hi] <= b.a[lo]) ag.g.addArc(ag.n2[i], ag.n1[j], rule->value, tag() + " " + rule->id);
                else if (b.a[hi] <= a.a[lo]) ag.g.addArc(ag.n2[j], ag.n1[i], rule->value, tag() + " " + rule->id);
            }
        }
        // strip ends: diffusion past the last gate
        for (std::size_t i = 0; i < n; ++i) {
            const Shape& s = shapes[i];
            if (ag.n1[i] < 0 || axis != 0 || s.layer != "diff" || !s.end) continue;
            ag.g.addArc(ag.n1[i], ag.n2[i], arcs.diffExtension(), s.label + " #" + std::to_string(i) + " poly.7");
        }
        // pins on their track
        for (auto [i, at] : pinFixes) {
            if (ag.n1[i] < 0) continue;
            if (axis == 0) {
                ag.g.addArc(ag.n1[i], ag.zero, -at, shapes[i].label + " pin on track x");
                ag.g.addArc(ag.zero, ag.n2[i], at + (t.pinTrackPoints - 1) * t.tracks.xPitch.nm(),
                            shapes[i].label + " pin over its track points");
            } else {
                ag.g.addArc(ag.zero, ag.n2[i], at, shapes[i].label + " pin up to track y");
            }
        }
        std::vector<std::int64_t> pos = ag.g.solve();
        if (axis == 0 && rightAt == 0 && !xOnly) layout.limit = ag.g.chain(pos, ag.right);
        std::vector<int> low;
        for (std::size_t i = 0; i < n; ++i)
            if (ag.n1[i] >= 0 && (axis == 0 ? shapes[i].w : shapes[i].h) == 0) low.push_back(ag.n1[i]);
        ag.g.raise(pos, low);
        for (std::size_t i = 0; i < n; ++i) {
            if (ag.n1[i] < 0) continue;
            if (axis == 1 && shapes[i].half == 2) {
                shapes[i].y1 = shapes[i].y1At;
                shapes[i].y2 = shapes[i].y2At;
                continue;
            }
            (axis == 0 ? shapes[i].x1 : shapes[i].y1) = pos[ag.n1[i]];
            (axis == 0 ? shapes[i].x2 : shapes[i].y2) = pos[ag.n2[i]];
        }
        return axis == 0 ? pos[ag.right] : std::int64_t(0);
    };

    auto solveY = [&](int nearMode, const std::vector<std::pair<int, std::int64_t>>& pins) {
        for (int h = 0; h < 2; ++h) solveAxis(1, h, nearMode, pins, 0);
    };
    const std::int64_t site = t.siteWidth.nm();
    auto roundUp = [&](std::int64_t v) { return (v + site - 1) / site * site; };

    // first y from abstract neighbours, then x, then y from the solved x
    solveY(0, {});
    std::int64_t right = solveAxis(0, 0, 1, {}, 0);
    // pins snap up to their track one at a time, left to right, solving again after each
    std::vector<std::pair<int, std::int64_t>> xPins;
    std::vector<int> pinOrder;
    for (std::size_t i = 0; i < n; ++i)
        if (shapes[i].pin) pinOrder.push_back(static_cast<int>(i));
    std::sort(pinOrder.begin(), pinOrder.end(), [&](int a, int b) { return shapes[a].x1 < shapes[b].x1; });
    for (int i : pinOrder) {
        const Shape& s = shapes[i];
        const std::int64_t x0 = t.tracks.x0.nm(), p = t.tracks.xPitch.nm();
        const std::int64_t first = s.x1 <= x0 ? x0 : x0 + (s.x1 - x0 + p - 1) / p * p;
        xPins.push_back({i, first});
        right = solveAxis(0, 0, 1, xPins, 0);
    }
    layout.extent = right;
    layout.width = roundUp(right);
    solveAxis(0, 0, 1, xPins, layout.width);
    if (xOnly) return;
    solveY(1, {});
    // a pin whose stripe covers no track y moves up until its top edge reaches one
    std::vector<std::pair<int, std::int64_t>> yPins;
    const std::int64_t y0 = t.tracks.y0.nm(), yp = t.tracks.yPitch.nm();
    auto firstTrack = [&](std::int64_t y) { return y <= y0 ? y0 : y0 + (y - y0 + yp - 1) / yp * yp; };
    for (int i : pinOrder) {
        const Shape& s = shapes[i];
        if (firstTrack(s.y1) <= s.y2) continue;
        yPins.push_back({i, firstTrack(s.y2)});
        solveY(1, yPins);
    }
    for (int i : pinOrder)
        if (firstTrack(shapes[i].y1) > shapes[i].y2)
            throw CompactError("pin " + shapes[i].net + " covers no track y");

    // no shape is closer to a template rail or via row of its layer than the rule
    for (const Shape& a : shapes) {
        auto [y1, y2] = absY(a, height);
        auto near = [&](const std::string& layer, const std::string& net, std::int64_t b1, std::int64_t b2, bool joins) {
            if (a.layer != layer || (joins && a.net == net)) return;
            Shape band = a;
            band.net = net;
            const auto rule = arcs.spacing(a, band);
            const std::int64_t g = gap(y1, y2, b1, b2);
            if (rule && g < rule->value)
                throw CompactError(rule->id + ": " + a.label + " is " + (g < 0 ? std::string("over") : formatNmAsUm(g) + " from") +
                                   " the " + layer + " of " + net + " after compaction");
        };
        for (const TemplateRail& r : t.rails) near(r.layer, r.net, r.y1.nm(), r.y2.nm(), true);
        for (const TemplateVias& v : t.vias) near(v.layer, v.net, v.y1.nm(), v.y2.nm(), false);
    }

    // no pair that a spacing rule holds apart is closer, in either half or across the middle
    for (std::size_t i = 0; i < n; ++i)
        for (std::size_t j = i + 1; j < n; ++j) {
            const Shape& a = shapes[i];
            const Shape& b = shapes[j];
            auto rule = arcs.spacing(a, b);
            if (!rule) continue;
            if (a.layer == b.layer && !a.net.empty() && a.net == b.net) continue;  // one polygon, or joined by a third
            if (a.layer == "diff" && b.layer == "diff" && a.strip == b.strip) continue;  // parted by a gate
            auto [ay1, ay2] = absY(a, height);
            auto [by1, by2] = absY(b, height);
            const std::int64_t g = std::max(gap(a.x1, a.x2, b.x1, b.x2), gap(ay1, ay2, by1, by2));
            if (g < rule->value)
                throw CompactError(rule->id + ": " + a.label + " and " + b.label + " are " +
                                   (g < 0 ? std::string("overlapping") : formatNmAsUm(g) + " apart") + " after compaction");
        }
}

// OUTPUT

Cell toCell(const Layout& layout, const Cell& source, const std::string& name, const Template& t) {
    Cell c;
    c.path = source.path;
    c.name = name;
    c.lib = name.substr(0, name.find("__"));
    c.templateName = t.name;
    c.cellClass = CellClass::Logic;
    c.tmpl = t;
    c.outline.x2 = Coord::fromSteps(layout.width / Coord::kStepNm);
    c.outline.y2 = t.siteHeight;
    const std::int64_t height = t.siteHeight.nm();
    auto coord = [](std::int64_t nm) { return Coord::fromSteps(nm / Coord::kStepNm); };
    for (const Shape& s : layout.shapes) {
        auto [y1, y2] = absY(s, height);
        if (s.half == 2) y1 = s.y1, y2 = s.y2;
        LayRect r;
        r.rect.layer = s.layer;
        r.rect.box = Box{coord(s.x1), coord(y1), coord(s.x2), coord(y2)};
        if (!s.net.empty()) r.rect.net = s.net;
        c.rects.push_back(r);
    }
    for (const LayPin& p : source.pins) {
        if (p.use != "signal") continue;
        const Shape* best = nullptr;
        for (const Shape& s : layout.shapes)
            if (s.pin && s.net == p.name) best = &s;
        if (!best) throw InputError(source.path, p.line, name + ": pin " + p.name + " has no li1 stripe in the layout");
        auto [y1, y2] = absY(*best, height);
        LayPin q = p;
        q.layer = "li1";
        q.box = Box{coord(best->x1), coord(y1), coord(best->x2), coord(y2)};
        c.pins.push_back(q);
    }
    return c;
}

}  // namespace vr
