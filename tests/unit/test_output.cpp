// Output files: written by temporary name and rename; nothing left on error.
#include <filesystem>
#include <fstream>

#include <unistd.h>

#include "check.hpp"
#include "io/output.hpp"

namespace fs = std::filesystem;

static int countFiles(const fs::path& dir) {
    int n = 0;
    for (const auto& e : fs::recursive_directory_iterator(dir))
        if (e.is_regular_file()) ++n;
    return n;
}

int main(int argc, char** argv) {
    vrtest::sourceDir(argc, argv);
    fs::path dir = fs::temp_directory_path() / ("vr_test_output_" + std::to_string(static_cast<long>(::getpid())));
    fs::remove_all(dir);
    fs::create_directories(dir);

    vr::writeFiles({{(dir / "a/gds/x.gds").string(), "abc"}, {(dir / "a/lef/x.lef").string(), "def"}});
    CHECK(countFiles(dir) == 2);
    std::ifstream in(dir / "a/lef/x.lef");
    std::string text;
    std::getline(in, text);
    CHECK(text == "def");

    // The second file's folder is blocked by a plain file: the error names it
    // and the first file (already renamed) is removed too.
    std::ofstream(dir / "blocked") << "x";
    CHECK_ERROR(vr::writeFiles({{(dir / "b/first.gds").string(), "1"}, {(dir / "blocked/lef/x.lef").string(), "2"}}),
                (dir / "blocked/lef").string() + ": ", "cannot create folder");
    CHECK(!fs::exists(dir / "b/first.gds"));
    CHECK(countFiles(dir) == 3);  // a/gds/x.gds, a/lef/x.lef, blocked
    fs::remove_all(dir);
    return vrtest::finish("output");
}
