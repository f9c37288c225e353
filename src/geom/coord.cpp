#include "geom/coord.hpp"

#include <stdexcept>

namespace vr {

bool Coord::parse(const std::string& text, Coord& out, std::string& why) {
    std::size_t i = 0;
    bool negative = false;
    if (i < text.size() && text[i] == '-') {
        negative = true;
        ++i;
    }
    std::size_t intStart = i;
    while (i < text.size() && text[i] >= '0' && text[i] <= '9') ++i;
    std::size_t intDigits = i - intStart;
    if (intDigits == 0) {
        why = "'" + text + "' is not a number";
        return false;
    }
    std::size_t fracDigits = 0;
    std::int64_t frac = 0;  // in thousandths
    if (i < text.size() && text[i] == '.') {
        ++i;
        std::size_t fracStart = i;
        while (i < text.size() && text[i] >= '0' && text[i] <= '9') ++i;
        fracDigits = i - fracStart;
        if (fracDigits == 0) {
            why = "'" + text + "' is not a number";
            return false;
        }
        if (i == text.size() && fracDigits > 3) {
            why = "coordinate " + text + " has more than three decimals (off the 0.005 grid)";
            return false;
        }
        for (std::size_t k = 0; k < fracDigits && k < 3; ++k) frac = frac * 10 + (text[fracStart + k] - '0');
        for (std::size_t k = fracDigits; k < 3; ++k) frac *= 10;
    }
    if (i != text.size()) {
        why = "'" + text + "' is not a number";
        return false;
    }
    // Skip leading zeros, then bound the integer part to six digits.
    std::size_t firstNonZero = intStart;
    while (firstNonZero < intStart + intDigits - 1 && text[firstNonZero] == '0') ++firstNonZero;
    if (intStart + intDigits - firstNonZero > 6) {
        why = "coordinate " + text + " is out of range";
        return false;
    }
    std::int64_t whole = 0;
    for (std::size_t k = firstNonZero; k < intStart + intDigits; ++k) whole = whole * 10 + (text[k] - '0');
    std::int64_t nm = whole * 1000 + frac;
    if (nm % kStepNm != 0) {
        why = "coordinate " + text + " is not a multiple of 0.005";
        return false;
    }
    std::int64_t steps = nm / kStepNm;
    out = Coord(negative ? -steps : steps);
    return true;
}

Coord Coord::fromSteps(std::int64_t steps) {
    if (steps > kMaxSteps || steps < -kMaxSteps) throw std::out_of_range("coordinate out of range");
    return Coord(steps);
}

std::string Coord::um() const { return formatNmAsUm(nm()); }

std::string formatNmAsUm(std::int64_t nm) {
    std::string sign = nm < 0 ? "-" : "";
    std::int64_t a = nm < 0 ? -nm : nm;
    std::string frac = std::to_string(a % 1000);
    while (frac.size() < 3) frac = "0" + frac;
    return sign + std::to_string(a / 1000) + "." + frac;
}

}  // namespace vr
