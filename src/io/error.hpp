// Errors naming a file (an input, or an output that cannot be written): one
// line, "FILE:LINE: what is wrong", or "FILE: what" when no line applies.
// main() prints it after "viaretarget: " and exits 2.
#pragma once

#include <stdexcept>
#include <string>

namespace vr {

class InputError : public std::runtime_error {
public:
    InputError(std::string file, int line, std::string what)
        : std::runtime_error(format(file, line, what)), file_(std::move(file)), line_(line) {}
    const std::string& file() const { return file_; }
    int line() const { return line_; }  // 0 when no line applies

private:
    static std::string format(const std::string& file, int line, const std::string& what) {
        return line > 0 ? file + ":" + std::to_string(line) + ": " + what : file + ": " + what;
    }
    std::string file_;
    int line_;
};

}  // namespace vr
