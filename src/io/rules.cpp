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

namespace {

bool contains(const std::vector<std::string>& v, const std::string& s) {
    return std::find(v.begin(), v.end(), s) != v.end();
}

// "BASENAME:LINE" with no directory part.
bool isSource(const std::string& s) {
    std::size_t colon = s.rfind(':');
    if (colon == std::string::npos || colon == 0 || colon + 1 == s.size()) return false;
    if (s.find('/') != std::string::npos || s.find('\\') != std::string::npos) return false;
    for (std::size_t i = colon + 1; i < s.size(); ++i)
        if (s[i] < '0' || s[i] > '9') return false;
    return true;
}

}  // namespace

Rules readRules(const std::string& path) {
    RecordFile file = readRecords(path);
    Rules rules;
    rules.path_ = path;
    for (const Record& r : file.records) {
        const auto& f = r.fields;
        auto fail = [&](const std::string& what) { throw InputError(path, r.line, what); };
        if (f[0] == "rule") continue;  // rule rows are read by a later part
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

}  // namespace vr
