#include "recognise/recognise.hpp"

#include <algorithm>
#include <cstdint>
#include <map>
#include <numeric>
#include <set>
#include <tuple>

#include <boost/polygon/polygon.hpp>

#include "geom/merge.hpp"
#include "io/error.hpp"

namespace vr {

namespace {

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

using Rectangle = gtl::rectangle_data<long long>;
using Polygon = gtl::polygon_90_with_holes_data<long long>;

constexpr long kSearchSteps = 1000000;

Box boxOf(const Rectangle& r) {
    return Box{Coord::fromSteps(gtl::xl(r)), Coord::fromSteps(gtl::yl(r)), Coord::fromSteps(gtl::xh(r)),
               Coord::fromSteps(gtl::yh(r))};
}

bool overlaps(const Box& a, const Box& b) { return a.x1 < b.x2 && b.x1 < a.x2 && a.y1 < b.y2 && b.y1 < a.y2; }

bool touches(const Box& a, const Box& b) { return a.x1 <= b.x2 && b.x1 <= a.x2 && a.y1 <= b.y2 && b.y1 <= a.y2; }

bool contains(const Box& outer, const Box& inner) {
    return outer.x1 <= inner.x1 && inner.x2 <= outer.x2 && outer.y1 <= inner.y1 && inner.y2 <= outer.y2;
}

bool inside(const Box& b, const Region& area) {
    Region rest = regionOf(b) - area;
    return rest.empty();
}

// half of an odd nm sum rounds away from zero
std::string half(std::int64_t sumNm) { return formatNmAsUm(sumNm >= 0 ? (sumNm + 1) / 2 : (sumNm - 1) / 2); }

std::string place(const Box& b) {
    return "(" + half(b.x1.nm() + b.x2.nm()) + ", " + half(b.y1.nm() + b.y2.nm()) + ")";
}

std::string count(std::size_t n, const std::string& noun) {
    return std::to_string(n) + " " + noun + (n == 1 ? "" : "s");
}

const char* typeName(DeviceType t) { return t == DeviceType::N ? "nfet" : "pfet"; }

struct DrawnStrip {
    Box box;
    int line = 0;  // first diff rect of the strip
    DeviceType type = DeviceType::N;
    std::vector<Gate> gates;  // left to right
};

class Recogniser {
public:
    Recogniser(const Cell& cell, const Subckt& schematic) : cell_(cell), schematic_(schematic) {}

    Recognised run() {
        for (const LayPin& p : cell_.pins)
            if (std::find(out_.pins.begin(), out_.pins.end(), p.name) == out_.pins.end()) out_.pins.push_back(p.name);
        layers();
        std::vector<DrawnStrip> strips = findStrips();
        for (DrawnStrip& s : strips) findGates(s);
        for (DrawnStrip& s : strips) typeStrip(s);
        std::sort(strips.begin(), strips.end(), [](const DrawnStrip& a, const DrawnStrip& b) {
            return std::make_tuple(a.type == DeviceType::P, a.box.x1, a.box.y1) <
                   std::make_tuple(b.type == DeviceType::P, b.box.x1, b.box.y1);
        });
        for (const DrawnStrip& s : strips) addStrip(s);
        match();
        return out_;
    }

private:
    struct Solution {
        std::vector<int> devices;       // per gate of the group
        std::vector<std::string> nets;  // per uncontacted region of the group
    };

    struct Group {
        std::vector<int> gates;    // in gate order
        std::vector<int> devices;  // that its gates can take
        std::vector<int> regions;  // uncontacted, beside its gates
        std::vector<Solution> solutions;  // the first two
        std::size_t deepest = 0;
    };

    [[noreturn]] void failLay(int line, const std::string& what) const {
        throw InputError(cell_.path, line, cell_.name + ": " + what);
    }

    [[noreturn]] void failCdl(const CdlDevice& d, const std::string& what) const {
        throw InputError(schematic_.path, d.line, cell_.name + ": " + what);
    }

    // LAYERS
    void layers() {
        for (const LayRect& r : cell_.rects) {
            const std::string& layer = r.rect.layer;
            if (layer == "diff") diff_.push_back(&r);
            else if (layer == "poly") poly_.push_back(&r);
            else if (layer == "licon1") licon_.push_back(&r);
            else if (layer == "nsdm") nsdm_.insert(regionOf(r.rect.box));
            else if (layer == "psdm") psdm_.insert(regionOf(r.rect.box));
            if (layer == "poly") polyArea_.insert(regionOf(r.rect.box));
        }
    }

    // STRIPS
    std::vector<DrawnStrip> findStrips() const {
        std::vector<int> parent(diff_.size());
        std::iota(parent.begin(), parent.end(), 0);
        auto root = [&](int i) {
            while (parent[i] != i) i = parent[i] = parent[parent[i]];
            return i;
        };
        for (std::size_t i = 0; i < diff_.size(); ++i)
            for (std::size_t j = i + 1; j < diff_.size(); ++j)
                if (touches(diff_[i]->rect.box, diff_[j]->rect.box)) parent[root(int(j))] = root(int(i));

        std::vector<DrawnStrip> strips;
        for (std::size_t i = 0; i < diff_.size(); ++i) {
            if (root(int(i)) != int(i)) continue;
            Region area;
            DrawnStrip s;
            s.box = diff_[i]->rect.box;
            s.line = diff_[i]->line;
            for (std::size_t j = 0; j < diff_.size(); ++j) {
                if (root(int(j)) != int(i)) continue;
                const Box& b = diff_[j]->rect.box;
                area.insert(regionOf(b));
                s.box = Box{std::min(s.box.x1, b.x1), std::min(s.box.y1, b.y1), std::max(s.box.x2, b.x2),
                            std::max(s.box.y2, b.y2)};
                s.line = std::min(s.line, diff_[j]->line);
            }
            if (!inside(s.box, area))
                failLay(s.line, "diffusion at " + place(s.box) + " is not one rectangle after merging its diff rects");
            strips.push_back(s);
        }
        return strips;
    }

    // GATES
    void findGates(DrawnStrip& s) const {
        Region pieces = polyArea_ & regionOf(s.box);
        std::vector<Polygon> polygons;
        pieces.get_polygons(polygons);
        for (const Polygon& polygon : polygons) {
            Rectangle extent;
            gtl::extents(extent, polygon);
            Gate g;
            g.box = boxOf(extent);

            // covering poly
            const LayRect* cover = nullptr;
            std::vector<const LayRect*> over;
            for (const LayRect* r : poly_) {
                if (!overlaps(r->rect.box, g.box)) continue;
                over.push_back(r);
                if (!cover && contains(r->rect.box, g.box)) cover = r;
            }
            if (!cover) cover = over.front();
            g.line = cover->line;

            Region piece;
            piece.insert(polygon);
            if (!inside(g.box, piece))
                failLay(g.line, "poly over diffusion at " + place(g.box) + " is not a rectangle");
            if (g.box.y1 != s.box.y1 || g.box.y2 != s.box.y2)
                failLay(g.line, "gate at " + place(g.box) + " does not cross its diffusion (y " + s.box.y1.um() + " to " +
                                    s.box.y2.um() + ") in y");
            if (g.box.x1 == s.box.x1 || g.box.x2 == s.box.x2)
                failLay(g.line, "gate at " + place(g.box) + " reaches the end of its diffusion");

            // gate net
            for (const LayRect* r : over) {
                if (!r->rect.net)
                    failLay(r->line, "gate at " + place(g.box) + " is on poly without a net");
                if (g.net.empty()) g.net = *r->rect.net;
                if (*r->rect.net != g.net)
                    failLay(r->line, "gate at " + place(g.box) + " is on poly of nets " + g.net + " and " + *r->rect.net);
            }

            // implant
            bool n = inside(g.box, nsdm_), p = inside(g.box, psdm_);
            if (n && p) failLay(g.line, "gate at " + place(g.box) + " is under both nsdm and psdm");
            if (!n && !p) failLay(g.line, "gate at " + place(g.box) + " is inside neither nsdm nor psdm");
            g.type = n ? DeviceType::N : DeviceType::P;
            s.gates.push_back(g);
        }
        std::sort(s.gates.begin(), s.gates.end(), [](const Gate& a, const Gate& b) { return a.box.x1 < b.box.x1; });
    }

    void typeStrip(DrawnStrip& s) const {
        bool n = inside(s.box, nsdm_), p = inside(s.box, psdm_);
        if (n == p)
            failLay(s.line, "diffusion at " + place(s.box) + " is not inside one implant (" +
                                (n ? "under both nsdm and psdm" : "outside nsdm and psdm") + ")");
        s.type = n ? DeviceType::N : DeviceType::P;
    }

    // REGIONS
    void addStrip(const DrawnStrip& s) {
        int index = static_cast<int>(out_.strips.size());
        Strip strip;
        strip.type = s.type;
        strip.box = s.box;
        Coord x = s.box.x1;
        for (std::size_t i = 0; i <= s.gates.size(); ++i) {
            Coord end = i < s.gates.size() ? s.gates[i].box.x1 : s.box.x2;
            Diffusion region;
            region.box = Box{x, s.box.y1, end, s.box.y2};
            region.strip = index;
            const LayRect* first = nullptr;
            for (const LayRect* r : licon_) {
                if (!overlaps(r->rect.box, region.box)) continue;
                if (!r->rect.net) failLay(r->line, "contact on diffusion at " + place(region.box) + " has no net");
                region.contacted = true;
                if (!first) {
                    first = r;
                    region.net = *r->rect.net;
                } else if (*r->rect.net != region.net) {
                    failLay(r->line, "diffusion at " + place(region.box) + " has contacts of nets " + region.net +
                                         " (line " + std::to_string(first->line) + ") and " + *r->rect.net);
                }
            }
            if (!region.contacted && s.gates.empty())
                failLay(s.line, "diffusion at " + place(region.box) + " has no contact and no gate");
            strip.regions.push_back(static_cast<int>(out_.regions.size()));
            out_.regions.push_back(region);
            if (i < s.gates.size()) {
                Gate g = s.gates[i];
                g.strip = index;
                strip.gates.push_back(static_cast<int>(out_.gates.size()));
                out_.gates.push_back(g);
                x = g.box.x2;
            }
        }
        out_.strips.push_back(strip);
    }

    // MATCH
    // the devices of the gate's type that its regions fit, with their gate nets, else those of its gate net
    std::string nearest(int g) const {
        const Gate& gate = out_.gates[g];
        const std::vector<CdlDevice>& devices = schematic_.devices;
        std::string byRegions, byGate;
        for (int d = 0; d < int(devices.size()); ++d) {
            const CdlDevice& device = devices[d];
            if (deviceTypes_[d] != gate.type) continue;
            bool fits = false;
            for (int o = 0; o < 2; ++o) fits = fits || (sideFits(left_[g], leftNet(device, o)) && sideFits(right_[g], rightNet(device, o)));
            if (fits) byRegions += (byRegions.empty() ? "" : ", ") + device.name + " (gate " + device.gate + ")";
            if (device.gate == gate.net) byGate += (byGate.empty() ? "" : ", ") + device.name;
        }
        if (!byRegions.empty()) return "; by its regions it is " + byRegions;
        if (!byGate.empty()) return "; the devices of gate net " + gate.net + " are " + byGate;
        return "";
    }

    std::string describe(int g) const {
        const Gate& gate = out_.gates[g];
        auto net = [&](int r) { return out_.regions[r].contacted ? out_.regions[r].net : std::string("?"); };
        return "gate at " + place(gate.box) + " (" + typeName(gate.type) + ", gate net " + gate.net + ", regions " +
               net(left_[g]) + " and " + net(right_[g]) + ")";
    }

    // Whether region r can carry net n on its own: a contact names it, or
    // an uncontacted region takes an internal net met only at its gates.
    bool sideFits(int r, const std::string& n) const {
        const Diffusion& region = out_.regions[r];
        if (region.contacted) return region.net == n;
        auto occurrence = terminals_.find(n);
        std::size_t count = occurrence == terminals_.end() ? 0 : occurrence->second.size();
        return !ports_.count(n) && !contactedNets_.count(n) && count == beside_[r].size();
    }

    const std::string& leftNet(const CdlDevice& d, int orientation) const {
        return orientation == 0 ? d.drain : d.source;
    }

    const std::string& rightNet(const CdlDevice& d, int orientation) const {
        return orientation == 0 ? d.source : d.drain;
    }

    void match() {
        const auto& devices = schematic_.devices;
        const int gates = static_cast<int>(out_.gates.size());

        // device types
        for (const CdlDevice& d : devices) {
            if (d.model.compare(0, 4, "nfet") == 0) deviceTypes_.push_back(DeviceType::N);
            else if (d.model.compare(0, 4, "pfet") == 0) deviceTypes_.push_back(DeviceType::P);
            else failCdl(d, "device " + d.name + " has model " + d.model + ", neither nfet* nor pfet*");
        }

        // nets
        ports_.insert(schematic_.ports.begin(), schematic_.ports.end());
        for (int i = 0; i < int(devices.size()); ++i) {
            terminals_[devices[i].drain].push_back(i);
            terminals_[devices[i].source].push_back(i);
        }
        for (const Diffusion& r : out_.regions)
            if (r.contacted) contactedNets_.insert(r.net);

        // neighbours
        left_.assign(gates, -1);
        right_.assign(gates, -1);
        beside_.assign(out_.regions.size(), {});
        for (const Strip& s : out_.strips)
            for (std::size_t i = 0; i < s.gates.size(); ++i) {
                left_[s.gates[i]] = s.regions[i];
                right_[s.gates[i]] = s.regions[i + 1];
                beside_[s.regions[i]].push_back(s.gates[i]);
                beside_[s.regions[i + 1]].push_back(s.gates[i]);
            }

        // candidates
        candidates_.assign(gates, {});
        std::vector<bool> taken(devices.size(), false);
        for (int g = 0; g < gates; ++g) {
            const Gate& gate = out_.gates[g];
            for (int d = 0; d < int(devices.size()); ++d) {
                const CdlDevice& device = devices[d];
                if (deviceTypes_[d] != gate.type || device.gate != gate.net) continue;
                for (int o = 0; o < (device.drain == device.source ? 1 : 2); ++o)
                    if (sideFits(left_[g], leftNet(device, o)) && sideFits(right_[g], rightNet(device, o))) {
                        candidates_[g].push_back({d, o});
                        taken[d] = true;
                    }
            }
        }
        for (int g = 0; g < gates; ++g)
            if (candidates_[g].empty()) failLay(out_.gates[g].line, describe(g) + " matches no device of the schematic" + nearest(g));
        for (int d = 0; d < int(devices.size()); ++d)
            if (!taken[d]) failCdl(devices[d], describeDevice(d));

        // search, one group at a time
        deviceOf_.assign(gates, -1);
        gateOf_.assign(devices.size(), -1);
        regionNets_.assign(out_.regions.size(), "");
        std::vector<Group> groups = makeGroups();
        for (Group& group : groups) {
            const int last = group.gates.back();
            if (group.gates.size() != group.devices.size())
                failLay(out_.gates[last].line, describe(last) + ": no consistent match with the schematic (its group has " +
                                                   count(group.gates.size(), "gate") + " and " +
                                                   count(group.devices.size(), "device") + ")");
            search(group, 0);
            if (group.solutions.empty()) {
                int g = group.gates[std::min<std::size_t>(group.deepest, group.gates.size() - 1)];
                failLay(out_.gates[g].line, describe(g) + ": no consistent match with the schematic");
            }
        }
        for (const Group& group : groups)
            if (group.solutions.size() > 1) ambiguous(group);

        for (const Group& group : groups) {
            const Solution& s = group.solutions.front();
            for (std::size_t i = 0; i < group.gates.size(); ++i) out_.gates[group.gates[i]].device = s.devices[i];
            for (std::size_t i = 0; i < group.regions.size(); ++i) out_.regions[group.regions[i]].net = s.nets[i];
        }
    }

    // Gates that can take one device, or that share an uncontacted region,
    // form a group; groups are matched apart and their counts multiply.
    std::vector<Group> makeGroups() const {
        const int gates = static_cast<int>(out_.gates.size());
        std::vector<int> parent(gates);
        std::iota(parent.begin(), parent.end(), 0);
        auto root = [&](int i) {
            while (parent[i] != i) i = parent[i] = parent[parent[i]];
            return i;
        };
        std::vector<int> firstGate(schematic_.devices.size(), -1);
        for (int g = 0; g < gates; ++g)
            for (const auto& [d, o] : candidates_[g]) {
                if (firstGate[d] < 0) firstGate[d] = g;
                parent[root(g)] = root(firstGate[d]);
            }
        for (std::size_t r = 0; r < out_.regions.size(); ++r)
            if (!out_.regions[r].contacted)
                for (int g : beside_[r]) parent[root(g)] = root(beside_[r].front());

        std::vector<Group> groups;
        std::map<int, int> groupOf;
        for (int g = 0; g < gates; ++g) {
            auto [it, added] = groupOf.emplace(root(g), static_cast<int>(groups.size()));
            if (added) groups.emplace_back();
            groups[it->second].gates.push_back(g);
        }
        for (int d = 0; d < int(schematic_.devices.size()); ++d) groups[groupOf.at(root(firstGate[d]))].devices.push_back(d);
        for (std::size_t r = 0; r < out_.regions.size(); ++r)
            if (!out_.regions[r].contacted) groups[groupOf.at(root(beside_[r].front()))].regions.push_back(int(r));
        return groups;
    }

    std::string describeDevice(int d) const {
        const CdlDevice& device = schematic_.devices[d];
        DeviceType type = deviceTypes_[d];
        std::string what = "device " + device.name + " (" + typeName(type) + ", gate " + device.gate + ", drain " +
                           device.drain + ", source " + device.source + ") has no gate in the layout";
        std::vector<std::string> places;
        for (const Gate& g : out_.gates)
            if (g.type == type && g.net == device.gate) places.push_back(place(g.box));
        if (places.empty()) return what + "; no gate of net " + device.gate + " among the " + typeName(type) + " gates";
        what += std::string("; ") + typeName(type) + " gates of net " + device.gate + " are at ";
        for (std::size_t i = 0; i < places.size(); ++i) what += (i ? ", " : "") + places[i];
        return what;
    }

    // Gives region r net n unless it holds another; false if n names another region.
    bool take(int r, const std::string& n, std::vector<int>& assigned) {
        if (out_.regions[r].contacted) return out_.regions[r].net == n;
        if (!regionNets_[r].empty()) return regionNets_[r] == n;
        if (netOwner_.count(n)) return false;
        regionNets_[r] = n;
        netOwner_[n] = r;
        assigned.push_back(r);
        return true;
    }

    void release(const std::vector<int>& assigned) {
        for (int r : assigned) {
            netOwner_.erase(regionNets_[r]);
            regionNets_[r].clear();
        }
    }

    // each internal net of the group met at the gates beside its region only
    bool complete(const Group& group) const {
        for (int r : group.regions) {
            std::vector<int> at;
            for (int d : terminals_.at(regionNets_[r])) at.push_back(gateOf_[d]);
            std::vector<int> expected = beside_[r];
            std::sort(at.begin(), at.end());
            std::sort(expected.begin(), expected.end());
            if (at != expected) return false;
        }
        return true;
    }

    void search(Group& group, std::size_t depth) {
        if (++steps_ > kSearchSteps)
            failLay(cell_.cellLine, "the match of gates to devices stops after " + std::to_string(kSearchSteps) +
                                        " search steps");
        group.deepest = std::max(group.deepest, depth);
        if (depth == group.gates.size()) {
            if (complete(group)) {
                Solution s;
                for (int g : group.gates) s.devices.push_back(deviceOf_[g]);
                for (int r : group.regions) s.nets.push_back(regionNets_[r]);
                group.solutions.push_back(s);
            }
            return;
        }

        // A device with the same nets as one that found nothing here finds nothing either.
        const int g = group.gates[depth];
        std::set<std::pair<std::string, std::string>> barren;
        for (const auto& [d, o] : candidates_[g]) {
            if (gateOf_[d] >= 0) continue;
            const CdlDevice& device = schematic_.devices[d];
            std::pair<std::string, std::string> nets(leftNet(device, o), rightNet(device, o));
            if (barren.count(nets)) continue;
            std::size_t found = group.solutions.size();
            std::vector<int> assigned;
            if (take(left_[g], nets.first, assigned) && take(right_[g], nets.second, assigned)) {
                deviceOf_[g] = d;
                gateOf_[d] = g;
                search(group, depth + 1);
                deviceOf_[g] = -1;
                gateOf_[d] = -1;
            }
            release(assigned);
            if (group.solutions.size() > 1) return;
            if (group.solutions.size() == found) barren.insert(nets);
        }
    }

    [[noreturn]] void ambiguous(const Group& group) const {
        const Solution& a = group.solutions[0];
        const Solution& b = group.solutions[1];
        for (std::size_t i = 0; i < group.gates.size(); ++i) {
            if (a.devices[i] == b.devices[i]) continue;
            const Gate& gate = out_.gates[group.gates[i]];
            int first = std::min(a.devices[i], b.devices[i]), second = std::max(a.devices[i], b.devices[i]);
            failLay(gate.line, "gate at " + place(gate.box) + " matches two devices, " + schematic_.devices[first].name +
                                   " and " + schematic_.devices[second].name);
        }
        for (std::size_t i = 0; i < group.regions.size(); ++i) {
            if (a.nets[i] == b.nets[i]) continue;
            const int r = group.regions[i];
            failLay(out_.gates[beside_[r].front()].line, "uncontacted diffusion at " + place(out_.regions[r].box) +
                                                             " can take two nets, " + a.nets[i] + " and " + b.nets[i]);
        }
        failLay(cell_.cellLine, "the match of gates to devices is not unique");
    }

    const Cell& cell_;
    const Subckt& schematic_;
    Recognised out_;

    std::vector<const LayRect*> diff_, poly_, licon_;
    Region polyArea_, nsdm_, psdm_;

    std::vector<DeviceType> deviceTypes_;
    std::set<std::string> ports_, contactedNets_;
    std::map<std::string, std::vector<int>> terminals_;  // net -> device, once per drain or source
    std::vector<int> left_, right_;                      // regions beside each gate
    std::vector<std::vector<int>> beside_;               // gates beside each region
    std::vector<std::vector<std::pair<int, int>>> candidates_;  // (device, orientation) per gate

    std::vector<int> deviceOf_, gateOf_;
    std::vector<std::string> regionNets_;
    std::map<std::string, int> netOwner_;
    long steps_ = 0;
};

}  // namespace

Recognised recognise(const Cell& cell, const Subckt& schematic) { return Recogniser(cell, schematic).run(); }

}  // namespace vr
