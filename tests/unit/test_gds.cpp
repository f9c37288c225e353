#include <cstdint>
#include <map>

#include "check.hpp"
#include "io/gds.hpp"
#include "io/lay.hpp"
#include "io/rules.hpp"

namespace {

struct Rec {
    int type, dataType;
    std::string data;
};

std::vector<Rec> records(const std::string& s, bool& wellFormed) {
    std::vector<Rec> out;
    std::size_t i = 0;
    wellFormed = true;
    while (i + 4 <= s.size()) {
        std::size_t len = (static_cast<unsigned char>(s[i]) << 8) | static_cast<unsigned char>(s[i + 1]);
        if (len < 4 || len % 2 || i + len > s.size()) {
            wellFormed = false;
            return out;
        }
        out.push_back(Rec{static_cast<unsigned char>(s[i + 2]), static_cast<unsigned char>(s[i + 3]),
                          s.substr(i + 4, len - 4)});
        i += len;
    }
    wellFormed = wellFormed && i == s.size();
    return out;
}

std::int32_t int4(const std::string& d, std::size_t k) {
    std::uint32_t v = 0;
    for (int b = 0; b < 4; ++b) v = (v << 8) | static_cast<unsigned char>(d[4 * k + b]);
    return static_cast<std::int32_t>(v);
}

}  // namespace

int main(int argc, char** argv) {
    const std::string src = vrtest::sourceDir(argc, argv);
    CHECK(vr::gdsReal8(1e-3) == 0x3E4189374BC6A7F0ULL);
    CHECK(vr::gdsReal8(1e-9) == 0x3944B82FA09B5A54ULL);
    CHECK(vr::gdsReal8(1.0) == 0x4110000000000000ULL);
    CHECK(vr::gdsReal8(0.0) == 0);
    CHECK(vr::gdsReal8(-1.0) == 0xC110000000000000ULL);

    vr::Rules rules = vr::readRules(src + "/tests/cases/rules/test.rules");
    vr::Cell cell = vr::drawTemplate(vr::readLay(src + "/tests/cases/lay/clean.lay", src + "/tech/templates"));
    std::string gds = vr::writeGds(cell, rules);
    CHECK(gds == vr::writeGds(cell, rules));

    bool ok = false;
    std::vector<Rec> recs = records(gds, ok);
    CHECK(ok);
    CHECK(!recs.empty() && recs[0].type == 0x00 && recs[0].data == std::string("\x02\x58", 2));  // HEADER 600
    CHECK(recs.size() > 3 && recs[3].type == 0x03 && recs[3].data.size() == 16);                 // UNITS
    CHECK(!recs.empty() && recs.back().type == 0x04);                                           // ENDLIB
    int boundaries = 0, texts = 0;
    bool onGrid = true, closed = true;
    std::map<std::string, int> strings;
    for (const Rec& r : recs) {
        if (r.type == 0x08) ++boundaries;
        if (r.type == 0x0C) ++texts;
        if (r.type == 0x10) {
            std::size_t n = r.data.size() / 4;
            for (std::size_t k = 0; k < n; ++k) onGrid = onGrid && int4(r.data, k) % 5 == 0;
            if (n == 10) closed = closed && int4(r.data, 0) == int4(r.data, 8) && int4(r.data, 1) == int4(r.data, 9);
            else closed = closed && n == 2;
        }
        if (r.type == 0x19) ++strings[r.data.substr(0, r.data.find('\0'))];
    }
    // 18 own rects + 14 of the template + 4 pins x 2 boxes + 2 body boxes; 4 pin texts + 2 body texts
    CHECK(boundaries == 18 + 14 + 8 + 2);
    CHECK(texts == 6);
    CHECK(onGrid);
    CHECK(closed);
    CHECK(strings["A"] == 1 && strings["Y"] == 1 && strings["VGND"] == 1 && strings["VPWR"] == 1);
    CHECK(strings["VNB"] == 1 && strings["VPB"] == 1);
    return vrtest::finish("gds");
}
