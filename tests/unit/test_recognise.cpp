#include <algorithm>
#include <map>
#include <optional>
#include <stdexcept>

#include "check.hpp"
#include "io/cdl.hpp"
#include "io/lay.hpp"
#include "recognise/recognise.hpp"

namespace {

std::string deviceAt(const vr::Recognised& r, const vr::Subckt& s, vr::DeviceType type, const std::string& x1) {
    for (const vr::Gate& g : r.gates)
        if (g.type == type && g.box.x1.um() == x1 && g.device >= 0) return s.devices[g.device].name;
    return "(none)";
}

void setPolyNet(vr::Cell& cell, const std::string& x1, const std::string& net) {
    for (vr::LayRect& r : cell.rects)
        if (r.rect.layer == "poly" && r.rect.box.x1.um() == x1) r.rect.net = net;
}

vr::Box box(const char* x1, const char* y1, const char* x2, const char* y2) {
    vr::Coord c[4];
    const char* text[4] = {x1, y1, x2, y2};
    std::string why;
    for (int i = 0; i < 4; ++i)
        if (!vr::Coord::parse(text[i], c[i], why)) throw std::runtime_error(why);
    return vr::Box{c[0], c[1], c[2], c[3]};
}

vr::CdlDevice& device(vr::Subckt& s, const std::string& name) {
    for (vr::CdlDevice& d : s.devices)
        if (d.name == name) return d;
    throw std::runtime_error("no device " + name);
}

}  // namespace

int main(int argc, char** argv) {
    const std::string src = vrtest::sourceDir(argc, argv);
    const std::string tmpl = src + "/tech/templates";
    const std::string lay = src + "/cells/th22/th22.lay";
    const std::string cdl = src + "/cells/th22/th22.cdl";
    const std::string cases = src + "/tests/cases/recognise/";
    const vr::Cell cell = vr::drawTemplate(vr::readLay(lay, tmpl));
    const vr::Subckt schematic = vr::readCdl(cdl);

    // TH22
    vr::Recognised r = vr::recognise(cell, schematic);
    CHECK(r.strips.size() == 4);
    CHECK(r.gates.size() == 12);
    CHECK(r.regions.size() == 16);
    if (r.strips.size() == 4) {
        CHECK(r.strips[0].type == vr::DeviceType::N && r.strips[1].type == vr::DeviceType::N);
        CHECK(r.strips[2].type == vr::DeviceType::P && r.strips[3].type == vr::DeviceType::P);
        CHECK(r.strips[0].gates.size() == 5 && r.strips[1].gates.size() == 1);
        CHECK(r.strips[2].gates.size() == 5 && r.strips[3].gates.size() == 1);
        CHECK(r.strips[0].box.x1.um() == "0.165" && r.strips[1].box.x1.um() == "3.480");
        for (const vr::Strip& s : r.strips) CHECK(s.regions.size() == s.gates.size() + 1);
    }
    const std::map<std::string, std::string> nExpected = {{"0.450", "MNSA"}, {"0.950", "MNSB"}, {"1.775", "MNHZ"},
                                                          {"2.275", "MNHA"}, {"2.775", "MNHB"}, {"3.765", "MNO"}};
    const std::map<std::string, std::string> pExpected = {{"0.450", "MPRA"}, {"0.950", "MPRB"}, {"1.775", "MPHZ"},
                                                          {"2.275", "MPHA"}, {"2.775", "MPHB"}, {"3.765", "MPO"}};
    for (const auto& [x1, name] : nExpected) CHECK(deviceAt(r, schematic, vr::DeviceType::N, x1) == name);
    for (const auto& [x1, name] : pExpected) CHECK(deviceAt(r, schematic, vr::DeviceType::P, x1) == name);
    std::vector<int> used;
    for (const vr::Gate& g : r.gates) used.push_back(g.device);
    std::sort(used.begin(), used.end());
    CHECK(used == std::vector<int>({0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11}));

    // set chain
    if (r.strips.size() == 4 && r.gates.size() == 12) {
        const vr::Strip& main = r.strips[0];
        const vr::Gate& setA = r.gates[main.gates[0]];
        CHECK(setA.box.x1.um() == "0.450" && setA.box.x2.um() == "0.600");
        CHECK(setA.box.y1.um() == "0.235" && setA.box.y2.um() == "0.655");
        CHECK(setA.net == "A" && setA.line == 11 && setA.strip == 0);
        CHECK(schematic.devices[setA.device].name == "MNSA");
        const vr::Diffusion& n1 = r.regions[main.regions[1]];
        CHECK(!n1.contacted && n1.net == "n1");
        CHECK(n1.box.x1.um() == "0.600" && n1.box.x2.um() == "0.950");
        std::vector<std::string> nets;
        for (int i : main.regions) nets.push_back(r.regions[i].net);
        CHECK(nets == std::vector<std::string>({"VGND", "n1", "X", "n2", "VGND", "n2"}));
        nets.clear();
        for (int i : r.strips[2].regions) nets.push_back(r.regions[i].net);
        CHECK(nets == std::vector<std::string>({"VPWR", "p1", "X", "p2", "VPWR", "p2"}));
        CHECK(!r.regions[r.strips[2].regions[1]].contacted);

        // inverter
        const vr::Gate& inN = r.gates[r.strips[1].gates[0]];
        const vr::Gate& inP = r.gates[r.strips[3].gates[0]];
        CHECK(inN.net == "X" && schematic.devices[inN.device].name == "MNO");
        CHECK(inP.net == "X" && schematic.devices[inP.device].name == "MPO");
        CHECK(r.regions[r.strips[1].regions[0]].net == "VGND" && r.regions[r.strips[1].regions[1]].net == "Z");
        CHECK(r.regions[r.strips[3].regions[0]].net == "VPWR" && r.regions[r.strips[3].regions[1]].net == "Z");
    }
    CHECK(r.pins.size() >= 3 && r.pins[0] == "A" && r.pins[1] == "B" && r.pins[2] == "Z");
    CHECK(std::count(r.pins.begin(), r.pins.end(), "VGND") == 1);

    // NAMES DO NOT MATTER
    const vr::Subckt renamed = vr::readCdl(cases + "renamed.cdl");
    vr::Recognised rr = vr::recognise(cell, renamed);
    CHECK(deviceAt(rr, renamed, vr::DeviceType::N, "2.775") == "MNHX");
    CHECK(deviceAt(rr, renamed, vr::DeviceType::N, "2.275") == "MNHA");

    // LAYOUT CASES
    auto caseCell = [&](const std::string& name) { return vr::drawTemplate(vr::readLay(cases + name, tmpl)); };
    CHECK_ERROR(vr::recognise(caseCell("gate_removed.lay"), schematic), cases + "gate_removed.lay:11: vr_sh__th22_1: ",
                "gate at (0.525, 0.445) (nfet, gate net A, regions VGND and X) matches no device of the schematic");
    CHECK_ERROR(vr::recognise(caseCell("extra_gate.lay"), schematic), cases + "extra_gate.lay:12: vr_sh__th22_1: ",
                "gate at (0.775, 0.445) (nfet, gate net A, regions ? and ?) matches no device of the schematic");
    CHECK_ERROR(vr::recognise(caseCell("gate_net.lay"), schematic), cases + "gate_net.lay:13: vr_sh__th22_1: ",
                "gate at (1.850, 0.445) (nfet, gate net A, regions X and n2) matches no device of the schematic");

    // SCHEMATIC CASES
    CHECK_ERROR(vr::recognise(cell, vr::readCdl(cases + "port_n1.cdl")), lay + ":11: vr_sh__th22_1: ",
                "gate at (0.525, 0.445) (nfet, gate net A, regions VGND and ?) matches no device");
    CHECK_ERROR(vr::recognise(cell, vr::readCdl(cases + "extra_device.cdl")), cases + "extra_device.cdl:26: ",
                "device MNX (nfet, gate A, drain X, source VGND) has no gate in the layout; "
                "nfet gates of net A are at (0.525, 0.445), (2.350, 0.445)");
    {
        vr::Subckt s = vr::readCdl(cases + "extra_device.cdl");
        device(s, "MNX").gate = "C";
        CHECK_ERROR(vr::recognise(cell, s), cases + "extra_device.cdl:26: ", "no gate of net C among the nfet gates");
        device(s, "MNX").model = "res_generic_po";
        CHECK_ERROR(vr::recognise(cell, s), cases + "extra_device.cdl:26: ", "model res_generic_po, neither");
    }

    // TWO MATCHES: both N hold gates of net A, in either device order
    {
        vr::Cell c = cell;
        for (vr::LayRect& lr : c.rects)
            if (lr.line == 15) lr.rect.box = box("2.775", "0.105", "2.925", "0.785");
        setPolyNet(c, "2.775", "A");
        c.rects.push_back({{"poly", box("2.775", "0.785", "2.925", "2.615"), std::string("B")}, 92});
        vr::Subckt s = schematic;
        device(s, "MNHB").gate = "A";
        CHECK_ERROR(vr::recognise(c, s), lay + ":14: vr_sh__th22_1: ",
                    "gate at (2.350, 0.445) matches two devices, MNHA and MNHB");
        std::swap(device(s, "MNHA").name, device(s, "MNHB").name);
        CHECK_ERROR(vr::recognise(c, s), lay + ":14: vr_sh__th22_1: ",
                    "gate at (2.350, 0.445) matches two devices, MNHB and MNHA");

        // one device for two gates
        s = schematic;
        s.devices.erase(s.devices.begin() + 4);
        CHECK_ERROR(vr::recognise(c, s), lay + ":15: vr_sh__th22_1: ",
                    "gate at (2.850, 0.445) (nfet, gate net A, regions VGND and n2): no consistent match with the "
                    "schematic (its group has 2 gates and 1 device)");
    }

    // NO CONSISTENT MATCH: the N n1 diffusion would need n1 for MNSA and p1 for MNSB
    {
        vr::Subckt s = schematic;
        device(s, "MNSB").source = "p1";
        device(s, "MPRA").drain = "n1";
        CHECK_ERROR(vr::recognise(cell, s), lay + ":12: vr_sh__th22_1: ",
                    "gate at (1.025, 0.445) (nfet, gate net B, regions ? and X): no consistent match with the "
                    "schematic");
    }

    // BAD GEOMETRY
    {
        vr::Cell c = cell;
        c.rects.push_back({{"diff", box("0.165", "0.655", "0.300", "0.800"), std::nullopt}, 90});
        CHECK_ERROR(vr::recognise(c, schematic), lay + ":6: vr_sh__th22_1: ",
                    "diffusion at (1.688, 0.518) is not one rectangle");
    }
    {
        vr::Cell c = cell;
        c.rects.push_back({{"poly", box("0.650", "0.300", "0.900", "0.450"), std::string("A")}, 91});
        CHECK_ERROR(vr::recognise(c, schematic), lay + ":91: vr_sh__th22_1: ",
                    "gate at (0.775, 0.375) does not cross its diffusion");
    }
    {
        vr::Cell c = cell;
        c.rects.push_back({{"poly", box("0.600", "0.300", "0.700", "0.655"), std::string("A")}, 92});
        CHECK_ERROR(vr::recognise(c, schematic), lay + ":11: vr_sh__th22_1: ",
                    "poly over diffusion at (0.575, 0.445) is not a rectangle");
    }
    {
        vr::Cell c = cell;
        c.rects.push_back({{"poly", box("0.100", "0.105", "0.200", "0.785"), std::string("A")}, 93});
        CHECK_ERROR(vr::recognise(c, schematic), lay + ":93: vr_sh__th22_1: ",
                    "gate at (0.183, 0.445) reaches the end of its diffusion");
    }
    {
        vr::Cell c = cell;
        c.rects.push_back({{"poly", box("0.450", "0.300", "0.600", "0.500"), std::string("B")}, 94});
        CHECK_ERROR(vr::recognise(c, schematic), lay + ":94: vr_sh__th22_1: ",
                    "gate at (0.525, 0.445) is on poly of nets A and B");
    }
    {
        vr::Cell c = cell;
        for (vr::LayRect& lr : c.rects)
            if (lr.rect.layer == "poly" && lr.rect.box.x1.um() == "0.450") lr.rect.net.reset();
        CHECK_ERROR(vr::recognise(c, schematic), lay + ":11: vr_sh__th22_1: ",
                    "gate at (0.525, 0.445) is on poly without a net");
    }
    {
        vr::Cell c = cell;
        c.rects.erase(std::remove_if(c.rects.begin(), c.rects.end(),
                                     [](const vr::LayRect& lr) { return lr.rect.layer == "nsdm"; }),
                      c.rects.end());
        CHECK_ERROR(vr::recognise(c, schematic), lay + ":11: vr_sh__th22_1: ",
                    "gate at (0.525, 0.445) is inside neither nsdm nor psdm");
    }
    {
        // the hold B column cut above the N strip joins a VGND and an n2 diffusion
        vr::Cell c = cell;
        for (vr::LayRect& lr : c.rects)
            if (lr.line == 15) lr.rect.box = box("2.775", "0.785", "2.925", "2.615");
        CHECK_ERROR(vr::recognise(c, schematic), lay + ":65: vr_sh__th22_1: ",
                    "diffusion at (2.818, 0.445) has contacts of nets VGND (line 41) and n2");
    }
    {
        vr::Cell c = cell;
        for (vr::LayRect& lr : c.rects)
            if (lr.line == 57) lr.rect.net.reset();
        CHECK_ERROR(vr::recognise(c, schematic), lay + ":57: vr_sh__th22_1: ",
                    "contact on diffusion at (2.100, 0.445) has no net");
    }

    // SOURCE CELLS: one gate for each device, one device for each gate
    for (const std::string gate : {"th22", "th23w2", "th34w2", "thand0"}) {
        const std::string base = src + "/cells/" + gate + "/" + gate;
        bool refused = false;
        try {
            const vr::Subckt s = vr::readCdl(base + ".cdl");
            const vr::Recognised r = vr::recognise(vr::drawTemplate(vr::readLay(base + ".lay", tmpl)), s);
            std::vector<int> count(s.devices.size(), 0);
            bool everyGateMatched = true;
            for (const vr::Gate& g : r.gates) {
                if (g.device >= 0 && g.device < static_cast<int>(count.size())) {
                    ++count[g.device];
                } else {
                    everyGateMatched = false;
                    std::cerr << base << ".lay:" << g.line << ": gate without a device\n";
                }
            }
            CHECK(everyGateMatched);
            for (std::size_t i = 0; i < count.size(); ++i)
                if (count[i] != 1) std::cerr << base << ".cdl: " << s.devices[i].name << ": " << count[i] << " gates\n";
            CHECK(std::all_of(count.begin(), count.end(), [](int n) { return n == 1; }));
        } catch (const vr::InputError& e) {
            std::cerr << e.what() << "\n";
            refused = true;
        }
        CHECK(!refused);
    }

    return vrtest::finish("recognise");
}
