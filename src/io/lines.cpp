#include "io/lines.hpp"

#include <filesystem>
#include <fstream>
#include <sstream>

#include "io/error.hpp"

namespace vr {

RecordFile readRecords(const std::string& path) {
    std::error_code ec;
    if (!std::filesystem::is_regular_file(path, ec)) throw InputError(path, 0, "cannot open");
    std::ifstream in(path, std::ios::binary);
    if (!in) throw InputError(path, 0, "cannot open");
    RecordFile result;
    std::string text;
    while (std::getline(in, text)) {
        ++result.lineCount;
        std::size_t hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream fields(text);
        Record rec;
        rec.line = result.lineCount;
        std::string field;
        while (fields >> field) rec.fields.push_back(field);
        if (!rec.fields.empty()) result.records.push_back(std::move(rec));
    }
    if (in.bad()) throw InputError(path, 0, "cannot read");
    return result;
}

}  // namespace vr
