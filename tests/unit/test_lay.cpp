// The .lay reader: a clean cell reads; each bad input fails with file and line.
#include "check.hpp"
#include "io/lay.hpp"

int main(int argc, char** argv) {
    const std::string src = vrtest::sourceDir(argc, argv);
    const std::string lay = src + "/tests/cases/lay/";
    const std::string tmpl = src + "/tech/templates";
    const std::string badTmpl = src + "/tests/cases/templates";

    // A clean cell reads.
    vr::Cell cell = vr::readLay(lay + "clean.lay", tmpl);
    CHECK(cell.name == "vrtest__inv_1");
    CHECK(cell.lib == "vrtest");
    CHECK(cell.templateName == "hd1");
    CHECK(cell.cellLine == 3);
    CHECK(cell.outline.x2.um() == "1.380" && cell.outline.y2.um() == "2.720");
    CHECK(cell.outlineLine == 5);
    CHECK(cell.pins.size() == 4);
    CHECK(cell.rects.size() == 30);
    CHECK(cell.tmpl.siteName == "unithd");
    CHECK(cell.tmpl.body.size() == 2);
    CHECK(cell.rects.size() > 2 && cell.rects[1].rect.layer == "nwell" && cell.rects[1].rect.box.x1.um() == "-0.190");
    bool sawNet = false;
    for (const vr::LayRect& r : cell.rects) sawNet = sawNet || (r.rect.net && *r.rect.net == "Y");
    CHECK(sawNet);

    // Just inside the limits: one whole site.
    vr::Cell one = vr::readLay(lay + "one_site.lay", tmpl);
    CHECK(one.outline.x2.um() == "0.460");

    // Each bad input fails with file and line.
    CHECK_ERROR(vr::readLay(lay + "garbled.lay", tmpl), lay + "garbled.lay:4: ", "expected 'rect");
    CHECK_ERROR(vr::readLay(lay + "unknown_layer.lay", tmpl), lay + "unknown_layer.lay:4: ", "unknown layer 'met2'");
    CHECK_ERROR(vr::readLay(lay + "off_grid.lay", tmpl), lay + "off_grid.lay:4: ", "0.1425");
    CHECK_ERROR(vr::readLay(lay + "off_grid_3dec.lay", tmpl), lay + "off_grid_3dec.lay:4: ", "not a multiple of 0.005");
    CHECK_ERROR(vr::readLay(lay + "four_decimals.lay", tmpl), lay + "four_decimals.lay:4: ", "more than three decimals");
    CHECK_ERROR(vr::readLay(lay + "pin_on_poly.lay", tmpl), lay + "pin_on_poly.lay:4: ", "pins only on li1 or met1");
    CHECK_ERROR(vr::readLay(lay + "short_site.lay", tmpl), lay + "short_site.lay:3: ", "not a whole number of unithd sites");
    CHECK_ERROR(vr::readLay(lay + "bad_height.lay", tmpl), lay + "bad_height.lay:3: ", "site height");
    CHECK_ERROR(vr::readLay(lay + "no_outline.lay", tmpl), lay + "no_outline.lay:2: ", "no areaid.sc rect");
    CHECK_ERROR(vr::readLay(lay + "inverted_rect.lay", tmpl), lay + "inverted_rect.lay:4: ", "X1 0.300 is not less than X2 0.100");
    CHECK_ERROR(vr::readLay(lay + "rect_before_cell.lay", tmpl), lay + "rect_before_cell.lay:2: ", "before the cell record");
    CHECK_ERROR(vr::readLay(lay + "body_pin_name.lay", tmpl), lay + "body_pin_name.lay:4: ", "body port");
    CHECK_ERROR(vr::readLay(lay + "bad_dir.lay", tmpl), lay + "bad_dir.lay:4: ", "bad pin direction 'in'");
    CHECK_ERROR(vr::readLay(lay + "missing_template.lay", tmpl), lay + "missing_template.lay:2: ", "nosuch.tmpl: cannot open");
    CHECK_ERROR(vr::readLay(lay + "garbled_template.lay", badTmpl), badTmpl + "/garbled.tmpl:3: ", "2.7x2");

    // A missing file fails, naming it.
    CHECK_ERROR(vr::readLay(lay + "nosuch.lay", tmpl), lay + "nosuch.lay: ", "cannot open");
    // A folder is not a .lay file.
    CHECK_ERROR(vr::readLay(lay, tmpl), lay + ": ", "cannot open");
    return vrtest::finish("lay");
}
