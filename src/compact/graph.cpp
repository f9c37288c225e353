#include "compact/graph.hpp"

#include <algorithm>

#include <lemon/bellman_ford.h>
#include <lemon/list_graph.h>

#include "geom/coord.hpp"

namespace vr {

namespace {

using Digraph = lemon::ListDigraph;
using LengthMap = Digraph::ArcMap<std::int64_t>;

constexpr int kPin = -1;    // source to a fixed node and back
constexpr int kFloor = -2;  // source to a free node

std::string joined(const std::vector<std::string>& labels) {
    std::string out;
    for (const std::string& label : labels) out += (out.empty() ? "" : "; ") + label;
    return out;
}

}  // namespace

int ConstraintGraph::addNode(const std::string& name) {
    names_.push_back(name);
    fixed_.push_back(false);
    fixedAt_.push_back(0);
    return nodeCount() - 1;
}

int ConstraintGraph::addFixed(const std::string& name, std::int64_t position) {
    names_.push_back(name);
    fixed_.push_back(true);
    fixedAt_.push_back(position);
    return nodeCount() - 1;
}

void ConstraintGraph::addArc(int from, int to, std::int64_t length, const std::string& label) {
    if (from < 0 || from >= nodeCount() || to < 0 || to >= nodeCount())
        throw CompactError("arc " + label + " from node " + std::to_string(from) + " to node " + std::to_string(to) +
                           ", but the graph has " + std::to_string(nodeCount()) + " nodes");
    arcs_.push_back({from, to, length, label});
}

void ConstraintGraph::addEqual(int a, int b, std::int64_t length, const std::string& label) {
    addArc(a, b, length, label);
    addArc(b, a, -length, label);
}

std::vector<std::int64_t> ConstraintGraph::solve() const {
    const int n = nodeCount();
    std::int64_t floor = 0;
    bool anyFixed = false;
    for (int i = 0; i < n; ++i) {
        if (!fixed_[i]) continue;
        floor = anyFixed ? std::min(floor, fixedAt_[i]) : fixedAt_[i];
        anyFixed = true;
    }

    // NEGATED GRAPH
    Digraph g;
    g.reserveNode(n + 1);
    g.reserveArc(static_cast<int>(arcs_.size()) + 2 * n);
    std::vector<Digraph::Node> nodes;
    for (int i = 0; i < n; ++i) nodes.push_back(g.addNode());
    const Digraph::Node source = g.addNode();
    LengthMap length(g);
    Digraph::ArcMap<int> origin(g);  // index into arcs_, or kPin, kFloor
    auto link = [&](Digraph::Node u, Digraph::Node v, std::int64_t negated, int from) {
        Digraph::Arc a = g.addArc(u, v);
        length[a] = negated;
        origin[a] = from;
    };

    // pins and floors
    for (int i = 0; i < n; ++i) {
        if (fixed_[i]) {
            link(source, nodes[i], -fixedAt_[i], kPin);
            link(nodes[i], source, fixedAt_[i], kPin);
        } else {
            link(source, nodes[i], -floor, kFloor);
        }
    }

    // rule arcs
    for (int k = 0; k < static_cast<int>(arcs_.size()); ++k)
        link(nodes[arcs_[k].from], nodes[arcs_[k].to], -arcs_[k].length, k);

    // LONGEST PATHS
    lemon::BellmanFord<Digraph, LengthMap> bf(g, length);
    bf.init();
    bf.addSource(source);
    if (!bf.checkedStart()) {
        // Relax up to n + 1 more rounds if the predecessor arcs do not close
        // a cycle yet, because LEMON traces the cycle from them.
        lemon::Path<Digraph> cycle = bf.negativeCycle();
        for (int round = 0; cycle.empty() && round < n + 1; ++round) {
            bf.processNextWeakRound();
            cycle = bf.negativeCycle();
        }
        if (cycle.empty())
            throw CompactError("positive cycle that Bellman-Ford did not trace in " + std::to_string(2 * n + 2) +
                               " rounds");

        std::vector<Digraph::Arc> order;
        for (int i = 0; i < cycle.length(); ++i) order.push_back(cycle.nth(i));
        auto throughSource = std::find_if(order.begin(), order.end(),
                                          [&](const Digraph::Arc& a) { return g.source(a) == source; });
        if (throughSource != order.end()) {
            std::rotate(order.begin(), throughSource, order.end());
            const int pushed = g.id(g.source(order.back()));
            std::vector<std::string> labels;
            for (std::size_t i = 1; i + 1 < order.size(); ++i) labels.push_back(arcs_[origin[order[i]]].label);
            throw CompactError("chain passes fixed node " + names_[pushed] + " at " +
                               formatNmAsUm(fixedAt_[pushed]) + " um: " + joined(labels));
        }

        // start at the arc added first, so the message does not depend on the search
        auto first = std::min_element(order.begin(), order.end(), [&](const Digraph::Arc& a, const Digraph::Arc& b) {
            return origin[a] < origin[b];
        });
        std::rotate(order.begin(), first, order.end());
        std::vector<std::string> labels;
        for (const Digraph::Arc& a : order) labels.push_back(arcs_[origin[a]].label);
        throw CompactError("positive cycle: " + joined(labels));
    }

    std::vector<std::int64_t> position(n);
    for (int i = 0; i < n; ++i) position[i] = -bf.dist(nodes[i]);

    // check the answer
    for (int i = 0; i < n; ++i) {
        if (fixed_[i] && position[i] != fixedAt_[i])
            throw CompactError("solver moved fixed node " + names_[i] + " from " + formatNmAsUm(fixedAt_[i]) +
                               " um to " + formatNmAsUm(position[i]) + " um");
        if (!fixed_[i] && position[i] < floor)
            throw CompactError("solver put node " + names_[i] + " at " + formatNmAsUm(position[i]) +
                               " um, below the least fixed position " + formatNmAsUm(floor) + " um");
    }
    for (const Arc& arc : arcs_) {
        if (position[arc.to] - position[arc.from] < arc.length)
            throw CompactError("solver broke arc " + arc.label + ": " + names_[arc.to] + " - " + names_[arc.from] +
                               " is " + formatNmAsUm(position[arc.to] - position[arc.from]) + " um, less than " +
                               formatNmAsUm(arc.length) + " um");
    }
    return position;
}

void ConstraintGraph::raise(std::vector<std::int64_t>& position, const std::vector<int>& nodes) const {
    std::vector<std::vector<const Arc*>> out(names_.size());
    for (const Arc& arc : arcs_) out[arc.from].push_back(&arc);
    for (int pass = 0; pass < 2; ++pass)
        for (auto it = nodes.rbegin(); it != nodes.rend(); ++it) {
            const int v = *it;
            if (fixed_[v] || out[v].empty()) continue;
            std::int64_t up = position[out[v][0]->to] - out[v][0]->length;
            for (const Arc* arc : out[v]) up = std::min(up, position[arc->to] - arc->length);
            if (up > position[v]) position[v] = up;
        }
}

std::vector<std::string> ConstraintGraph::chain(const std::vector<std::int64_t>& position, int node) const {
    std::vector<std::string> out;
    std::vector<bool> seen(names_.size(), false);
    while (node >= 0 && !fixed_[node] && !seen[node]) {
        seen[node] = true;
        const Arc* tight = nullptr;
        for (const Arc& arc : arcs_)
            if (arc.to == node && !seen[arc.from] && position[arc.from] + arc.length == position[node] &&
                (!tight || (tight->length <= 0 && arc.length > 0)))
                tight = &arc;
        if (!tight) break;
        out.push_back(tight->label);
        node = tight->from;
    }
    return out;
}

}  // namespace vr
