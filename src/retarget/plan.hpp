#pragma once

#include <cstdint>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "io/cdl.hpp"
#include "io/rules.hpp"
#include "io/table.hpp"
#include "io/template.hpp"

namespace vr {

// FOLD

// The device class of a model as the rule table names it (nfetlvt, nfet, pfet).
std::string deviceClass(const std::string& model);

// The least n with wmin * n <= w <= fmax * n; throws InputError(file, line)
// naming the device when there is none.
int fingerCount(Coord w, Coord wmin, Coord fmax, const std::string& device, const std::string& file, int line);

// A device as the table sizes it.
struct Sized {
    std::string model;
    Coord w, l;
    int fingers = 1;
    std::vector<Coord> widths;  // one per finger
};

constexpr int kN = 0;  // row index of N devices
constexpr int kP = 1;

// FINGERS

// One finger of a device, between its two diffusion nets.
struct Finger {
    int row = kN;
    int device = -1;  // into the schematic's devices
    std::string gate;
    std::string net[2];  // drain and source, a folded chain's inner nets renamed a finger each
    Coord width, length;
    std::string model;
    int chain = -1;  // a folded series chain of two devices or more
};

// The schematic with the table's folding: every finger of a folded series
// chain is a device of its own with its own inner nets (MPRA_1, p1_1), which
// is the netlist the re-sized CDL states; a folded device outside a chain
// keeps one line and its total W.
struct FingerNetlist {
    std::vector<Finger> fingers;
    Subckt schematic;
};

// Throws InputError naming the schematic and the device line when the
// devices of one chain differ in finger count.
FingerNetlist fingerNetlist(const Subckt& schematic, const std::vector<Sized>& sizes);

// Half of a length, up to the 5 nm grid: what a shape keeps from a cell edge so
// that a neighbour drawn the same way keeps the whole rule.
std::int64_t halfUp(std::int64_t v);

// Diffusion past the gate at a strip's end (poly.7), the greatest of its
// classes: Magic's rule names no nfetlvt class.
std::int64_t diffusionExtension(const Rules& rules);

// PLAN

// One position along a half, left to right: a gate column or the diffusion
// between columns. A row without diffusion there has no net.
struct Slot {
    bool gate = false;
    std::optional<std::string> net[2];  // region: net of the N and P diffusion
    bool contacted[2] = {false, false};
    std::string gateNet;                // gate: poly net
    int device[2] = {-1, -1};           // gate: CDL device of the N and P finger
    Coord width[2];                     // gate: finger W
    std::string model[2];               // gate: model of the N and P finger
    Coord length;                       // gate: L of the column
    int strip[2] = {0, 0};              // diffusion of each row, unique in the half
    long position = 0;                  // abstract x, in slots
};

struct Half {
    std::vector<Slot> slots;
};

struct Plan {
    Half half[2];              // bottom, top (top in its own mirrored frame)
    std::string describe;      // row, cut and offset, for messages
    std::int64_t bound = 0;    // nm: no compacted width of the plan is less
    std::int64_t estimate = 0; // nm: the bound and a li1 pitch a net crossing the middle
};

// A gate column: one gate net, an N finger, a P finger or both.
struct Column {
    std::string gate;
    int finger[2] = {-1, -1};      // into the fingers
    bool flipped[2] = {false, false};  // the finger's second net on the left
};

// Widths of the estimate, in nm, from the rule table.
struct Spacing {
    std::int64_t contact = 0;      // licon.1
    std::int64_t enclosure = 0;    // licon.5a: diffusion round a contact
    std::int64_t extension = 0;    // poly.7
    std::int64_t uncontacted = 0;  // poly.2: diffusion between two gates without a contact
    std::int64_t diffSpace = 0;    // diff/tap.3
    std::int64_t edge = 0;         // diffusion from the cell's side edge: half of diff/tap.3
    std::int64_t li1Pitch = 0;     // li.1 + li.3
    std::map<std::string, std::int64_t> toGate;  // licon.11 by device class

    // diffusion between two gates with a contact, and a strip past its last gate
    std::int64_t contacted(const std::string& model) const;
    std::int64_t end(const std::string& model) const;
};

Spacing spacingOf(const Rules& rules);

// Rows of columns: each a walk of the N and the P diffusion graphs at once,
// one gate net a column, its N and P fingers paired while walking. A finger
// with no free partner of its gate net, or one whose partner's L differs,
// gives a column of one row. The best rows by estimated width, distinct up to
// reversal and identical fingers; `steps` counts the search.
std::vector<std::vector<Column>> bestRows(const FingerNetlist& netlist, const std::vector<std::string>& ports,
                                          const Spacing& spacing, std::size_t keep, long& steps);

// Plans of the rows: in one half, or cut into a bottom part and a top part
// (the top read either way) at every offset that lines up gate columns of
// one net, sorted by estimate. A chain whose fingers lie in both halves
// keeps each of its gates one poly column through the middle.
std::vector<Plan> candidatePlans(const FingerNetlist& netlist, const std::vector<std::string>& ports,
                                 const std::vector<std::string>& rails, const std::vector<std::vector<Column>>& rows,
                                 int halves, const Spacing& spacing);

// (width, met1 wires) a is narrower than b, or as wide with fewer wires.
bool narrower(std::pair<std::int64_t, int> a, std::pair<std::int64_t, int> b);

}  // namespace vr
