#include "io/output.hpp"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <system_error>

#include <unistd.h>

#include "io/error.hpp"

namespace vr {

namespace fs = std::filesystem;

void writeFiles(const std::vector<std::pair<std::string, std::string>>& files) {
    std::vector<std::string> temps;
    std::vector<std::string> done;
    auto cleanUp = [&]() {
        std::error_code ec;
        for (const std::string& t : temps) fs::remove(t, ec);
        for (const std::string& d : done) fs::remove(d, ec);
    };
    const std::string suffix = ".tmp." + std::to_string(static_cast<long>(::getpid()));
    try {
        for (const auto& [path, contents] : files) {
            fs::path parent = fs::path(path).parent_path();
            std::error_code ec;
            if (!parent.empty()) fs::create_directories(parent, ec);
            if (ec) throw InputError(parent.string(), 0, "cannot create folder: " + ec.message());
            std::string temp = path + suffix;
            temps.push_back(temp);
            std::ofstream out(temp, std::ios::binary | std::ios::trunc);
            if (!out) throw InputError(path, 0, "cannot write");
            out.write(contents.data(), static_cast<std::streamsize>(contents.size()));
            out.close();
            if (!out) throw InputError(path, 0, "cannot write");
        }
        for (std::size_t i = 0; i < files.size(); ++i) {
            if (std::rename(temps[i].c_str(), files[i].first.c_str()) != 0)
                throw InputError(files[i].first, 0, "cannot rename the temporary file into place");
            done.push_back(files[i].first);
        }
    } catch (...) {
        cleanUp();
        throw;
    }
}

}  // namespace vr
