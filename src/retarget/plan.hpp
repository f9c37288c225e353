#pragma once

#include <algorithm>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "io/cdl.hpp"
#include "io/rules.hpp"
#include "io/table.hpp"
#include "io/template.hpp"
#include "recognise/recognise.hpp"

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

// PLAN

constexpr int kN = 0;  // row index of N devices
constexpr int kP = 1;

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
    int strip = 0;                      // diffusion strips end where this changes
    long position = 0;                  // abstract x, in slots
};

struct Half {
    std::vector<Slot> slots;
};

struct Plan {
    Half half[2];          // bottom, top (top in its own mirrored frame)
    std::string describe;  // cut and offset, for messages
    bool splitsChain = false;  // a folded chain has fingers in both halves
};

// A run of gate columns between two contacted regions, folded as a whole:
// its fingers lie side by side, every other one mirrored, and a row whose
// devices have fewer fingers than the other's ends its diffusion early.
struct Chain {
    Slot start, end;            // the contacted regions at its ends
    std::vector<Slot> inner;    // gates and the uncontacted regions between them, in source order
    int fingers[2] = {1, 1};    // of the N and of the P devices
    std::map<int, std::vector<Coord>> widths;  // CDL device -> finger widths
    std::vector<std::string> innerNets[2];     // uncontacted nets of each row, one copy a finger in the CDL
    int count() const { return std::max(fingers[0], fingers[1]); }
};

// The slots of fingers [from, to) of a chain, the first of them unmirrored.
std::vector<Slot> foldedSlots(const Chain& chain, int from, int to);

// A piece of a stack: N and P strips whose gates share poly columns, in the
// source's order; a folded chain is a piece of its own.
struct Stack {
    std::vector<Slot> slots;
    std::optional<Chain> chain;
};

std::vector<Stack> stacksOf(const Cell& source, const Recognised& rec, const Subckt& schematic,
                            const std::vector<Sized>& sizes);

// The schematic with every finger of a folded chain of two or more devices
// as a device of its own, inner nodes renamed a finger each (MPRA_1, p1_1).
Subckt withChainFingers(const Subckt& schematic, const std::vector<Stack>& stacks);

// Every plan the halves allow: a cut of the stacks' sequence into a bottom
// and a top part, and an offset of the top part that lines up gate columns
// of one net. A folded chain split between the fingers ends both halves, its
// first fingers in the bottom and the others in the top, with the other
// pieces in the source's order before them, cut at any piece.
std::vector<Plan> candidatePlans(const std::vector<Stack>& stacks, int halves);

}  // namespace vr
