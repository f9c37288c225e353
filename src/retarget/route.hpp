#pragma once

#include <cstdint>
#include <optional>
#include <string>
#include <vector>

#include "io/rules.hpp"
#include "io/template.hpp"
#include "retarget/plan.hpp"

namespace vr {

// The routing grid of a plan: one column a slot over both halves, and rows
// from the bottom half's N row through its channel levels and P row, the li1
// level under the middle rail, and the top half's rows in mirror order. A
// template of one half has the bottom half's rows alone.
enum class RowKind { N, Level, P, Middle };

struct GridRow {
    int half = 0;  // 0 bottom, 1 top, 2 the middle
    RowKind kind = RowKind::Level;
    int level = 0;  // 0 nearest the half's N row
};

struct Grid {
    long left = 0, right = 0;  // columns, in slots
    std::vector<GridRow> rows;  // bottom to top of the cell
    int levels = 0;             // channel levels of the fuller half; each half has as many as pass under its narrowest P row's contacts
};

constexpr int kLi1 = 0;
constexpr int kMet1 = 1;

// A straight piece of a net's wiring between two grid nodes.
struct Wire {
    std::string net;
    int layer = kLi1;
    long c1 = 0, c2 = 0;  // c1 <= c2
    int r1 = 0, r2 = 0;   // r1 <= r2; a wire is horizontal or vertical
    bool pin = false;     // li1 stripe of a pin
};

struct NetNode {
    std::string net;
    long column = 0;
    int row = 0;
};

// Gate columns of one net with only diffusion between them (the fingers of
// one device), joined by poly across the channel.
struct PolyBar {
    int half = 0;
    std::string net;
    long left = 0, right = 0;
};

struct Routing {
    Grid grid;
    std::vector<Wire> wires;
    std::vector<NetNode> vias;      // mcon between li1 and met1
    std::vector<NetNode> contacts;  // gate contacts, on channel levels
    std::vector<PolyBar> bars;
    std::vector<std::string> sharedColumns;  // gate nets joined by one poly column through the middle
};

// Heights in nm that decide how many channel levels fit at a column: the
// device rows of the template and the rules between them.
struct Heights {
    std::int64_t nBottom = 0, pTop = 0;   // outer edges of the N and P rows
    std::int64_t pMin = 0;                // the least P gate width (diff/tap.2)
    std::int64_t li1 = 0, li1Space = 0;   // li.1, li.3
    std::int64_t contact = 0;             // licon.1
    std::int64_t contactOverLi1 = 0;      // li.5: li1 past a contact, one direction
    std::int64_t contactToN = 0, contactToP = 0;  // licon.14, licon.9 + psdm.5a
    std::int64_t railBottom = 0;          // of the met1 rail over the P rows
    bool oneHalf = false;                 // the power rail at the top edge: no middle row and no top half
    std::int64_t via = 0, viaInMet1 = 0, met1Space = 0;  // mcon.1, met1.4, met1.2
};

// The heights of a template's device rows and its power rail, and the rules between them.
Heights heightsOf(const Rules& rules, const Template& t, const std::string& power);

// Costs of a step on met1 and of an mcon, a li1 step costing 1, and whether a
// gate column takes one contact only (else one where each path meets it).
struct RouteCosts {
    double met1Step = 2.0;
    double via = 4.0;
    bool oneContact = true;
};

// Routes every net of a plan on li1 and met1 over the grid by negotiated
// congestion; nothing when a net cannot be routed or the nets keep sharing
// a node, with the reason in `why`. A pin gets a li1 stripe over two columns
// on a channel level.
std::optional<Routing> route(const Plan& plan, const std::vector<std::string>& pins, const std::string& ground,
                             const std::string& power, const Heights& heights, const RouteCosts& costs, std::string& why);

}  // namespace vr
