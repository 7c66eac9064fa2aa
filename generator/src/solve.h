// The search for a cell's least width: placements in turn, each routed, and the wire trimmed.
#pragma once

#include <cstdint>

#include "problem.h"
#include "solution.h"

namespace dustack {

struct SolveOptions {
    std::uint64_t rlimit = 200000000;   // per query
    std::uint64_t total = 0;            // for the whole cell, 0 for none
    unsigned seed = 1;
    int max_placements = 40;            // routing attempts at one width
    int density_steps = 2;              // placement steps towards the least load of the NMOS channel
    int spread_steps = 4;               // placement steps towards the least spread
    int router_rounds = 150;            // negotiation rounds of the router
    int repair_rounds = 8;              // unsatisfiable cores dropped while z3 repairs the router's last round
    int balance_placements = 8;         // placements of a smaller pair gap, or of gap 0, tried at the least width
    Weights weights;                    // cost of a Metal1 node beside a bias or rail line, over other wire
};

Solution solve(const Problem& problem, const SolveOptions& options);

}  // namespace dustack
