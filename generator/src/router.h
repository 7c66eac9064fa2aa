// A negotiated-congestion router on the grid model, whose routing z3 takes as its initial values.
#pragma once

#include <optional>
#include <string>

#include "problem.h"
#include "routing.h"
#include "solution.h"

namespace dustack {

struct RouterResult {
    std::optional<Solution> routing;   // a routing that keeps every rule of the grid model
    Solution last;                     // where there is none: the last round, conflicted nodes left at -2
    std::vector<int> conflicted_nets;  // and the nets on those nodes
    int rounds = 0;
    std::string left;                  // what was still in conflict, where no routing was found
};

// weights: what a Metal1 node adds beside a bias or rail line (Weights::of), none where not given
RouterResult route_by_negotiation(const Problem& p, const Grid& grid, const Placement& placement, int max_rounds,
                                  const Weights& weights = Weights{0, 0});

}  // namespace dustack
