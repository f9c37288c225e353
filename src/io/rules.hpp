#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "geom/coord.hpp"

namespace vr {

// layer NAME PURPOSE GDS_LAYER GDS_DATATYPE SOURCE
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

enum class RuleKind { Width, Spacing, Enclosure, Enclosure1, Extension, Size, Area };

// rule ID KIND LAYERS CLASS VALUE SOURCE
// Width, size and area name one layer, the other kinds two: inner,outer for
// an enclosure, and A,B for an extension of A past B.
struct RuleRow {
    std::string id;                    // kit rule id, e.g. licon.11
    RuleKind kind = RuleKind::Width;
    std::vector<std::string> layers;   // kit layers and gate
    std::vector<std::string> classes;  // device classes; empty for '-'
    Coord value;                       // all kinds but area
    std::int64_t areaNm2 = 0;          // area only
    std::string source;
    int line = 0;
};

class Rules {
public:
    const std::string& path() const { return path_; }
    const std::vector<LayerRow>& layers() const { return layers_; }
    const std::vector<RuleRow>& rules() const { return rules_; }

    // Throws InputError naming the rules file when it has no such row.
    GdsLayer gds(const std::string& name, const std::string& purpose) const;

    // The row of (id, kind, layers) that lists device class cls, else the
    // row with no class; an empty cls asks for the row with no class.
    // Throws InputError naming the rules file when there is none.
    const RuleRow& rule(const std::string& id, RuleKind kind, const std::vector<std::string>& layers,
                        const std::string& cls = "") const;
    // value() of an area rule throws InputError.
    Coord value(const std::string& id, RuleKind kind, const std::vector<std::string>& layers,
                const std::string& cls = "") const;
    std::int64_t area(const std::string& id, const std::vector<std::string>& layers, const std::string& cls = "") const;

    friend Rules readRules(const std::string& path);

private:
    std::string path_;
    std::vector<LayerRow> layers_;
    std::vector<RuleRow> rules_;
};

// Throws InputError naming file and line.
Rules readRules(const std::string& path);

const std::vector<std::string>& ruleLayerNames();
const std::vector<std::string>& rulePurposes();
const std::vector<std::string>& ruleClasses();
const char* ruleKindName(RuleKind kind);

// A rule row as the rules file writes it, fields separated by one blank.
std::string formatRuleRow(const RuleRow& row);

}  // namespace vr
