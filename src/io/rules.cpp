#include "io/rules.hpp"

#include <algorithm>

#include "io/error.hpp"
#include "io/lines.hpp"
#include "io/parse.hpp"

namespace vr {

const std::vector<std::string>& ruleLayerNames() {
    static const std::vector<std::string> names = {"boundary", "areaid.sc", "diff",  "tap",  "poly", "licon1",
                                                   "li1",      "mcon",      "met1",  "nwell", "pwell", "nsdm",
                                                   "psdm",     "lvtn",      "hvtp",  "npc"};
    return names;
}

const std::vector<std::string>& rulePurposes() {
    static const std::vector<std::string> purposes = {"drawing", "pin", "label"};
    return purposes;
}

const std::vector<std::string>& ruleClasses() {
    static const std::vector<std::string> classes = {"nfet", "nfetlvt", "pfet", "pfethvt", "scnfet", "scpfet", "scpfethvt"};
    return classes;
}

namespace {

struct KindInfo {
    RuleKind kind;
    const char* name;
    std::size_t layerCount;
};

const KindInfo kKinds[] = {
    {RuleKind::Width, "width", 1},         {RuleKind::Spacing, "spacing", 2},
    {RuleKind::Enclosure, "enclosure", 2}, {RuleKind::Enclosure1, "enclosure1", 2},
    {RuleKind::Extension, "extension", 2}, {RuleKind::Size, "size", 1},
    {RuleKind::Area, "area", 1},
};

const std::string kGate = "gate";

bool contains(const std::vector<std::string>& v, const std::string& s) {
    return std::find(v.begin(), v.end(), s) != v.end();
}

// BASENAME:LINE with no folder part
bool isSource(const std::string& s) {
    std::size_t colon = s.rfind(':');
    if (colon == std::string::npos || colon == 0 || colon + 1 == s.size()) return false;
    if (s.find('/') != std::string::npos || s.find('\\') != std::string::npos) return false;
    for (std::size_t i = colon + 1; i < s.size(); ++i)
        if (s[i] < '0' || s[i] > '9') return false;
    return true;
}

// kit ids: poly.1a, diff/tap.3, licon.9+psdm.5a
bool isRuleId(const std::string& s) {
    if (s.empty() || !((s[0] >= 'a' && s[0] <= 'z') || (s[0] >= 'A' && s[0] <= 'Z'))) return false;
    for (char c : s) {
        bool ok = (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '.' ||
                  c == '/' || c == '+' || c == '_';
        if (!ok) return false;
    }
    return true;
}

std::vector<std::string> splitCommas(const std::string& s) {
    std::vector<std::string> out;
    std::size_t start = 0;
    while (true) {
        std::size_t comma = s.find(',', start);
        out.push_back(s.substr(start, comma == std::string::npos ? std::string::npos : comma - start));
        if (comma == std::string::npos) break;
        start = comma + 1;
    }
    return out;
}

std::string joinCommas(const std::vector<std::string>& v) {
    std::string out;
    for (const std::string& s : v) out += (out.empty() ? "" : ",") + s;
    return out;
}

// um2 with at most six decimals, as a positive count of nm2
bool parseArea(const std::string& text, std::int64_t& nm2) {
    std::size_t dot = text.find('.');
    std::string whole = text.substr(0, dot);
    std::string frac = dot == std::string::npos ? "" : text.substr(dot + 1);
    if (whole.empty() || whole.size() > 6 || frac.size() > 6 || (dot != std::string::npos && frac.empty()))
        return false;
    for (char c : whole + frac)
        if (c < '0' || c > '9') return false;
    nm2 = std::stoll(whole) * 1000000 + (frac.empty() ? 0 : std::stoll(frac + std::string(6 - frac.size(), '0')));
    return nm2 > 0;
}

bool overlaps(const std::vector<std::string>& a, const std::vector<std::string>& b) {
    if (a.empty() || b.empty()) return a.empty() && b.empty();
    for (const std::string& s : a)
        if (contains(b, s)) return true;
    return false;
}

std::string describe(const std::string& id, RuleKind kind, const std::vector<std::string>& layers) {
    return id + " " + ruleKindName(kind) + " " + joinCommas(layers);
}

}  // namespace

const char* ruleKindName(RuleKind kind) {
    for (const KindInfo& k : kKinds)
        if (k.kind == kind) return k.name;
    return "?";
}

std::string formatRuleRow(const RuleRow& row) {
    std::string value;
    if (row.kind == RuleKind::Area) {
        std::string frac = std::to_string(row.areaNm2 % 1000000);
        value = std::to_string(row.areaNm2 / 1000000) + "." + std::string(6 - frac.size(), '0') + frac;
    } else {
        value = row.value.um();
    }
    return "rule " + row.id + " " + ruleKindName(row.kind) + " " + joinCommas(row.layers) + " " +
           (row.classes.empty() ? "-" : joinCommas(row.classes)) + " " + value + " " + row.source;
}

namespace {

RuleRow readRuleRow(const std::string& path, const Record& r) {
    const auto& f = r.fields;
    auto fail = [&](const std::string& what) { throw InputError(path, r.line, what); };
    if (f.size() != 7) fail("expected 'rule ID KIND LAYERS CLASS VALUE SOURCE'");
    RuleRow row;
    row.line = r.line;

    if (!isRuleId(f[1])) fail("bad rule id '" + f[1] + "'");
    row.id = f[1];

    const KindInfo* info = nullptr;
    for (const KindInfo& k : kKinds)
        if (f[2] == k.name) info = &k;
    if (!info) fail("unknown rule kind '" + f[2] + "' (width, spacing, enclosure, enclosure1, extension, size or area)");
    row.kind = info->kind;

    row.layers = splitCommas(f[3]);
    for (const std::string& l : row.layers)
        if (l != kGate && !contains(ruleLayerNames(), l)) fail("unknown layer '" + l + "' in rule " + row.id);
    if (row.layers.size() != info->layerCount)
        fail("a " + std::string(info->name) + " rule names " + std::to_string(info->layerCount) + " layer" +
             (info->layerCount == 1 ? "" : "s") + ", not '" + f[3] + "'");

    if (f[4] != "-") {
        row.classes = splitCommas(f[4]);
        for (std::size_t i = 0; i < row.classes.size(); ++i) {
            if (!contains(ruleClasses(), row.classes[i]))
                fail("unknown device class '" + row.classes[i] + "' in rule " + row.id);
            if (std::find(row.classes.begin(), row.classes.begin() + i, row.classes[i]) != row.classes.begin() + i)
                fail("device class '" + row.classes[i] + "' twice in rule " + row.id);
        }
    }

    if (row.kind == RuleKind::Area) {
        if (!parseArea(f[5], row.areaNm2))
            fail("bad area '" + f[5] + "' in rule " + row.id + " (positive um2, at most six decimals)");
    } else {
        std::string why;
        if (!Coord::parse(f[5], row.value, why)) fail("bad value in rule " + row.id + ": " + why);
        if (row.value <= Coord()) fail("value " + f[5] + " of rule " + row.id + " is not positive");
    }

    if (!isSource(f[6])) fail("bad source '" + f[6] + "' (expected FILE:LINE, base name only)");
    row.source = f[6];
    return row;
}

}  // namespace

Rules readRules(const std::string& path) {
    RecordFile file = readRecords(path);
    Rules rules;
    rules.path_ = path;
    for (const Record& r : file.records) {
        const auto& f = r.fields;
        auto fail = [&](const std::string& what) { throw InputError(path, r.line, what); };
        if (f[0] == "rule") {
            RuleRow row = readRuleRow(path, r);
            for (const RuleRow& o : rules.rules_)
                if (o.id == row.id && o.kind == row.kind && o.layers == row.layers && overlaps(o.classes, row.classes))
                    fail("second row for " + describe(row.id, row.kind, row.layers) + " " +
                         (row.classes.empty() ? "-" : joinCommas(row.classes)) + " (the first is at line " +
                         std::to_string(o.line) + ")");
            rules.rules_.push_back(row);
            continue;
        }
        if (f[0] != "layer") fail("unknown row kind '" + f[0] + "'");
        if (f.size() != 6) fail("expected 'layer NAME PURPOSE GDS_LAYER GDS_DATATYPE SOURCE'");
        LayerRow row;
        row.line = r.line;
        row.name = f[1];
        row.purpose = f[2];
        if (!contains(ruleLayerNames(), row.name)) fail("unknown layer '" + row.name + "'");
        if (!contains(rulePurposes(), row.purpose)) fail("unknown purpose '" + row.purpose + "' (drawing, pin or label)");
        row.gdsLayer = static_cast<int>(parseCount(path, r.line, f[3], 32767));
        row.gdsDatatype = static_cast<int>(parseCount(path, r.line, f[4], 32767));
        if (!isSource(f[5])) fail("bad source '" + f[5] + "' (expected FILE:LINE, base name only)");
        row.source = f[5];
        for (const LayerRow& o : rules.layers_)
            if (o.name == row.name && o.purpose == row.purpose)
                fail("second row for " + row.name + " " + row.purpose + " (the first is at line " +
                     std::to_string(o.line) + ")");
        rules.layers_.push_back(row);
    }
    return rules;
}

GdsLayer Rules::gds(const std::string& name, const std::string& purpose) const {
    for (const LayerRow& r : layers_)
        if (r.name == name && r.purpose == purpose) return GdsLayer{r.gdsLayer, r.gdsDatatype};
    throw InputError(path_, 0, "no layer row for " + name + " " + purpose);
}

const RuleRow& Rules::rule(const std::string& id, RuleKind kind, const std::vector<std::string>& layers,
                           const std::string& cls) const {
    const RuleRow* classless = nullptr;
    for (const RuleRow& r : rules_) {
        if (r.id != id || r.kind != kind || r.layers != layers) continue;
        if (!cls.empty() && contains(r.classes, cls)) return r;
        if (r.classes.empty()) classless = &r;
    }
    if (classless) return *classless;
    throw InputError(path_, 0,
                     "no rule row for " + describe(id, kind, layers) + (cls.empty() ? " without a class" : " " + cls));
}

Coord Rules::value(const std::string& id, RuleKind kind, const std::vector<std::string>& layers,
                   const std::string& cls) const {
    const RuleRow& r = rule(id, kind, layers, cls);
    if (r.kind == RuleKind::Area) throw InputError(path_, r.line, "rule " + id + " is an area, not a length");
    return r.value;
}

std::int64_t Rules::area(const std::string& id, const std::vector<std::string>& layers, const std::string& cls) const {
    return rule(id, RuleKind::Area, layers, cls).areaNm2;
}

}  // namespace vr
