// The rules reader: layer rows read, `rule` rows ignored, other kinds fail
// with the line; a layer the writer needs without a row fails naming the file.
#include "check.hpp"
#include "io/gds.hpp"
#include "io/lay.hpp"
#include "io/rules.hpp"

int main(int argc, char** argv) {
    const std::string src = vrtest::sourceDir(argc, argv);
    const std::string rules = src + "/tests/cases/rules/";

    vr::Rules r = vr::readRules(rules + "test.rules");
    CHECK(r.layers().size() == 27);
    CHECK(r.gds("li1", "pin").layer == 67 && r.gds("li1", "pin").datatype == 16);
    CHECK(r.gds("met1", "label").layer == 68 && r.gds("met1", "label").datatype == 5);
    CHECK(r.gds("pwell", "pin").layer == 122 && r.gds("pwell", "pin").datatype == 16);
    CHECK(r.gds("boundary", "drawing").layer == 235 && r.gds("boundary", "drawing").datatype == 4);
    CHECK(r.layers().front().source == "sky130A.tech:713");
    CHECK_ERROR(r.gds("poly", "nosuch"), rules + "test.rules: ", "no layer row for poly nosuch");

    CHECK_ERROR(vr::readRules(rules + "unknown_kind.rules"), rules + "unknown_kind.rules:4: ", "unknown row kind 'via'");
    CHECK_ERROR(vr::readRules(rules + "garbled_number.rules"), rules + "garbled_number.rules:3: ", "'l6' is not a count");
    CHECK_ERROR(vr::readRules(rules + "duplicate_row.rules"), rules + "duplicate_row.rules:3: ", "second row for li1 drawing");
    CHECK_ERROR(vr::readRules(rules + "absolute_source.rules"), rules + "absolute_source.rules:2: ", "bad source");
    CHECK_ERROR(vr::readRules(rules + "nosuch.rules"), rules + "nosuch.rules: ", "cannot open");

    // The writer needs li1 pin for the clean cell's pins: no row, an error naming the rules file.
    vr::Rules noPin = vr::readRules(rules + "no_li1_pin.rules");
    vr::Cell cell = vr::readLay(src + "/tests/cases/lay/clean.lay", src + "/tech/templates");
    CHECK_ERROR(vr::writeGds(cell, noPin), rules + "no_li1_pin.rules: ", "no layer row for li1 pin");
    return vrtest::finish("rules");
}
