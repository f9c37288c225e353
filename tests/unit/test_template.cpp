#include "check.hpp"
#include "io/template.hpp"

int main(int argc, char** argv) {
    const std::string src = vrtest::sourceDir(argc, argv);
    const std::string cases = src + "/tests/cases/templates/";

    // HD1
    vr::Template t = vr::readTemplate(src + "/tech/templates/hd1.tmpl");
    CHECK(t.name == "hd1");
    CHECK(t.siteName == "unithd");
    CHECK(t.siteWidth.um() == "0.460");
    CHECK(t.siteHeight.um() == "2.720");
    CHECK(t.symmetry.size() == 2 && t.symmetry[0] == "X" && t.symmetry[1] == "Y");
    CHECK(t.tracks.layer == "li1" && t.tracks.x0.um() == "0.230" && t.tracks.yPitch.um() == "0.340");
    CHECK(t.pinLayer == "li1" && t.pinTrackPoints == 2);
    CHECK(t.outline.size() == 2);
    CHECK(t.rails.size() == 4 && t.rails[0].use == "ground" && t.rails[2].use.empty());
    CHECK(t.vias.size() == 2 && t.vias[1].net == "VPWR" && t.vias[1].y1.um() == "2.635");
    CHECK(t.bands.size() == 4 && t.bands[0].layer == "nwell" && t.bands[0].side.um() == "0.190");
    CHECK(t.bands.size() == 4 && t.bands[0].net && *t.bands[0].net == "VPB");
    CHECK(t.bands.size() == 4 && t.bands[3].layer == "hvtp" && t.bands[3].y1.um() == "1.250" && t.bands[3].y2.um() == "2.720");
    CHECK(t.bands.size() == 4 && t.bands[1].cells == vr::CellClass::Logic);
    CHECK(t.body.size() == 2 && t.body[0].name == "VNB" && t.body[0].layer == "pwell" && t.body[0].box.y1.um() == "-0.085");
    CHECK(t.body.size() == 2 && t.body[1].name == "VPB" && t.body[1].layer == "nwell");

    // DH1
    vr::Template d = vr::readTemplate(src + "/tech/templates/dh1.tmpl");
    CHECK(d.siteName == "vr_dh_site" && d.siteHeight.um() == "5.440");
    int pins = 0, lvtn = 0, tapBands = 0;
    for (const vr::TemplateRail& r : d.rails) pins += !r.use.empty();
    for (const vr::TemplateBand& b : d.bands) {
        lvtn += b.layer == "lvtn";
        tapBands += b.cells == vr::CellClass::Welltap;
    }
    CHECK(pins == 3 && lvtn == 2 && tapBands == 5);
    CHECK(d.neighbours.size() == 2 && d.neighbours[0].rule == "lvtn.9" && d.neighbours[0].space.um() == "0.380");
    CHECK(d.neighbours.size() == 2 && d.neighbours[1].net && *d.neighbours[1].net == "VPWR");
    CHECK(vr::appliesTo(vr::CellClass::Any, vr::CellClass::Welltap));
    CHECK(!vr::appliesTo(vr::CellClass::Logic, vr::CellClass::Welltap));

    // BAD INPUTS
    CHECK_ERROR(vr::readTemplate(cases + "garbled.tmpl"), cases + "garbled.tmpl:3: ", "'2.7x2' is not a number");
    CHECK_ERROR(vr::readTemplate(cases + "garbled_band.tmpl"), cases + "garbled_band.tmpl:9: ", "'5.6x3' is not a number");
    CHECK_ERROR(vr::readTemplate(cases + "no_site.tmpl"), cases + "no_site.tmpl:2: ", "no site record");
    CHECK_ERROR(vr::readTemplate(cases + "no_tracks.tmpl"), cases + "no_tracks.tmpl:6: ", "no tracks record");
    CHECK_ERROR(vr::readTemplate(cases + "no_rail_pin.tmpl"), cases + "no_rail_pin.tmpl:7: ", "no rail with use=");
    CHECK_ERROR(vr::readTemplate(cases + "unknown_record.tmpl"), cases + "unknown_record.tmpl:4: ", "unknown record 'stripe'");
    CHECK_ERROR(vr::readTemplate(cases + "unknown_key.tmpl"), cases + "unknown_key.tmpl:6: ", "unknown key 'net'");
    CHECK_ERROR(vr::readTemplate(cases + "bad_for.tmpl"), cases + "bad_for.tmpl:7: ", "bad 'for=filler'");
    CHECK_ERROR(vr::readTemplate(cases + "li1_rail_pin.tmpl"), cases + "li1_rail_pin.tmpl:6: ", "rail pin must be on met1");
    CHECK_ERROR(vr::readTemplate(cases + "inverted_band.tmpl"), cases + "inverted_band.tmpl:6: ", "is not less than");
    CHECK_ERROR(vr::readTemplate(cases + "neighbour_no_rule.tmpl"), cases + "neighbour_no_rule.tmpl:6: ", "without 'rule=ID'");
    CHECK_ERROR(vr::readTemplate(cases + "body_on_li1.tmpl"), cases + "body_on_li1.tmpl:4: ", "not pwell or nwell");
    CHECK_ERROR(vr::readTemplate(cases + "nosuch.tmpl"), cases + "nosuch.tmpl: ", "cannot open");
    return vrtest::finish("template");
}
