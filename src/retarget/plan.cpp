#include "retarget/plan.hpp"

#include <algorithm>
#include <array>
#include <limits>
#include <map>
#include <numeric>
#include <set>
#include <tuple>

#include "io/error.hpp"

namespace vr {

// FOLD

std::string deviceClass(const std::string& model) {
    if (model.rfind("nfet_01v8_lvt", 0) == 0) return "nfetlvt";
    if (model.rfind("nfet", 0) == 0) return "nfet";
    return "pfet";
}

int fingerCount(Coord w, Coord wmin, Coord fmax, const std::string& device, const std::string& file, int line) {
    for (long n = 1; wmin.steps() * n <= w.steps(); ++n)
        if (w.steps() <= fmax.steps() * n) return static_cast<int>(n);
    throw InputError(file, line,
                     "device " + device + ": W " + w.um() + " has no finger count n with " + wmin.um() + " * n <= W <= " +
                         fmax.um() + " * n");
}

// FINGERS

FingerNetlist fingerNetlist(const Subckt& schematic, const std::vector<Sized>& sizes) {
    const std::vector<CdlDevice>& devices = schematic.devices;
    const int count = static_cast<int>(devices.size());
    auto isP = [&](int i) { return sizes[i].model.rfind("pfet", 0) == 0; };

    // inner nets: two diffusion ends of one type, no port, no gate
    std::set<std::string> fixed(schematic.ports.begin(), schematic.ports.end());
    for (const CdlDevice& d : devices) fixed.insert(d.gate);
    std::map<std::string, std::vector<int>> ends;
    for (int i = 0; i < count; ++i) {
        ends[devices[i].drain].push_back(i);
        ends[devices[i].source].push_back(i);
    }
    std::set<std::string> inner;
    std::vector<int> parent(count);
    std::iota(parent.begin(), parent.end(), 0);
    auto find = [&](int i) {
        while (parent[i] != i) i = parent[i] = parent[parent[i]];
        return i;
    };
    for (const auto& [net, at] : ends) {
        if (fixed.count(net) || at.size() != 2 || at[0] == at[1] || isP(at[0]) != isP(at[1])) continue;
        inner.insert(net);
        const CdlDevice& a = devices[at[0]];
        const CdlDevice& b = devices[at[1]];
        if (sizes[at[0]].fingers != sizes[at[1]].fingers)
            throw InputError(schematic.path, b.line,
                             "devices " + a.name + " and " + b.name + " of one series chain differ in finger count (" +
                                 std::to_string(sizes[at[0]].fingers) + " and " + std::to_string(sizes[at[1]].fingers) + ")");
        parent[find(at[0])] = find(at[1]);
    }

    FingerNetlist out;
    out.schematic = schematic;
    out.schematic.devices.clear();
    for (int i = 0; i < count; ++i) {
        const CdlDevice& d = devices[i];
        const Sized& s = sizes[i];
        const bool chained = s.fingers > 1 && (inner.count(d.drain) || inner.count(d.source));
        for (int f = 0; f < s.fingers; ++f) {
            const std::string tag = "_" + std::to_string(f + 1);
            Finger x;
            x.row = isP(i) ? kP : kN;
            x.device = i;
            x.gate = d.gate;
            x.net[0] = d.drain;
            x.net[1] = d.source;
            x.width = s.widths[f];
            x.length = s.l;
            x.model = s.model;
            if (chained) {
                x.chain = find(i);
                for (std::string& net : x.net)
                    if (inner.count(net)) {
                        if (ends.count(net + tag))
                            throw InputError(schematic.path, d.line, "device " + d.name + ": the finger net " + net + tag +
                                                                         " is already a net of the schematic");
                        net += tag;
                    }
                CdlDevice line = d;
                line.name += tag;
                line.w = s.widths[f];
                line.drain = x.net[0];
                line.source = x.net[1];
                out.schematic.devices.push_back(line);
            }
            out.fingers.push_back(x);
        }
        if (!chained) out.schematic.devices.push_back(d);
    }
    return out;
}

// ESTIMATE

std::int64_t halfUp(std::int64_t v) {
    const std::int64_t step = Coord::kStepNm;
    return (v / 2 + step - 1 + v % 2) / step * step;
}

std::int64_t diffusionExtension(const Rules& rules) {
    std::int64_t v = 0;
    for (const RuleRow& r : rules.rules())
        if (r.id == "poly.7" && r.kind == RuleKind::Extension) v = std::max(v, r.value.nm());
    return v;
}

std::int64_t Spacing::contacted(const std::string& model) const { return 2 * toGate.at(deviceClass(model)) + contact; }

std::int64_t Spacing::end(const std::string& model) const {
    return std::max(extension, toGate.at(deviceClass(model)) + contact + enclosure);
}

Spacing spacingOf(const Rules& rules) {
    Spacing s;
    s.contact = rules.value("licon.1", RuleKind::Size, {"licon1"}).nm();
    s.enclosure = rules.value("licon.5a", RuleKind::Enclosure, {"licon1", "diff"}).nm();
    s.extension = diffusionExtension(rules);
    s.uncontacted = rules.value("poly.2", RuleKind::Spacing, {"poly", "poly"}).nm();
    s.diffSpace = rules.value("diff/tap.3", RuleKind::Spacing, {"diff", "diff"}).nm();
    s.edge = halfUp(s.diffSpace);
    s.li1Pitch = rules.value("li.1", RuleKind::Width, {"li1"}).nm() + rules.value("li.3", RuleKind::Spacing, {"li1", "li1"}).nm();
    for (const char* cls : {"nfet", "nfetlvt", "pfet"})
        s.toGate[cls] = rules.value("licon.11", RuleKind::Spacing, {"licon1", "gate"}, cls).nm();
    return s;
}

namespace {

// The estimate's view of a finger netlist: region widths between columns.
class Model {
public:
    Model(const FingerNetlist& netlist, const std::vector<std::string>& ports, const Spacing& spacing)
        : fingers_(netlist.fingers), spacing_(spacing), fixed_(ports.begin(), ports.end()) {
        for (const Finger& f : fingers_) {
            fixed_.insert(f.gate);
            for (const std::string& net : f.net) ++ends_[net];
        }
    }

    const std::vector<Finger>& fingers() const { return fingers_; }
    const Spacing& spacing() const { return spacing_; }

    const std::string& left(const Column& c, int row) const { return fingers_[c.finger[row]].net[c.flipped[row] ? 1 : 0]; }
    const std::string& right(const Column& c, int row) const { return fingers_[c.finger[row]].net[c.flipped[row] ? 0 : 1]; }

    // a row with fingers on both sides that do not share their region
    bool breaks(const Column& a, const Column& b) const {
        for (int row : {kN, kP})
            if (a.finger[row] >= 0 && b.finger[row] >= 0 && right(a, row) != left(b, row)) return true;
        return false;
    }

    // a net whose only two diffusion ends meet in one region needs no contact there
    bool uncontacted(const std::string& net) const {
        auto it = ends_.find(net);
        return !fixed_.count(net) && it != ends_.end() && it->second == 2;
    }

    Coord length(const Column& c) const { return fingers_[c.finger[c.finger[kN] >= 0 ? kN : kP]].length; }

    // the least width between two columns, or between a column and the cell's edge (nullptr)
    std::int64_t between(const Column* a, const Column* b) const {
        const Spacing& s = spacing_;
        std::int64_t w = a && b ? s.uncontacted : 0;
        const bool broken = a && b && breaks(*a, *b);
        for (int row : {kN, kP}) {
            const int fa = a ? a->finger[row] : -1;
            const int fb = b ? b->finger[row] : -1;
            if (fa < 0 && fb < 0) continue;
            const std::string& model = fingers_[fa >= 0 ? fa : fb].model;
            if (!a || !b) w = std::max(w, s.edge + s.end(model));
            else if (fa < 0 || fb < 0) w = std::max(w, s.end(model));  // the other column's poly stays out of this row
            else if (broken) w = std::max(w, s.end(fingers_[fa].model) + s.diffSpace + s.end(fingers_[fb].model));
            else w = std::max(w, uncontacted(right(*a, row)) ? s.uncontacted : s.contacted(model));
        }
        return w;
    }

private:
    const std::vector<Finger>& fingers_;
    const Spacing& spacing_;
    std::set<std::string> fixed_;        // ports and gate nets
    std::map<std::string, int> ends_;    // diffusion ends of each net
};

// ROWS

// Rows grow a column at a time. At each length the partial rows of least
// score are kept, and of partial rows that used the same fingers and end on
// the same nets only the narrowest. The score steers the search and is no
// bound: the width so far, the least width of the columns still needed, and a
// break's cost for every trail more than one that the rest of a row needs.
class RowSearch {
public:
    RowSearch(const Model& model, std::size_t keep) : model_(model), keep_(keep) {
        const std::vector<Finger>& f = model.fingers();
        twin_.resize(f.size());
        std::map<std::tuple<int, std::string, std::string, std::string, std::int64_t, std::int64_t, std::string>, int> classes;
        for (std::size_t i = 0; i < f.size(); ++i) {
            const auto key = std::make_tuple(f[i].row, f[i].gate, std::min(f[i].net[0], f[i].net[1]),
                                             std::max(f[i].net[0], f[i].net[1]), f[i].width.nm(), f[i].length.nm(), f[i].model);
            twin_[i] = classes.emplace(key, static_cast<int>(i)).first->second;
            if (std::find(gates_.begin(), gates_.end(), f[i].gate) == gates_.end()) gates_.push_back(f[i].gate);
            gate_.push_back(static_cast<int>(std::find(gates_.begin(), gates_.end(), f[i].gate) - gates_.begin()));
            std::array<int, 2> ends{};
            for (int e = 0; e < 2; ++e) {
                auto it = std::find(netNames_.begin(), netNames_.end(), f[i].net[e]);
                ends[e] = static_cast<int>(it - netNames_.begin());
                if (it == netNames_.end()) netNames_.push_back(f[i].net[e]);
            }
            net_.push_back(ends);
            least_ = std::min(least_, f[i].length.nm());
        }
        const Spacing& s = model.spacing();
        std::int64_t end = 0, contacted = 0;
        for (const Finger& x : f) end = std::max(end, s.end(x.model)), contacted = std::max(contacted, s.contacted(x.model));
        breakCost_ = 2 * end + s.diffSpace - contacted;
    }

    std::vector<std::vector<Column>> run(long& steps) {
        const std::size_t count = model_.fingers().size();
        if (count == 0) return {};
        std::vector<State> beam = {State{std::vector<bool>(count, false), {}, 0, 0}};
        while (!beam.empty()) {
            std::map<std::string, State> next;  // by fingers used and end nets
            for (const State& s : beam) {
                if (std::all_of(s.used.begin(), s.used.end(), [](bool u) { return u; })) {
                    record(s.columns, s.width + model_.between(&s.columns.back(), nullptr));
                    continue;
                }
                for (const Column& c : successors(s)) {
                    ++steps_;
                    State t = s;
                    const Column* last = s.columns.empty() ? nullptr : &s.columns.back();
                    t.width += model_.between(last, &c) + model_.length(c).nm();
                    for (int row : {kN, kP})
                        if (c.finger[row] >= 0) t.used[c.finger[row]] = true;
                    t.columns.push_back(c);
                    t.score = t.width + rest(t);
                    const std::string key = keyOfState(t);
                    auto it = next.find(key);
                    if (it == next.end() || std::tie(t.score, t.width) < std::tie(it->second.score, it->second.width))
                        next[key] = t;
                }
            }
            beam.clear();
            for (auto& [key, t] : next) beam.push_back(std::move(t));
            std::stable_sort(beam.begin(), beam.end(), [](const State& a, const State& b) {
                return std::tie(a.score, a.width) < std::tie(b.score, b.width);
            });
            if (beam.size() > kBeam) beam.resize(kBeam);
        }
        steps = steps_;
        std::vector<std::vector<Column>> out;
        for (const Found& x : found_) out.push_back(x.columns);
        return out;
    }

private:
    static constexpr std::size_t kBeam = 64;  // partial rows kept at each length

    struct State {
        std::vector<bool> used;
        std::vector<Column> columns;
        std::int64_t width = 0;
        std::int64_t score = 0;
    };

    struct Found {
        std::int64_t width;
        std::vector<std::string> key;
        std::vector<Column> columns;
    };

    // width still to come, as the score counts it
    std::int64_t rest(const State& s) const {
        const std::vector<Finger>& f = model_.fingers();
        std::vector<int> count(2 * gates_.size(), 0);
        for (std::size_t i = 0; i < f.size(); ++i)
            if (!s.used[i]) ++count[2 * gate_[i] + f[i].row];
        std::int64_t columns = 0;
        for (std::size_t g = 0; g < gates_.size(); ++g) columns += std::max(count[2 * g], count[2 * g + 1]);
        int breaks = 0;
        const int nets = static_cast<int>(netNames_.size());
        std::vector<int> parent(nets), degree(nets), odd(nets);
        std::vector<bool> present(nets);
        for (int row : {kN, kP}) {
            // components of the row's free fingers, their odd ends, and the row's open end
            std::iota(parent.begin(), parent.end(), 0);
            std::fill(degree.begin(), degree.end(), 0);
            std::fill(odd.begin(), odd.end(), 0);
            std::fill(present.begin(), present.end(), false);
            auto find = [&](int x) {
                while (parent[x] != x) x = parent[x] = parent[parent[x]];
                return x;
            };
            bool any = false;
            for (std::size_t i = 0; i < f.size(); ++i) {
                if (s.used[i] || f[i].row != row) continue;
                any = true;
                const int a = net_[i][0], b = net_[i][1];
                present[a] = present[b] = true;
                ++degree[a];
                ++degree[b];
                parent[find(a)] = find(b);
            }
            if (!any) continue;
            bool open = false;
            if (!s.columns.empty() && s.columns.back().finger[row] >= 0) {
                const Column& c = s.columns.back();
                const int end = net_[c.finger[row]][c.flipped[row] ? 0 : 1];
                if (present[end]) ++degree[end], open = true;
            }
            for (int x = 0; x < nets; ++x)
                if (present[x]) odd[find(x)] += degree[x] % 2;
            int trails = 0;
            for (int x = 0; x < nets; ++x)
                if (present[x] && find(x) == x) trails += std::max(1, odd[x] / 2);
            breaks = std::max(breaks, trails - (!open && !s.columns.empty() ? 0 : 1));
        }
        return columns * (least_ + model_.spacing().uncontacted) + breaks * breakCost_;
    }

    std::string keyOfState(const State& s) const {
        std::string key;
        for (bool u : s.used) key += u ? '1' : '0';
        const Column& c = s.columns.back();
        for (int row : {kN, kP}) key += "|" + (c.finger[row] >= 0 ? model_.right(c, row) + ":" + model_.fingers()[c.finger[row]].model : "-");
        return key;
    }

    std::vector<std::string> keyOf(const std::vector<Column>& columns, bool reversed) const {
        std::vector<std::string> key;
        const std::vector<Finger>& f = model_.fingers();
        for (std::size_t k = 0; k < columns.size(); ++k) {
            const Column& c = columns[reversed ? columns.size() - 1 - k : k];
            std::string s = c.gate;
            for (int row : {kN, kP}) {
                if (c.finger[row] < 0) {
                    s += "|-";
                    continue;
                }
                const bool flip = c.flipped[row] != reversed;
                s += "|" + std::to_string(twin_[c.finger[row]]) + ":" + f[c.finger[row]].net[flip ? 1 : 0] + ">" +
                     f[c.finger[row]].net[flip ? 0 : 1];
            }
            key.push_back(s);
        }
        return key;
    }

    void record(const std::vector<Column>& columns, std::int64_t width) {
        std::vector<std::string> key = std::min(keyOf(columns, false), keyOf(columns, true));
        for (const Found& x : found_)
            if (x.key == key) return;
        Found x{width, key, columns};
        auto at = std::upper_bound(found_.begin(), found_.end(), x, [](const Found& a, const Found& b) {
            return std::tie(a.width, a.key) < std::tie(b.width, b.key);
        });
        found_.insert(at, x);
        if (found_.size() > keep_) found_.pop_back();
    }

    // the free fingers of a gate net in a row that start a class of identical ones; {-1} when none is free
    std::vector<int> choices(const State& s, const std::string& gate, int row) const {
        std::vector<int> out;
        std::set<int> classes;
        const std::vector<Finger>& f = model_.fingers();
        for (std::size_t i = 0; i < f.size(); ++i)
            if (!s.used[i] && f[i].row == row && f[i].gate == gate && classes.insert(twin_[i]).second)
                out.push_back(static_cast<int>(i));
        if (out.empty()) out.push_back(-1);
        return out;
    }

    // every next column: one gate net, its N and P fingers paired (apart where their L
    // differs, which one poly column cannot give), each either way round
    std::vector<Column> successors(const State& s) const {
        std::vector<Column> out;
        const std::vector<Finger>& f = model_.fingers();
        auto add = [&](const std::string& g, int n, int p) {
            for (int flips = 0; flips < 4; ++flips) {
                Column c;
                c.gate = g;
                c.finger[kN] = n;
                c.finger[kP] = p;
                c.flipped[kN] = flips & 1;
                c.flipped[kP] = flips & 2;
                if ((c.flipped[kN] && (n < 0 || f[n].net[0] == f[n].net[1])) ||
                    (c.flipped[kP] && (p < 0 || f[p].net[0] == f[p].net[1])))
                    continue;
                out.push_back(c);
            }
        };
        for (const std::string& g : gates_)
            for (int n : choices(s, g, kN))
                for (int p : choices(s, g, kP)) {
                    if (n < 0 && p < 0) continue;
                    if (n >= 0 && p >= 0 && f[n].length != f[p].length) {
                        add(g, n, -1);
                        add(g, -1, p);
                        continue;
                    }
                    add(g, n, p);
                }
        return out;
    }

    const Model& model_;
    std::size_t keep_;
    long steps_ = 0;
    std::vector<int> twin_;
    std::vector<std::string> gates_;
    std::vector<int> gate_;                 // of each finger, into gates_
    std::vector<std::string> netNames_;
    std::vector<std::array<int, 2>> net_;   // of each finger, into netNames_
    std::int64_t least_ = std::numeric_limits<std::int64_t>::max();
    std::int64_t breakCost_ = 0;
    std::vector<Found> found_;
};

}  // namespace

std::vector<std::vector<Column>> bestRows(const FingerNetlist& netlist, const std::vector<std::string>& ports,
                                          const Spacing& spacing, std::size_t keep, long& steps) {
    const Model model(netlist, ports, spacing);
    RowSearch search(model, keep);
    return search.run(steps);
}

// PLANS

namespace {

struct Placed {
    std::vector<Slot> slots;
    std::vector<long> gateSlot;        // slot of each column
    std::vector<std::int64_t> left;    // estimated x of each column's left edge, nm
    std::int64_t width = 0;
};

Slot regionOf(const Model& m, const Column* a, const Column* b) {
    Slot s;
    for (int row : {kN, kP}) {
        const bool fa = a && a->finger[row] >= 0;
        const bool fb = b && b->finger[row] >= 0;
        if (!fa && !fb) continue;
        const std::string& net = fa ? m.right(*a, row) : m.left(*b, row);
        s.net[row] = net;
        s.contacted[row] = !(fa && fb && m.uncontacted(net));
    }
    return s;
}

Placed place(const Model& m, const std::vector<Column>& columns) {
    Placed out;
    if (columns.empty()) return out;
    std::vector<Slot>& slots = out.slots;
    const Column* last = nullptr;
    std::int64_t x = 0;
    for (const Column& c : columns) {
        if (last && m.breaks(*last, c)) {
            slots.push_back(regionOf(m, last, nullptr));
            slots.push_back(regionOf(m, nullptr, &c));
        } else {
            slots.push_back(regionOf(m, last, &c));
        }
        x += m.between(last, &c);
        out.left.push_back(x);
        x += m.length(c).nm();
        Slot g;
        g.gate = true;
        g.gateNet = c.gate;
        for (int row : {kN, kP}) {
            if (c.finger[row] < 0) continue;
            const Finger& f = m.fingers()[c.finger[row]];
            g.device[row] = f.device;
            g.width[row] = f.width;
            g.model[row] = f.model;
            g.length = f.length;
        }
        out.gateSlot.push_back(static_cast<long>(slots.size()));
        slots.push_back(g);
        last = &c;
    }
    slots.push_back(regionOf(m, last, nullptr));
    out.width = x + m.between(last, nullptr);

    // strips: a row's diffusion goes on through a region between two of its gates
    for (int row : {kN, kP}) {
        int next = 0;
        for (std::size_t i = 0; i < slots.size(); ++i) {
            if (!slots[i].gate || slots[i].device[row] < 0) continue;
            const bool goesOn = i >= 2 && slots[i - 2].gate && slots[i - 2].device[row] >= 0 && slots[i - 1].net[row];
            slots[i].strip[row] = goesOn ? slots[i - 2].strip[row] : next++;
        }
        for (std::size_t i = 0; i < slots.size(); ++i) {
            if (slots[i].gate) continue;
            if (i > 0 && slots[i - 1].gate && slots[i - 1].device[row] >= 0) slots[i].strip[row] = slots[i - 1].strip[row];
            else if (i + 1 < slots.size() && slots[i + 1].device[row] >= 0) slots[i].strip[row] = slots[i + 1].strip[row];
        }
    }
    for (std::size_t i = 0; i < slots.size(); ++i) slots[i].position = static_cast<long>(i);
    return out;
}

std::vector<Column> reversed(std::vector<Column> columns) {
    std::reverse(columns.begin(), columns.end());
    for (Column& c : columns)
        for (bool& f : c.flipped) f = !f;
    return columns;
}

}  // namespace

std::vector<Plan> candidatePlans(const FingerNetlist& netlist, const std::vector<std::string>& ports,
                                 const std::vector<std::string>& rails, const std::vector<std::vector<Column>>& rows,
                                 int halves, const Spacing& spacing) {
    const Model m(netlist, ports, spacing);
    const std::set<std::string> supplies(rails.begin(), rails.end());
    std::vector<Plan> plans;
    for (std::size_t r = 0; r < rows.size(); ++r) {
        const std::vector<Column>& row = rows[r];
        if (halves == 1) {
            Plan p;
            const Placed one = place(m, row);
            p.half[0].slots = one.slots;
            p.bound = p.estimate = one.width;
            p.describe = "row " + std::to_string(r) + " in one half";
            plans.push_back(p);
            continue;
        }
        for (std::size_t k = 1; k <= row.size(); ++k)
            for (bool turn : {false, true}) {
                if (k == row.size() && turn) continue;
                const std::vector<Column> bottomColumns(row.begin(), row.begin() + static_cast<long>(k));
                std::vector<Column> topColumns(row.begin() + static_cast<long>(k), row.end());
                if (turn) topColumns = reversed(topColumns);
                const Placed bottom = place(m, bottomColumns), top = place(m, topColumns);

                // offsets that line up a gate column of one net in both halves, and none
                std::set<long> offsets = {0};
                for (std::size_t i = 0; i < bottomColumns.size(); ++i)
                    for (std::size_t j = 0; j < topColumns.size(); ++j)
                        if (bottomColumns[i].gate == topColumns[j].gate)
                            offsets.insert(bottom.gateSlot[i] - top.gateSlot[j]);
                for (long offset : offsets) {
                    // columns of one net at one position share a poly column through the middle
                    std::vector<std::pair<std::size_t, std::size_t>> shared;
                    for (std::size_t i = 0; i < bottomColumns.size(); ++i)
                        for (std::size_t j = 0; j < topColumns.size(); ++j)
                            if (bottomColumns[i].gate == topColumns[j].gate && bottom.gateSlot[i] == top.gateSlot[j] + offset)
                                shared.push_back({i, j});

                    // a chain in both halves keeps each of its devices one poly column
                    bool kept = true;
                    std::map<int, std::set<int>> chainDevices[2];  // chain -> devices, a half
                    for (int h = 0; h < 2; ++h)
                        for (const Column& c : h == 0 ? bottomColumns : topColumns)
                            for (int rw : {kN, kP})
                                if (c.finger[rw] >= 0 && m.fingers()[c.finger[rw]].chain >= 0)
                                    chainDevices[h][m.fingers()[c.finger[rw]].chain].insert(m.fingers()[c.finger[rw]].device);
                    for (const auto& [chain, below] : chainDevices[0]) {
                        if (!chainDevices[1].count(chain)) continue;
                        std::set<int> devices = below;
                        devices.insert(chainDevices[1][chain].begin(), chainDevices[1][chain].end());
                        for (int d : devices) {
                            bool lined = false;
                            for (auto [i, j] : shared)
                                for (int rw : {kN, kP}) {
                                    const int a = bottomColumns[i].finger[rw], b = topColumns[j].finger[rw];
                                    lined = lined || (a >= 0 && b >= 0 && m.fingers()[a].device == d && m.fingers()[b].device == d);
                                }
                            kept = kept && lined;
                        }
                    }
                    if (!kept) continue;

                    // the bound: both halves' widths, held together at the shared columns
                    std::int64_t bound = std::max(bottom.width, top.width);
                    if (!shared.empty()) {
                        auto [i0, j0] = shared.front();
                        std::int64_t x = std::max(bottom.left[i0], top.left[j0]);
                        for (std::size_t s = 1; s < shared.size(); ++s) {
                            auto [i, j] = shared[s];
                            auto [pi, pj] = shared[s - 1];
                            x = std::max(x + bottom.left[i] - bottom.left[pi], x + top.left[j] - top.left[pj]);
                        }
                        auto [il, jl] = shared.back();
                        bound = std::max(x + bottom.width - bottom.left[il], x + top.width - top.left[jl]);
                    }

                    // nets with terminals in both halves and no shared column
                    std::set<std::string> present[2];
                    for (int h = 0; h < 2; ++h)
                        for (const Slot& s : (h == 0 ? bottom : top).slots) {
                            if (s.gate) present[h].insert(s.gateNet);
                            for (int rw : {kN, kP})
                                if (s.net[rw] && s.contacted[rw]) present[h].insert(*s.net[rw]);
                        }
                    std::set<std::string> joined;
                    for (auto [i, j] : shared) joined.insert(bottomColumns[i].gate);
                    int crossing = 0;
                    for (const std::string& net : present[0])
                        crossing += present[1].count(net) && !joined.count(net) && !supplies.count(net);

                    Plan p;
                    p.half[0].slots = bottom.slots;
                    p.half[1].slots = top.slots;
                    for (Slot& s : p.half[1].slots) s.position += offset;
                    p.bound = bound;
                    p.estimate = bound + crossing * spacing.li1Pitch;
                    p.describe = "row " + std::to_string(r) + " cut after column " + std::to_string(k) +
                                 (turn ? ", top turned" : "") + ", top offset " + std::to_string(offset);
                    plans.push_back(p);
                }
            }
    }
    std::stable_sort(plans.begin(), plans.end(), [](const Plan& a, const Plan& b) {
        return std::tie(a.estimate, a.bound) < std::tie(b.estimate, b.bound);
    });
    return plans;
}

bool narrower(std::pair<std::int64_t, int> a, std::pair<std::int64_t, int> b) { return a < b; }

}  // namespace vr
