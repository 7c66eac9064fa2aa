#include <algorithm>
#include <fstream>
#include <numeric>

#include <gtest/gtest.h>

#include "cdl.h"
#include "kit.h"
#include "placement.h"
#include "problems.h"
#include "problem.h"
#include "row_template.h"
#include "rules.h"
#include "solve.h"

using namespace dustack;

namespace {

Solution solve_case(const std::string& file, const std::string& name) { return solve(problem_of(file, name), SolveOptions{}); }

}  // namespace

// One NMOS finger of L = 0.45 um spans two columns between its source and drain columns (0.45 + 2 x 0.11 +
// 0.16 = 0.83 um fits in 0.96 um), so its three columns x, x+1, x+2 and one empty edge column on each side
// give 5 sites. Four sites are too few, so 5 is the least width.
TEST(Solve, SingleFingerTakesFiveSites) {
    const Solution s = solve_case("one_finger.cdl", "one");
    EXPECT_EQ(s.width, 5);
    bool proven = false;
    for (const auto& q : s.queries) proven |= q.goal == "place" && q.width == 4 && q.result == "unsat";
    EXPECT_TRUE(proven);
}

// Fingers of different width share no source/drain column even where a net (Y) would allow it. Each spans
// two columns, and separate Activ islands need two columns between their source/drain columns (2 x 0.15 +
// 0.21 = 0.51 um of Activ edge and space is more than 0.48 um). The columns are 3 + 1 + 3 = 7, plus the
// two edge columns, so 9 sites.
TEST(Solve, UnsharedFingersNeedABreak) {
    const Solution s = solve_case("unequal_widths.cdl", "two");
    EXPECT_EQ(s.width, 9);
}

// Two fingers of equal width that both have VSS on one side share that column: 2 + 2 spans give five
// source/drain columns, plus two edge columns, so 7 sites.
TEST(Solve, SharedColumnSavesTheBreak) {
    const Solution s = solve_case("shared_column.cdl", "shared");
    EXPECT_EQ(s.width, 7);
}

// A budget too small for any answer stops the solve instead of giving a layout.
TEST(Solve, UnansweredQueryFails) {
    SolveOptions starved;
    starved.rlimit = 1;
    EXPECT_THROW(solve(problem_of("shared_column.cdl", "shared"), starved), Error);
}

// The tail gate of buf_x1 contacts VBN on its line's own track 6. With the line moved to track 1, off the NMOS
// gate tracks, the gate may take any NMOS gate track (6 to 11 then carry no bias line) and is wired to the line.
TEST(Problem, BiasGateFollowsItsLine) {
    const Rules rules = Rules::load(rule_file());
    const std::string cdl = (source_dir() / "cells/buf_x1/buf_x1.cdl").string();
    const Subckt buf = find_subckt(read_cdl(cdl), "buf_x1", cdl);
    auto tail_tracks = [&](const RowTemplate& row) {
        const Problem p = build_problem(buf, row, rules, 0);
        for (const auto& f : p.fingers)
            if (f.device == "XNT") return f.gate_tracks;
        return std::vector<int>{};
    };
    EXPECT_EQ(tail_tracks(RowTemplate::load(source_dir() / "template/dustack.toml", rules)), std::vector<int>{6});

    std::ifstream in(source_dir() / "template/dustack.toml");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    text.replace(text.find("vbn_track = 6"), 13, "vbn_track = 1");
    const auto path = scratch("vbn_on_track_1.toml");
    std::ofstream(path) << text;
    EXPECT_EQ(tail_tracks(RowTemplate::load(path, rules)), (std::vector<int>{6, 7, 8, 9, 10, 11}));
}

// ISLANDS

// Fingers of one width share columns along a trail of their diffusion graph, one island a trail. buf_x1's NMOS
// fingers (Y_N and Y each on two, S1 on five, VSS on the tail) leave S1 and VSS odd: one island. Its PMOS band
// has two widths, the sources (Y, VDD, Y_N) and the loads (Y, VSS, Y_N), one island each. and2_x1's held-off
// XNDB gives Y_N and N1 three sides more, which leaves N2 and VSS odd (9 and 1 sides): one island. In and3_x1
// Y_N, Y, N3, N2, N1 and VSS are odd: three. Its PMOS gate XPCY (VDD on both sides) is a width of its own, so
// its PMOS band takes three.
TEST(Islands, LeastIslandsOfTheCells) {
    EXPECT_EQ(least_islands(cell_problem("buf_x1"), 'n'), 1);
    EXPECT_EQ(least_islands(cell_problem("buf_x1"), 'p'), 2);
    EXPECT_EQ(least_islands(cell_problem("and2_x1"), 'n'), 1);
    EXPECT_EQ(least_islands(cell_problem("and3_x1"), 'n'), 3);
    EXPECT_EQ(least_islands(cell_problem("and3_x1"), 'p'), 3);
    EXPECT_EQ(least_islands(problem_of("unequal_widths.cdl", "two"), 'n'), 2);
}

// Three fingers of 1.6 um meet at N, each with a port on its other side: N has three sides and P, Q and R one
// each, so no single chain holds them and the row needs two islands. The spans (3 x 2 columns) and the closing
// column with an edge column on each side give the span bound of 9 sites, and the break adds 2 columns: 11.
// Without the break 9 and 10 sites have no placement, which the placement query must find without a routing.
TEST(Islands, OddEndsTakeABreak) {
    const Problem p = problem_of("star.cdl", "star");
    EXPECT_EQ(p.min_width, 9);
    EXPECT_EQ(least_islands(p, 'n'), 2);
    for (int width : {9, 10, 11}) {
        Budget budget;
        PlaceModel place(p, width, Exclusions{}, std::nullopt, budget);
        EXPECT_EQ(place.check(width, "placement", "place", -1, 0).result, width < 11 ? "unsat" : "sat") << width;
    }
    const Solution s = solve(p, SolveOptions{});
    EXPECT_EQ(s.width, 11);
    EXPECT_EQ(s.least, "cut");
}

// The column literals read back as the columns: fingers of the star placed at 11 sites keep their spans apart or
// shared, and the two islands leave exactly one break of two columns
TEST(Islands, PlacementReadsBackFromTheColumnLiterals) {
    const Problem p = problem_of("star.cdl", "star");
    Budget budget;
    PlaceModel place(p, 11, Exclusions{}, std::nullopt, budget);
    ASSERT_EQ(place.check(11, "placement", "place", -1, 0).result, "sat");
    const Placement at = place.placement();
    std::vector<int> columns = at.x;
    std::sort(columns.begin(), columns.end());
    const int gaps = (columns[1] - columns[0] - 2) + (columns[2] - columns[1] - 2);
    EXPECT_EQ(gaps, 2);
    EXPECT_GE(columns[0], 1);
    EXPECT_LE(columns[2] + 2, 9);
    EXPECT_EQ(place.spread(), [&] {
        const std::vector<int> spans = net_spans(p, at);
        return std::accumulate(spans.begin(), spans.end(), 0);
    }());
}

// The PMOS step re-places one band only: buf_x1's NMOS fingers held at their first columns and flips stay there
// under the first placement's spread bound, and so do the PMOS fingers when that band is held
TEST(Hold, HeldBandKeepsItsColumns) {
    const Problem p = cell_problem("buf_x1");
    Budget budget;
    PlaceModel first(p, 17, Exclusions{}, std::nullopt, budget);
    ASSERT_EQ(first.check(17, "placement", "place", -1, 0).result, "sat");
    const Placement at = first.placement();
    const int bound = first.spread();

    for (const char kind : {'n', 'p'}) {
        PlaceModel held(p, 17, Exclusions{}, bound, budget);
        held.hold(at, kind);
        ASSERT_EQ(held.check(17, "placement", "pmos", bound, 0).result, "sat") << kind;
        const Placement again = held.placement();
        EXPECT_LE(held.spread(), bound);
        for (std::size_t i = 0; i < p.fingers.size(); ++i)
            if (p.fingers[i].kind == kind) {
                EXPECT_EQ(again.x[i], at.x[i]) << kind << " finger " << i;
                EXPECT_EQ(again.flip[i], at.flip[i]) << kind << " finger " << i;
            }
    }
}
