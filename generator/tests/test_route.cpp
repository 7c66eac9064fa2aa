#include <cstdlib>
#include <filesystem>
#include <string>

#include <gtest/gtest.h>

#include "cdl.h"
#include "kit.h"
#include "problems.h"
#include "placement.h"
#include "problem.h"
#include "row_template.h"
#include "routing.h"
#include "rules.h"
#include "solve.h"

using namespace dustack;

namespace {

struct Routed {
    Problem problem;
    Solution solution;
    Placement placement;
};

Routed routed_buf_x1(const SolveOptions& options = SolveOptions{}) {
    Routed out{cell_problem("buf_x1"), {}, {}};
    out.solution = solve(out.problem, options);
    for (const auto& f : out.solution.place) {
        out.placement.x.push_back(f.x);
        out.placement.flip.push_back(f.flip);
    }
    return out;
}

std::uint64_t total_units(const Solution& s) {
    std::uint64_t total = 0;
    for (const auto& q : s.queries) total += q.units;
    return total;
}

}  // namespace

// Eight gate nets each have a finger at both ends of one NMOS row: the first eight fingers take G1 to G8 from
// column 1, the next eight again, all sharing VSS columns, so 16 spans of 2 columns fill columns 1 to 33 of 35
// sites. Each net must cross the middle column 17 on a free Metal1 track, and a column has seven (tracks 7 to
// 11, reached by Metal2, and 13 and 15 across the ring's line); track 21 serves only nets with PMOS stripes on
// both sides, and there is no PMOS. The cut rejects the placement, and the routing query is unsatisfiable too.
TEST(Cut, RejectedPlacementDoesNotRoute) {
    const Problem p = problem_of("crowded.cdl", "crowded");
    const int width = 35;
    ASSERT_EQ(p.min_width, width);
    const ColumnTracks tracks = column_tracks(p);
    EXPECT_EQ(tracks.channel, 7);
    EXPECT_EQ(tracks.beyond_pmos, 1);
    EXPECT_EQ(tracks.beyond_nmos, 0);
    Placement placement;
    for (std::size_t i = 0; i < p.fingers.size(); ++i) {
        placement.x.push_back(1 + 2 * static_cast<int>(i));
        placement.flip.push_back(false);
    }
    const auto column = cut_violation(p, width, placement);
    ASSERT_TRUE(column.has_value());
    EXPECT_GE(*column, 15);
    EXPECT_LE(*column, 18);

    Budget budget;
    const Grid grid = make_grid(p, width, placement);
    RouteModel route(p, grid, placement, std::nullopt, nullptr, budget);
    const Query q = route.check(width, "routing", "route", -1, 0);
    EXPECT_EQ(q.result, "unsat");
}

// A routing of buf_x1 with a ring of four Metal1 nodes of Y added where no other node of Y is: each ring node
// has a neighbour of Y on the ring, so a rule of parents without an order would take it, but no node of the
// ring can be nearer the root than its neighbours all round. The exact encoding answers unsatisfiable, and
// the same routing without the ring satisfiable.
TEST(Exact, DetachedRingIsUnsatisfiable) {
    // The routing before the balance stage, because the balanced one leaves no free 2 x 2 block
    SolveOptions unbalanced;
    unbalanced.weights = Weights{0, 0};
    unbalanced.balance_placements = 0;
    const Routed routed = routed_buf_x1(unbalanced);
    const Problem& p = routed.problem;
    const Solution& solved = routed.solution;
    const Placement& placement = routed.placement;
    const Grid grid = make_grid(p, solved.width, placement);
    ASSERT_FALSE(check_routing(p, grid, solved).has_value());

    // A free 2 x 2 block on the channel tracks that Y may take and that touches no node of Y
    const int y = p.net_index("Y");
    Solution ringed = solved;
    bool placed = false;
    for (int c = 0; c + 1 < grid.width && !placed; ++c)
        for (int t = 7; t + 1 <= 11 && !placed; ++t) {
            bool clear = true;
            for (int dc : {-1, 0, 1, 2})
                for (int dt : {-1, 0, 1, 2}) {
                    if (!grid.inside(c + dc, t + dt)) continue;
                    const int carried = solved.grid[kMetal1][c + dc][t + dt];
                    const bool block = dc >= 0 && dc <= 1 && dt >= 0 && dt <= 1;
                    if (block && (carried != -1 || !grid.allowed(grid.node(kMetal1, c + dc, t + dt), y))) clear = false;
                    if (carried == y || solved.grid[kMetal2][c + dc][t + dt] == y) clear = false;
                }
            for (int dc : {0, 1})
                for (int dt : {0, 1})
                    if (solved.grid[kMetal2][c + dc][t + dt] != -1) clear = false;
            if (!clear) continue;
            for (int dc : {0, 1})
                for (int dt : {0, 1}) ringed.grid[kMetal1][c + dc][t + dt] = y;
            placed = true;
        }
    ASSERT_TRUE(placed);
    const auto broken = check_routing(p, grid, ringed);
    ASSERT_TRUE(broken.has_value());
    EXPECT_NE(broken->find("not joined to its root"), std::string::npos);

    Budget budget;
    RouteModel with_ring(p, grid, placement, std::nullopt, nullptr, budget);
    with_ring.assume(ringed);
    EXPECT_EQ(with_ring.check(solved.width, "routing", "route", -1, 0).result, "unsat");
    RouteModel without(p, grid, placement, std::nullopt, nullptr, budget);
    without.assume(solved);
    EXPECT_EQ(without.check(solved.width, "routing", "route", -1, 0).result, "sat");
}

// A two-level tree: the pair A over B over the 1.5 um tail. Spans of 2, 2 and 4 columns share their N2 and N1
// columns in one chain of 8 columns, plus the closing column and an edge column on each side: 11 sites, the
// finger-span bound, so the width is least by construction.
TEST(Solve, TwoLevelTreeTakesElevenSites) {
    const Solution s = solve(problem_of("two_level.cdl", "two_level"), SolveOptions{});
    EXPECT_EQ(s.width, 11);
    EXPECT_EQ(s.least, "span");
}

// The units of a whole run, less one, as the cell's total: the last query runs short and the cell stops
TEST(Budget, TotalJustPastTheLimitStops) {
    const Problem p = problem_of("shared_column.cdl", "shared");
    const Solution s = solve(p, SolveOptions{});
    const std::uint64_t units = total_units(s);
    ASSERT_GT(units, 0u);
    SolveOptions tight;
    tight.total = units;
    EXPECT_EQ(solve(p, tight).width, s.width);
    tight.total = units - 1;
    try {
        solve(p, tight);
        FAIL() << "a total one unit short did not stop the cell";
    } catch (const Error& e) {
        EXPECT_NE(std::string(e.what()).find("total budget"), std::string::npos) << e.what();
    }
}

// The same through dustack-gen: the error is printed and no view is left
TEST(Budget, SpentTotalLeavesNoOutput) {
    const auto dir = scratch("spent");
    std::filesystem::create_directories(dir);
    const std::string command = std::string(DUSTACK_GEN) + " --cell shared --cdl " +
                                (source_dir() / "tests/cases/generator/shared_column.cdl").string() + " --template " +
                                (source_dir() / "template/dustack.toml").string() + " --kit " + kit_dir().string() +
                                " --gds " + (dir / "shared.gds").string() + " --lef " + (dir / "shared.lef").string() +
                                " --solver " + dir.string() + " --total 1000 > " + (dir / "out.txt").string() + " 2>&1";
    EXPECT_NE(std::system(command.c_str()), 0);
    EXPECT_FALSE(std::filesystem::exists(dir / "shared.gds"));
    EXPECT_FALSE(std::filesystem::exists(dir / "shared.lef"));
    EXPECT_FALSE(std::filesystem::exists(dir / "shared.z3.json"));
}

// The NMOS part of a placement is a relaxation: where the whole placement routes, so does its NMOS part, and an
// excluded NMOS part keeps every placement with those NMOS columns and flips out of the placement query
TEST(Nmos, PartOfARoutedPlacementRoutesAndIsExcludedWhole) {
    const Routed routed = routed_buf_x1();
    const Problem& p = routed.problem;
    const Solution& solved = routed.solution;
    const Placement& placement = routed.placement;
    Budget budget;
    const Grid nmos = make_nmos_grid(p, solved.width, placement);
    RouteModel part(p, nmos, placement, std::nullopt, nullptr, budget);
    EXPECT_EQ(part.check(solved.width, "routing", "nmos", -1, 0).result, "sat");

    Exclusions excluded;
    excluded.nmos.push_back(placement);
    PlaceModel place(p, solved.width, excluded, std::nullopt, budget);
    if (place.check(solved.width, "placement", "place", -1, 1).result == "sat") {
        const Placement other = place.placement();
        bool differs = false;
        for (std::size_t i = 0; i < p.fingers.size(); ++i)
            if (p.fingers[i].kind == 'n') differs |= other.x[i] != placement.x[i] || other.flip[i] != placement.flip[i];
        EXPECT_TRUE(differs);
    }
}

// BALANCE

// On the template, VBN runs on track 6 and VBP on 14, the rails on 0 and 23 with tracks 1 and 22 reserved for
// them, and the ring (VSS) on 12. Track 13 lies beside both VBP and the ring and weighs as beside a bias line.
TEST(Balance, LinesBesideATrack) {
    const Problem p = cell_problem("buf_x1");
    const int vdd = p.net_index("VDD"), vss = p.net_index("VSS");
    EXPECT_TRUE(beside_bias(p, 5));
    EXPECT_TRUE(beside_bias(p, 15));
    EXPECT_FALSE(beside_bias(p, 9));
    EXPECT_EQ(beside_rail(p, 21), vdd);
    EXPECT_EQ(beside_rail(p, 11), vss);
    EXPECT_EQ(beside_rail(p, 2), vss);
    EXPECT_EQ(beside_rail(p, 9), -1);
    EXPECT_EQ(beside_rail(p, 22), -1);   // reserved for VDD itself
    const Weights weights;
    const int y = p.net_index("Y"), tail = p.net_index("S1");
    EXPECT_EQ(weights.of(p, y, 13), weights.bias);
    EXPECT_EQ(weights.of(p, y, 21), weights.rail);
    EXPECT_EQ(weights.of(p, y, 9), 0);
    EXPECT_EQ(weights.of(p, tail, 7), weights.bias);   // every signal net beside a bias line
    EXPECT_EQ(weights.of(p, tail, 21), 0);             // a rail weighs only for a pair
    EXPECT_EQ(weights.of(p, vdd, 21), 0);              // a line's own net weighs nothing
}

// A hand routing on buf_x1's grid: Y takes four Metal1 nodes on track 15 (beside VBP) and two on track 21
// (beside the VDD rail), Y_N three on track 9 and one Metal2 node. Counts, worked out: wire Y 6, Y_N 4;
// beside a bias line 4; rail imbalance 2 (VDD) ; wire difference 2; cost with weights 4 and 2:
// 10 nodes + 4 * 4 + 2 * 2 = 30.
TEST(Balance, FiguresOfAHandRouting) {
    const Problem p = cell_problem("buf_x1");
    Placement placement;
    for (std::size_t i = 0; i < p.fingers.size(); ++i) {
        placement.x.push_back(1);
        placement.flip.push_back(false);
    }
    Grid g;
    g.width = 12;
    g.tracks = p.tracks + 1;
    g.nets = static_cast<int>(p.nets.size());
    g.fixed.assign(2 * g.width * g.tracks, -2);
    Solution s;
    s.grid.assign(2, std::vector<std::vector<int>>(g.width, std::vector<int>(g.tracks, -1)));
    const int y = p.net_index("Y"), y_n = p.net_index("Y_N");
    for (int c = 0; c < 4; ++c) s.grid[kMetal1][c][15] = y;
    for (int c = 4; c < 6; ++c) s.grid[kMetal1][c][21] = y;
    for (int c = 6; c < 9; ++c) s.grid[kMetal1][c][9] = y_n;
    s.grid[kMetal2][9][9] = y_n;
    const Balance b = balance_of(p, g, s);
    EXPECT_EQ(b.wire[y], 6);
    EXPECT_EQ(b.wire[y_n], 4);
    EXPECT_EQ(b.beside_total(p), 4);
    EXPECT_EQ(b.rail_imbalance(p), 2);
    EXPECT_EQ(b.difference(p), 2);
    EXPECT_EQ(b.cost(p, Weights{}), 30);

    // The same with the nets swapped gives the same figures
    Solution swapped = s;
    for (auto& layer : swapped.grid)
        for (auto& column : layer)
            for (int& net : column) net = net == y ? y_n : net == y_n ? y : net;
    const Balance c = balance_of(p, g, swapped);
    EXPECT_EQ(c.beside_total(p), 4);
    EXPECT_EQ(c.rail_imbalance(p), 2);
    EXPECT_EQ(c.difference(p), 2);
    EXPECT_EQ(c.cost(p, Weights{}), 30);
}

// buf_x1's placement before the balance stage, fingers in schematic order (XPS1, XPS2, XPL1, XPL2, XNA twice,
// XNAN twice, XNT). Y's terminals lie at columns 1, 11 and 15 (span 14), Y_N's at 7 and 9 (span 2); A's gates at
// columns 6 and 8 (span 2), A_N's at 10 and 14 (span 4). The gap is 12, whichever net of a pair comes first.
TEST(Balance, PairGapInBothOrders) {
    const Problem p = cell_problem("buf_x1");
    const Placement placement{{12, 9, 1, 4, 5, 7, 9, 13, 1}, {false, true, false, true, false, true, false, false, false}};
    const std::vector<int> spans = net_spans(p, placement);
    EXPECT_EQ(spans[p.net_index("Y")], 14);
    EXPECT_EQ(spans[p.net_index("Y_N")], 2);
    EXPECT_EQ(spans[p.net_index("A")], 2);
    EXPECT_EQ(spans[p.net_index("A_N")], 4);
    EXPECT_EQ(pair_gap(p, placement), 12);
    Problem swapped = p;
    for (auto& pair : swapped.pairs) std::swap(pair.first, pair.second);
    EXPECT_EQ(pair_gap(swapped, placement), 12);
}

// buf_x1 keeps its least width through the balance stage, with no pair node beside a bias line and its pairs'
// nodes beside each rail even
TEST(Balance, BufferKeepsItsWidthAndEvensItsPairs) {
    const Routed r = routed_buf_x1();
    EXPECT_EQ(r.solution.width, 17);
    EXPECT_EQ(r.solution.balance.beside, 0);
    EXPECT_EQ(r.solution.balance.rail, 0);
    EXPECT_LE(r.solution.balance.difference, r.solution.balance.difference_before);
}
