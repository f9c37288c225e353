#include "io/parse.hpp"

#include "io/error.hpp"

namespace vr {

bool isName(const std::string& s) {
    if (s.empty() || (s[0] >= '0' && s[0] <= '9')) return false;
    for (char c : s) {
        bool ok = (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_';
        if (!ok) return false;
    }
    return true;
}

Coord parseCoord(const std::string& file, int line, const std::string& field) {
    Coord c;
    std::string why;
    if (!Coord::parse(field, c, why)) throw InputError(file, line, why);
    return c;
}

Box parseBox(const std::string& file, int line, const std::vector<std::string>& fields, std::size_t first) {
    Box b;
    b.x1 = parseCoord(file, line, fields.at(first));
    b.y1 = parseCoord(file, line, fields.at(first + 1));
    b.x2 = parseCoord(file, line, fields.at(first + 2));
    b.y2 = parseCoord(file, line, fields.at(first + 3));
    if (!(b.x1 < b.x2)) throw InputError(file, line, "X1 " + b.x1.um() + " is not less than X2 " + b.x2.um());
    if (!(b.y1 < b.y2)) throw InputError(file, line, "Y1 " + b.y1.um() + " is not less than Y2 " + b.y2.um());
    return b;
}

long parseCount(const std::string& file, int line, const std::string& field, long max) {
    if (field.empty() || field.size() > 9) throw InputError(file, line, "'" + field + "' is not a count");
    long v = 0;
    for (char c : field) {
        if (c < '0' || c > '9') throw InputError(file, line, "'" + field + "' is not a count");
        v = v * 10 + (c - '0');
    }
    if (v > max) throw InputError(file, line, "'" + field + "' is larger than " + std::to_string(max));
    return v;
}

}  // namespace vr
