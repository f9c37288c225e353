#include <filesystem>
#include <fstream>
#include <sstream>

#include <unistd.h>

#include "check.hpp"
#include "io/cdl.hpp"

namespace fs = std::filesystem;

static std::string fileText(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

static bool sameDevice(const vr::CdlDevice& a, const vr::CdlDevice& b) {
    return a.name == b.name && a.drain == b.drain && a.gate == b.gate && a.source == b.source && a.body == b.body &&
           a.model == b.model && a.w == b.w && a.l == b.l;
}

int main(int argc, char** argv) {
    const std::string src = vrtest::sourceDir(argc, argv);
    const std::string cases = src + "/tests/cases/cdl/";

    // CLEAN
    vr::Subckt s = vr::readCdl(cases + "clean.cdl");
    CHECK(s.path == cases + "clean.cdl");
    CHECK(s.name == "vr_sh__mix_2" && s.line == 6);
    CHECK((s.ports == std::vector<std::string>{"A", "Y", "VGND", "VNB", "VPB", "VPWR"}));
    CHECK(s.comments.size() == 4);
    CHECK(s.comments.size() == 4 && s.comments[1] == "  parameters in either order." && s.comments[2].empty() &&
          s.comments[3] == "no blank after the star");
    CHECK(s.devices.size() == 3);
    if (s.devices.size() == 3) {
        const vr::CdlDevice& n = s.devices[0];
        CHECK(n.name == "MN1" && n.drain == "Y" && n.gate == "A" && n.source == "VGND" && n.body == "VNB");
        CHECK(n.model == "nfet_01v8_lvt" && n.w.nm() == 1000 && n.l.nm() == 150 && n.line == 10);
        const vr::CdlDevice& p = s.devices[1];
        CHECK(p.name == "mp1" && p.model == "pfet_01v8" && p.w.nm() == 1005 && p.l.nm() == 150 && p.line == 11);
        CHECK(s.devices[2].name == "MNx" && s.devices[2].w.nm() == 420 && s.devices[2].l.nm() == 500);
        CHECK(s.devices[2].line == 15);
    }

    vr::Subckt crlf = vr::readCdl(cases + "crlf.cdl");
    CHECK(crlf.name == "vr_sh__x_1" && (crlf.ports == std::vector<std::string>{"A", "Y"}));
    CHECK(crlf.comments == std::vector<std::string>{"crlf"});
    CHECK(crlf.devices.size() == 1 && crlf.devices[0].model == "nfet_01v8");

    // a cell without devices
    vr::Subckt tap = vr::readCdl(src + "/cells/tap/tap.cdl");
    CHECK(tap.name == "vr_dh__tap_1" && (tap.ports == std::vector<std::string>{"VGND", "VPWR"}));
    CHECK(tap.devices.empty() && tap.comments.size() == 3 && tap.line == 4);

    vr::Subckt th22 = vr::readCdl(src + "/cells/th22/th22.cdl");
    CHECK(th22.name == "vr_sh__th22_1" && th22.line == 14 && th22.ports.size() == 7 && th22.devices.size() == 12);
    CHECK(th22.comments.size() == 13);
    CHECK(th22.comments.size() == 13 && th22.comments[3].rfind("  set   (N): A, B in series", 0) == 0);

    // WRITER
    vr::Subckt made;
    made.name = "vr_dh__w_1";
    made.ports = {"A", "VGND"};
    vr::CdlDevice d;
    d.name = "MN1";
    d.drain = d.gate = "A";
    d.source = d.body = "VGND";
    d.model = "nfet_01v8";
    std::string why;
    const std::pair<const char*, const char*> sizes[] = {{"0.420", "0.150"}, {"1.000", "1.005"}, {"12", "0.005"}};
    for (const auto& [w, l] : sizes) {
        CHECK(vr::Coord::parse(w, d.w, why) && vr::Coord::parse(l, d.l, why));
        made.devices.push_back(d);
        d.name += "x";
    }
    CHECK(vr::writeCdl(made, {"first", "", "  third"}) ==
          "* first\n*\n*   third\n"
          ".SUBCKT vr_dh__w_1 A VGND\n"
          "MN1 A A VGND VGND nfet_01v8 w=0.42 l=0.15\n"
          "MN1x A A VGND VGND nfet_01v8 w=1 l=1.005\n"
          "MN1xx A A VGND VGND nfet_01v8 w=12 l=0.005\n"
          ".ENDS vr_dh__w_1\n");
    made.devices.clear();
    CHECK(vr::writeCdl(made, {}) == ".SUBCKT vr_dh__w_1 A VGND\n.ENDS vr_dh__w_1\n");

    // round trip: the schematic as written is the file itself
    const std::string written = vr::writeCdl(th22, th22.comments);
    CHECK(written == fileText(src + "/cells/th22/th22.cdl"));
    fs::path dir = fs::temp_directory_path() / ("vr_test_cdl_" + std::to_string(static_cast<long>(::getpid())));
    fs::remove_all(dir);
    fs::create_directories(dir);
    const std::string again = (dir / "th22.cdl").string();
    std::ofstream(again, std::ios::binary) << written;
    vr::Subckt back = vr::readCdl(again);
    CHECK(back.name == th22.name && back.ports == th22.ports && back.comments == th22.comments);
    CHECK(back.devices.size() == th22.devices.size());
    for (std::size_t i = 0; i < back.devices.size() && i < th22.devices.size(); ++i)
        CHECK(sameDevice(back.devices[i], th22.devices[i]));
    fs::remove_all(dir);

    // GARBLED
    auto fails = [&](const std::string& name, int line, const std::string& part) {
        CHECK_ERROR(vr::readCdl(cases + name), cases + name + ":" + std::to_string(line) + ": ", part);
    };
    CHECK_ERROR(vr::readCdl(cases + "nosuch.cdl"), cases + "nosuch.cdl: ", "cannot open");
    CHECK_ERROR(vr::readCdl(cases), cases + ": ", "cannot open");
    fails("empty.cdl", 1, "empty file");
    fails("blank.cdl", 1, "empty file");
    fails("comments_only.cdl", 2, "no .SUBCKT");

    fails("unknown_param.cdl", 3, "unknown parameter 'm' of device MN2");
    fails("no_w.cdl", 2, "device MN1 has no w");
    fails("no_l.cdl", 2, "device MN1 has no l");
    fails("field_count.cdl", 2, "expected 'MNAME DRAIN GATE SOURCE BODY MODEL w=W l=L'");
    fails("field_extra.cdl", 2, "expected 'MNAME DRAIN GATE SOURCE BODY MODEL w=W l=L'");
    fails("param_twice.cdl", 2, "parameter w twice in device MN1");
    fails("w_off_grid.cdl", 2, "bad w of device MN1: coordinate 0.421 is not a multiple of 0.005");
    fails("w_zero.cdl", 2, "w 0 of device MN1 is not positive");
    fails("l_unit.cdl", 2, "bad l of device MN1: '0.15u' is not a number");
    fails("l_negative.cdl", 2, "l -0.15 of device MN1 is not positive");

    fails("bad_device_name.cdl", 2, "bad device name 'MN-1'");
    fails("bad_node.cdl", 2, "bad body node 'vnb!' of device MN1");
    fails("bad_model.cdl", 2, "bad model name 'nfet.01v8' of device MN1");
    fails("bad_subckt_name.cdl", 1, "bad subckt name '1x'");
    fails("bad_port.cdl", 1, "bad port name 'Y/2'");
    fails("device_twice.cdl", 4, "device mna twice (the first is at line 2)");
    fails("port_twice.cdl", 2, "port y twice");

    fails("second_subckt.cdl", 3, "second .SUBCKT (the first is at line 1)");
    fails("second_subckt_after_ends.cdl", 3, "second .SUBCKT (the first is at line 1)");
    fails("device_outside.cdl", 2, "device MN1 outside .SUBCKT");
    fails("missing_ends.cdl", 3, "missing .ENDS of .SUBCKT vr_sh__x_1 (line 1)");
    fails("ends_name.cdl", 3, ".ENDS names 'vr_sh__y_1', not the .SUBCKT 'vr_sh__x_1' of line 1");
    fails("ends_fields.cdl", 2, "expected '.ENDS [NAME]'");
    fails("ends_first.cdl", 1, ".ENDS before .SUBCKT");
    fails("after_ends.cdl", 5, "text after .ENDS");
    fails("continuation_first.cdl", 1, "'+' line continues no statement");
    fails("instance.cdl", 2, "expected a MOS device (M...), .SUBCKT, .ENDS or a '*' comment, not 'X1'");
    fails("control.cdl", 2, "unsupported control line '.param'");
    return vrtest::finish("cdl");
}
