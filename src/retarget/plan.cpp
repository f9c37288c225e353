#include "retarget/plan.hpp"

#include <algorithm>
#include <map>
#include <tuple>
#include <set>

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

// STACKS

namespace {

std::string place(const Box& b) {
    return "(" + formatNmAsUm((b.x1.nm() + b.x2.nm()) / 2) + ", " + formatNmAsUm((b.y1.nm() + b.y2.nm()) / 2) + ")";
}

bool overlapX(const Box& a, const Box& b) { return a.x1 < b.x2 && b.x1 < a.x2; }

}  // namespace

std::vector<Slot> foldedSlots(const Chain& chain, int from, int to) {
    auto keepRows = [&](Slot s, int finger) {
        for (int row : {kN, kP}) {
            if (finger < chain.fingers[row]) continue;
            s.net[row].reset();
            s.contacted[row] = false;
            s.device[row] = -1;
        }
        return s;
    };
    std::vector<Slot> slots = {keepRows(chain.start, from)};
    for (int f = from; f < to; ++f) {
        const bool mirrored = (f - from) % 2 == 1;
        std::vector<Slot> run = chain.inner;
        if (mirrored) std::reverse(run.begin(), run.end());
        for (Slot s : run) {
            if (s.gate)
                for (int row : {kN, kP})
                    if (s.device[row] >= 0) s.width[row] = chain.widths.at(s.device[row])[f];
            slots.push_back(keepRows(s, f));
        }
        slots.push_back(keepRows(mirrored ? chain.start : chain.end, f));
    }
    return slots;
}

std::vector<Stack> stacksOf(const Cell& source, const Recognised& rec, const Subckt& schematic,
                            const std::vector<Sized>& sizes) {
    auto fail = [&](const Box& b, const std::string& what) {
        throw InputError(source.path, 0, source.name + ": strip at " + place(b) + ": " + what);
    };
    std::vector<int> nStrips, pStrips;
    for (std::size_t i = 0; i < rec.strips.size(); ++i)
        (rec.strips[i].type == DeviceType::N ? nStrips : pStrips).push_back(static_cast<int>(i));
    std::set<int> pairedP;
    std::vector<Stack> stacks;
    for (int ni : nStrips) {
        const Strip& ns = rec.strips[ni];
        int match = -1;
        for (int pi : pStrips) {
            const Strip& ps = rec.strips[pi];
            if (ps.gates.size() != ns.gates.size() || pairedP.count(pi)) continue;
            bool same = true;
            for (std::size_t g = 0; g < ns.gates.size() && same; ++g) {
                const Gate& a = rec.gates[ns.gates[g]];
                const Gate& b = rec.gates[ps.gates[g]];
                same = a.net == b.net && overlapX(a.box, b.box);
            }
            if (same) {
                match = pi;
                break;
            }
        }
        if (match < 0) fail(ns.box, "no P strip shares its poly columns (unpaired strips are not built)");
        pairedP.insert(match);
        const Strip& ps = rec.strips[match];
        const Strip* strip[2] = {&ns, &ps};

        // SLOTS as drawn
        std::vector<Slot> drawn;
        const std::size_t gates = ns.gates.size();
        for (std::size_t r = 0; r <= gates; ++r) {
            Slot region;
            for (int row : {kN, kP}) {
                const Diffusion& d = rec.regions[strip[row]->regions[r]];
                region.net[row] = d.net;
                region.contacted[row] = d.contacted;
            }
            drawn.push_back(region);
            if (r == gates) break;
            Slot c;
            c.gate = true;
            c.gateNet = rec.gates[ns.gates[r]].net;
            for (int row : {kN, kP}) {
                const int dev = rec.gates[strip[row]->gates[r]].device;
                c.device[row] = dev;
                c.width[row] = sizes[dev].widths[0];
                c.model[row] = sizes[dev].model;
            }
            if (sizes[c.device[kN]].l != sizes[c.device[kP]].l)
                fail(rec.gates[ns.gates[r]].box, "devices " + schematic.devices[c.device[kN]].name + " and " +
                                                   schematic.devices[c.device[kP]].name + " share a poly column but differ in L");
            c.length = sizes[c.device[kN]].l;
            drawn.push_back(c);
        }

        // CHAINS between regions contacted in both rows; a chain of one finger stays in its piece
        Stack piece;
        auto close = [&]() {
            if (piece.slots.size() > 1) stacks.push_back(piece);
            piece = Stack();
        };
        std::size_t from = 0;
        for (std::size_t i = 2; i < drawn.size(); i += 2) {
            const bool boundary = i + 1 == drawn.size() || (drawn[i].contacted[kN] && drawn[i].contacted[kP]);
            if (!boundary) continue;
            Chain chain;
            chain.start = drawn[from];
            chain.end = drawn[i];
            chain.inner.assign(drawn.begin() + static_cast<long>(from) + 1, drawn.begin() + static_cast<long>(i));
            for (int row : {kN, kP}) {
                std::set<int> counts;
                for (const Slot& s : chain.inner)
                    if (s.gate) {
                        counts.insert(sizes[s.device[row]].fingers);
                        chain.widths[s.device[row]] = sizes[s.device[row]].widths;
                    } else if (s.net[row]) {
                        chain.innerNets[row].push_back(*s.net[row]);
                    }
                if (counts.size() != 1) {
                    std::string names;
                    for (const Slot& s : chain.inner)
                        if (s.gate) names += " " + schematic.devices[s.device[row]].name;
                    fail(strip[row]->box, "the devices of one chain (" + names.substr(1) + ") differ in finger count");
                }
                chain.fingers[row] = *counts.begin();
            }
            if (chain.count() == 1) {
                if (piece.slots.empty()) piece.slots.push_back(chain.start);
                piece.slots.insert(piece.slots.end(), chain.inner.begin(), chain.inner.end());
                piece.slots.push_back(chain.end);
            } else {
                for (const Slot* end : {&chain.start, &chain.end})
                    for (int row : {kN, kP})
                        if (!end->contacted[row]) fail(strip[row]->box, "a folded chain needs contacts at both ends");
                close();
                piece.slots = foldedSlots(chain, 0, chain.count());
                piece.chain = chain;
                close();
            }
            from = i;
        }
        close();
    }
    for (int pi : pStrips)
        if (!pairedP.count(pi)) fail(rec.strips[pi].box, "no N strip shares its poly columns (unpaired strips are not built)");
    return stacks;
}

Subckt withChainFingers(const Subckt& schematic, const std::vector<Stack>& stacks) {
    std::map<int, std::vector<CdlDevice>> fingers;  // device -> its finger lines
    for (const Stack& stack : stacks) {
        if (!stack.chain) continue;
        const Chain& c = *stack.chain;
        for (int row : {kN, kP}) {
            std::vector<int> devices;
            for (const Slot& s : c.inner)
                if (s.gate) devices.push_back(s.device[row]);
            if (devices.size() < 2 || c.fingers[row] < 2) continue;
            for (int d : devices)
                for (int f = 0; f < c.fingers[row]; ++f) {
                    CdlDevice finger = schematic.devices[d];
                    const std::string tag = "_" + std::to_string(f + 1);
                    finger.name += tag;
                    finger.w = c.widths.at(d)[f];
                    for (std::string* node : {&finger.drain, &finger.source})
                        if (std::find(c.innerNets[row].begin(), c.innerNets[row].end(), *node) != c.innerNets[row].end())
                            *node += tag;
                    fingers[d].push_back(finger);
                }
        }
    }
    Subckt out = schematic;
    out.devices.clear();
    for (std::size_t d = 0; d < schematic.devices.size(); ++d) {
        auto it = fingers.find(static_cast<int>(d));
        if (it == fingers.end()) out.devices.push_back(schematic.devices[d]);
        else out.devices.insert(out.devices.end(), it->second.begin(), it->second.end());
    }
    return out;
}

// PLANS

namespace {

void place(std::vector<Slot>& slots, long offset) {
    for (std::size_t i = 0; i < slots.size(); ++i) slots[i].position = offset + static_cast<long>(i);
}

bool sameRegion(const Slot& a, const Slot& b) {
    for (int row : {kN, kP})
        if (a.net[row] != b.net[row] || a.contacted[row] != b.contacted[row]) return false;
    return !a.gate && !b.gate;
}

// Pieces side by side in one half; two that end and start on the same
// region share it and their diffusion.
std::vector<Slot> joined(const std::vector<std::vector<Slot>>& pieces) {
    std::vector<Slot> out;
    int strip = -1;
    for (const std::vector<Slot>& piece : pieces) {
        if (piece.empty()) continue;
        const bool shared = !out.empty() && sameRegion(out.back(), piece.front());
        if (!shared) ++strip;
        for (std::size_t i = shared ? 1 : 0; i < piece.size(); ++i) {
            Slot s = piece[i];
            s.strip = strip;
            out.push_back(s);
        }
    }
    return out;
}

}  // namespace

std::vector<Plan> candidatePlans(const std::vector<Stack>& stacks, int halves) {
    std::vector<Plan> plans;
    std::vector<std::vector<Slot>> pieces;
    for (const Stack& s : stacks) pieces.push_back(s.slots);
    if (halves == 1) {
        Plan p;
        p.half[0].slots = joined(pieces);
        place(p.half[0].slots, 0);
        p.describe = "one row";
        plans.push_back(p);
        return plans;
    }
    // cuts: between pieces, at a region contacted in both rows inside a piece,
    // and between the fingers of a folded chain
    struct Cut {
        std::size_t stack;
        std::vector<Slot> bottom, top;  // of the cut piece
        std::string describe;
    };
    std::vector<Cut> cuts;
    for (std::size_t s = 0; s <= pieces.size(); ++s) cuts.push_back({s, {}, {}, "cut before piece " + std::to_string(s)});
    for (std::size_t s = 0; s < pieces.size(); ++s) {
        if (stacks[s].chain) {
            const Chain& c = *stacks[s].chain;
            for (int k = 1; k < c.count(); ++k)
                cuts.push_back({s, foldedSlots(c, 0, k), foldedSlots(c, k, c.count()),
                                "piece " + std::to_string(s) + " split after finger " + std::to_string(k)});
            continue;
        }
        for (std::size_t i = 2; i + 2 < pieces[s].size(); i += 2)
            if (pieces[s][i].contacted[kN] && pieces[s][i].contacted[kP])
                cuts.push_back({s, std::vector<Slot>(pieces[s].begin(), pieces[s].begin() + static_cast<long>(i) + 1),
                                std::vector<Slot>(pieces[s].begin() + static_cast<long>(i), pieces[s].end()),
                                "piece " + std::to_string(s) + " cut at slot " + std::to_string(i)});
    }
    for (const Cut& cut : cuts) {
        const bool inside = !cut.bottom.empty();
        std::vector<std::vector<Slot>> bottom, top;
        for (std::size_t s = 0; s < pieces.size(); ++s) {
            if (s < cut.stack) bottom.push_back(pieces[s]);
            else if (s > cut.stack || !inside) top.push_back(pieces[s]);
            else {
                bottom.push_back(cut.bottom);
                top.push_back(cut.top);
            }
        }
        std::vector<Slot> b = joined(bottom), t = joined(top);
        place(b, 0);
        // offsets that line up at least one gate column of one net, and zero
        std::set<long> offsets = {0};
        for (const Slot& x : b)
            for (std::size_t j = 0; j < t.size(); ++j)
                if (x.gate && t[j].gate && x.gateNet == t[j].gateNet) offsets.insert(x.position - static_cast<long>(j));
        for (long o : offsets) {
            Plan p;
            p.half[0].slots = b;
            p.half[1].slots = t;
            place(p.half[1].slots, o);
            p.describe = cut.describe + ", top offset " + std::to_string(o);
            plans.push_back(p);
        }
    }
    return plans;
}

// ROUTE

std::map<std::string, int> sourceTrackOrder(const Cell& source) {
    std::map<std::string, std::int64_t> lowest;
    for (const LayRect& r : source.rects) {
        const Box& b = r.rect.box;
        if (r.rect.layer != "li1" || !r.rect.net || (b.x2 - b.x1) <= (b.y2 - b.y1)) continue;
        const std::int64_t y = (b.y1.nm() + b.y2.nm()) / 2;
        auto it = lowest.find(*r.rect.net);
        if (it == lowest.end() || y < it->second) lowest[*r.rect.net] = y;
    }
    std::vector<std::pair<std::int64_t, std::string>> byY;
    for (const auto& [net, y] : lowest) byY.push_back({y, net});
    std::sort(byY.begin(), byY.end());
    std::map<std::string, int> rank;
    for (std::size_t i = 0; i < byY.size(); ++i) rank[byY[i].second] = static_cast<int>(i);
    return rank;
}

namespace {

struct NetTerminals {
    std::vector<Terminal> t[2];  // per channel
    std::vector<long> shared;    // positions of gate columns shared by both halves
};

bool spans(const Trunk& t, long p) { return t.left <= p && p <= t.right; }

// Constrained left edge, false on a cycle; with `rank`, trunks ready at a level are taken in
// that order first (the source's track order), else by their left end.
bool assignLevels(Channel& ch, const std::map<std::string, int>* rank, std::string& why) {
    const std::size_t n = ch.trunks.size();
    std::vector<std::set<std::size_t>> below(n);  // below[b] holds the trunks that must lie under b
    for (std::size_t a = 0; a < n; ++a)
        for (std::size_t b = 0; b < n; ++b) {
            if (a == b) continue;
            for (const Terminal& t : ch.trunks[a].terminals) {
                if (!spans(ch.trunks[b], t.position)) continue;
                if (t.side == Side::Low) below[b].insert(a);
                if (t.side == Side::High) below[a].insert(b);
            }
        }
    std::vector<bool> done(n, false);
    std::size_t placed = 0;
    int level = 0;
    while (placed < n) {
        std::vector<std::size_t> ready;
        for (std::size_t i = 0; i < n; ++i) {
            if (done[i]) continue;
            bool ok = true;
            for (std::size_t j : below[i]) ok = ok && done[j] && ch.trunks[j].level < level;
            if (ok) ready.push_back(i);
        }
        auto order = [&](std::size_t i) {
            int r = 1 << 20;
            if (rank) {
                auto it = rank->find(ch.trunks[i].net);
                if (it != rank->end()) r = it->second;
            }
            return std::make_tuple(r, ch.trunks[i].left, ch.trunks[i].right);
        };
        std::sort(ready.begin(), ready.end(), [&](std::size_t a, std::size_t b) { return order(a) < order(b); });
        std::vector<std::pair<long, long>> taken;
        bool any = false;
        for (std::size_t i : ready) {
            const Trunk& t = ch.trunks[i];
            bool free = true;
            for (auto [l, r] : taken) free = free && (t.right < l || r < t.left);
            if (!free) continue;
            ch.trunks[i].level = level;
            done[i] = true;
            taken.push_back({t.left, t.right});
            ++placed;
            any = true;
        }
        if (!any) {
            why = "vertical constraints form a cycle among";
            for (std::size_t i = 0; i < n; ++i)
                if (!done[i]) why += " " + ch.trunks[i].net;
            return false;
        }
        ++level;
    }
    ch.levels = level;
    return true;
}

}  // namespace

std::optional<Routing> route(const Plan& plan, const std::vector<std::string>& pins, const std::string& ground,
                             const std::string& power, const std::set<std::pair<int, std::string>>& metal,
                             const std::map<std::string, int>& sourceOrder,
                             std::vector<std::pair<int, std::string>>& metalCandidates, std::string& why) {
    metalCandidates.clear();
    std::vector<std::pair<int, std::string>> trunkCandidates;
    std::map<std::string, NetTerminals> nets;
    Routing r;
    // terminals
    for (int h = 0; h < 2; ++h)
        for (const Slot& s : plan.half[h].slots) {
            if (s.gate) {
                if (s.gateNet == ground || s.gateNet == power) {
                    why = "gate tied to " + s.gateNet + " (not built)";
                    return std::nullopt;
                }
                nets[s.gateNet].t[h].push_back({s.position, Side::Any});
                continue;
            }
            for (int row : {kN, kP}) {
                if (!s.net[row] || !s.contacted[row]) continue;
                const std::string& net = *s.net[row];
                if ((row == kN && net == ground) || (row == kP && net == power)) continue;
                if (net == ground || net == power) {
                    why = net + " on the wrong row";
                    return std::nullopt;
                }
                nets[net].t[h].push_back({s.position, row == kN ? Side::Low : Side::High});
            }
        }
    // gate columns of one net with only diffusion between them: a poly bar, one terminal
    for (int h = 0; h < 2; ++h) {
        const std::vector<Slot>& slots = plan.half[h].slots;
        for (std::size_t i = 0; i + 2 < slots.size(); ++i) {
            const Slot& a = slots[i];
            const Slot& b = slots[i + 2];
            if (!a.gate || !b.gate || a.gateNet != b.gateNet) continue;
            r.bars.push_back({h, a.gateNet, a.position, b.position});
            auto& t = nets[a.gateNet].t[h];
            t.erase(std::remove_if(t.begin(), t.end(), [&](const Terminal& x) { return x.position == b.position; }), t.end());
        }
    }
    // gate columns at one place in both halves with one net share one poly column
    for (const Slot& b : plan.half[0].slots)
        for (const Slot& t : plan.half[1].slots)
            if (b.gate && t.gate && b.position == t.position && b.gateNet == t.gateNet) {
                nets[b.gateNet].shared.push_back(b.position);
                r.sharedColumns.push_back(b.gateNet);
            }

    std::set<std::string> pinSet(pins.begin(), pins.end());
    for (auto& [net, nt] : nets) {
        const bool pin = pinSet.count(net) > 0;
        bool riser = false;
        // a shared column alone in a channel needs no contact there
        auto alone = [&](int h) {
            for (const Terminal& t : nt.t[h])
                if (std::find(nt.shared.begin(), nt.shared.end(), t.position) == nt.shared.end()) return false;
            return true;
        };
        if (!nt.shared.empty()) {
            bool aloneB = alone(0), aloneT = alone(1);
            if (aloneB && aloneT) {
                nt.t[1].clear();
                if (!pin) nt.t[0].clear();
                else nt.t[0].resize(1);
            } else {
                if (aloneT) nt.t[1].clear();
                if (aloneB && !(pin && nt.t[1].empty())) nt.t[0].clear();
            }
        } else if (!nt.t[0].empty() && !nt.t[1].empty()) {
            riser = true;
        }
        // pin channel: the bottom when the net is there
        int pinHalf = nt.t[0].empty() ? 1 : 0;
        long riserAt[2] = {0, 0};
        if (riser) {
            for (int h = 0; h < 2; ++h) {
                const Terminal* best = nullptr;
                for (const Terminal& t : nt.t[h])
                    if (t.side == Side::High) best = best ? best : &t;
                for (const Terminal& t : nt.t[h])
                    if (t.side == Side::Any) best = best ? best : &t;
                if (!best) {
                    why = "net " + net + " has no place to rise to the middle in the " + (h == 0 ? "bottom" : "top") + " half";
                    return std::nullopt;
                }
                riserAt[h] = best->position;
            }
            r.middle.runs.push_back({net, std::min(riserAt[0], riserAt[1]), std::max(riserAt[0], riserAt[1])});
        }
        for (int h = 0; h < 2; ++h) {
            if (nt.t[h].empty()) continue;
            const bool pinHere = pin && pinHalf == h;
            if (nt.t[h].size() < 2 && !pinHere && !riser) continue;
            // contacts of one row only: met1 over the row can join them
            bool low = true, high = true;
            for (const Terminal& t : nt.t[h]) {
                low = low && t.side == Side::Low;
                high = high && t.side == Side::High;
            }
            if ((low || high) && !pinHere && !riser) {
                metalCandidates.push_back({h, net});
                if (metal.count({h, net})) {
                    Bridge b;
                    b.half = h;
                    b.row = low ? kN : kP;
                    b.net = net;
                    for (const Terminal& t : nt.t[h]) b.positions.push_back(t.position);
                    std::sort(b.positions.begin(), b.positions.end());
                    r.bridges.push_back(b);
                    continue;
                }
            } else if (!riser && nt.t[h].size() >= 2) {
                trunkCandidates.push_back({h, net});
                if (metal.count({h, net})) {
                    // a met1 trunk; a pin keeps a li1 stripe at its first gate, joined from below
                    Trunk m;
                    m.net = net;
                    m.terminals = nt.t[h];
                    if (pinHere) {
                        auto gate = std::find_if(m.terminals.begin(), m.terminals.end(),
                                                 [](const Terminal& t) { return t.side == Side::Any; });
                        if (gate == m.terminals.end()) {
                            why = "pin " + net + " on met1 has no gate to carry its li1 stripe";
                            return std::nullopt;
                        }
                        Trunk p;
                        p.net = net;
                        p.terminals.push_back(*gate);
                        p.pin = true;
                        p.left = p.right = gate->position;
                        r.channel[h].trunks.push_back(p);
                        gate->side = Side::Low;
                    }
                    m.left = m.right = m.terminals[0].position;
                    for (const Terminal& t : m.terminals) {
                        m.left = std::min(m.left, t.position);
                        m.right = std::max(m.right, t.position);
                    }
                    r.metal[h].trunks.push_back(m);
                    continue;
                }
            }
            Trunk tr;
            tr.net = net;
            tr.terminals = nt.t[h];
            tr.pin = pinHere;
            tr.riser = riser;
            tr.riserPosition = riserAt[h];
            if (riser) {
                bool have = false;
                for (const Terminal& t : tr.terminals) have = have || (t.position == riserAt[h] && t.side == Side::High);
                if (!have) tr.terminals.push_back({riserAt[h], Side::High});
            }
            tr.left = tr.right = tr.terminals[0].position;
            for (const Terminal& t : tr.terminals) {
                tr.left = std::min(tr.left, t.position);
                tr.right = std::max(tr.right, t.position);
            }
            r.channel[h].trunks.push_back(tr);
        }
    }
    metalCandidates.insert(metalCandidates.end(), trunkCandidates.begin(), trunkCandidates.end());
    for (int h = 0; h < 2; ++h)
        if (!assignLevels(r.metal[h], nullptr, why)) {
            why = std::string("met1 of the ") + (h == 0 ? "bottom" : "top") + " channel: " + why;
            return std::nullopt;
        }
    // a bridge over the P row would cross the met1 of a power contact
    for (const Bridge& b : r.bridges) {
        if (b.row != kP) continue;
        for (const Slot& s : plan.half[b.half].slots)
            if (!s.gate && s.contacted[kP] && s.net[kP] && *s.net[kP] == power && s.position > b.positions.front() &&
                s.position < b.positions.back()) {
                why = "met1 of " + b.net + " would cross the met1 of a " + power + " contact";
                return std::nullopt;
            }
    }
    // middle: one level, runs of different nets apart
    auto& runs = r.middle.runs;
    std::sort(runs.begin(), runs.end(), [](const Middle::Run& a, const Middle::Run& b) { return a.left < b.left; });
    for (std::size_t i = 1; i < runs.size(); ++i)
        if (runs[i].left <= runs[i - 1].right) {
            why = "nets " + runs[i - 1].net + " and " + runs[i].net + " both need the middle level";
            return std::nullopt;
        }
    // a riser crosses the P row: the region there must not be another net's contact
    for (int h = 0; h < 2; ++h)
        for (const Trunk& t : r.channel[h].trunks) {
            if (!t.riser) continue;
            for (const Slot& s : plan.half[h].slots)
                if (s.position == t.riserPosition && !s.gate && s.contacted[kP] && s.net[kP] && *s.net[kP] != t.net) {
                    why = "net " + t.net + " would rise through a contact of " + *s.net[kP];
                    return std::nullopt;
                }
        }

    // pins reach one slot beyond their terminals, to the side that routes
    for (int h = 0; h < 2; ++h) {
        Channel& ch = r.channel[h];
        std::vector<std::size_t> pinTrunks;
        for (std::size_t i = 0; i < ch.trunks.size(); ++i)
            if (ch.trunks[i].pin) pinTrunks.push_back(i);
        if (plan.half[h].slots.empty()) continue;
        const long lo = plan.half[h].slots.front().position, hi = plan.half[h].slots.back().position;
        std::optional<Channel> best;
        std::string lastWhy;
        for (unsigned mask = 0; mask < (1u << pinTrunks.size()); ++mask) {
            Channel trial = ch;
            for (std::size_t k = 0; k < pinTrunks.size(); ++k) {
                Trunk& t = trial.trunks[pinTrunks[k]];
                if (mask & (1u << k)) t.right = std::min(hi, t.right + 1);
                else t.left = std::max(lo, t.left - 1);
            }
            std::string w;
            if (!assignLevels(trial, nullptr, w)) {
                lastWhy = w;
                continue;
            }
            // the source's track order where it needs no more levels
            Channel ranked = ch;
            ranked.trunks = trial.trunks;
            if (assignLevels(ranked, &sourceOrder, w) && ranked.levels <= trial.levels) trial = ranked;
            if (!best || trial.levels < best->levels) best = trial;
        }
        if (!best) {
            why = std::string(h == 0 ? "bottom" : "top") + " channel: " + lastWhy;
            return std::nullopt;
        }
        ch = *best;
    }
    return r;
}

}  // namespace vr
