// Coord parsing on the 5 nm grid, formatting, and rectangle merging.
#include <vector>

#include "check.hpp"
#include "geom/coord.hpp"
#include "geom/merge.hpp"

using vr::Box;
using vr::Coord;

static bool parses(const std::string& s, std::int64_t nm) {
    Coord c;
    std::string why;
    return Coord::parse(s, c, why) && c.nm() == nm;
}

static bool refuses(const std::string& s) {
    Coord c;
    std::string why;
    return !Coord::parse(s, c, why) && !why.empty();
}

static Box box(std::int64_t x1, std::int64_t y1, std::int64_t x2, std::int64_t y2) {  // in steps
    return Box{Coord::fromSteps(x1), Coord::fromSteps(y1), Coord::fromSteps(x2), Coord::fromSteps(y2)};
}

int main(int argc, char** argv) {
    vrtest::sourceDir(argc, argv);
    CHECK(parses("0", 0));
    CHECK(parses("0.46", 460));
    CHECK(parses("2.72", 2720));
    CHECK(parses("-0.085", -85));
    CHECK(parses("0.005", 5));
    CHECK(parses("-0.005", -5));
    CHECK(parses("12", 12000));
    CHECK(parses("999999.995", 999999995));
    CHECK(refuses("1000000"));     // just past the range
    CHECK(refuses("0.0025"));      // half a grid step
    CHECK(refuses("0.1425"));      // 0.0025 off the grid
    CHECK(refuses("0.001"));       // three decimals, off the grid
    CHECK(refuses("0.004"));
    CHECK(refuses("0.1400"));      // four decimals
    CHECK(refuses(""));
    CHECK(refuses("-"));
    CHECK(refuses(".5"));
    CHECK(refuses("1."));
    CHECK(refuses("+1"));
    CHECK(refuses("1e3"));
    CHECK(refuses("0.46um"));
    CHECK(refuses("1,5"));

    Coord c;
    std::string why;
    CHECK(Coord::parse("-0.085", c, why) && c.um() == "-0.085" && c.steps() == -17);
    CHECK(Coord::fromSteps(92).um() == "0.460");
    CHECK(Coord::fromSteps(0).um() == "0.000");
    CHECK(Coord::fromSteps(-1).um() == "-0.005");
    CHECK(Coord::fromSteps(544).um() == "2.720");
    CHECK(vr::formatNmAsUm(-1000) == "-1.000");

    // Two overlapping boxes and one touching box merge into horizontal slices.
    std::vector<Box> merged = vr::mergeBoxes({box(0, 0, 10, 10), box(5, 0, 20, 10), box(20, 0, 30, 10)});
    CHECK(merged.size() == 1);
    CHECK(merged.size() == 1 && merged[0].x1.steps() == 0 && merged[0].x2.steps() == 30 &&
          merged[0].y1.steps() == 0 && merged[0].y2.steps() == 10);
    // An L shape gives two rectangles; disjoint boxes stay apart.
    merged = vr::mergeBoxes({box(0, 0, 10, 2), box(0, 0, 2, 10), box(50, 50, 60, 60)});
    CHECK(merged.size() == 3);
    long area = 0;
    for (const Box& b : merged) area += (b.x2.steps() - b.x1.steps()) * (b.y2.steps() - b.y1.steps());
    CHECK(area == 20 + 16 + 100);
    CHECK(vr::mergeBoxes({}).empty());
    return vrtest::finish("geom");
}
