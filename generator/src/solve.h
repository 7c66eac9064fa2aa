// Placement and routing of one cell with z3, at the least width.
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include <nlohmann/json_fwd.hpp>

#include "problem.h"

namespace dustack {

struct Placement {
    std::vector<int> x;        // column of each finger's left source/drain
    std::vector<bool> flip;    // true: drain on the left
    bool operator==(const Placement& other) const { return x == other.x && flip == other.flip; }
};

struct FingerPlace {
    int x = 0;
    bool flip = false;
    int gate_column = 0, gate_track = 0;
};

struct Query {
    int width = 0;
    std::string goal;          // place, route, spread or wire
    int bound = -1;            // the bound of a spread or wire query
    int blocked = 0;           // placements excluded because they did not route
    std::string result;        // sat, unsat or unknown
    std::uint64_t rlimit_used = 0;
    double seconds = 0;
};

struct Solution {
    int width = 0;
    std::vector<FingerPlace> place;
    std::vector<std::vector<std::vector<int>>> grid;  // [layer][column][track]: net or -1; layer 0 Metal1, 1 Metal2
    std::vector<std::pair<int, int>> pins;            // column and track of each port's pin
    int spread = 0;            // sum over nets of the column span of their terminals
    int wire = 0;              // routing nodes in use, fixed lines excluded
    bool spread_least = false, wire_least = false, wire_trimmed = false;
    std::vector<Query> queries;

    int left_net(const Problem& p, int finger) const;
    int right_net(const Problem& p, int finger) const;
    nlohmann::json to_json(const Problem& p) const;
};

struct SolveOptions {
    std::uint64_t rlimit = 200000000;   // per query
    unsigned seed = 1;
    int max_placements = 40;            // routing attempts at one width
    int wire_steps = 4;                 // global wire steps before the trim
    int spread_steps = 16;              // placement steps towards the least spread
};

Solution solve(const Problem& problem, const SolveOptions& options);

}  // namespace dustack
