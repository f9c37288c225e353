// The layer rows of the generated rule table tech/sky130A.rules:
//   layer NAME PURPOSE GDS_LAYER GDS_DATATYPE SOURCE
// Rows whose first word is `rule` are accepted and ignored here.
#pragma once

#include <string>
#include <vector>

namespace vr {

struct LayerRow {
    std::string name;     // kit layer name, e.g. li1
    std::string purpose;  // drawing, pin or label
    int gdsLayer = 0;
    int gdsDatatype = 0;
    std::string source;   // e.g. sky130A.tech:1172
    int line = 0;
};

struct GdsLayer {
    int layer = 0;
    int datatype = 0;
};

class Rules {
public:
    const std::string& path() const { return path_; }
    const std::vector<LayerRow>& layers() const { return layers_; }
    // The GDS layer/datatype of (name, purpose); throws InputError naming the
    // rules file when it has no such row.
    GdsLayer gds(const std::string& name, const std::string& purpose) const;

    friend Rules readRules(const std::string& path);

private:
    std::string path_;
    std::vector<LayerRow> layers_;
};

// Reads the rules file; throws InputError naming file and line.
Rules readRules(const std::string& path);

// The layer names and purposes a layer row may hold.
const std::vector<std::string>& ruleLayerNames();
const std::vector<std::string>& rulePurposes();

}  // namespace vr
