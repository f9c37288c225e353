#include <stdexcept>

#include "check.hpp"
#include "io/table.hpp"

static vr::Coord um(const std::string& text) {
    vr::Coord c;
    std::string why;
    if (!vr::Coord::parse(text, c, why)) throw std::invalid_argument(why);
    return c;
}

static std::vector<std::int64_t> stepsOf(const std::vector<vr::Coord>& widths) {
    std::vector<std::int64_t> out;
    for (vr::Coord c : widths) out.push_back(c.steps());
    return out;
}

static bool throwsInvalid(vr::Coord w, int fingers) {
    try {
        vr::fingerWidths(w, fingers);
    } catch (const std::invalid_argument&) {
        return true;
    }
    return false;
}

int main(int argc, char** argv) {
    using Steps = std::vector<std::int64_t>;
    const std::string src = vrtest::sourceDir(argc, argv);
    const std::string cases = src + "/tests/cases/table/";
    const std::string clean = cases + "clean.tsv";

    // CLEAN
    vr::SizingTable t = vr::readTable(clean);
    CHECK(t.path() == clean);
    CHECK(t.rows().size() == 5);
    const vr::TableRow& first = t.rows().front();
    CHECK(first.library == "vr_sh" && first.cell == "vr_sh__th22_1" && first.device == "MNSA");
    CHECK(first.model == "nfet_01v8" && first.w.nm() == 420 && first.l.nm() == 150 && first.fingers == 1);
    CHECK(first.source == "cells/th22/th22.cdl:15" && first.line == 3);
    const vr::TableRow& wide = t.row("vr_dh__th22_1", "MPRA");
    CHECK(wide.library == "vr_dh" && wide.model == "pfet_01v8_lvt" && wide.w.nm() == 1885 && wide.l.nm() == 150);
    CHECK(wide.fingers == 2 && wide.source == "build/sizing/grid-0v5/run.tsv:12" && wide.line == 7);
    CHECK(t.row("vr_sh__th22_1", "MPRA").model == "pfet_01v8" && t.row("vr_sh__th22_1", "MPRA").line == 4);
    CHECK(t.row("vr_sh__th22_1", "MNO").fingers == 999 && t.row("vr_sh__th22_1", "MNO").w.nm() == 5000);

    // rows in file order
    CHECK(t.rows().size() == 5 && t.rows()[0].device == "MNSA" && t.rows()[4].device == "MNO");

    CHECK_ERROR(t.row("vr_dh__inv_1", "MNSA"), clean + ": ", "no row for cell vr_dh__inv_1");
    CHECK_ERROR(t.row("vr_dh__th22_1", "MNO"), clean + ": ", "no row for device MNO of cell vr_dh__th22_1");
    CHECK_ERROR(t.row("vr_dh__th22_1", "mnsa"), clean + ": ", "no row for device mnsa of cell vr_dh__th22_1");

    CHECK(vr::readTable(cases + "fingers_least.tsv").rows().front().fingers == 3);

    // a point of the sizing grid
    const vr::SizingTable grid = vr::readTable(cases + "grid_point.tsv");
    CHECK(grid.row("vr_dh__inv_1__g07", "MPO").library == "vr_dh" && grid.row("vr_dh__inv_1__g07", "MPO").fingers == 2);

    // FINGERS
    CHECK(stepsOf(vr::fingerWidths(wide.w, 2)) == (Steps{189, 188}));
    CHECK(stepsOf(vr::fingerWidths(um("0.84"), 2)) == (Steps{84, 84}));       // n*q
    CHECK(stepsOf(vr::fingerWidths(um("0.845"), 2)) == (Steps{85, 84}));      // one step over
    CHECK(stepsOf(vr::fingerWidths(um("0.835"), 2)) == (Steps{84, 83}));      // one step under
    CHECK(stepsOf(vr::fingerWidths(um("0.9"), 3)) == (Steps{60, 60, 60}));
    CHECK(stepsOf(vr::fingerWidths(um("0.905"), 3)) == (Steps{61, 60, 60}));
    CHECK(stepsOf(vr::fingerWidths(um("0.895"), 3)) == (Steps{60, 60, 59}));
    CHECK(stepsOf(vr::fingerWidths(um("0.42"), 1)) == (Steps{84}));
    CHECK(stepsOf(vr::fingerWidths(um("0.015"), 3)) == (Steps{1, 1, 1}));
    CHECK(throwsInvalid(um("0.01"), 3));  // n larger than the step count
    CHECK(throwsInvalid(um("0.42"), 85));
    CHECK(vr::fingerWidths(um("0.42"), 84).size() == 84);
    CHECK(throwsInvalid(um("0.42"), 0));
    CHECK(throwsInvalid(um("0.42"), -1));

    // GARBLED
    auto fails = [&](const std::string& name, int line, const std::string& part) {
        CHECK_ERROR(vr::readTable(cases + name), cases + name + ":" + std::to_string(line) + ": ", part);
    };
    CHECK_ERROR(vr::readTable(cases + "nosuch.tsv"), cases + "nosuch.tsv: ", "cannot open");
    fails("empty.tsv", 1, "no header line");
    fails("no_header.tsv", 2, "no header line");
    fails("bad_header.tsv", 2, "expected the header 'library cell device model w_um l_um fingers source' with tabs");
    fails("header_extra.tsv", 2, "expected the header");
    fails("rows_first.tsv", 2, "expected the header");

    fails("field_count.tsv", 3, "expected 8 tab-separated fields");
    fails("field_extra.tsv", 4, "not 9");
    fails("spaces.tsv", 3, "not 1");
    fails("library.tsv", 3, "library 'vr_dh' is not the library of cell vr_sh__th22_1");
    fails("cell_case.tsv", 3, "bad cell name 'vr_sh__TH22_1'");
    fails("cell_drive.tsv", 3, "bad cell name 'vr_sh__th22'");
    fails("cell_library.tsv", 3, "bad cell name 'vr_sh_th22_1'");
    fails("cell_point_empty.tsv", 3, "bad cell name 'vr_dh__inv_1__g'");
    fails("cell_point_drive.tsv", 3, "bad cell name 'vr_dh__inv__g07'");
    fails("device.tsv", 3, "bad device name 'MN SA'");
    fails("model.tsv", 3, "bad model name ''");
    fails("w_off_grid.tsv", 3, "bad w_um: coordinate 0.421 is not a multiple of 0.005");
    fails("w_zero.tsv", 3, "w_um 0.000 is not positive");
    fails("l_garbled.tsv", 3, "bad l_um: '0.l5' is not a number");
    fails("l_negative.tsv", 3, "l_um -0.15 is not positive");
    fails("fingers_zero.tsv", 3, "fingers '0' is not a count from 1 to 999");
    fails("fingers_over.tsv", 3, "fingers '1000' is not a count from 1 to 999");
    fails("fingers_leading_zero.tsv", 3, "fingers '02' is not a count from 1 to 999");
    fails("fingers_garbled.tsv", 3, "fingers '2x' is not a count from 1 to 999");
    fails("fingers_narrow.tsv", 3, "w_um 0.01 cannot be split into 3 fingers");
    fails("source_empty.tsv", 3, "bad source ''");
    fails("source_blank.tsv", 3, "bad source 'sizing run 7'");
    fails("duplicate.tsv", 5, "second row for cell vr_sh__th22_1 device MNSA (the first is at line 3)");
    return vrtest::finish("table");
}
