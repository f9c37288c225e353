#include "retarget/plan.hpp"

#include <algorithm>
#include <map>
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

// The index in joined(pieces) of the first slot of pieces[k].
long firstSlot(const std::vector<std::vector<Slot>>& pieces, int k) {
    long at = 0;
    for (int i = 0; i <= k; ++i) {
        const bool shared = i > 0 && !pieces[i - 1].empty() && !pieces[i].empty() && sameRegion(pieces[i - 1].back(), pieces[i].front());
        if (shared) --at;
        if (i == k) return at;
        at += static_cast<long>(pieces[i].size());
    }
    return at;
}

constexpr std::size_t kFlippedPieces = 3;  // walled pieces tried both ways round, at most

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
        std::vector<std::vector<Slot>> bottom, top;
        std::string describe;
        int chain[2] = {-1, -1};  // index of the split chain's fingers in bottom and top
    };
    std::vector<Cut> cuts;
    for (std::size_t s = 0; s <= pieces.size(); ++s) {
        Cut cut;
        cut.bottom.assign(pieces.begin(), pieces.begin() + static_cast<long>(s));
        cut.top.assign(pieces.begin() + static_cast<long>(s), pieces.end());
        cut.describe = "cut before piece " + std::to_string(s);
        cuts.push_back(cut);
    }
    for (std::size_t s = 0; s < pieces.size(); ++s) {
        if (stacks[s].chain) {
            const Chain& c = *stacks[s].chain;
            std::vector<std::vector<Slot>> others;
            for (std::size_t o = 0; o < pieces.size(); ++o)
                if (o != s) others.push_back(pieces[o]);
            for (int k = 1; k < c.count(); ++k)
                for (bool first : others.empty() ? std::vector<bool>{false} : std::vector<bool>{false, true})
                    for (std::size_t j = 0; j <= others.size(); ++j) {
                        Cut cut;
                        cut.bottom.assign(others.begin(), others.begin() + static_cast<long>(j));
                        cut.top.assign(others.begin() + static_cast<long>(j), others.end());
                        cut.bottom.insert(first ? cut.bottom.begin() : cut.bottom.end(), foldedSlots(c, 0, k));
                        cut.top.insert(first ? cut.top.begin() : cut.top.end(), foldedSlots(c, k, c.count()));
                        cut.chain[0] = first ? 0 : static_cast<int>(cut.bottom.size()) - 1;
                        cut.chain[1] = first ? 0 : static_cast<int>(cut.top.size()) - 1;
                        cut.describe = "piece " + std::to_string(s) + " split after finger " + std::to_string(k) + " " +
                                       (first ? "first" : "last") + " in both halves, " + std::to_string(j) +
                                       " other piece(s) below";
                        cuts.push_back(cut);
                    }
            continue;
        }
        for (std::size_t i = 2; i + 2 < pieces[s].size(); i += 2)
            if (pieces[s][i].contacted[kN] && pieces[s][i].contacted[kP]) {
                Cut cut;
                cut.bottom.assign(pieces.begin(), pieces.begin() + static_cast<long>(s));
                cut.bottom.push_back(std::vector<Slot>(pieces[s].begin(), pieces[s].begin() + static_cast<long>(i) + 1));
                cut.top.push_back(std::vector<Slot>(pieces[s].begin() + static_cast<long>(i), pieces[s].end()));
                cut.top.insert(cut.top.end(), pieces.begin() + static_cast<long>(s) + 1, pieces.end());
                cut.describe = "piece " + std::to_string(s) + " cut at slot " + std::to_string(i);
                cuts.push_back(cut);
            }
    }

    // a piece with a wall (one net contacted in both rows at one region, which no
    // channel wire can cross) is tried both ways round in a half of two pieces or more
    auto walled = [](const std::vector<Slot>& piece) {
        return std::any_of(piece.begin(), piece.end(), [](const Slot& x) {
            return !x.gate && x.contacted[kN] && x.contacted[kP] && x.net[kN] == x.net[kP];
        });
    };
    std::vector<Cut> turned;
    for (const Cut& cut : cuts) {
        turned.push_back(cut);
        std::vector<std::pair<int, std::size_t>> flippable;  // (half, piece)
        for (int h = 0; h < 2; ++h) {
            const auto& half = h == 0 ? cut.bottom : cut.top;
            if (half.size() < 2) continue;
            for (std::size_t k = 0; k < half.size(); ++k)
                if (static_cast<int>(k) != cut.chain[h] && walled(half[k])) flippable.push_back({h, k});
        }
        if (flippable.size() > kFlippedPieces) flippable.resize(kFlippedPieces);
        for (unsigned mask = 1; mask < (1u << flippable.size()); ++mask) {
            Cut t = cut;
            for (std::size_t b = 0; b < flippable.size(); ++b) {
                if (!(mask & (1u << b))) continue;
                auto& piece = (flippable[b].first == 0 ? t.bottom : t.top)[flippable[b].second];
                std::reverse(piece.begin(), piece.end());
                t.describe += ", " + std::string(flippable[b].first == 0 ? "bottom" : "top") + " piece " +
                              std::to_string(flippable[b].second) + " turned";
            }
            turned.push_back(t);
        }
    }

    for (const Cut& cut : turned) {
        std::vector<Slot> b = joined(cut.bottom), t = joined(cut.top);
        place(b, 0);
        // offsets that line up at least one gate column of one net, and zero
        std::set<long> offsets = {0};
        for (const Slot& x : b)
            for (std::size_t j = 0; j < t.size(); ++j)
                if (x.gate && t[j].gate && x.gateNet == t[j].gateNet) offsets.insert(x.position - static_cast<long>(j));
        // a split chain is one poly column a gate where its fingers lie one above the other
        const bool split = cut.chain[0] >= 0;
        long aligned = 0;
        if (split) {
            aligned = firstSlot(cut.bottom, cut.chain[0]) - firstSlot(cut.top, cut.chain[1]);
            offsets.insert(aligned);
        }
        for (long o : offsets) {
            Plan p;
            p.half[0].slots = b;
            p.half[1].slots = t;
            place(p.half[1].slots, o);
            p.describe = cut.describe + ", top offset " + std::to_string(o);
            p.splitsChain = split && o == aligned;
            if (p.splitsChain) p.describe += " (chain fingers one above the other)";
            plans.push_back(p);
        }
    }
    return plans;
}

}  // namespace vr
