#include <sstream>

#include <gtest/gtest.h>

#include "cdl.h"
#include "kit.h"
#include "problem.h"
#include "row_template.h"
#include "rules.h"
#include "solve.h"

using namespace dustack;

namespace {

Solution solve_text(const std::string& cdl, const std::string& name) {
    const Rules rules = Rules::load(rule_file());
    const RowTemplate row = RowTemplate::load(source_dir() / "template/dustack.toml", rules);
    std::istringstream in(cdl);
    const auto cells = parse_cdl(in, "case.cdl");
    const Problem problem = build_problem(find_subckt(cells, name, "case.cdl"), row, rules, 0);
    return solve(problem, SolveOptions{});
}

}  // namespace

// One NMOS finger of L = 0.45 um spans two columns between its source and drain columns (0.45 + 2 x 0.11 +
// 0.16 = 0.83 um fits in 0.96 um), so its three columns x, x+1, x+2 and one empty edge column on each side
// give 5 sites. Four sites are too few, so 5 is the least width.
TEST(Solve, SingleFingerTakesFiveSites) {
    const Solution s = solve_text(
        ".SUBCKT one A Y VDD VSS VBN VBP\n"
        "XN1 Y A VSS VSS sg13_hv_nmos w=1.6u l=0.45u\n"
        ".ENDS\n", "one");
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
    const Solution s = solve_text(
        ".SUBCKT two A B Y Z VDD VSS VBN VBP\n"
        "XN1 Y A VSS VSS sg13_hv_nmos w=1.6u l=0.45u\n"
        "XN2 Z B Y VSS sg13_hv_nmos w=1u l=0.45u\n"
        ".ENDS\n", "two");
    EXPECT_EQ(s.width, 9);
}

// Two fingers of equal width that both have VSS on one side share that column: 2 + 2 spans give five
// source/drain columns, plus two edge columns, so 7 sites.
TEST(Solve, SharedColumnSavesTheBreak) {
    const Solution s = solve_text(
        ".SUBCKT shared A B Y Z VDD VSS VBN VBP\n"
        "XN1 Y A VSS VSS sg13_hv_nmos w=1.6u l=0.45u\n"
        "XN2 Z B VSS VSS sg13_hv_nmos w=1.6u l=0.45u\n"
        ".ENDS\n", "shared");
    EXPECT_EQ(s.width, 7);
}
