#include <cstdint>
#include <string>
#include <vector>

#include "check.hpp"
#include "compact/graph.hpp"

using vr::ConstraintGraph;

// The CompactError message of g.solve(), or "(no error)".
static std::string failure(const ConstraintGraph& g) {
    try {
        g.solve();
    } catch (const vr::CompactError& e) {
        return e.what();
    } catch (const std::exception& e) {
        return std::string("(other exception) ") + e.what();
    }
    return "(no error)";
}

static bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// longest of two paths, added in either order
static std::int64_t twoPaths(bool longFirst) {
    ConstraintGraph g;
    int start = g.addFixed("start", 0);
    int a = g.addNode("a");
    int b = g.addNode("b");
    int end = g.addNode("end");
    if (longFirst) {
        g.addArc(start, b, 300, "start to b");
        g.addArc(b, end, 50, "b to end");
    }
    g.addArc(start, a, 100, "start to a");
    g.addArc(a, end, 100, "a to end");
    if (!longFirst) {
        g.addArc(start, b, 300, "start to b");
        g.addArc(b, end, 50, "b to end");
    }
    return g.solve()[end];
}

static std::int64_t twoArcs(bool longFirst) {
    ConstraintGraph g;
    int start = g.addFixed("start", 0);
    int end = g.addNode("end");
    g.addArc(start, end, longFirst ? 350 : 200, "first");
    g.addArc(start, end, longFirst ? 200 : 350, "second");
    return g.solve()[end];
}

static std::int64_t leastFixed(bool lowFirst) {
    ConstraintGraph g;
    g.addFixed("one", lowFirst ? 300 : 800);
    g.addFixed("two", lowFirst ? 800 : 300);
    int lone = g.addNode("lone");
    return g.solve()[lone];
}

int main(int argc, char** argv) {
    vrtest::sourceDir(argc, argv);

    // two shapes at spacing
    {
        ConstraintGraph g;
        int aLeft = g.addFixed("a.left", 0);
        int aRight = g.addNode("a.right");
        int bLeft = g.addNode("b.left");
        int bRight = g.addNode("b.right");
        g.addEqual(aLeft, aRight, 460, "a width");
        g.addEqual(bLeft, bRight, 170, "b width");
        g.addArc(aRight, bLeft, 270, "met1 spacing a b");
        std::vector<std::int64_t> x = g.solve();
        CHECK(x.size() == 4);
        CHECK(x[aLeft] == 0);
        CHECK(x[aRight] == 460);
        CHECK(x[bLeft] == 730);
        CHECK(x[bRight] == 900);
    }

    // positive cycle named by its arcs
    {
        ConstraintGraph g;
        g.addFixed("edge", 0);
        int p = g.addNode("p");
        int q = g.addNode("q");
        int r = g.addNode("r");
        int s = g.addNode("s");
        g.addArc(p, s, 10, "p to s");
        g.addArc(q, r, 100, "q to r");
        g.addArc(r, p, -150, "r to p");
        g.addArc(p, q, 100, "p to q");
        g.addArc(s, q, -500, "s to q");
        std::string why = failure(g);
        CHECK(why == "positive cycle: q to r; r to p; p to q");
        CHECK(!has(why, "p to s"));
        CHECK(!has(why, "s to q"));
    }

    // positive self arc
    {
        ConstraintGraph g;
        int a = g.addNode("a");
        g.addArc(a, a, 5, "a to itself");
        CHECK(failure(g) == "positive cycle: a to itself");
        ConstraintGraph h;
        int b = h.addNode("b");
        h.addArc(b, b, 0, "b to itself");
        CHECK(h.solve()[b] == 0);
    }

    // chain between two fixed nodes: at the limit, and 100 nm past it
    {
        for (std::int64_t right : {500, 400}) {
            ConstraintGraph g;
            int left = g.addFixed("left", 0);
            int fixedRight = g.addFixed("right", 1000);
            int m = g.addNode("m");
            int other = g.addNode("other");
            g.addArc(left, m, 600, "left gap");
            g.addArc(m, fixedRight, right, "right gap");
            g.addArc(left, other, 50, "unrelated");
            if (right == 400) {
                std::vector<std::int64_t> x = g.solve();
                CHECK(x[m] == 600);
                CHECK(x[fixedRight] == 1000);
            } else {
                std::string why = failure(g);
                CHECK(why == "chain passes fixed node right at 1.000 um: left gap; right gap");
                CHECK(!has(why, "unrelated"));
            }
        }
    }

    // free node held up by the least fixed position against an arc into a fixed node
    {
        ConstraintGraph g;
        int f = g.addFixed("f", 500);
        int m = g.addNode("m");
        g.addArc(m, f, 600, "m to f");
        CHECK(failure(g) == "chain passes fixed node f at 0.500 um: m to f");
    }

    // two fixed nodes in the wrong order
    {
        ConstraintGraph g;
        int a = g.addFixed("a", 200);
        int b = g.addFixed("b", 100);
        g.addArc(a, b, 0, "a before b");
        CHECK(failure(g) == "chain passes fixed node b at 0.100 um: a before b");
    }

    // greater of two longest paths, both orders
    CHECK(twoPaths(true) == 350);
    CHECK(twoPaths(false) == 350);
    CHECK(twoArcs(true) == 350);
    CHECK(twoArcs(false) == 350);

    // equality held both ways
    {
        ConstraintGraph g;
        int z = g.addFixed("z", 0);
        int a = g.addNode("a");
        int b = g.addNode("b");
        g.addEqual(a, b, 200, "a b pitch");
        g.addArc(z, b, 900, "push b");
        std::vector<std::int64_t> x = g.solve();
        CHECK(x[a] == 700);
        CHECK(x[b] == 900);

        ConstraintGraph h;
        z = h.addFixed("z", 0);
        a = h.addNode("a");
        b = h.addNode("b");
        h.addEqual(a, b, 200, "a b pitch");
        h.addArc(z, a, 500, "push a");
        x = h.solve();
        CHECK(x[a] == 500);
        CHECK(x[b] == 700);
    }

    // lone free node
    CHECK(leastFixed(true) == 300);
    CHECK(leastFixed(false) == 300);
    {
        ConstraintGraph g;
        int lone = g.addNode("lone");
        CHECK(g.solve()[lone] == 0);
        ConstraintGraph h;
        int below = h.addFixed("below", -85);
        lone = h.addNode("lone");
        std::vector<std::int64_t> x = h.solve();
        CHECK(x[below] == -85);
        CHECK(x[lone] == -85);
    }
    CHECK(ConstraintGraph().solve().empty());

    // zero cycle, and one nm past it
    for (std::int64_t back : {-300, -299}) {
        ConstraintGraph g;
        int edge = g.addFixed("edge", 0);
        int a = g.addNode("a");
        int b = g.addNode("b");
        int c = g.addNode("c");
        g.addArc(edge, a, 0, "edge to a");
        g.addArc(a, b, 100, "a to b");
        g.addArc(b, c, 200, "b to c");
        g.addArc(c, a, back, "c to a");
        if (back == -300) {
            std::vector<std::int64_t> x = g.solve();
            CHECK(x[a] == 0);
            CHECK(x[b] == 100);
            CHECK(x[c] == 300);
        } else {
            CHECK(failure(g) == "positive cycle: a to b; b to c; c to a");
        }
    }

    // arc to a node that does not exist
    {
        ConstraintGraph g;
        int a = g.addNode("a");
        bool refused = false;
        try {
            g.addArc(a, 1, 10, "a to nothing");
        } catch (const vr::CompactError& e) {
            refused = has(e.what(), "a to nothing");
        }
        CHECK(refused);
    }

    // long chain, arcs added last node first
    {
        ConstraintGraph g;
        std::vector<int> chain;
        chain.push_back(g.addFixed("n0", 1000));
        for (int i = 1; i < 1000; ++i) chain.push_back(g.addNode("n" + std::to_string(i)));
        for (int i = 999; i > 0; --i) g.addArc(chain[i - 1], chain[i], 140 + 5 * (i % 3), "n" + std::to_string(i));
        std::int64_t expected = 1000;
        for (int i = 1; i < 1000; ++i) expected += 140 + 5 * (i % 3);
        std::vector<std::int64_t> x = g.solve();
        CHECK(x[chain.back()] == expected);
        CHECK(x[chain[500]] - x[chain[499]] == 140 + 5 * (500 % 3));
    }

    // RAISE: a free low edge follows what it connects to, and every arc still holds
    {
        vr::ConstraintGraph g;
        const int zero = g.addFixed("origin", 0);
        const int x1 = g.addNode("trunk x1");
        const int stub = g.addNode("stub x1");
        const int x2 = g.addNode("trunk x2");
        g.addArc(zero, stub, 500, "stub placed");
        g.addArc(x1, stub, 0, "trunk starts at or before the stub");
        g.addArc(stub, x2, 170, "stub inside the trunk");
        g.addArc(x1, x2, 170, "trunk width");
        std::vector<std::int64_t> p = g.solve();
        CHECK(p[x1] == 0 && p[stub] == 500 && p[x2] == 670);
        g.raise(p, {x1});
        CHECK(p[x1] == 500);  // up to the stub, not beyond
        g.raise(p, {zero});
        CHECK(p[zero] == 0);  // a fixed node stays
    }

    // CHAIN: the tight arcs back from a node, the longer path in both orders
    for (bool longFirst : {true, false}) {
        ConstraintGraph g;
        const int start = g.addFixed("start", 0);
        const int a = g.addNode("a");
        const int b = g.addNode("b");
        const int end = g.addNode("end");
        if (longFirst) g.addArc(start, b, 300, "start to b");
        g.addArc(start, a, 100, "start to a");
        g.addArc(a, end, 100, "a to end");
        if (!longFirst) g.addArc(start, b, 300, "start to b");
        g.addArc(b, end, 50, "b to end");
        const std::vector<std::int64_t> p = g.solve();
        CHECK((g.chain(p, end) == std::vector<std::string>{"b to end", "start to b"}));
        CHECK(g.chain(p, start).empty());  // a fixed node is held by nothing
    }
    // an equal pair is followed through, and the chain ends at a node nothing pushes
    {
        ConstraintGraph g;
        const int x1 = g.addNode("x1");
        const int x2 = g.addNode("x2");
        const int right = g.addNode("right");
        g.addEqual(x1, x2, 170, "width");
        g.addArc(x2, right, 85, "from the edge");
        const std::vector<std::int64_t> p = g.solve();
        CHECK((g.chain(p, right) == std::vector<std::string>{"from the edge", "width"}));
    }

    return vrtest::finish("graph");
}
