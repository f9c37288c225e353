#include <algorithm>

#include "check.hpp"
#include "io/rules.hpp"
#include "io/template.hpp"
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

// a two-high chain (A then B) in both rows, from the supplies to Y
vr::Chain chain(int nFingers, int pFingers) {
    vr::Chain c;
    c.start = region("VGND", "VPWR", true);
    c.end = region("Y", "Y", true);
    c.inner = {gate("A", 0, 2), region("n1", "p1", false), gate("B", 1, 3)};
    c.fingers[vr::kN] = nFingers;
    c.fingers[vr::kP] = pFingers;
    c.widths[0] = c.widths[1] = vr::fingerWidths(um("0.42") + um("0.42"), 1);
    if (nFingers == 2) c.widths[0] = c.widths[1] = vr::fingerWidths(um("0.905"), 2);
    c.widths[2] = c.widths[3] = vr::fingerWidths(um("1.005"), pFingers);
    c.innerNets[vr::kN] = {"n1"};
    c.innerNets[vr::kP] = {"p1"};
    return c;
}

std::string nets(const std::vector<vr::Slot>& slots, int row) {
    std::string s;
    for (const vr::Slot& x : slots) s += " " + (x.gate ? (x.device[row] >= 0 ? x.gateNet : "-") : x.net[row].value_or("-"));
    return s.substr(1);
}

}  // namespace

int main(int argc, char** argv) {
    const std::string src = vrtest::sourceDir(argc, argv);
    const vr::Heights heights =
        vr::heightsOf(vr::readRules(src + "/tech/sky130A.rules"), vr::readTemplate(src + "/tech/templates/dh1.tmpl"), "VPWR");

    // FOLDED CHAIN: every other finger mirrored, the fingers share their end regions
    const vr::Chain c = chain(2, 2);
    const std::vector<vr::Slot> both = vr::foldedSlots(c, 0, 2);
    CHECK(nets(both, vr::kN) == "VGND A n1 B Y B n1 A VGND");
    CHECK(nets(both, vr::kP) == "VPWR A p1 B Y B p1 A VPWR");
    // fingers add up to the table's W, each on the grid (0.905 = 0.455 + 0.450)
    CHECK(both[1].width[vr::kN].um() == "0.455" && both[7].width[vr::kN].um() == "0.450");
    CHECK(both[1].width[vr::kP].um() == "0.505" && both[7].width[vr::kP].um() == "0.500");

    // a row with fewer fingers ends its diffusion after them
    const std::vector<vr::Slot> pOnly = vr::foldedSlots(chain(1, 2), 0, 2);
    CHECK(nets(pOnly, vr::kN) == "VGND A n1 B Y - - - -");
    CHECK(nets(pOnly, vr::kP) == "VPWR A p1 B Y B p1 A VPWR");

    // SPLIT ACROSS THE HALVES: the gates of both halves are one poly column each
    vr::Stack stack;
    stack.slots = both;
    stack.chain = c;
    const std::vector<vr::Plan> plans = vr::candidatePlans({stack}, 2);
    const vr::Plan* split = nullptr;
    for (const vr::Plan& p : plans)
        if (p.splitsChain && !split) split = &p;
    CHECK(split != nullptr);
    if (split) {
        CHECK(nets(split->half[0].slots, vr::kP) == "VPWR A p1 B Y");
        CHECK(nets(split->half[1].slots, vr::kP) == "VPWR A p1 B Y");
        CHECK(split->half[0].slots[1].width[vr::kP].um() == "0.505");  // finger 1 below
        CHECK(split->half[1].slots[1].width[vr::kP].um() == "0.500");  // finger 2 above
        CHECK(split->half[0].slots[1].position == split->half[1].slots[1].position);
        std::string why;
        auto routing = vr::route(*split, {"A", "B", "Y"}, "VGND", "VPWR", heights, {}, why);
        CHECK(routing.has_value());
        if (routing) {
            std::vector<std::string> shared = routing->sharedColumns;
            std::sort(shared.begin(), shared.end());
            CHECK((shared == std::vector<std::string>{"A", "B"}));
            // Y joins its halves on li1 under the middle rail
            bool middle = false;
            for (const vr::Wire& w : routing->wires)
                for (int r = w.r1; r <= w.r2; ++r)
                    middle = middle || (w.net == "Y" && routing->grid.rows[r].kind == vr::RowKind::Middle);
            CHECK(middle);
        }
    }
    // with another piece beside it, a split chain still has its fingers one above the other
    {
        vr::Stack other;
        other.slots = {region("VGND", "VPWR", true), gate("C", 4, 5), region("Y", "Y", true)};
        int splits = 0;
        for (const vr::Plan& p : vr::candidatePlans({other, stack}, 2)) {
            if (!p.splitsChain) continue;
            ++splits;
            std::vector<long> at[2];
            for (int h = 0; h < 2; ++h)
                for (const vr::Slot& x : p.half[h].slots)
                    if (x.gate && x.gateNet != "C") at[h].push_back(x.position);
            CHECK(at[0] == at[1] && at[0].size() == 2);
        }
        CHECK(splits >= 2);  // the other piece below the chain's first finger or above its second
    }
    // the same chain kept whole in one half is a candidate too
    bool whole = false;
    for (const vr::Plan& p : plans)
        whole = whole || (p.half[1].slots.empty() && nets(p.half[0].slots, vr::kP) == "VPWR A p1 B Y B p1 A VPWR");
    CHECK(whole);

    // SCHEMATIC: a folded chain is that many parallel chains, lone devices stay whole
    {
        vr::Subckt sch;
        sch.name = "vrtest__nand2_1";
        auto dev = [](const std::string& name, const std::string& d, const std::string& g, const std::string& s,
                      const std::string& model, const std::string& w) {
            vr::CdlDevice x;
            x.name = name, x.drain = d, x.gate = g, x.source = s, x.body = "B", x.model = model;
            x.w = um(w), x.l = um("0.15");
            return x;
        };
        sch.devices = {dev("MNA", "n1", "A", "VGND", "nfet_01v8_lvt", "0.84"), dev("MNB", "Y", "B", "n1", "nfet_01v8_lvt", "0.84"),
                       dev("MPA", "p1", "A", "VPWR", "pfet_01v8", "1.005"), dev("MPB", "Y", "B", "p1", "pfet_01v8", "1.005")};
        vr::Stack folded;
        folded.chain = chain(1, 2);
        const vr::Subckt out = vr::withChainFingers(sch, {folded});
        std::vector<std::string> lines;
        for (const vr::CdlDevice& d : out.devices) lines.push_back(d.name + " " + d.drain + " " + d.source + " " + d.w.um());
        CHECK((lines == std::vector<std::string>{"MNA n1 VGND 0.840", "MNB Y n1 0.840", "MPA_1 p1_1 VPWR 0.505",
                                                 "MPA_2 p1_2 VPWR 0.500", "MPB_1 Y p1_1 0.505", "MPB_2 Y p1_2 0.500"}));
    }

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

    // ONE FINGER: nothing to split
    vr::Stack plain;
    plain.slots = vr::foldedSlots(chain(1, 1), 0, 1);
    for (const vr::Plan& p : vr::candidatePlans({plain}, 2)) CHECK(p.describe.find("split") == std::string::npos);
    return vrtest::finish("plan");
}
