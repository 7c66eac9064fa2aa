// Stage 1: finger columns and flips, diffusion sharing and breaks, with the column-density cut.
#pragma once

#include <optional>
#include <vector>

#include "problem.h"
#include "query.h"
#include "solution.h"

namespace dustack {

// Placements kept out of a placement query: whole placements, or every placement with the same NMOS band
struct Exclusions {
    std::vector<Placement> placements;
    std::vector<Placement> nmos;   // only the NMOS fingers' entries are read
    int size() const { return static_cast<int>(placements.size() + nmos.size()); }
};

// Free Metal1 tracks that cross a column: channel tracks (Metal2 reaches them) and, per band, the tracks beyond
// it that only nets with stripes of that band on both sides can use
struct ColumnTracks {
    int channel = 0;
    int beyond_pmos = 0;
    int beyond_nmos = 0;
};
ColumnTracks column_tracks(const Problem& p);

// The nets that must cross each column: per net its required column interval, or none
std::vector<std::pair<int, int>> required_spans(const Problem& p, const Placement& placement);

// Whether a placement meets the column-density cut, with the first column where it does not
std::optional<int> cut_violation(const Problem& p, int width, const Placement& placement);

// The most nets without a PMOS terminal that must cross one column: the load of the NMOS channel
int nmos_density(const Problem& p, int width, const Placement& placement);

// The column span of each net's terminals, as the spread counts it (0 for a net with a fixed line)
std::vector<int> net_spans(const Problem& p, const Placement& placement);

// The largest difference of those spans within a differential pair
int pair_gap(const Problem& p, const Placement& placement);

class PlaceModel : public Model {
public:
    PlaceModel(const Problem& p, int width, const Exclusions& excluded, std::optional<int> spread_bound, Budget& budget,
               bool cut = true, std::optional<int> density_bound = std::nullopt,
               std::optional<int> gap_bound = std::nullopt);
    Placement placement();
    int spread();

private:
    const Problem& p_;
    std::vector<z3::expr> x_, flip_;
    z3::expr spread_;
    z3::expr left(std::size_t i);
    z3::expr right(std::size_t i);
};

}  // namespace dustack
