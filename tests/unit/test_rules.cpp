#include "check.hpp"
#include "io/gds.hpp"
#include "io/lay.hpp"
#include "io/rules.hpp"

int main(int argc, char** argv) {
    using vr::RuleKind;
    const std::string src = vrtest::sourceDir(argc, argv);
    const std::string rules = src + "/tests/cases/rules/";
    const std::string test = rules + "test.rules";

    // LAYER ROWS
    vr::Rules r = vr::readRules(test);
    CHECK(r.layers().size() == 27);
    CHECK(r.gds("li1", "pin").layer == 67 && r.gds("li1", "pin").datatype == 16);
    CHECK(r.gds("met1", "label").layer == 68 && r.gds("met1", "label").datatype == 5);
    CHECK(r.gds("pwell", "pin").layer == 122 && r.gds("pwell", "pin").datatype == 16);
    CHECK(r.gds("boundary", "drawing").layer == 235 && r.gds("boundary", "drawing").datatype == 4);
    CHECK(r.layers().front().source == "sky130A.tech:713");
    CHECK_ERROR(r.gds("poly", "nosuch"), test + ": ", "no layer row for poly nosuch");

    // RULE ROWS
    CHECK(r.rules().size() == 15);
    const vr::RuleRow& first = r.rules().front();
    CHECK(first.id == "diff/tap.3" && first.kind == RuleKind::Spacing);
    CHECK((first.layers == std::vector<std::string>{"diff", "diff"}) && first.classes.empty());
    CHECK(first.value.nm() == 270 && first.source == "sky130A.tech:4116" && first.line == 31);
    const vr::RuleRow& lvt = r.rules()[11];
    CHECK(lvt.id == "licon.11" && (lvt.classes == std::vector<std::string>{"nfet", "nfetlvt", "pfet"}));
    CHECK(vr::formatRuleRow(lvt) == "rule licon.11 spacing licon1,gate nfet,nfetlvt,pfet 0.055 sky130A.tech:4346");
    CHECK(vr::formatRuleRow(r.rules()[13]) == "rule li.6 area li1 - 0.056100 sky130A.tech:4324");
    CHECK(r.rule("licon.1", RuleKind::Size, {"licon1"}).value.nm() == 170);

    // lookup by device class
    const std::vector<std::string> contactGate = {"licon1", "gate"};
    CHECK(r.value("licon.11", RuleKind::Spacing, contactGate, "nfetlvt").nm() == 55);
    CHECK(r.value("licon.11", RuleKind::Spacing, contactGate, "nfet").nm() == 55);
    CHECK(r.value("licon.11", RuleKind::Spacing, contactGate, "scnfet").nm() == 50);
    CHECK(r.value("licon.11", RuleKind::Spacing, contactGate, "scpfet").nm() == 50);
    CHECK(r.rule("licon.11", RuleKind::Spacing, contactGate, "scnfet").line == 43);
    CHECK(r.value("diff/tap.3", RuleKind::Spacing, {"gate", "tap"}, "pfet").nm() == 270);
    CHECK(r.rule("diff/tap.3", RuleKind::Spacing, {"gate", "tap"}, "pfet").line == 37);
    // a rule without a class holds for every class
    CHECK(r.value("poly.2", RuleKind::Spacing, {"poly", "poly"}).nm() == 210);
    CHECK(r.value("poly.2", RuleKind::Spacing, {"poly", "poly"}, "nfetlvt").nm() == 210);
    CHECK(r.area("li.6", {"li1"}) == 56100);

    CHECK_ERROR(r.value("licon.11", RuleKind::Spacing, contactGate), test + ": ",
                "no rule row for licon.11 spacing licon1,gate without a class");
    CHECK_ERROR(r.value("poly.7", RuleKind::Extension, {"diff", "gate"}, "nfetlvt"), test + ": ",
                "no rule row for poly.7 extension diff,gate nfetlvt");
    CHECK_ERROR(r.value("licon.11", RuleKind::Spacing, {"gate", "licon1"}, "nfet"), test + ": ", "no rule row");
    CHECK_ERROR(r.value("poly.2", RuleKind::Width, {"poly", "poly"}), test + ": ", "no rule row");
    CHECK_ERROR(r.value("poly.4", RuleKind::Spacing, {"poly", "diff"}), test + ": ", "no rule row for poly.4");
    CHECK_ERROR(r.value("li.6", RuleKind::Area, {"li1"}), test + ":44: ", "li.6 is an area");

    // GARBLED
    auto fails = [&](const std::string& name, int line, const std::string& part) {
        CHECK_ERROR(vr::readRules(rules + name), rules + name + ":" + std::to_string(line) + ": ", part);
    };
    fails("unknown_kind.rules", 4, "unknown row kind 'via'");
    fails("garbled_number.rules", 3, "'l6' is not a count");
    fails("duplicate_row.rules", 3, "second row for li1 drawing");
    fails("absolute_source.rules", 2, "bad source");
    CHECK_ERROR(vr::readRules(rules + "nosuch.rules"), rules + "nosuch.rules: ", "cannot open");

    fails("rule_field_count.rules", 3, "expected 'rule ID KIND LAYERS CLASS VALUE SOURCE'");
    fails("rule_kind.rules", 3, "unknown rule kind 'gap'");
    fails("rule_layer.rules", 3, "unknown layer 'met2'");
    fails("rule_layer_count.rules", 3, "a spacing rule names 2 layers");
    fails("rule_class.rules", 3, "unknown device class 'pfetlvt'");
    fails("rule_class_twice.rules", 3, "device class 'nfet' twice");
    fails("rule_value.rules", 3, "'0.l50' is not a number");
    fails("rule_off_grid.rules", 3, "0.151 is not a multiple of 0.005");
    fails("rule_zero.rules", 3, "is not positive");
    fails("rule_area.rules", 3, "bad area '0.0561005'");
    fails("rule_source.rules", 3, "bad source 'sky130A.tech'");
    fails("rule_id.rules", 3, "bad rule id '(poly.1a)'");
    fails("rule_duplicate.rules", 4, "second row for licon.11 spacing licon1,gate nfet,scnfet (the first is at line 2)");
    fails("rule_duplicate_classless.rules", 3, "second row for poly.2 spacing poly,poly -");

    // The writer needs li1 pin for the clean cell's pins: no row, an error naming the rules file.
    vr::Rules noPin = vr::readRules(rules + "no_li1_pin.rules");
    vr::Cell cell = vr::readLay(src + "/tests/cases/lay/clean.lay", src + "/tech/templates");
    CHECK_ERROR(vr::writeGds(cell, noPin), rules + "no_li1_pin.rules: ", "no layer row for li1 pin");
    return vrtest::finish("rules");
}
