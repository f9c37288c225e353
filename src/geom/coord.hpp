// Coordinates in integer nanometres on the 5 nm grid.
// A Coord is made only by parsing a decimal micrometre string (at most three
// decimals, a multiple of 0.005) or from an integer count of 5 nm grid steps,
// so every value is a multiple of 5 nm by construction.
#pragma once

#include <cstdint>
#include <string>

namespace vr {

class Coord {
public:
    static constexpr std::int64_t kStepNm = 5;
    // Largest magnitude accepted, in steps: 999999.995 um (fits GDS int32 nm).
    static constexpr std::int64_t kMaxSteps = 199999999;

    // Parses "[-]DIGITS[.D[D[D]]]" (um). On failure returns false and sets
    // `why` to a short reason; `out` is left unchanged.
    static bool parse(const std::string& text, Coord& out, std::string& why);
    // A count of 5 nm grid steps.
    static Coord fromSteps(std::int64_t steps);

    Coord() = default;
    std::int64_t steps() const { return steps_; }
    std::int64_t nm() const { return steps_ * kStepNm; }
    // Fixed three decimals in um, e.g. "-0.085", "2.720".
    std::string um() const;

    friend Coord operator+(Coord a, Coord b) { return Coord(a.steps_ + b.steps_); }
    friend Coord operator-(Coord a, Coord b) { return Coord(a.steps_ - b.steps_); }
    friend bool operator==(Coord a, Coord b) { return a.steps_ == b.steps_; }
    friend bool operator!=(Coord a, Coord b) { return a.steps_ != b.steps_; }
    friend bool operator<(Coord a, Coord b) { return a.steps_ < b.steps_; }
    friend bool operator<=(Coord a, Coord b) { return a.steps_ <= b.steps_; }
    friend bool operator>(Coord a, Coord b) { return a.steps_ > b.steps_; }
    friend bool operator>=(Coord a, Coord b) { return a.steps_ >= b.steps_; }

private:
    explicit Coord(std::int64_t steps) : steps_(steps) {}
    std::int64_t steps_ = 0;
};

// Formats an integer nm value in um with three decimals ("-0.085").
std::string formatNmAsUm(std::int64_t nm);

}  // namespace vr
