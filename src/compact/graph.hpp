#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace vr {

// One axis: x[to] - x[from] >= length for every arc, solved for the least
// positions (longest paths from the fixed nodes).
class ConstraintGraph {
public:
    // A free variable; its position is the least that meets every arc.
    int addNode(const std::string& name);
    // A variable held at `position` (nm).
    int addFixed(const std::string& name, std::int64_t position);
    // x[to] - x[from] >= length (nm); `label` names the rule and shapes.
    void addArc(int from, int to, std::int64_t length, const std::string& label);
    // x[b] - x[a] == length: an arc each way.
    void addEqual(int a, int b, std::int64_t length, const std::string& label);

    int nodeCount() const { return static_cast<int>(names_.size()); }
    const std::string& name(int node) const { return names_[node]; }

    // Least positions in nm, by Bellman-Ford on negated lengths (LEMON
    // ListDigraph). A free node that no arc bounds from below sits at the
    // least fixed position. Throws CompactError naming the arcs of a positive
    // cycle, or the fixed node and the chain of arcs that push it.
    std::vector<std::int64_t> solve() const;

    // Moves each of `nodes` up to the greatest position its outgoing arcs
    // allow with every other node held, so that a shape's free low edge
    // follows what it connects to instead of the frame. Arcs stay met.
    void raise(std::vector<std::int64_t>& position, const std::vector<int>& nodes) const;

    // The labels of the arcs that hold `node` where it is, from it back to a
    // fixed or floored node, each arc met exactly: what a move left would break.
    std::vector<std::string> chain(const std::vector<std::int64_t>& position, int node) const;

private:
    std::vector<std::string> names_;
    std::vector<bool> fixed_;
    std::vector<std::int64_t> fixedAt_;
    struct Arc {
        int from, to;
        std::int64_t length;
        std::string label;
    };
    std::vector<Arc> arcs_;
};

class CompactError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace vr
