#include "check.hpp"
#include "io/lay.hpp"

int main(int argc, char** argv) {
    const std::string src = vrtest::sourceDir(argc, argv);
    const std::string lay = src + "/tests/cases/lay/";
    const std::string tmpl = src + "/tech/templates";
    const std::string badTmpl = src + "/tests/cases/templates";

    // CLEAN CELL
    vr::Cell cell = vr::readLay(lay + "clean.lay", tmpl);
    CHECK(cell.name == "vrtest__inv_1");
    CHECK(cell.lib == "vrtest");
    CHECK(cell.templateName == "hd1");
    CHECK(cell.cellLine == 3);
    CHECK(cell.cellClass == vr::CellClass::Logic);
    CHECK(cell.outline.x2.um() == "1.380" && cell.outline.y2.um() == "2.720");
    CHECK(cell.pins.size() == 2);
    CHECK(cell.rects.size() == 18);
    CHECK(cell.tmpl.siteName == "unithd");
    CHECK(cell.tmpl.body.size() == 2);
    bool sawNet = false;
    for (const vr::LayRect& r : cell.rects) sawNet = sawNet || (r.rect.net && *r.rect.net == "Y");
    CHECK(sawNet);

    // TEMPLATE SHAPES
    vr::Cell drawn = vr::drawTemplate(cell);
    auto count = [&](const std::string& layer) {
        int n = 0;
        for (const vr::LayRect& r : drawn.rects) n += r.rect.layer == layer;
        return n;
    };
    CHECK(count("areaid.sc") == 1 && count("boundary") == 1);
    CHECK(count("mcon") == 6 + 1);  // three sites, two rails; the cell's own strap
    CHECK(count("nwell") == 1 && count("nsdm") == 1 && count("psdm") == 1 && count("lvtn") == 0);
    CHECK(drawn.pins.size() == 4 && drawn.pins[2].name == "VGND" && drawn.pins[3].name == "VPWR");
    CHECK(drawn.pins.size() == 4 && drawn.pins[3].box.x2.um() == "1.380" && drawn.pins[3].box.y1.um() == "2.480");
    for (const vr::LayRect& r : drawn.rects)
        if (r.rect.layer == "nwell") CHECK(r.rect.box.x1.um() == "-0.190" && r.rect.box.x2.um() == "1.570");
    // the last via of a rail stops inside the cell: 1.065 + 0.17 <= 1.38 < 1.525 + 0.17
    for (const vr::LayRect& r : drawn.rects)
        if (r.rect.layer == "mcon" && r.rect.net && *r.rect.net == "VGND") CHECK(r.rect.box.x2 <= cell.outline.x2);

    // ONE SITE
    vr::Cell one = vr::readLay(lay + "one_site.lay", tmpl);
    CHECK(one.outline.x2.um() == "0.460");
    CHECK(vr::drawTemplate(one).pins.size() == 2);

    // WELL TAP IN DH1
    vr::Cell tap = vr::drawTemplate(vr::readLay(lay + "dh_tap.lay", tmpl));
    int vgndPins = 0, lvtn = 0, implants = 0;
    for (const vr::LayPin& p : tap.pins) vgndPins += p.name == "VGND";
    for (const vr::LayRect& r : tap.rects) {
        lvtn += r.rect.layer == "lvtn";
        implants += r.rect.layer == "nsdm" || r.rect.layer == "psdm";
    }
    CHECK(tap.cellClass == vr::CellClass::Welltap);
    CHECK(tap.outline.y2.um() == "5.440");
    CHECK(vgndPins == 2 && tap.pins.size() == 3);
    CHECK(lvtn == 0 && implants == 5);
    CHECK(tap.tmpl.body.empty());

    // BAD INPUTS
    CHECK_ERROR(vr::readLay(lay + "garbled.lay", tmpl), lay + "garbled.lay:4: ", "expected 'rect");
    CHECK_ERROR(vr::readLay(lay + "unknown_layer.lay", tmpl), lay + "unknown_layer.lay:4: ", "unknown layer 'met2'");
    CHECK_ERROR(vr::readLay(lay + "off_grid.lay", tmpl), lay + "off_grid.lay:4: ", "0.1425");
    CHECK_ERROR(vr::readLay(lay + "off_grid_3dec.lay", tmpl), lay + "off_grid_3dec.lay:4: ", "not a multiple of 0.005");
    CHECK_ERROR(vr::readLay(lay + "four_decimals.lay", tmpl), lay + "four_decimals.lay:4: ", "more than three decimals");
    CHECK_ERROR(vr::readLay(lay + "pin_on_poly.lay", tmpl), lay + "pin_on_poly.lay:4: ", "pins only on li1 or met1");
    CHECK_ERROR(vr::readLay(lay + "short_site.lay", tmpl), lay + "short_site.lay:2: ", "not a whole number of unithd sites");
    CHECK_ERROR(vr::readLay(lay + "no_width.lay", tmpl), lay + "no_width.lay:2: ", "width W");
    CHECK_ERROR(vr::readLay(lay + "bad_class.lay", tmpl), lay + "bad_class.lay:2: ", "class=welltap");
    CHECK_ERROR(vr::readLay(lay + "template_layer.lay", tmpl), lay + "template_layer.lay:4: ", "drawn from the template");
    CHECK_ERROR(vr::readLay(lay + "rail_pin.lay", tmpl), lay + "rail_pin.lay:4: ", "rail of template");
    CHECK_ERROR(vr::readLay(lay + "inverted_rect.lay", tmpl), lay + "inverted_rect.lay:4: ", "X1 0.300 is not less than X2 0.100");
    CHECK_ERROR(vr::readLay(lay + "rect_before_cell.lay", tmpl), lay + "rect_before_cell.lay:2: ", "before the cell record");
    CHECK_ERROR(vr::readLay(lay + "body_pin_name.lay", tmpl), lay + "body_pin_name.lay:4: ", "body port");
    CHECK_ERROR(vr::readLay(lay + "bad_dir.lay", tmpl), lay + "bad_dir.lay:4: ", "bad pin direction 'in'");
    CHECK_ERROR(vr::readLay(lay + "missing_template.lay", tmpl), lay + "missing_template.lay:2: ", "nosuch.tmpl: cannot open");
    CHECK_ERROR(vr::readLay(lay + "garbled_template.lay", badTmpl), badTmpl + "/garbled.tmpl:3: ", "2.7x2");

    // MISSING FILE
    CHECK_ERROR(vr::readLay(lay + "nosuch.lay", tmpl), lay + "nosuch.lay: ", "cannot open");
    CHECK_ERROR(vr::readLay(lay, tmpl), lay + ": ", "cannot open");
    return vrtest::finish("lay");
}
