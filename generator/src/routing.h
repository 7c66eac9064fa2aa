// Stage 2: routing of one placement on the grid of site columns and tracks, in Metal1 and Metal2.
#pragma once

#include <map>
#include <optional>
#include <set>
#include <utility>
#include <vector>

#include "problem.h"
#include "query.h"
#include "solution.h"

namespace dustack {

enum Layer { kMetal1 = 0, kMetal2 = 1 };

// What each node of one placement may carry, and the terminals of every net
struct Grid {
    int width = 0, tracks = 0, nets = 0;   // tracks: rows of nodes, the top track's index plus one
    std::vector<int> fixed;                // per node: -2 free, -1 empty, else the net it carries
    std::vector<int> only;                 // per node: the one net a free node may carry, or -1
    std::vector<int> lo, hi;               // per net: the columns its free nodes may take
    std::vector<std::vector<std::pair<int, int>>> gate_options;  // per finger: column and track of each contact
    std::vector<std::vector<std::pair<int, int>>> pin_options;   // per port: Metal1 nodes on pin tracks
    std::vector<std::vector<int>> roots;   // per net: Metal1 nodes that are joined already (lines, or a stripe)
    std::vector<int> gate_root;            // per net without a fixed node: the finger whose contact roots it
    std::set<int> line_nodes;
    int split = -1;                        // on an NMOS grid: the split track, and every net may leave across it
    std::vector<char> escape_root;         // on an NMOS grid: per net, whether leaving across the split roots it
    int reserved = 0;                      // free nodes kept for the one net that must take them

    int node(int layer, int c, int t) const { return (layer * width + c) * tracks + t; }
    int layer_of(int n) const { return n / (width * tracks); }
    int column_of(int n) const { return (n / tracks) % width; }
    int track_of(int n) const { return n % tracks; }
    bool inside(int c, int t) const { return c >= 0 && c < width && t >= 0 && t < tracks; }
    bool allowed(int n, int net) const;
    std::vector<int> around(int n) const;   // Metal1 in four directions, Metal2 along its column, the via
};

// With reserve set, a free node that one net must take in every routing (its removal cuts a terminal of the net
// off) is kept for that net alone, which every routing keeps anyway
Grid make_grid(const Problem& p, int width, const Placement& placement, bool reserve = true);

// The NMOS part of a placement alone: nothing above the split track, no PMOS contact, no pin, and the nets with a
// PMOS terminal free to take any column. A routing of the whole placement is one of this grid's, whatever the
// PMOS fingers' columns, so where this grid has no routing no placement with these NMOS columns has one.
Grid make_nmos_grid(const Problem& p, int width, const Placement& placement);

// Breadth-first distance of every node of a routing from its net's root, -1 where it is not reached
std::vector<int> distances(const Grid& grid, const Solution& routing);

// Whether a routing keeps every rule of the grid model, with the first rule it breaks
std::optional<std::string> check_routing(const Problem& p, const Grid& grid, const Solution& routing);

// Per net of a routing: the free nodes it takes, its Metal1 nodes on a track beside a bias line, and those beside
// each rail line (the rails, the ring and the tracks reserved for a rail)
struct Balance {
    std::vector<int> wire, beside;
    std::vector<std::map<int, int>> rails;          // per net: rail net and nodes beside it
    int beside_total(const Problem& p) const;       // over the nets of every differential pair
    int rail_imbalance(const Problem& p) const;     // over pairs and rails, the difference of nodes beside the rail
    int difference(const Problem& p) const;         // the largest wire difference within a pair
    int cost(const Problem& p, const Weights& weights) const;   // all wire, and the pairs' nodes beside a line more
};
bool beside_bias(const Problem& p, int track);
int beside_rail(const Problem& p, int track);       // the rail net on a neighbouring track, or -1
Balance balance_of(const Problem& p, const Grid& grid, const Solution& routing);

// The exact routing query of one placement in z3. Connectivity: every node of a net but its root has a
// neighbour of the same net with a smaller integer label.
class RouteModel : public Model {
public:
    RouteModel(const Problem& p, const Grid& grid, const Placement& placement, std::optional<int> wire_bound,
               const Solution* within, Budget& budget);
    void assume(const Solution& routing);  // decide this routing: its nodes, contacts and pins are assumed
    void bound_cost(int cost, const Weights& weights);   // a bound on Balance::cost

    // A routing near this one: z3 routes the given nets afresh with the others held where they are, and after
    // each unsatisfiable answer frees the nets of the unsatisfiable core too, until it answers sat or unknown
    Query repair(const Solution& near, std::vector<int> free, int width, int blocked, int rounds);
    Solution solution();

private:
    const Problem& p_;
    const Grid& g_;
    Placement placement_;
    const Solution* within_;               // where set, a node may be used only if this routing used it
    std::vector<z3::expr> occ_, label_;
    std::vector<char> variable_;           // per node and net: a free choice of the query
    std::vector<z3::expr> escape_, escape_label_;   // NMOS grid only: a net's way across the split track
    std::vector<std::vector<std::tuple<int, int, z3::expr>>> gate_choice_, pin_choice_;
    z3::expr_vector counted_{ctx_};
    z3::expr& occ(int n, int k) { return occ_[static_cast<std::size_t>(n) * g_.nets + k]; }
    z3::expr occupied(int n);
    void build();
};

}  // namespace dustack
