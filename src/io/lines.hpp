// Reading of line-based text inputs: '#' comments, blank-separated fields.
#pragma once

#include <string>
#include <vector>

namespace vr {

struct Record {
    int line = 0;                      // 1-based line number
    std::vector<std::string> fields;   // never empty
};

struct RecordFile {
    std::vector<Record> records;       // non-blank lines, comments removed
    int lineCount = 0;                 // number of lines in the file
};

// Throws InputError(path, 0, "cannot open") when the file cannot be read.
RecordFile readRecords(const std::string& path);

}  // namespace vr
