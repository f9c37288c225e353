#include "io/gds.hpp"

#include <cmath>

namespace vr {

std::uint64_t gdsReal8(double v) {
    if (v == 0.0) return 0;
    std::uint64_t sign = 0;
    if (v < 0) {
        sign = 1ULL << 63;
        v = -v;
    }
    int exp16 = 0;  // v = mantissa * 16^exp16, mantissa in [1/16, 1)
    while (v >= 1.0) {
        v /= 16.0;
        ++exp16;
    }
    while (v < 1.0 / 16.0) {
        v *= 16.0;
        --exp16;
    }
    std::uint64_t mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(v, 56)));
    if (mantissa >= (1ULL << 56)) {
        mantissa >>= 4;
        ++exp16;
    }
    return sign | (static_cast<std::uint64_t>(exp16 + 64) << 56) | mantissa;
}

namespace {

enum : std::uint8_t {
    HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05,
    STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, TEXT = 0x0C, LAYER = 0x0D, DATATYPE = 0x0E,
    XY = 0x10, ENDEL = 0x11, TEXTTYPE = 0x16, STRING = 0x19,
};
enum : std::uint8_t { NODATA = 0x00, INT2 = 0x02, INT4 = 0x03, REAL8 = 0x05, ASCII = 0x06 };

class Stream {
public:
    void record(std::uint8_t type, std::uint8_t dataType, const std::string& payload) {
        std::size_t len = payload.size() + 4;
        put(static_cast<std::uint8_t>(len >> 8));
        put(static_cast<std::uint8_t>(len & 0xff));
        put(type);
        put(dataType);
        out_ += payload;
    }
    void empty(std::uint8_t type) { record(type, NODATA, ""); }
    void int2(std::uint8_t type, const std::vector<int>& values) {
        std::string p;
        for (int v : values) append(p, static_cast<std::uint64_t>(static_cast<std::uint16_t>(v)), 2);
        record(type, INT2, p);
    }
    void int4(std::uint8_t type, const std::vector<std::int64_t>& values) {
        std::string p;
        for (std::int64_t v : values) append(p, static_cast<std::uint64_t>(static_cast<std::uint32_t>(v)), 4);
        record(type, INT4, p);
    }
    void real8(std::uint8_t type, const std::vector<double>& values) {
        std::string p;
        for (double v : values) append(p, gdsReal8(v), 8);
        record(type, REAL8, p);
    }
    void ascii(std::uint8_t type, const std::string& s) {
        std::string p = s;
        if (p.size() % 2) p.push_back('\0');
        record(type, ASCII, p);
    }
    const std::string& bytes() const { return out_; }

private:
    void put(std::uint8_t b) { out_.push_back(static_cast<char>(b)); }
    static void append(std::string& p, std::uint64_t v, int n) {
        for (int i = n - 1; i >= 0; --i) p.push_back(static_cast<char>((v >> (8 * i)) & 0xff));
    }
    std::string out_;
};

// Fixed modification and access times: 1970-01-01 00:00:00, twice.
const std::vector<int> kTimes = {1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0};

void boundary(Stream& s, GdsLayer l, const Box& b) {
    s.empty(BOUNDARY);
    s.int2(LAYER, {l.layer});
    s.int2(DATATYPE, {l.datatype});
    s.int4(XY, {b.x1.nm(), b.y1.nm(), b.x2.nm(), b.y1.nm(), b.x2.nm(), b.y2.nm(), b.x1.nm(), b.y2.nm(),
                b.x1.nm(), b.y1.nm()});
    s.empty(ENDEL);
}

void text(Stream& s, GdsLayer l, const Box& b, const std::string& name) {
    // Centre in grid steps, rounded down, so it stays on the 5 nm grid.
    auto mid = [](Coord a, Coord c) {
        std::int64_t sum = a.steps() + c.steps();
        std::int64_t half = sum >= 0 ? sum / 2 : -((-sum + 1) / 2);
        return Coord::fromSteps(half);
    };
    s.empty(TEXT);
    s.int2(LAYER, {l.layer});
    s.int2(TEXTTYPE, {l.datatype});
    s.int4(XY, {mid(b.x1, b.x2).nm(), mid(b.y1, b.y2).nm()});
    s.ascii(STRING, name);
    s.empty(ENDEL);
}

}  // namespace

std::string writeGds(const Cell& cell, const Rules& rules) {
    // every layer looked up before any output
    std::vector<GdsLayer> rectLayers;
    for (const LayRect& r : cell.rects) rectLayers.push_back(rules.gds(r.rect.layer, "drawing"));

    Stream s;
    s.int2(HEADER, {600});
    s.int2(BGNLIB, kTimes);
    s.ascii(LIBNAME, cell.lib);
    s.real8(UNITS, {1e-3, 1e-9});
    s.int2(BGNSTR, kTimes);
    s.ascii(STRNAME, cell.name);
    for (std::size_t i = 0; i < cell.rects.size(); ++i) boundary(s, rectLayers[i], cell.rects[i].rect.box);
    for (const LayPin& p : cell.pins) {
        boundary(s, rules.gds(p.layer, "drawing"), p.box);
        boundary(s, rules.gds(p.layer, "pin"), p.box);
        text(s, rules.gds(p.layer, "label"), p.box, p.name);
    }
    for (const BodyPort& b : cell.tmpl.body) {
        boundary(s, rules.gds(b.layer, "pin"), b.box);
        text(s, rules.gds(b.layer, "label"), b.box, b.name);
    }
    s.empty(ENDSTR);
    s.empty(ENDLIB);
    return s.bytes();
}

}  // namespace vr
