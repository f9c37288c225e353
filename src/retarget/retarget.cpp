#include "retarget/retarget.hpp"

#include <algorithm>
#include <optional>
#include <set>
#include <iostream>
#include <map>

#include "compact/graph.hpp"
#include "io/cdl.hpp"
#include "io/error.hpp"
#include "io/gds.hpp"
#include "io/lay.hpp"
#include "io/lef.hpp"
#include "io/mag.hpp"
#include "io/rules.hpp"
#include "io/table.hpp"
#include "io/template.hpp"
#include "recognise/recognise.hpp"
#include "retarget/layout.hpp"
#include "retarget/plan.hpp"

namespace vr {

namespace {

std::string deviceClass(const std::string& model) {
    if (model.rfind("nfet_01v8_lvt", 0) == 0) return "nfetlvt";
    if (model.rfind("nfet", 0) == 0) return "nfet";
    return "pfet";
}

// the supply rails: ground and power nets of the template's met1 rail pins
std::pair<std::string, std::string> supplies(const Template& t, int& halves) {
    std::string ground, power;
    int rails = 0;
    for (const TemplateRail& r : t.rails) {
        if (r.use.empty()) continue;
        ++rails;
        (r.use == "ground" ? ground : power) = r.net;
    }
    halves = rails - 1;
    return {ground, power};
}

std::string bridgeNames(const std::set<std::pair<int, std::string>>& bridges) {
    std::string s = "met1 over the row for";
    for (const auto& [half, net] : bridges) s += std::string(" ") + net + (half == 0 ? " (bottom)" : " (top)");
    return s;
}

}  // namespace

RetargetResult retarget(const RetargetOptions& o) {
    const Rules rules = readRules(o.rules);
    const Cell source = drawTemplate(readLay(o.lay, o.templates));
    const Subckt schematic = readCdl(o.cdl);
    const SizingTable table = readTable(o.table);
    const Template t = readTemplate(o.templates + "/" + o.templateName + ".tmpl");
    int halves = 0;
    auto [ground, power] = supplies(t, halves);

    // SIZE
    std::vector<Sized> sizes;
    Subckt resized = schematic;
    resized.name = o.name;
    for (std::size_t i = 0; i < schematic.devices.size(); ++i) {
        const CdlDevice& d = schematic.devices[i];
        const TableRow& row = table.row(o.name, d.name);
        const bool p = row.model.rfind("pfet", 0) == 0;
        if (p != (d.model.rfind("pfet", 0) == 0))
            throw InputError(table.path(), row.line, "device " + d.name + ": model " + row.model + " is not a " + (p ? "nfet" : "pfet"));
        const Coord wmin = rules.value("diff/tap.2", RuleKind::Width, {"gate"}, deviceClass(row.model));
        const TemplateRow& r = t.row(p ? "p" : "n");
        const int n = fingerCount(row.w, wmin, r.y2 - r.y1, d.name, table.path(), row.line);
        if (n != row.fingers)
            throw InputError(table.path(), row.line,
                             "device " + d.name + ": the table gives " + std::to_string(row.fingers) + " finger(s), the folder " +
                                 std::to_string(n));
        Sized s;
        s.model = row.model;
        s.w = row.w;
        s.l = row.l;
        s.fingers = n;
        s.widths = fingerWidths(row.w, n);
        sizes.push_back(s);
        resized.devices[i].model = row.model;
        resized.devices[i].w = row.w;
        resized.devices[i].l = row.l;
    }

    // RECOGNISE, PLAN, ROUTE
    const Recognised rec = recognise(source, schematic);
    const std::vector<Stack> stacks = stacksOf(source, rec, schematic, sizes);
    const std::vector<Plan> plans = candidatePlans(stacks, halves);
    const std::map<std::string, int> sourceOrder = sourceTrackOrder(source);
    std::vector<std::string> pins;
    for (const LayPin& p : source.pins)
        if (p.use == "signal") pins.push_back(p.name);

    struct Candidate {
        std::int64_t width;
        int levels;
        std::size_t index;
        Layout layout;
    };
    std::vector<Candidate> ranked;
    std::string firstWhy;
    RetargetResult result;
    for (std::size_t i = 0; i < plans.size(); ++i) {
        std::string why;
        std::vector<std::pair<int, std::string>> bridgeable;
        std::optional<Routing> routing = route(plans[i], pins, ground, power, {}, sourceOrder, bridgeable, why);
        ++result.plansTried;
        // met1 only where li1 cannot reach: the fewest bridges that route and compact in x
        std::vector<std::set<std::pair<int, std::string>>> choices = {{}};
        const std::size_t k = std::min<std::size_t>(bridgeable.size(), 6);
        for (unsigned count = 1; count <= k; ++count)
            for (unsigned mask = 1; mask < (1u << k); ++mask) {
                if (static_cast<unsigned>(__builtin_popcount(mask)) != count) continue;
                std::set<std::pair<int, std::string>> chosen;
                for (std::size_t b = 0; b < k; ++b)
                    if (mask & (1u << b)) chosen.insert(bridgeable[b]);
                choices.push_back(chosen);
            }
        std::optional<Layout> layout;
        int levels = 0;
        for (const auto& chosen : choices) {
            std::vector<std::pair<int, std::string>> unused;
            std::string w;
            std::optional<Routing> r = chosen.empty() ? routing : route(plans[i], pins, ground, power, chosen, sourceOrder, unused, w);
            if (!r) {
                if (why.empty()) why = w;
                if (o.verbose && !chosen.empty()) std::cerr << plans[i].describe << " with " << bridgeNames(chosen) << ": " << w << "\n";
                continue;
            }
            Layout l = generate(plans[i], *r, pins, ground, power, rules, t);
            try {
                compact(l, rules, t, true);
            } catch (const CompactError& e) {
                if (why.empty()) why = e.what();
                if (o.verbose && !chosen.empty()) std::cerr << plans[i].describe << " with " << bridgeNames(chosen) << ": " << e.what() << "\n";
                continue;
            }
            layout = l;
            levels = r->channel[0].levels + r->channel[1].levels + static_cast<int>(chosen.size());
            break;
        }
        if (!layout) {
            if (firstWhy.empty()) firstWhy = plans[i].describe + ": " + why;
            if (o.verbose) std::cerr << plans[i].describe << ": " << why << "\n";
            continue;
        }
        if (o.verbose) std::cerr << plans[i].describe << ": " << formatNmAsUm(layout->width) << " um\n";
        ranked.push_back({layout->width, levels, i, *layout});
    }
    if (ranked.empty()) throw InputError(o.lay, 0, o.name + ": no plan routes and compacts; the first: " + firstWhy);
    std::stable_sort(ranked.begin(), ranked.end(), [](const Candidate& a, const Candidate& b) {
        return std::make_pair(a.width, a.levels) < std::make_pair(b.width, b.levels);
    });

    // COMPACT the narrowest plan that compacts in both axes
    const Layout* done = nullptr;
    std::string why;
    for (Candidate& c : ranked) {
        try {
            compact(c.layout, rules, t, false);
            done = &c.layout;
            result.plan = plans[c.index].describe;
            break;
        } catch (const CompactError& e) {
            if (why.empty()) why = plans[c.index].describe + ": " + e.what();
            if (o.verbose) std::cerr << plans[c.index].describe << ": " << e.what() << "\n";
        }
    }
    if (!done) throw CompactError(o.name + ": " + why);
    result.width = done->width;

    // WRITE
    const Cell cell = drawTemplate(toCell(*done, source, o.name, t));
    const std::string base = o.out + "/" + cell.lib;
    std::vector<std::string> header = {
        "generated by " + o.command + "; do not edit",
        o.name + ": " + source.name + " retargeted into template " + t.name + " (" + result.plan + ").",
        "Models and sizes from " + table.path() + "; the connections are those of " + o.cdl + ".",
    };
    result.files = {{base + "/gds/" + cell.name + ".gds", writeGds(cell, rules)},
                    {base + "/lef/" + cell.name + ".lef", writeLef(cell, o.command)},
                    {base + "/mag/" + cell.name + ".mag", writeMag(cell, rules)},
                    {base + "/cdl/" + cell.name + ".cdl", writeCdl(resized, header)}};
    return result;
}

}  // namespace vr
