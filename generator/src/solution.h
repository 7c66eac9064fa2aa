// Placements, routings and the record of the queries that found them.
#pragma once

#include <cstdint>
#include <string>
#include <utility>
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
    std::string stage;         // placement or routing
    std::string goal;          // place, density, spread, pmos, gap, route, nmos or trim
    int bound = -1;            // the bound of a spread or wire query
    int blocked = 0;           // placements excluded before this query
    std::string result;        // sat, unsat or unknown
    bool given = false;        // the query decided a given routing, not searched for one
    std::uint64_t units = 0;   // z3 resource units used
    double seconds = 0;
};

struct Excluded {
    int width = 0;
    Placement placement;
    std::string by;            // routing: the whole placement; nmos: every placement with its NMOS columns
};

// What a Metal1 node adds to the cost: beside a bias line for every signal net, beside a rail line for the nets
// of a differential pair
struct Weights {
    int bias = 4;
    int rail = 2;
    int of(const Problem& p, int net, int track) const;
};

struct BalanceRecord {
    struct Pair {
        int net = -1, complement = -1;
        int wire = 0, complement_wire = 0;
        int beside = 0, complement_beside = 0;
    };
    std::pair<int, int> weights;                 // what a node beside a bias or a rail line adds to the cost
    int cost_before = 0, cost = 0;               // all wire, and the weighted nodes beside a line
    int rail_before = 0, rail = 0;               // difference of nodes beside each rail within a pair, summed
    int beside_before = 0, beside = 0;           // Metal1 nodes of the pairs beside a bias line
    int difference_before = 0, difference = 0;   // the largest wire difference within a pair
    int gap_before = 0, gap = 0;                 // the largest difference of column spans within a pair
    int routed = 0;                              // placements routed at the weighted cost
    std::vector<Pair> pairs;
};

struct Solution {
    int width = 0;
    std::vector<FingerPlace> place;
    std::vector<std::vector<std::vector<int>>> grid;  // [layer][column][track]: net or -1; layer 0 Metal1, 1 Metal2
    std::vector<std::pair<int, int>> pins;            // column and track of each port's pin
    int spread = 0;            // sum over nets of the column span of their terminals
    int wire = 0;              // routing nodes in use, fixed lines excluded
    bool spread_least = false, wire_trimmed = false;
    std::string least;         // how the width is least: span, exclusion, fixed or open
    std::string open_reason;   // why the proof is open, where it is
    std::vector<Query> queries;
    std::vector<Excluded> excluded;    // exclusions that a proof of the width rests on
    BalanceRecord balance;

    int left_net(const Problem& p, int finger) const;
    int right_net(const Problem& p, int finger) const;
    nlohmann::json to_json(const Problem& p) const;
};

}  // namespace dustack
