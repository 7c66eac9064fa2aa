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

// The least number of Activ islands that a band's fingers can form. Fingers share a column only with equal width,
// so each class of equal width forms islands of its own, and an island is a trail through the class's diffusion
// graph (nets as vertices, fingers as edges). A connected part of that graph needs one trail for each two nets of
// odd degree, and at least one.
int least_islands(const Problem& p, char kind);

// A finger's column x is held in order literals (x >= c), so that every constraint is a clause or a
// pseudo-Boolean bound over literals: the column-density cut, the spread, the NMOS load and the pair gap count
// literals. The query also states two things that every placement keeps: a band of width W holds no more islands
// than its spans and breaks allow, and every net of odd degree in a class of equal width ends an island.
class PlaceModel : public Model {
public:
    PlaceModel(const Problem& p, int width, const Exclusions& excluded, std::optional<int> spread_bound, Budget& budget,
               bool cut = true, std::optional<int> density_bound = std::nullopt,
               std::optional<int> gap_bound = std::nullopt);
    Placement placement();
    int spread();
    // Holds every finger of one kind at its column and flip in the given placement
    void hold(const Placement& at, char kind);

private:
    struct Terminal {
        std::size_t finger;
        int offset;       // column past x, where side is 0
        int side;         // 0: x + offset; 1: the source column; 2: the drain column
    };
    const Problem& p_;
    std::vector<int> low_, high_;                  // column range of each finger
    std::vector<std::vector<z3::expr>> at_least_;  // at_least_[i][c - low_[i] - 1]: x_i >= c
    std::vector<z3::expr> flip_;
    int named_ = 0;
    z3::expr ge(std::size_t i, int c);
    z3::expr le(std::size_t i, int c);
    z3::expr at(std::size_t i, int c);
    z3::expr before(const Terminal& t, int c);     // the terminal's column <= c
    z3::expr after(const Terminal& t, int c);      // the terminal's column >= c
    z3::expr fresh();
    z3::expr named(const z3::expr& value);
};

}  // namespace dustack
