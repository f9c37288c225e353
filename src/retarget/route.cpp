#include "retarget/route.hpp"

#include <algorithm>
#include <limits>
#include <map>
#include <queue>
#include <set>
#include <tuple>

namespace vr {

namespace {

constexpr int kIterations = 12;   // rounds of negotiated congestion
constexpr double kLi1Step = 1.0;
constexpr double kContactRise = 0.5;  // a gate contact a level further from the N row
constexpr double kFirstPresent = 0.5, kPresentGrowth = 1.6, kHistory = 1.0;
constexpr double kInfinite = std::numeric_limits<double>::infinity();

// The highest level a gate contact may take at a gate slot, and a li1 wire
// under a P contact at a region slot, with the wires of every lower level in
// between; -1 when none fits.
class Capacity {
public:
    Capacity(const Plan& plan, int h, const Heights& d) : d_(d) {
        std::int64_t widest = 0;
        for (const Slot& s : plan.half[h].slots)
            if (s.gate && s.device[kN] >= 0) widest = std::max(widest, s.width[kN].nm());
        // the first level clears the tallest N row's contacts with a wire, and its diffusion with a gate contact
        const std::int64_t wire = d.nBottom + widest / 2 + d.contact / 2 + d.contactOverLi1 + d.li1Space + d.li1;
        const std::int64_t gate = d.nBottom + widest + d.contactToN + d.contact;
        firstTop_ = std::max(wire, gate);
    }

    // top of anything on a level, each level over the one below
    std::int64_t levelTop(int level) const { return firstTop_ + level * (d_.li1 + d_.li1Space); }

    // bottom of the li1 pad on a P contact of a row of that height
    std::int64_t padBottom(std::int64_t height) const { return d_.pTop - height / 2 - d_.contact / 2 - d_.contactOverLi1; }

    // the levels whose wires pass under the contacts of the narrowest P row
    int levels() const {
        int k = 0;
        while (levelTop(k) + d_.li1Space <= padBottom(d_.pMin)) ++k;
        return k;
    }

    // the tallest P diffusion at a slot: a gate's own and that of the regions beside it
    // (as tall as the gates beyond them), also where the gate has no P finger, or a
    // region's (as tall as its gates)
    static std::int64_t pHeight(const std::vector<Slot>& slots, std::size_t i) {
        auto p = [&](std::size_t j) { return j < slots.size() && slots[j].gate && slots[j].device[kP] >= 0; };
        std::int64_t height = 0;
        if (!slots[i].gate) {
            for (std::size_t j : {i - 1, i + 1})
                if (p(j) && slots[j].strip[kP] == slots[i].strip[kP]) height = std::max(height, slots[j].width[kP].nm());
            return height;
        }
        if (p(i)) height = slots[i].width[kP].nm();
        for (std::size_t r : {i - 1, i + 1}) {
            const std::size_t j = r == i - 1 ? i - 2 : i + 2;
            if (r < slots.size() && !slots[r].gate && slots[r].net[kP] && p(j) && slots[j].strip[kP] == slots[r].strip[kP])
                height = std::max(height, slots[j].width[kP].nm());
        }
        return height;
    }

    int contactLevels(const std::vector<Slot>& slots, std::size_t i, int levels) const {
        const std::int64_t limit = d_.pTop - pHeight(slots, i) - d_.contactToP;
        int k = -1;
        for (int level = 0; level < levels; ++level)
            if (levelTop(level) <= limit) k = level;
        return k;
    }

    int wireLevels(const std::vector<Slot>& slots, std::size_t i, int levels) const {
        const std::int64_t bottom = padBottom(pHeight(slots, i));
        int k = -1;
        for (int level = 0; level < levels; ++level)
            if (levelTop(level) + d_.li1Space <= bottom) k = level;
        return k;
    }

    // an mcon on the P contact keeps its met1 off the rail over the P row
    bool viaFits(const std::vector<Slot>& slots, std::size_t i) const {
        const std::int64_t centre = d_.pTop - pHeight(slots, i) / 2;
        return centre + d_.via / 2 + d_.viaInMet1 + d_.met1Space <= d_.railBottom;
    }

private:
    Heights d_;
    std::int64_t firstTop_ = 0;
};

class Graph {
public:
    Graph(const Plan& plan, const Heights& heights, const RouteCosts& costs) : costs_(costs) {
        for (int h = 0; h < 2; ++h) {
            levels_[h] = Capacity(plan, h, heights).levels();
            grid_.levels = std::max(grid_.levels, levels_[h]);
        }
        bool first = true;
        for (int h = 0; h < 2; ++h)
            for (const Slot& s : plan.half[h].slots) {
                grid_.left = first ? s.position : std::min(grid_.left, s.position);
                grid_.right = first ? s.position : std::max(grid_.right, s.position);
                first = false;
            }
        auto half = [&](int h) {
            std::vector<GridRow> rows = {{h, RowKind::N, 0}};
            for (int k = 0; k < levels_[h]; ++k) rows.push_back({h, RowKind::Level, k});
            rows.push_back({h, RowKind::P, 0});
            return rows;
        };
        grid_.rows = half(0);
        if (!heights.oneHalf) {
            grid_.rows.push_back({2, RowKind::Middle, 0});
            std::vector<GridRow> top = half(1);
            grid_.rows.insert(grid_.rows.end(), top.rbegin(), top.rend());
        }
        rows_ = static_cast<int>(grid_.rows.size());
        const std::size_t n = static_cast<std::size_t>(grid_.right - grid_.left + 1) * rows_ * 2;
        owner_.assign(n, -1);
        blocked_.assign(n, false);

        // what the rows allow: li1 under the N row only on a pad, met1 over the P row
        // only on a pad, no met1 under the middle rail
        for (long c = grid_.left; c <= grid_.right; ++c)
            for (int r = 0; r < rows_; ++r) {
                const GridRow& row = grid_.rows[r];
                if (row.kind == RowKind::N) blocked_[id(c, r, kLi1)] = true;
                if (row.kind == RowKind::P || row.kind == RowKind::Middle) blocked_[id(c, r, kMet1)] = true;
            }
        // pads
        for (int h = 0; h < 2; ++h)
            for (const Slot& s : plan.half[h].slots) {
                if (s.gate) continue;
                for (int rowType : {kN, kP}) {
                    if (!s.net[rowType] || !s.contacted[rowType]) continue;
                    const std::string& net = *s.net[rowType];
                    const int r = rowOf(h, rowType == kN ? RowKind::N : RowKind::P, 0);
                    const std::size_t li = id(s.position, r, kLi1);
                    blocked_[li] = false;
                    owner_[li] = netId(net);
                    if (rowType == kP) {
                        blocked_[id(s.position, r, kMet1)] = false;
                        owner_[id(s.position, r, kMet1)] = netId(net);
                    }
                }
            }
        // a P contact keeps the levels over what fits under it for its own net
        for (int h = 0; h < 2; ++h) {
            const Capacity capacity(plan, h, heights);
            const std::vector<Slot>& slots = plan.half[h].slots;
            for (std::size_t i = 0; i < slots.size(); ++i) {
                const Slot& s = slots[i];
                if (s.gate) {
                    contactLevels_[{h, s.position}] = capacity.contactLevels(slots, i, levels_[h]);
                    continue;
                }
                if (!s.net[kP] || !s.contacted[kP]) continue;
                if (!capacity.viaFits(slots, i)) blocked_[id(s.position, rowOf(h, RowKind::P, 0), kMet1)] = true;
                for (int k = capacity.wireLevels(slots, i, levels_[h]) + 1; k < levels_[h]; ++k) {
                    const std::size_t v = id(s.position, rowOf(h, RowKind::Level, k), kLi1);
                    owner_[v] = netId(*s.net[kP]);
                }
            }
        }
    }

    // the highest level of a gate contact at a gate slot
    int contactLevels(int half, long position) const {
        auto it = contactLevels_.find({half, position});
        return it == contactLevels_.end() ? -1 : it->second;
    }

    const Grid& grid() const { return grid_; }
    const RouteCosts& costs() const { return costs_; }
    int rows() const { return rows_; }
    std::size_t size() const { return owner_.size(); }

    std::size_t id(long c, int r, int layer) const {
        return (static_cast<std::size_t>(c - grid_.left) * rows_ + r) * 2 + layer;
    }
    long column(std::size_t v) const { return grid_.left + static_cast<long>(v / 2 / rows_); }
    int row(std::size_t v) const { return static_cast<int>(v / 2 % rows_); }
    int layer(std::size_t v) const { return static_cast<int>(v % 2); }

    int rowOf(int half, RowKind kind, int level) const {
        for (int r = 0; r < rows_; ++r)
            if (grid_.rows[r].half == half && grid_.rows[r].kind == kind && grid_.rows[r].level == level) return r;
        return -1;
    }

    // usable by `net` at all
    bool open(std::size_t v, int net) const {
        if (blocked_[v]) return false;
        return owner_[v] < 0 || owner_[v] == net;  // the supplies are never routed, so their pads stay shut
    }

    // a number for each net, pads and routes alike
    int netId(const std::string& net) const { return ids_.emplace(net, static_cast<int>(ids_.size())).first->second; }

    // neighbours with the cost of the step
    template <typename F>
    void neighbours(std::size_t v, F&& f) const {
        const long c = column(v);
        const int r = row(v), l = layer(v);
        const GridRow& row = grid_.rows[r];
        const bool along = (row.kind == RowKind::Level) || (row.kind == RowKind::Middle && l == kLi1) ||
                           (row.kind == RowKind::N && l == kMet1);
        const double step = l == kLi1 ? kLi1Step : costs_.met1Step;
        if (along) {
            if (c > grid_.left) f(id(c - 1, r, l), step);
            if (c < grid_.right) f(id(c + 1, r, l), step);
        }
        for (int d : {-1, 1}) {
            const int q = r + d;
            if (q < 0 || q >= rows_) continue;
            f(id(c, q, l), step);
        }
        if (row.kind != RowKind::Middle) f(id(c, r, 1 - l), costs_.via);
    }

private:
    RouteCosts costs_;
    int levels_[2] = {0, 0};  // channel levels of each half
    Grid grid_;
    int rows_ = 0;
    std::vector<int> owner_;  // the net of a pad, -1 when free
    mutable std::map<std::string, int> ids_;
    std::vector<bool> blocked_;
    std::map<std::pair<int, long>, int> contactLevels_;
};

struct NetPlan {
    std::string net;
    bool pin = false;
    std::vector<std::vector<std::size_t>> groups;  // nodes any one of which joins a terminal
    std::set<std::size_t> gateNodes;               // nodes of gate groups: a contact where used
    long span = 0;
};

struct NetRoute {
    std::set<std::size_t> nodes;
    std::set<std::pair<std::size_t, std::size_t>> edges;
    std::set<std::size_t> contacts;
    bool stripe = false;
    std::pair<std::size_t, std::size_t> stripeEdge;
};

class Router {
public:
    Router(const Graph& g, std::vector<NetPlan> nets) : g_(g), nets_(std::move(nets)) {
        use_.assign(g.size(), 0);
        history_.assign(g.size(), 0.0);
        routes_.resize(nets_.size());
    }

    bool run(std::string& why) {
        double present = kFirstPresent;
        for (int it = 0; it < kIterations; ++it) {
            for (std::size_t i = 0; i < nets_.size(); ++i) {
                for (std::size_t v : routes_[i].nodes) --use_[v];
                routes_[i] = NetRoute();
                if (!routeNet(i, present, why)) return false;
                for (std::size_t v : routes_[i].nodes) ++use_[v];
            }
            std::set<std::string> shared;
            for (std::size_t v = 0; v < use_.size(); ++v)
                if (use_[v] > 1) {
                    history_[v] += kHistory;
                    for (std::size_t i = 0; i < nets_.size(); ++i)
                        if (routes_[i].nodes.count(v)) shared.insert(nets_[i].net);
                }
            if (shared.empty()) {
                why.clear();
                return true;
            }
            why = "nets";
            for (const std::string& s : shared) why += " " + s;
            why += " still share grid nodes after " + std::to_string(it + 1) + " rounds";
            present *= kPresentGrowth;
        }
        return false;
    }

    const NetRoute& route(std::size_t i) const { return routes_[i]; }

private:
    double cost(std::size_t v, double present) const {
        const int others = use_[v];
        return history_[v] + present * others;
    }

    // cheapest paths from the tree; with `targets` (a target's extra cost, infinite elsewhere)
    // only until no target can come cheaper
    void grow(std::size_t i, const std::set<std::size_t>& tree, double present, std::vector<double>& dist,
              std::vector<std::size_t>& from, const std::vector<double>* targets = nullptr) const {
        const int net = g_.netId(nets_[i].net);
        dist.assign(g_.size(), kInfinite);
        from.assign(g_.size(), g_.size());
        using Item = std::pair<double, std::size_t>;
        std::priority_queue<Item, std::vector<Item>, std::greater<Item>> queue;
        for (std::size_t v : tree) {
            dist[v] = 0;
            queue.push({0, v});
        }
        double best = kInfinite;
        if (targets)
            for (std::size_t v : tree) best = std::min(best, (*targets)[v]);
        while (!queue.empty()) {
            auto [d, v] = queue.top();
            queue.pop();
            if (d > dist[v]) continue;
            if (d >= best) break;
            g_.neighbours(v, [&](std::size_t u, double step) {
                if (!g_.open(u, net)) return;
                const double nd = d + step + cost(u, present);
                if (nd < dist[u]) {
                    dist[u] = nd;
                    from[u] = v;
                    queue.push({nd, u});
                    if (targets) best = std::min(best, nd + (*targets)[u]);
                }
            });
        }
    }

    // the path to `end`; returns the tree node it leaves from
    std::size_t addPath(std::size_t i, std::size_t end, const std::vector<std::size_t>& from, std::set<std::size_t>& tree) {
        NetRoute& r = routes_[i];
        std::size_t v = end;
        r.nodes.insert(v);
        tree.insert(v);
        while (from[v] != g_.size()) {
            const std::size_t u = from[v];
            r.edges.insert({std::min(u, v), std::max(u, v)});
            r.nodes.insert(u);
            tree.insert(u);
            v = u;
        }
        return v;
    }

    bool routeNet(std::size_t i, double present, std::string& why) {
        const NetPlan& n = nets_[i];
        NetRoute& r = routes_[i];
        std::set<std::size_t> tree;
        std::vector<bool> joined(n.groups.size(), false);
        // one contact a gate group: the node where a path first meets it or leaves it
        const std::size_t none = g_.size();
        std::vector<std::size_t> contact(n.groups.size(), none);
        std::map<std::size_t, std::size_t> groupOf;
        for (std::size_t k = 0; k < n.groups.size(); ++k)
            for (std::size_t v : n.groups[k])
                if (n.gateNodes.count(v)) groupOf[v] = k;
        const bool one = g_.costs().oneContact;
        auto setContact = [&](std::size_t k, std::size_t v) {
            r.contacts.insert(v);
            if (!one) return;
            contact[k] = v;
            for (std::size_t u : n.groups[k])
                if (u != v && !r.nodes.count(u)) tree.erase(u);
        };
        auto join = [&](std::size_t k) {
            joined[k] = true;
            for (std::size_t v : n.groups[k])
                if (g_.open(v, g_.netId(n.net)) && (contact[k] == none || contact[k] == v)) tree.insert(v);
        };
        // start from a group of one node (a pad, or a gate column with one level for its
        // contact), else from every level of a gate's column
        auto isGate = [&](std::size_t k) { return n.gateNodes.count(n.groups[k][0]) > 0; };
        std::size_t start = 0;
        for (std::size_t k = 0; k < n.groups.size(); ++k)
            if (n.groups[k].size() == 1) {
                start = k;
                break;
            }
        join(start);
        if (n.groups[start].size() == 1) r.nodes.insert(n.groups[start][0]);
        std::vector<double> dist;
        std::vector<std::size_t> from;
        // a node's cost as a target: a gate contact's level, nothing for a pad
        auto rise = [&](std::size_t v) { return n.gateNodes.count(v) ? kContactRise * g_.grid().rows[g_.row(v)].level : 0.0; };
        std::vector<double> targets(g_.size(), kInfinite);
        for (std::size_t k = 0; k < n.groups.size(); ++k)
            if (!joined[k])
                for (std::size_t v : n.groups[k]) targets[v] = rise(v);
        for (std::size_t done = 1; done < n.groups.size(); ++done) {
            grow(i, tree, present, dist, from, &targets);
            double best = kInfinite;
            std::size_t bestNode = 0, bestGroup = 0;
            for (std::size_t k = 0; k < n.groups.size(); ++k) {
                if (joined[k]) continue;
                for (std::size_t v : n.groups[k]) {
                    const double d = dist[v] + rise(v);
                    if (d < best) best = d, bestNode = v, bestGroup = k;
                }
            }
            if (best == kInfinite) {
                why = "net " + n.net + " cannot reach all its terminals";
                return false;
            }
            const std::size_t left = addPath(i, bestNode, from, tree);
            auto leftGroup = groupOf.find(left);
            if (leftGroup != groupOf.end() && (contact[leftGroup->second] == none || !one)) setContact(leftGroup->second, left);
            if (n.gateNodes.count(bestNode)) setContact(bestGroup, bestNode);
            join(bestGroup);
            for (std::size_t v : n.groups[bestGroup]) targets[v] = kInfinite;
        }
        // a pin on one gate column still gets its contact, on the lowest level
        if (n.groups.size() == 1 && isGate(0)) setContact(0, n.groups[0][0]), r.nodes.insert(n.groups[0][0]);
        if (n.pin && !stripe(i, tree, present, dist, from, why)) return false;
        return true;
    }

    // a li1 step along a channel level for the pin's stripe
    bool stripe(std::size_t i, std::set<std::size_t>& tree, double present, std::vector<double>& dist,
                std::vector<std::size_t>& from, std::string& why) {
        NetRoute& r = routes_[i];
        const std::string& net = nets_[i].net;
        auto onLevel = [&](std::size_t v) {
            return g_.layer(v) == kLi1 && g_.grid().rows[g_.row(v)].kind == RowKind::Level;
        };
        for (const auto& [a, b] : r.edges)
            if (onLevel(a) && onLevel(b) && g_.row(a) == g_.row(b)) {
                r.stripe = true;
                r.stripeEdge = {a, b};
                return true;
            }
        std::set<std::size_t> sources;
        for (std::size_t v : r.nodes) sources.insert(v);
        if (sources.empty()) sources = tree;
        grow(i, sources, present, dist, from);
        double best = kInfinite;
        std::size_t end = 0, next = 0;
        for (std::size_t v = 0; v < g_.size(); ++v) {
            if (dist[v] == kInfinite || !onLevel(v)) continue;
            const long c = g_.column(v);
            for (long d : {-1L, 1L}) {
                if (c + d < g_.grid().left || c + d > g_.grid().right) continue;
                const std::size_t u = g_.id(c + d, g_.row(v), kLi1);
                if (!g_.open(u, g_.netId(net))) continue;
                const double total = dist[v] + kLi1Step + cost(u, present);
                if (total < best) best = total, end = v, next = u;
            }
        }
        if (best == kInfinite) {
            why = "pin " + net + " has no room for its li1 stripe";
            return false;
        }
        if (!r.nodes.count(end)) addPath(i, end, from, tree);
        r.edges.insert({std::min(end, next), std::max(end, next)});
        r.nodes.insert(next);
        r.stripe = true;
        r.stripeEdge = {std::min(end, next), std::max(end, next)};
        return true;
    }

    const Graph& g_;
    std::vector<NetPlan> nets_;
    std::vector<int> use_;
    std::vector<double> history_;
    std::vector<NetRoute> routes_;
};

}  // namespace

Heights heightsOf(const Rules& rules, const Template& t, const std::string& power) {
    Heights d;
    d.nBottom = t.row("n").y1.nm();
    d.pTop = t.row("p").y2.nm();
    d.pMin = rules.value("diff/tap.2", RuleKind::Width, {"gate"}, "pfet").nm();
    d.li1 = rules.value("li.1", RuleKind::Width, {"li1"}).nm();
    d.li1Space = rules.value("li.3", RuleKind::Spacing, {"li1", "li1"}).nm();
    d.contact = rules.value("licon.1", RuleKind::Size, {"licon1"}).nm();
    d.contactOverLi1 = rules.value("li.5", RuleKind::Enclosure1, {"licon1", "li1"}).nm();
    d.contactToN = rules.value("licon.14", RuleKind::Spacing, {"licon1", "diff"}).nm();
    d.contactToP = rules.value("licon.9+psdm.5a", RuleKind::Spacing, {"licon1", "diff"}).nm();
    d.via = rules.value("mcon.1", RuleKind::Size, {"mcon"}).nm();
    d.viaInMet1 = rules.value("met1.4", RuleKind::Enclosure, {"mcon", "met1"}).nm();
    d.met1Space = rules.value("met1.2", RuleKind::Spacing, {"met1", "met1"}).nm();
    d.railBottom = t.siteHeight.nm();
    for (const TemplateRail& rail : t.rails) {
        if (rail.layer == "met1" && rail.net == power) d.railBottom = std::min(d.railBottom, rail.y1.nm());
        if (rail.use == "power") d.oneHalf = rail.y1.nm() + rail.y2.nm() == 2 * t.siteHeight.nm();
    }
    return d;
}

std::optional<Routing> route(const Plan& plan, const std::vector<std::string>& pins, const std::string& ground,
                             const std::string& power, const Heights& heights, const RouteCosts& costs, std::string& why) {
    Routing out;
    // TERMINALS
    for (int h = 0; h < 2; ++h)
        for (const Slot& s : plan.half[h].slots) {
            if (s.gate && (s.gateNet == ground || s.gateNet == power)) {
                why = "gate tied to " + s.gateNet + " (not built)";
                return std::nullopt;
            }
            if (s.gate) continue;
            for (int row : {kN, kP}) {
                if (!s.net[row] || !s.contacted[row]) continue;
                const std::string& net = *s.net[row];
                if ((net == ground && row != kN) || (net == power && row != kP)) {
                    why = net + " on the wrong row";
                    return std::nullopt;
                }
            }
        }
    const Graph g(plan, heights, costs);
    out.grid = g.grid();

    // gate columns: one group each, joined by poly bars between fingers and
    // by one poly column through the middle where both halves have it
    struct Column {
        std::string net;
        int half;
        long position;
    };
    std::vector<Column> columns;
    for (int h = 0; h < 2; ++h)
        for (const Slot& s : plan.half[h].slots)
            if (s.gate) columns.push_back({s.gateNet, h, s.position});
    std::vector<int> parent(columns.size());
    for (std::size_t i = 0; i < parent.size(); ++i) parent[i] = static_cast<int>(i);
    auto find = [&](int i) {
        while (parent[i] != i) i = parent[i] = parent[parent[i]];
        return i;
    };
    for (int h = 0; h < 2; ++h) {
        const std::vector<Slot>& slots = plan.half[h].slots;
        for (std::size_t i = 0; i + 2 < slots.size(); ++i) {
            const Slot& a = slots[i];
            const Slot& b = slots[i + 2];
            if (a.gate && b.gate && a.gateNet == b.gateNet) out.bars.push_back({h, a.gateNet, a.position, b.position});
        }
    }
    for (std::size_t i = 0; i < columns.size(); ++i)
        for (std::size_t j = i + 1; j < columns.size(); ++j) {
            const Column& a = columns[i];
            const Column& b = columns[j];
            if (a.net != b.net) continue;
            bool joined = a.half != b.half && a.position == b.position;
            if (joined) out.sharedColumns.push_back(a.net);
            for (const PolyBar& bar : out.bars)
                joined = joined || (bar.half == a.half && a.half == b.half && bar.net == a.net &&
                                     std::minmax(a.position, b.position) == std::minmax(bar.left, bar.right));
            if (joined) parent[find(static_cast<int>(i))] = find(static_cast<int>(j));
        }

    std::map<std::string, NetPlan> byNet;
    std::map<int, std::vector<std::size_t>> gateGroups;
    for (std::size_t i = 0; i < columns.size(); ++i) {
        const Column& c = columns[i];
        auto& group = gateGroups[find(static_cast<int>(i))];
        for (int k = 0; k <= g.contactLevels(c.half, c.position); ++k)
            group.push_back(g.id(c.position, g.rowOf(c.half, RowKind::Level, k), kLi1));
    }
    for (auto& [root, nodes] : gateGroups) {
        if (nodes.empty()) {
            why = "gate column of " + columns[root].net + " at slot " + std::to_string(columns[root].position) +
                  " has no level for its contact under the P row beside it";
            return std::nullopt;
        }
        NetPlan& n = byNet[columns[root].net];
        n.net = columns[root].net;
        std::sort(nodes.begin(), nodes.end(), [&](std::size_t a, std::size_t b) {
            return g.grid().rows[g.row(a)].level < g.grid().rows[g.row(b)].level;
        });
        n.groups.push_back(nodes);
        n.gateNodes.insert(nodes.begin(), nodes.end());
    }
    for (int h = 0; h < 2; ++h)
        for (const Slot& s : plan.half[h].slots) {
            if (s.gate) continue;
            for (int row : {kN, kP}) {
                if (!s.net[row] || !s.contacted[row]) continue;
                const std::string& net = *s.net[row];
                if (net == ground || net == power) continue;
                NetPlan& n = byNet[net];
                n.net = net;
                n.groups.push_back({g.id(s.position, g.rowOf(h, row == kN ? RowKind::N : RowKind::P, 0), kLi1)});
            }
        }
    std::vector<NetPlan> nets;
    std::set<std::string> pinSet(pins.begin(), pins.end());
    for (auto& [name, n] : byNet) {
        n.pin = pinSet.count(name) > 0;
        if (n.groups.size() < 2 && !n.pin) continue;
        long lo = g.grid().right, hi = g.grid().left;
        for (const auto& group : n.groups)
            for (std::size_t v : group) lo = std::min(lo, g.column(v)), hi = std::max(hi, g.column(v));
        n.span = hi - lo;
        nets.push_back(n);
    }
    // the nets of most terminals and the longest first
    std::stable_sort(nets.begin(), nets.end(), [](const NetPlan& a, const NetPlan& b) {
        return std::make_pair(a.groups.size(), a.span) > std::make_pair(b.groups.size(), b.span);
    });

    // ROUTE
    Router router(g, nets);
    if (!router.run(why)) return std::nullopt;

    // WIRES: runs of steps along one row or one column on one layer
    for (std::size_t i = 0; i < nets.size(); ++i) {
        const NetRoute& r = router.route(i);
        const std::string& net = nets[i].net;
        std::map<std::tuple<int, int, long>, std::vector<long>> runs;  // (layer, horizontal, row or column) -> starts
        for (const auto& [a, b] : r.edges) {
            if (g.layer(a) != g.layer(b)) {
                out.vias.push_back({net, g.column(a), g.row(a)});
                continue;
            }
            if (g.row(a) == g.row(b)) runs[{g.layer(a), 1, g.row(a)}].push_back(std::min(g.column(a), g.column(b)));
            else runs[{g.layer(a), 0, g.column(a)}].push_back(std::min(g.row(a), g.row(b)));
        }
        for (auto& [key, starts] : runs) {
            std::sort(starts.begin(), starts.end());
            const auto [layer, horizontal, line] = key;
            for (std::size_t k = 0; k < starts.size();) {
                std::size_t e = k;
                while (e + 1 < starts.size() && starts[e + 1] == starts[e] + 1) ++e;
                Wire w;
                w.net = net;
                w.layer = layer;
                if (horizontal) {
                    w.r1 = w.r2 = static_cast<int>(line);
                    w.c1 = starts[k];
                    w.c2 = starts[e] + 1;
                } else {
                    w.c1 = w.c2 = line;
                    w.r1 = static_cast<int>(starts[k]);
                    w.r2 = static_cast<int>(starts[e]) + 1;
                }
                if (r.stripe && horizontal && layer == kLi1 && w.r1 == g.row(r.stripeEdge.first) &&
                    w.c1 <= g.column(r.stripeEdge.first) && g.column(r.stripeEdge.second) <= w.c2)
                    w.pin = true;
                out.wires.push_back(w);
                k = e + 1;
            }
        }
        for (std::size_t v : r.contacts) out.contacts.push_back({net, g.column(v), g.row(v)});
    }
    return out;
}

}  // namespace vr
