// A tiny test harness: CHECK(cond) counts failures; expectError runs a
// function and checks that it throws vr::InputError with a given message.
#pragma once

#include <cstdlib>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>

#include "geom/coord.hpp"
#include "io/error.hpp"

namespace vrtest {

inline int failures = 0;
inline int checks = 0;

inline void report(bool ok, const char* file, int line, const std::string& what) {
    ++checks;
    if (!ok) {
        ++failures;
        std::cerr << file << ":" << line << ": CHECK failed: " << what << "\n";
    }
}

// Runs f; passes if it throws vr::InputError whose message starts with
// `prefix` and contains `part`.
inline bool throwsError(const std::function<void()>& f, const std::string& prefix, const std::string& part,
                        std::string& got) {
    try {
        f();
        got = "(no error)";
        return false;
    } catch (const vr::InputError& e) {
        got = e.what();
        return got.compare(0, prefix.size(), prefix) == 0 && got.find(part) != std::string::npos;
    } catch (const std::exception& e) {
        got = std::string("(other exception) ") + e.what();
        return false;
    }
}

// The source folder, from argv[1].
inline std::string sourceDir(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: " << argv[0] << " SOURCE_DIR\n";
        std::exit(2);
    }
    return argv[1];
}

// A coordinate from um text; a bad literal is a bug in the test.
inline vr::Coord um(const std::string& s) {
    vr::Coord c;
    std::string why;
    if (!vr::Coord::parse(s, c, why)) throw std::runtime_error(s + ": " + why);
    return c;
}

inline int finish(const char* name) {
    std::cout << name << ": " << checks << " checks, " << failures << " failed\n";
    return failures == 0 ? 0 : 1;
}

}  // namespace vrtest

#define CHECK(cond) ::vrtest::report(static_cast<bool>(cond), __FILE__, __LINE__, #cond)

#define CHECK_ERROR(expr, prefix, part)                                                              \
    do {                                                                                             \
        std::string got_;                                                                            \
        bool ok_ = ::vrtest::throwsError([&]() { (void)(expr); }, (prefix), (part), got_);           \
        ::vrtest::report(ok_, __FILE__, __LINE__,                                                    \
                         std::string(#expr) + " should fail with '" + (prefix) + "...' got: " + got_); \
    } while (0)
