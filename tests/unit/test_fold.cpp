#include "check.hpp"
#include "retarget/plan.hpp"

using vrtest::um;

namespace {

int fingers(const std::string& w, const std::string& fmax) {
    return vr::fingerCount(um(w), um("0.42"), um(fmax), "MX", "table.tsv", 7);
}

}  // namespace

int main(int argc, char** argv) {
    vrtest::sourceDir(argc, argv);

    // WMIN * N AND FMAX * N BOUNDARIES (Wmin 0.42, Fmax 1.000)
    CHECK(fingers("0.420", "1.000") == 1);
    CHECK(fingers("1.000", "1.000") == 1);
    CHECK(fingers("1.005", "1.000") == 2);  // one step over Fmax
    CHECK(fingers("0.840", "1.000") == 1);
    CHECK(fingers("2.000", "1.000") == 2);
    CHECK(fingers("2.005", "1.000") == 3);
    CHECK(fingers("3.000", "1.000") == 3);
    // N rows of dh1 (Fmax 0.455): 0.840 needs two fingers, and two are at least 0.84
    CHECK(fingers("0.455", "0.455") == 1);
    CHECK(fingers("0.840", "0.455") == 2);
    CHECK(fingers("0.910", "0.455") == 2);
    CHECK_ERROR(fingers("0.915", "0.455"), "table.tsv:7: ", "device MX");
    // the second review's example: W 1.5 with Fmax 0.6 is three fingers of 0.5
    CHECK(fingers("1.500", "0.600") == 3);

    // UNBUILDABLE
    CHECK_ERROR(fingers("0.415", "1.000"), "table.tsv:7: ", "device MX: W 0.415 has no finger count");
    // between 0.455 and 0.84 in a row of 0.455 there is no count
    CHECK_ERROR(fingers("0.460", "0.455"), "table.tsv:7: ", "device MX");
    CHECK_ERROR(fingers("0.500", "0.455"), "table.tsv:7: ", "device MX");
    CHECK_ERROR(fingers("0.835", "0.455"), "table.tsv:7: ", "device MX");
    CHECK(fingers("0.840", "0.455") == 2);

    // FINGER WIDTHS add up to W on the 5 nm grid
    auto w = vr::fingerWidths(um("1.005"), 2);
    CHECK(w.size() == 2 && w[0].um() == "0.505" && w[1].um() == "0.500");
    w = vr::fingerWidths(um("1.500"), 3);
    CHECK(w.size() == 3 && w[0].um() == "0.500" && w[2].um() == "0.500");
    return vrtest::finish("fold");
}
