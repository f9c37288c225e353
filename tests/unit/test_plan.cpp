#include <algorithm>
#include <map>
#include <optional>
#include <set>

#include "check.hpp"
#include "compact/graph.hpp"
#include "io/cdl.hpp"
#include "io/rules.hpp"
#include "io/table.hpp"
#include "io/template.hpp"
#include "retarget/layout.hpp"
#include "retarget/plan.hpp"
#include "retarget/route.hpp"

using vrtest::um;

namespace {

vr::Slot region(const std::string& n, const std::string& p, bool contacted) {
    vr::Slot s;
    s.net[vr::kN] = n;
    s.net[vr::kP] = p;
    s.contacted[vr::kN] = s.contacted[vr::kP] = contacted;
    return s;
}

vr::Slot gate(const std::string& net, int n, int p) {
    vr::Slot s;
    s.gate = true;
    s.gateNet = net;
    s.device[vr::kN] = n;
    s.device[vr::kP] = p;
    s.model[vr::kN] = "nfet_01v8_lvt";
    s.model[vr::kP] = "pfet_01v8";
    s.length = um("0.15");
    return s;
}

vr::CdlDevice device(const std::string& name, const std::string& d, const std::string& g, const std::string& s,
                     const std::string& model, const std::string& w, int line) {
    vr::CdlDevice x;
    x.name = name, x.drain = d, x.gate = g, x.source = s, x.body = "B", x.model = model;
    x.w = um(w), x.l = um("0.15"), x.line = line;
    return x;
}

// an inverter A -> OUT of one N and one P device
vr::Subckt inverter(const std::string& out, const std::string& n, const std::string& p, const std::string& w) {
    vr::Subckt inv;
    inv.path = "inv.cdl";
    inv.name = "vrtest__inv_1";
    inv.ports = {"A", out};
    inv.devices = {device("MN", out, "A", "VGND", n, w, 3), device("MP", out, "A", "VPWR", p, w, 4)};
    return inv;
}

vr::Sized sized(const std::string& model, const std::string& w, int fingers) {
    vr::Sized s;
    s.model = model;
    s.w = um(w);
    s.l = um("0.15");
    s.fingers = fingers;
    s.widths = vr::fingerWidths(s.w, fingers);
    return s;
}

// a source cell and its vr_dh sizes from the committed table
struct Source {
    vr::Subckt schematic;
    std::vector<vr::Sized> sizes;
};

Source source(const std::string& src, const std::string& cell, const std::string& table = "/sizing/table.tsv") {
    Source out;
    out.schematic = vr::readCdl(src + "/cells/" + cell + "/" + cell + ".cdl");
    const vr::SizingTable t = vr::readTable(src + table);
    for (const vr::CdlDevice& d : out.schematic.devices) {
        const vr::TableRow& r = t.row("vr_dh__" + cell + "_1", d.name);
        out.sizes.push_back(sized(r.model, r.w.um(), r.fingers));
    }
    return out;
}

// two regions side by side: the diffusion breaks there
bool broken(const vr::Half& h) {
    for (std::size_t i = 0; i + 1 < h.slots.size(); ++i)
        if (!h.slots[i].gate && !h.slots[i + 1].gate) return true;
    return false;
}

// Nets of a routed plan whose terminals (contacted regions off the rails, gate columns)
// are not all joined by its wires, mcons, gate contacts, poly bars and shared columns.
std::vector<std::string> openNets(const vr::Plan& plan, const vr::Routing& r, const std::vector<std::string>& rails) {
    const vr::Grid& g = r.grid;
    const long columns = g.right - g.left + 1;
    const int rows = static_cast<int>(g.rows.size());
    auto node = [&](long c, int row, int layer) { return static_cast<int>(((c - g.left) * rows + row) * 2 + layer); };
    const int grid = static_cast<int>(columns * rows * 2);
    std::vector<int> parent(grid + 2 * static_cast<int>(columns) * 3);  // then a node a gate column, a half
    for (std::size_t i = 0; i < parent.size(); ++i) parent[i] = static_cast<int>(i);
    auto find = [&](int x) {
        while (parent[x] != x) x = parent[x] = parent[parent[x]];
        return x;
    };
    auto unite = [&](int a, int b) { parent[find(a)] = find(b); };
    auto gateNode = [&](int half, long c) { return grid + static_cast<int>((c - g.left) * 2 + half); };
    auto rowOf = [&](int half, vr::RowKind kind) {
        for (int i = 0; i < rows; ++i)
            if (g.rows[i].half == half && g.rows[i].kind == kind) return i;
        return -1;
    };
    for (const vr::Wire& w : r.wires)
        for (long c = w.c1; c <= w.c2; ++c)
            for (int row = w.r1; row <= w.r2; ++row) unite(node(w.c1, w.r1, w.layer), node(c, row, w.layer));
    for (const vr::NetNode& v : r.vias) unite(node(v.column, v.row, vr::kLi1), node(v.column, v.row, vr::kMet1));
    for (const vr::NetNode& c : r.contacts) unite(node(c.column, c.row, vr::kLi1), gateNode(g.rows[c.row].half, c.column));
    for (const vr::PolyBar& b : r.bars) unite(gateNode(b.half, b.left), gateNode(b.half, b.right));
    std::map<std::string, std::vector<int>> terminals;
    std::map<std::pair<std::string, long>, int> columnsOf;  // net, position -> halves with a gate there
    for (int h = 0; h < 2; ++h)
        for (const vr::Slot& s : plan.half[h].slots) {
            if (s.gate) {
                terminals[s.gateNet].push_back(gateNode(h, s.position));
                if (++columnsOf[{s.gateNet, s.position}] == 2) unite(gateNode(0, s.position), gateNode(1, s.position));
                continue;
            }
            for (int row : {vr::kN, vr::kP})
                if (s.net[row] && s.contacted[row] &&
                    std::find(rails.begin(), rails.end(), *s.net[row]) == rails.end())
                    terminals[*s.net[row]].push_back(
                        node(s.position, rowOf(h, row == vr::kN ? vr::RowKind::N : vr::RowKind::P), vr::kLi1));
        }
    std::vector<std::string> open;
    for (const auto& [net, at] : terminals)
        for (int t : at)
            if (find(t) != find(at[0])) {
                open.push_back(net);
                break;
            }
    return open;
}

}  // namespace

int main(int argc, char** argv) {
    const std::string src = vrtest::sourceDir(argc, argv);
    const vr::Rules rules = vr::readRules(src + "/tech/sky130A.rules");
    const vr::Heights heights = vr::heightsOf(rules, vr::readTemplate(src + "/tech/templates/dh1.tmpl"), "VPWR");
    const vr::Spacing spacing = vr::spacingOf(rules);
    const std::vector<std::string> rails = {"VGND", "VPWR"};

    // FINGER NETLIST: a folded chain is that many parallel chains with their own inner nets,
    // a lone device keeps one line
    {
        vr::Subckt sch;
        sch.path = "nor2.cdl";
        sch.name = "vrtest__nor2_1";
        sch.ports = {"A", "B", "Y"};
        sch.devices = {device("MNA", "Y", "A", "VGND", "nfet_01v8_lvt", "0.84", 3),
                       device("MNB", "Y", "B", "VGND", "nfet_01v8_lvt", "0.84", 4),
                       device("MPA", "p1", "A", "VPWR", "pfet_01v8", "1.005", 5),
                       device("MPB", "Y", "B", "p1", "pfet_01v8", "1.005", 6)};
        const std::vector<vr::Sized> sizes = {sized("nfet_01v8_lvt", "0.84", 1), sized("nfet_01v8_lvt", "0.84", 1),
                                              sized("pfet_01v8", "1.005", 2), sized("pfet_01v8", "1.005", 2)};
        const vr::FingerNetlist out = vr::fingerNetlist(sch, sizes);
        std::vector<std::string> lines;
        for (const vr::CdlDevice& d : out.schematic.devices) lines.push_back(d.name + " " + d.drain + " " + d.source + " " + d.w.um());
        CHECK((lines == std::vector<std::string>{"MNA Y VGND 0.840", "MNB Y VGND 0.840", "MPA_1 p1_1 VPWR 0.505",
                                                 "MPA_2 p1_2 VPWR 0.500", "MPB_1 Y p1_1 0.505", "MPB_2 Y p1_2 0.500"}));
        CHECK(out.fingers.size() == 6);
        for (const vr::Finger& f : out.fingers) CHECK((f.row == vr::kP) == (f.chain >= 0));

        // the devices of one chain differ in finger count
        std::vector<vr::Sized> unequal = sizes;
        unequal[3] = sized("pfet_01v8", "1.0", 1);
        CHECK_ERROR(vr::fingerNetlist(sch, unequal), "nor2.cdl:6: ", "MPA and MPB of one series chain differ in finger count (2 and 1)");
    }

    // UNEQUAL L: an N and a P finger of one gate net whose L differ take a column each
    {
        const vr::Subckt inv = inverter("Y", "nfet_01v8_lvt", "pfet_01v8", "0.42");
        std::vector<vr::Sized> sizes = {sized("nfet_01v8_lvt", "0.42", 1), sized("pfet_01v8", "0.42", 1)};
        sizes[1].l = um("0.18");
        const vr::FingerNetlist netlist = vr::fingerNetlist(inv, sizes);
        long steps = 0;
        const auto rows = vr::bestRows(netlist, inv.ports, spacing, 4, steps);
        CHECK(!rows.empty());
        for (const auto& row : rows) {
            CHECK(row.size() == 2);
            for (const vr::Column& c : row) CHECK((c.finger[vr::kN] < 0) != (c.finger[vr::kP] < 0));
        }
    }

    // ONE COLUMN: an inverter's plans keep it in the lower half; no fingers, no rows
    {
        const vr::Subckt inv = inverter("Y", "nfet_01v8_lvt", "pfet_01v8", "0.42");
        const vr::FingerNetlist netlist = vr::fingerNetlist(inv, {sized("nfet_01v8_lvt", "0.42", 1), sized("pfet_01v8", "0.42", 1)});
        long steps = 0;
        const auto rows = vr::bestRows(netlist, inv.ports, spacing, 4, steps);
        CHECK(!rows.empty());
        for (const auto& row : rows) CHECK(row.size() == 1);
        const auto plans = vr::candidatePlans(netlist, inv.ports, rails, rows, 2, spacing);
        CHECK(plans.size() == rows.size());
        for (const vr::Plan& p : plans) CHECK(p.half[0].slots.size() == 3 && p.half[1].slots.empty());
        vr::Subckt none = inv;
        none.devices.clear();
        const vr::FingerNetlist empty = vr::fingerNetlist(none, {});
        CHECK(vr::bestRows(empty, inv.ports, spacing, 4, steps).empty());
    }

    // TH22: the best row walks both rows without a break, so the best plan has none in either half
    {
        const Source th22 = source(src, "th22");
        const vr::FingerNetlist netlist = vr::fingerNetlist(th22.schematic, th22.sizes);
        long steps = 0;
        const auto rows = vr::bestRows(netlist, th22.schematic.ports, spacing, 16, steps);
        CHECK(!rows.empty() && steps > 0);
        const auto plans = vr::candidatePlans(netlist, th22.schematic.ports, rails, rows, 2, spacing);
        CHECK(!plans.empty());
        if (!plans.empty()) CHECK(!broken(plans[0].half[0]) && !broken(plans[0].half[1]));
        for (std::size_t i = 1; i < plans.size(); ++i) CHECK(plans[i - 1].estimate <= plans[i].estimate);
    }

    // TH23W2, its reset chain in two fingers: every gate net takes as many columns as its larger
    // row, so no finger keeps an empty row beneath it while one of its gate net is free
    {
        const Source th23w2 = source(src, "th23w2");
        const vr::FingerNetlist netlist = vr::fingerNetlist(th23w2.schematic, th23w2.sizes);
        std::map<std::string, int> count[2];
        for (const vr::Finger& f : netlist.fingers) ++count[f.row][f.gate];
        long steps = 0;
        const auto rows = vr::bestRows(netlist, th23w2.schematic.ports, spacing, 16, steps);
        CHECK(!rows.empty());
        for (const auto& row : rows) {
            std::map<std::string, int> columns;
            for (const vr::Column& c : row) ++columns[c.gate];
            for (const auto& [g, n] : columns) CHECK(n == std::max(count[0][g], count[1][g]));
        }

        // a chain in both halves keeps each device one poly column through the middle
        const auto plans = vr::candidatePlans(netlist, th23w2.schematic.ports, rails, rows, 2, spacing);
        std::set<int> chain;
        for (const vr::Finger& f : netlist.fingers)
            if (f.chain >= 0) chain.insert(f.device);
        CHECK(chain.size() == 3);
        int split = 0;
        for (const vr::Plan& p : plans) {
            bool both = false;
            for (int d : chain) {
                std::set<long> at[2];
                for (int h = 0; h < 2; ++h)
                    for (const vr::Slot& s : p.half[h].slots)
                        if (s.gate && s.device[vr::kP] == d) at[h].insert(s.position);
                if (at[0].empty() || at[1].empty()) continue;
                both = true;
                bool lined = false;
                for (long x : at[0]) lined = lined || at[1].count(x);
                CHECK(lined);
            }
            split += both;
        }
        CHECK(split > 0);
    }

    // TH23W2 ROUTED: in every plan that routes at the first cost of retarget, each net's
    // terminals are joined, and a region with no contact is its net's only region
    {
        const Source th23w2 = source(src, "th23w2");
        const vr::FingerNetlist netlist = vr::fingerNetlist(th23w2.schematic, th23w2.sizes);
        long steps = 0;
        const auto rows = vr::bestRows(netlist, th23w2.schematic.ports, spacing, 16, steps);
        const auto plans = vr::candidatePlans(netlist, th23w2.schematic.ports, rails, rows, 2, spacing);
        int routed = 0;
        for (std::size_t i = 0; i < plans.size(); ++i) {
            std::string why;
            auto r = vr::route(plans[i], {"A", "B", "C", "Z"}, "VGND", "VPWR", heights, {1.2, 2.0, true}, why);
            if (!r) continue;
            ++routed;
            const std::vector<std::string> open = openNets(plans[i], *r, rails);
            CHECK(open.empty());
            for (const std::string& net : open) std::cerr << plans[i].describe << ": net " << net << " is open\n";
            std::map<std::string, int> regions;
            for (int h = 0; h < 2; ++h)
                for (const vr::Slot& s : plans[i].half[h].slots)
                    for (int row : {vr::kN, vr::kP})
                        if (!s.gate && s.net[row]) ++regions[*s.net[row]];
            for (int h = 0; h < 2; ++h)
                for (const vr::Slot& s : plans[i].half[h].slots)
                    for (int row : {vr::kN, vr::kP})
                        if (!s.gate && s.net[row] && !s.contacted[row]) CHECK(regions[*s.net[row]] == 1);
            // the check itself: a routing without the wires of X leaves X open
            if (routed == 1) {
                vr::Routing cut = *r;
                cut.wires.erase(std::remove_if(cut.wires.begin(), cut.wires.end(), [](const vr::Wire& w) { return w.net == "X"; }),
                                cut.wires.end());
                const std::vector<std::string> left = openNets(plans[i], cut, rails);
                CHECK(std::find(left.begin(), left.end(), "X") != left.end());
            }
        }
        CHECK(routed > 0);
    }

    // THAND0: chains whose N devices have one finger and P devices two
    {
        const Source thand0 = source(src, "thand0");
        const vr::FingerNetlist netlist = vr::fingerNetlist(thand0.schematic, thand0.sizes);
        long steps = 0;
        const auto rows = vr::bestRows(netlist, thand0.schematic.ports, spacing, 4, steps);
        CHECK(rows.size() == 4);
        CHECK(!vr::candidatePlans(netlist, thand0.schematic.ports, rails, rows, 2, spacing).empty());
        const auto one = vr::candidatePlans(netlist, thand0.schematic.ports, rails, rows, 1, spacing);
        CHECK(one.size() == 4);
        for (const vr::Plan& p : one) CHECK(!p.half[0].slots.empty() && p.half[1].slots.empty());
    }

    // ONE HALF: an inverter in hd1, N in two fingers of 0.5 and P in one of 1.0, meets the VPWR
    // rail at the top edge. Nothing crosses that edge, other li1 keeps li.3 from the li1 rail
    // there, and the bar between the N fingers runs along the pad of A's gate contact, for
    // which the rows leave no room under it.
    {
        const vr::Template hd1 = vr::readTemplate(src + "/tech/templates/hd1.tmpl");
        const vr::Subckt inv = inverter("Z", "nfet_01v8", "pfet_01v8_hvt", "1.0");
        const vr::FingerNetlist netlist = vr::fingerNetlist(inv, {sized("nfet_01v8", "1.0", 2), sized("pfet_01v8_hvt", "1.0", 1)});
        long steps = 0;
        const auto rows = vr::bestRows(netlist, inv.ports, spacing, 16, steps);
        const auto plans = vr::candidatePlans(netlist, inv.ports, rails, rows, 1, spacing);
        CHECK(!plans.empty());
        std::string why;
        std::optional<vr::Routing> r;
        if (!plans.empty()) r = vr::route(plans[0], {"A", "Z"}, "VGND", "VPWR", vr::heightsOf(rules, hd1, "VPWR"), {1.2, 2.0, true}, why);
        CHECK(r.has_value());
        if (r) {
            for (const vr::GridRow& row : r->grid.rows) CHECK(row.half == 0);
            vr::Layout layout = vr::generate(plans[0], *r, "VGND", "VPWR", rules, hd1);
            try {
                vr::compact(layout, rules, hd1, false);
            } catch (const vr::CompactError& e) {
                std::cerr << e.what() << "\n";
                CHECK(false);
            }
            const vr::Shape* bar = nullptr;
            const vr::Shape* pad = nullptr;
            for (const vr::Shape& s : layout.shapes) {
                CHECK(s.half == 0 && s.y1 >= 0 && s.y2 <= 2720);
                if (s.layer == "poly") CHECK(s.y2 <= 2720 - 105);  // half of poly.2 from the row above
                if (s.layer == "li1" && s.net != "VPWR") CHECK(s.y2 <= 2635 - 170);
                if (s.label == "poly bar A") bar = &s;
                if (s.label == "poly pad A") pad = &s;
            }
            CHECK(bar && pad && bar->y2 == pad->y1);
            CHECK(layout.width == 4 * 460);
        }
    }

    // NARROWER: the narrower in both orders, fewer met1 wires among equal widths, the first among equals
    CHECK(vr::narrower({2300, 6}, {2760, 1}) && !vr::narrower({2760, 1}, {2300, 6}));
    CHECK(vr::narrower({2300, 2}, {2300, 6}) && !vr::narrower({2300, 6}, {2300, 2}));
    CHECK(!vr::narrower({2300, 2}, {2300, 2}));

    auto placed = [](std::vector<vr::Slot> slots) {
        vr::Plan plan;
        plan.half[0].slots = std::move(slots);
        for (std::size_t i = 0; i < plan.half[0].slots.size(); ++i) plan.half[0].slots[i].position = static_cast<long>(i);
        return plan;
    };
    auto sized = [](vr::Slot s, const char* n, const char* p) {
        s.width[vr::kN] = um(n);
        s.width[vr::kP] = um(p);
        return s;
    };

    // A POLY BAR joins gates of one net with only diffusion between them
    {
        const vr::Plan plan = placed({region("VGND", "VPWR", true), sized(gate("A", 0, 2), "0.42", "0.42"), region("X", "X", true),
                                      sized(gate("A", 1, 3), "0.42", "0.42"), region("VGND", "VPWR", true)});
        std::string why;
        auto r = vr::route(plan, {}, "VGND", "VPWR", heights, {}, why);
        CHECK(r.has_value());
        if (r) CHECK(r->bars.size() == 1 && r->bars[0].net == "A" && r->bars[0].left == 1 && r->bars[0].right == 3);
    }

    // ROUND A WALL: A on both sides of the X column that joins X's contacts in both rows
    {
        const vr::Plan plan =
            placed({region("VGND", "VPWR", true), sized(gate("A", 0, 3), "0.42", "0.42"), region("X", "X", true),
                    sized(gate("B", 1, 4), "0.42", "0.42"), region("Y", "Y", true), sized(gate("A", 2, 5), "0.42", "0.42"),
                    region("VGND", "VPWR", true)});
        std::string why;
        auto r = vr::route(plan, {"A"}, "VGND", "VPWR", heights, {}, why);
        CHECK(r.has_value());
        if (r) {
            bool stripe = false;
            long left = 99, right = -1;
            for (const vr::Wire& w : r->wires) {
                stripe = stripe || (w.net == "A" && w.pin && w.layer == vr::kLi1 && w.c2 > w.c1);
                if (w.net == "A") left = std::min(left, w.c1), right = std::max(right, w.c2);
            }
            CHECK(left <= 1 && right >= 5);
            CHECK(stripe);  // a pin keeps a li1 stripe over two columns
        }
    }

    // CAPACITY: a gate beside a P row as tall as the template allows takes its contact on the
    // first level; with the P row's top lowered below that level the column has none
    {
        const vr::Plan plan =
            placed({region("VGND", "VPWR", true), sized(gate("A", 0, 4), "0.42", "1.0"), region("X", "X", true),
                    sized(gate("B", 1, 5), "0.42", "0.42"), region("Y", "Y", true), sized(gate("A", 2, 6), "0.42", "0.42"),
                    region("VGND", "VPWR", true), sized(gate("X", 3, 7), "0.42", "0.42"), region("Z", "Z", true)});
        std::string why;
        auto r = vr::route(plan, {"B", "Z"}, "VGND", "VPWR", heights, {}, why);
        CHECK(r.has_value());
        int wide = 0;
        if (r)
            for (const vr::NetNode& c : r->contacts)
                if (c.column == 1) {
                    ++wide;
                    CHECK(r->grid.rows[c.row].kind == vr::RowKind::Level && r->grid.rows[c.row].level == 0);
                }
        CHECK(wide == 1);  // A's column beside the 1.0 um P row has its one contact
        vr::Heights low = heights;
        low.pTop -= 300;
        CHECK(!vr::route(plan, {"B", "Z"}, "VGND", "VPWR", low, {}, why));
        CHECK(why.find("gate column of A at slot 1 has no level for its contact") != std::string::npos);
    }

    // GROUND ON A GATE: not built
    {
        const vr::Plan plan = placed({region("X", "X", true), sized(gate("VGND", 0, 1), "0.42", "0.42"), region("VGND", "VPWR", true)});
        std::string why;
        CHECK(!vr::route(plan, {}, "VGND", "VPWR", heights, {}, why));
        CHECK(why == "gate tied to VGND (not built)");
    }

    return vrtest::finish("plan");
}
