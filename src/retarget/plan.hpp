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
// of one net.
std::vector<Plan> candidatePlans(const std::vector<Stack>& stacks, int halves);

// ROUTE

enum class Side { Low, High, Any };  // Low: from the N row, High: from the P row

struct Terminal {
    long position;
    Side side;
};

// One net's wiring in one channel: a trunk on a level over its terminals.
struct Trunk {
    std::string net;
    std::vector<Terminal> terminals;  // a met1 trunk's Low terminal at a gate is its li1 pin's contact
    long left = 0, right = 0;  // span in slots
    int level = -1;            // 0 nearest the N row
    bool pin = false;
    bool riser = false;        // continues to the middle channel through the P row
    long riserPosition = 0;
};

struct Channel {
    std::vector<Trunk> trunks;
    int levels = 0;
};

struct Middle {
    struct Run {
        std::string net;
        long left, right;
    };
    std::vector<Run> runs;  // on the one middle level
};

// A net whose contacts in one half are all on one row, joined on met1 over
// that row where li1 in the channel cannot take it.
struct Bridge {
    int half = 0;
    int row = 0;  // kN or kP
    std::string net;
    std::vector<long> positions;
};

// Gate columns of one net with only diffusion between them (the fingers of
// one device), joined by poly across the channel.
struct PolyBar {
    int half = 0;
    std::string net;
    long left = 0, right = 0;
};

struct Routing {
    Channel channel[2];
    Channel metal[2];  // met1 trunks in the channel of each half, levels of their own above the li1 ones
    Middle middle;
    std::vector<Bridge> bridges;
    std::vector<PolyBar> bars;
    std::vector<std::string> sharedColumns;  // gate nets joined by one poly column through the middle
};

// Routes a plan; returns nothing when a channel has a cycle of vertical
// constraints or the middle level is needed twice at one place, with the
// reason in `why`.
// `metal` names the (half, net) pairs to join on met1: over their row when
// their contacts lie on one row, else by a met1 trunk in the channel;
// `metalCandidates` gets the pairs that could be, those of one row first.
// `sourceOrder` ranks nets by the height of their li1 in the source's
// channel, lowest first.
std::optional<Routing> route(const Plan& plan, const std::vector<std::string>& pins, const std::string& ground,
                             const std::string& power, const std::set<std::pair<int, std::string>>& metal,
                             const std::map<std::string, int>& sourceOrder,
                             std::vector<std::pair<int, std::string>>& metalCandidates, std::string& why);

// Nets ranked by the lowest horizontal li1 the source draws for them.
std::map<std::string, int> sourceTrackOrder(const Cell& source);

}  // namespace vr
