#include "solve.h"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <optional>
#include <set>

#include <nlohmann/json.hpp>
#include <z3++.h>

namespace dustack {

namespace {

enum Layer { kMetal1 = 0, kMetal2 = 1 };

std::string result_name(z3::check_result r) { return r == z3::sat ? "sat" : r == z3::unsat ? "unsat" : "unknown"; }

class Model {
public:
    explicit Model(const SolveOptions& options, const char* logic = nullptr)
        : solver_(logic ? z3::solver(ctx_, logic) : z3::solver(ctx_)) {
        z3::params params(ctx_);
        params.set("rlimit", static_cast<unsigned>(std::min<std::uint64_t>(options.rlimit, 4294967295ULL)));
        params.set("random_seed", options.seed);
        solver_.set(params);
    }

    Query check(int width, const std::string& goal, int bound, int blocked) {
        const auto start = std::chrono::steady_clock::now();
        result_ = solver_.check();
        Query q;
        q.width = width;
        q.goal = goal;
        q.bound = bound;
        q.blocked = blocked;
        q.result = result_name(result_);
        auto stats = solver_.statistics();
        for (unsigned i = 0; i < stats.size(); ++i)
            if (stats.key(i) == "rlimit count")
                q.rlimit_used = stats.is_uint(i) ? stats.uint_value(i) : static_cast<std::uint64_t>(stats.double_value(i));
        q.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        if (std::getenv("DUSTACK_VERBOSE"))
            std::fprintf(stderr, "  %-6s width %d bound %d blocked %d: %s, rlimit %llu, %.1f s\n", goal.c_str(), width, bound,
                         blocked, q.result.c_str(), static_cast<unsigned long long>(q.rlimit_used), q.seconds);
        return q;
    }
    z3::check_result result() const { return result_; }

protected:
    z3::context ctx_;
    z3::solver solver_;
    z3::check_result result_ = z3::unknown;
};

// PLACEMENT: finger columns and flips, diffusion sharing and breaks
class PlaceModel : public Model {
public:
    PlaceModel(const Problem& p, int width, const std::vector<Placement>& blocked, std::optional<int> spread_bound,
               const SolveOptions& options)
        : Model(options), p_(p), spread_(ctx_) {
        auto& s = solver_;
        const int edge = p.edge_columns;
        std::map<char, int> spans;
        for (const auto& f : p.fingers) spans[f.kind] += f.span;
        for (const auto& [kind, total] : spans)
            if (total > width - 1 - 2 * edge) s.add(ctx_.bool_val(false));  // half-open finger spans are disjoint
        for (std::size_t i = 0; i < p.fingers.size(); ++i) {
            x_.push_back(ctx_.int_const(("x" + std::to_string(i)).c_str()));
            flip_.push_back(ctx_.bool_const(("f" + std::to_string(i)).c_str()));
            s.add(x_[i] >= edge && x_[i] <= width - 1 - edge - p.fingers[i].span);
        }
        for (std::size_t i = 0; i < p.fingers.size(); ++i)
            for (std::size_t j = i + 1; j < p.fingers.size(); ++j) {
                const auto& a = p.fingers[i];
                const auto& b = p.fingers[j];
                if (a.kind != b.kind) continue;
                z3::expr_vector ways(ctx_);
                ways.push_back(x_[i] + a.span + p.break_columns <= x_[j]);
                ways.push_back(x_[j] + b.span + p.break_columns <= x_[i]);
                if (a.w == b.w) {
                    ways.push_back(x_[j] == x_[i] + a.span && right(i) == left(j));
                    ways.push_back(x_[i] == x_[j] + b.span && right(j) == left(i));
                }
                s.add(z3::mk_or(ways));
                // Copies of one device are interchangeable: keep them in order
                if (a.device == b.device) s.add(x_[i] < x_[j]);
            }
        for (const auto& placement : blocked) {
            z3::expr_vector differs(ctx_);
            for (std::size_t i = 0; i < p.fingers.size(); ++i) {
                differs.push_back(x_[i] != placement.x[i]);
                differs.push_back(flip_[i] != ctx_.bool_val(placement.flip[i]));
            }
            s.add(z3::mk_or(differs));
        }

        // SPREAD: column span of every net's terminals, the fixed lines aside
        std::set<int> line_nets;
        for (const auto& line : p.lines) line_nets.insert(line.net);
        std::map<int, std::vector<z3::expr>> at;
        for (std::size_t i = 0; i < p.fingers.size(); ++i) {
            const auto& f = p.fingers[i];
            const z3::expr l = x_[i], r = x_[i] + f.span;
            if (f.source == f.drain) {
                at[f.source].push_back(l);
                at[f.source].push_back(r);
            } else {
                at[f.source].push_back(z3::ite(flip_[i], r, l));
                at[f.drain].push_back(z3::ite(flip_[i], l, r));
            }
            at[f.gate].push_back(x_[i] + f.span / 2);
        }
        z3::expr_vector spans_sum(ctx_);
        for (auto& [net, positions] : at) {
            if (line_nets.count(net) || positions.size() < 2) continue;
            const z3::expr lo = ctx_.int_const(("lo" + std::to_string(net)).c_str());
            const z3::expr hi = ctx_.int_const(("hi" + std::to_string(net)).c_str());
            for (const auto& position : positions) s.add(lo <= position && hi >= position);
            spans_sum.push_back(hi - lo);
        }
        spread_ = spans_sum.empty() ? ctx_.int_val(0) : z3::sum(spans_sum);
        if (spread_bound) s.add(spread_ <= *spread_bound);
    }

    Placement placement() {
        z3::model m = solver_.get_model();
        Placement out;
        for (std::size_t i = 0; i < p_.fingers.size(); ++i) {
            out.x.push_back(m.eval(x_[i], true).get_numeral_int());
            out.flip.push_back(m.eval(flip_[i], true).is_true());
        }
        return out;
    }
    int spread() { return solver_.get_model().eval(spread_, true).get_numeral_int(); }

private:
    const Problem& p_;
    std::vector<z3::expr> x_, flip_;
    z3::expr spread_;

    z3::expr left(std::size_t i) {
        return z3::ite(flip_[i], ctx_.int_val(p_.fingers[i].drain), ctx_.int_val(p_.fingers[i].source));
    }
    z3::expr right(std::size_t i) {
        return z3::ite(flip_[i], ctx_.int_val(p_.fingers[i].source), ctx_.int_val(p_.fingers[i].drain));
    }
};

// ROUTING: gate contacts, Metal1 and Metal2 on the grid and the pins, for a fixed placement
class RouteModel : public Model {
public:
    RouteModel(const Problem& p, int width, const Placement& placement, std::optional<int> wire_bound,
               const Solution* within, const SolveOptions& options)
        : Model(options), p_(p), width_(width), tracks_(p.tracks + 1), nets_(static_cast<int>(p.nets.size())),
          placement_(placement), within_(within) {
        build();
        if (wire_bound) solver_.add(z3::atmost(counted_, static_cast<unsigned>(*wire_bound)));
    }

    Solution solution() {
        z3::model m = solver_.get_model();
        Solution s;
        s.width = width_;
        auto chosen = [&](const std::vector<std::tuple<int, int, z3::expr>>& choices) {
            for (const auto& [c, t, here] : choices)
                if (m.eval(here, true).is_true()) return std::make_pair(c, t);
            throw Error(p_.cell + ": a choice has no value in the model");
        };
        for (std::size_t i = 0; i < p_.fingers.size(); ++i) {
            const auto [c, t] = chosen(gate_choice_[i]);
            s.place.push_back({placement_.x[i], placement_.flip[i], c, t});
        }
        s.grid.assign(2, std::vector<std::vector<int>>(width_, std::vector<int>(tracks_, -1)));
        for (int layer = 0; layer < 2; ++layer)
            for (int c = 0; c < width_; ++c)
                for (int t = 0; t < tracks_; ++t)
                    for (int k = 0; k < nets_; ++k)
                        if (m.eval(occ(layer, c, t, k), true).is_true()) s.grid[layer][c][t] = k;
        for (std::size_t i = 0; i < p_.ports.size(); ++i) s.pins.push_back(chosen(pin_choice_[i]));
        s.wire = 0;
        for (unsigned n = 0; n < counted_.size(); ++n) s.wire += m.eval(counted_[n], true).is_true() ? 1 : 0;
        return s;
    }

private:
    const Problem& p_;
    int width_, tracks_, nets_;
    Placement placement_;
    std::vector<z3::expr> occ_, dist_;
    std::vector<std::vector<std::tuple<int, int, z3::expr>>> gate_choice_, pin_choice_;
    z3::expr_vector counted_{ctx_};
    const Solution* within_;              // where set, a node may be used only if this routing used it
    std::vector<char> variable_;          // per node and net: 1 where occupancy is a free variable
    std::set<std::pair<int, int>> lines_;  // Metal1 nodes of the fixed lines
    std::size_t index(int layer, int c, int t) const { return (static_cast<std::size_t>(layer) * width_ + c) * tracks_ + t; }
    z3::expr& occ(int layer, int c, int t, int k) { return occ_[index(layer, c, t) * nets_ + k]; }
    z3::expr& dist(int layer, int c, int t) { return dist_[index(layer, c, t)]; }
    bool inside(int c, int t) const { return c >= 0 && c < width_ && t >= 0 && t < tracks_; }

    z3::expr occupied(int layer, int c, int t) {
        z3::expr_vector any(ctx_);
        for (int k = 0; k < nets_; ++k) any.push_back(occ(layer, c, t, k));
        return z3::mk_or(any);
    }

    void build();
};

void RouteModel::build() {
    const int W = width_, T = tracks_, K = nets_;
    auto& s = solver_;

    // FIXED NODES
    // -2: free; -1: empty; else the net that the node carries
    std::vector<int> fixed(2 * static_cast<std::size_t>(W) * T, -2);
    std::vector<int> only(2 * static_cast<std::size_t>(W) * T, -1);  // the one net a reserved node may carry
    for (int t : p_.stripe_only)
        for (int c = 0; c < W; ++c) fixed[index(kMetal1, c, t)] = -1;
    // A stripe column may carry its own net on the band tracks beyond a short finger's contacts
    for (std::size_t i = 0; i < p_.fingers.size(); ++i) {
        const auto& f = p_.fingers[i];
        const int left = placement_.flip[i] ? f.drain : f.source;
        const int right = placement_.flip[i] ? f.source : f.drain;
        const auto& band = f.kind == 'n' ? p_.nmos_tracks : p_.pmos_tracks;
        for (int t : band)
            for (auto [c, net] : {std::pair{placement_.x[i], left}, {placement_.x[i] + f.span, right}}) {
                const bool contact = std::find(f.contact_tracks.begin(), f.contact_tracks.end(), t) != f.contact_tracks.end();
                if (contact) fixed[index(kMetal1, c, t)] = net;
                else if (fixed[index(kMetal1, c, t)] == -1) {
                    fixed[index(kMetal1, c, t)] = -2;
                    only[index(kMetal1, c, t)] = net;
                }
            }
    }
    for (const auto& line : p_.lines)
        for (int c = 0; c < W; ++c) {
            fixed[index(kMetal1, c, line.track)] = line.net;
            lines_.insert({c, line.track});
        }
    for (const auto& r : p_.reserved)
        for (int c = 0; c < W; ++c)
            if (fixed[index(kMetal1, c, r.track)] == -2) only[index(kMetal1, c, r.track)] = r.net;
    for (int t : p_.m2_forbidden)
        for (int c = 0; c < W; ++c) fixed[index(kMetal2, c, t)] = -1;

    // NET BOXES: a net's free nodes lie within its terminals' columns, widened by the margin
    std::vector<int> lo_c(K, W), hi_c(K, -1);
    auto cover = [&](int k, int c0, int c1) {
        lo_c[k] = std::min(lo_c[k], c0);
        hi_c[k] = std::max(hi_c[k], c1);
    };
    for (const auto& line : p_.lines) cover(line.net, 0, W - 1);
    for (std::size_t i = 0; i < p_.fingers.size(); ++i) {
        const auto& f = p_.fingers[i];
        const int x = placement_.x[i];
        cover(f.source, x, x + f.span);
        cover(f.drain, x, x + f.span);
        cover(f.gate, x + 1, x + f.span - 1);
    }
    auto in_box = [&](int k, int c) {
        return c >= lo_c[k] - p_.box_columns && c <= hi_c[k] + p_.box_columns;
    };

    for (int layer = 0; layer < 2; ++layer)
        for (int c = 0; c < W; ++c)
            for (int t = 0; t < T; ++t) {
                const std::size_t n = index(layer, c, t);
                for (int k = 0; k < K; ++k) {
                    bool free = fixed[n] == -2 && (only[n] < 0 || only[n] == k) && in_box(k, c) &&
                                (!within_ || within_->grid[layer][c][t] == k);
                    if (free)
                        occ_.push_back(ctx_.bool_const(("o" + std::to_string(n) + "_" + std::to_string(k)).c_str()));
                    else
                        occ_.push_back(ctx_.bool_val(fixed[n] == k));
                    variable_.push_back(free ? 1 : 0);
                }
                dist_.push_back(ctx_.int_const(("d" + std::to_string(n)).c_str()));
                z3::expr_vector here(ctx_);
                for (int k = 0; k < K; ++k)
                    if (variable_[n * K + k]) here.push_back(occ(layer, c, t, k));
                if (here.size() > 1) s.add(z3::atmost(here, 1));
            }

    // GATE CONTACTS
    const int edge = p_.edge_columns;
    for (std::size_t i = 0; i < p_.fingers.size(); ++i) {
        const auto& f = p_.fingers[i];
        const int x = placement_.x[i];
        std::vector<std::tuple<int, int, z3::expr>> choices;
        z3::expr_vector any(ctx_);
        for (int c = std::max(edge, x + 1); c <= x + f.span - 1; ++c)
            for (int t : f.gate_tracks) {
                const z3::expr here = ctx_.bool_const(("g" + std::to_string(i) + "_" + std::to_string(c) + "_" + std::to_string(t)).c_str());
                choices.push_back({c, t, here});
                any.push_back(here);
                s.add(z3::implies(here, occ(kMetal1, c, t, f.gate)));
            }
        s.add(z3::mk_or(any));
        if (any.size() > 1) s.add(z3::atmost(any, 1));
        gate_choice_.push_back(choices);
    }

    // METAL RULES
    for (int c = 0; c < W; ++c)
        for (int t = 0; t < T; ++t)
            for (int k = 0; k < K; ++k) {
                // Metal2 ends of two nets must not meet on neighbouring tracks of one column
                if (t + 1 < T) s.add(z3::implies(occ(kMetal2, c, t, k) && occupied(kMetal2, c, t + 1), occ(kMetal2, c, t + 1, k)));
                z3::expr_vector m2(ctx_);
                if (t > 0) m2.push_back(occ(kMetal2, c, t - 1, k));
                if (t + 1 < T) m2.push_back(occ(kMetal2, c, t + 1, k));
                s.add(z3::implies(occ(kMetal2, c, t, k), m2.empty() ? ctx_.bool_val(false) : z3::mk_or(m2)));
                // No Metal1 piece of a single node (area); source/drain stripes are drawn to their area
                if (!variable_[index(kMetal1, c, t) * K + k]) continue;
                z3::expr_vector m1(ctx_);
                for (auto [dc, dt] : {std::pair{-1, 0}, {1, 0}, {0, -1}, {0, 1}})
                    if (inside(c + dc, t + dt)) m1.push_back(occ(kMetal1, c + dc, t + dt, k));
                s.add(z3::implies(occ(kMetal1, c, t, k), z3::mk_or(m1)));
            }

    // CONNECTIVITY
    // Every node of a net but its root has a neighbour of the same net nearer the root.
    std::vector<std::optional<std::pair<int, int>>> root(K);
    for (const auto& line : p_.lines)
        if (!root[line.net]) root[line.net] = std::make_pair(0, line.track);
    for (std::size_t i = 0; i < p_.fingers.size(); ++i) {
        const auto& f = p_.fingers[i];
        const int left = placement_.flip[i] ? f.drain : f.source;
        const int right = placement_.flip[i] ? f.source : f.drain;
        const int lead = f.contact_tracks.front();
        if (!root[left]) root[left] = std::make_pair(placement_.x[i], lead);
        if (!root[right]) root[right] = std::make_pair(placement_.x[i] + f.span, lead);
    }
    std::vector<int> gate_root(K, -1);  // finger whose gate contact roots a net that has no other terminal
    for (std::size_t i = 0; i < p_.fingers.size(); ++i)
        if (!root[p_.fingers[i].gate] && gate_root[p_.fingers[i].gate] < 0) gate_root[p_.fingers[i].gate] = static_cast<int>(i);
    for (int layer = 0; layer < 2; ++layer)
        for (int c = 0; c < W; ++c)
            for (int t = 0; t < T; ++t) {
                std::vector<std::tuple<int, int, int>> around;
                around.push_back({1 - layer, c, t});
                if (layer == kMetal1) {
                    for (auto [dc, dt] : {std::pair{-1, 0}, {1, 0}, {0, -1}, {0, 1}})
                        if (inside(c + dc, t + dt)) around.push_back({kMetal1, c + dc, t + dt});
                } else {
                    for (int dt : {-1, 1})
                        if (inside(c, t + dt)) around.push_back({kMetal2, c, t + dt});
                }
                for (int k = 0; k < K; ++k) {
                    const z3::expr here = occ(layer, c, t, k);
                    if (here.is_false()) continue;
                    z3::expr_vector nearer(ctx_);
                    for (auto [l2, c2, t2] : around) {
                        const z3::expr there = occ(l2, c2, t2, k);
                        if (!there.is_false()) nearer.push_back(there && dist(l2, c2, t2) < dist(layer, c, t));
                    }
                    z3::expr is_root = ctx_.bool_val(false);
                    if (layer == kMetal1 && root[k]) is_root = ctx_.bool_val(root[k]->first == c && root[k]->second == t);
                    // The lines of a net are joined already: the VSS rail and the ring through the ring's own Activ
                    if (layer == kMetal1 && lines_.count({c, t})) is_root = ctx_.bool_val(true);
                    if (layer == kMetal1 && gate_root[k] >= 0)
                        for (const auto& [gc, gt, chosen] : gate_choice_[gate_root[k]])
                            if (gc == c && gt == t) is_root = chosen;
                    s.add(z3::implies(here && !is_root, nearer.empty() ? ctx_.bool_val(false) : z3::mk_or(nearer)));
                }
            }

    // PINS
    for (std::size_t i = 0; i < p_.ports.size(); ++i) {
        const int net = p_.ports[i];
        std::vector<std::tuple<int, int, z3::expr>> choices;
        z3::expr_vector any(ctx_);
        for (int c = 0; c < W; ++c)
            for (int t : p_.pin_tracks) {
                if (occ(kMetal1, c, t, net).is_false()) continue;
                const z3::expr here = ctx_.bool_const(("p" + std::to_string(i) + "_" + std::to_string(c) + "_" + std::to_string(t)).c_str());
                choices.push_back({c, t, here});
                any.push_back(here);
                z3::expr_vector need(ctx_);
                need.push_back(occ(kMetal1, c, t, net));
                for (int dt : {-1, 0, 1})
                    if (inside(c, t + dt)) need.push_back(!occupied(kMetal2, c, t + dt));
                s.add(z3::implies(here, z3::mk_and(need)));
            }
        s.add(any.empty() ? ctx_.bool_val(false) : z3::mk_or(any));
        if (any.size() > 1) s.add(z3::atmost(any, 1));
        pin_choice_.push_back(choices);
    }

    // WIRE COUNT: free nodes in use
    for (std::size_t n = 0; n < occ_.size(); ++n)
        if (variable_[n]) counted_.push_back(occ_[n]);
}

// The fingers of each band in column order, as "x:left|gate|right"
void print_placement(const Problem& problem, const Placement& placement) {
    std::string row[2];
    std::vector<std::pair<int, std::size_t>> order;
    for (std::size_t i = 0; i < problem.fingers.size(); ++i) order.push_back({placement.x[i], i});
    std::sort(order.begin(), order.end());
    for (auto [x, i] : order) {
        const auto& f = problem.fingers[i];
        const int left = placement.flip[i] ? f.drain : f.source, right = placement.flip[i] ? f.source : f.drain;
        row[f.kind == 'p'] += std::to_string(x) + ":" + problem.nets[left] + "|" + problem.nets[f.gate] + "|" +
                              problem.nets[right] + " ";
    }
    std::fprintf(stderr, "    n: %s\n    p: %s\n", row[0].c_str(), row[1].c_str());
}

}  // namespace

int Solution::left_net(const Problem& p, int i) const {
    return place[i].flip ? p.fingers[i].drain : p.fingers[i].source;
}

int Solution::right_net(const Problem& p, int i) const {
    return place[i].flip ? p.fingers[i].source : p.fingers[i].drain;
}

Solution solve(const Problem& problem, const SolveOptions& options) {
    std::vector<Query> log;
    auto fail = [&](const std::string& what) -> Error {
        return Error(problem.cell + ": " + what + " (rlimit " + std::to_string(options.rlimit) + " per query)");
    };

    // The placement of least spread at one width, among those not excluded
    struct Placed {
        Placement placement;
        int spread = 0;
        bool least = false;
    };
    auto best_placement = [&](int width, const std::vector<Placement>& blocked, const std::string& goal) -> std::optional<Placed> {
        // The bound steps down by a quarter of the gap to the largest bound that failed, at least by one
        std::optional<Placed> found;
        int floor = -1;            // largest spread bound that failed
        bool floor_proven = true;  // that bound failed as unsatisfiable, not by the budget
        SolveOptions step = options;
        step.rlimit = options.rlimit / 8;
        for (int attempt = 0;; ++attempt) {
            if (found && (attempt > options.spread_steps || floor + 1 >= found->spread)) {
                found->least = floor + 1 >= found->spread && floor_proven;
                return found;
            }
            std::optional<int> bound;
            if (found) bound = std::max(floor + 1, found->spread - std::max(1, (found->spread - floor) / 4));
            PlaceModel place(problem, width, blocked, bound, found ? step : options);
            log.push_back(place.check(width, found ? "spread" : goal, bound ? *bound : -1, static_cast<int>(blocked.size())));
            if (place.result() == z3::sat) {
                found = Placed{place.placement(), place.spread(), false};
                continue;
            }
            if (!found) {
                if (place.result() == z3::unknown) throw fail("no answer from z3 for the placement at width " + std::to_string(width));
                return found;
            }
            floor = *bound;
            floor_proven = place.result() == z3::unsat;
        }
    };

    // Placements at one width that route; unroutable ones are excluded in turn
    auto place_and_route = [&](int width, std::vector<Placement>& blocked,
                               const std::string& goal) -> std::optional<std::pair<Solution, Placement>> {
        for (;;) {
            if (static_cast<int>(blocked.size()) > options.max_placements)
                throw fail("more than " + std::to_string(options.max_placements) + " placements failed to route at width " +
                           std::to_string(width));
            const auto placed = best_placement(width, blocked, goal);
            if (!placed) return std::nullopt;
            const Placement& candidate = placed->placement;
            if (std::getenv("DUSTACK_VERBOSE")) print_placement(problem, candidate);
            RouteModel route(problem, width, candidate, std::nullopt, nullptr, options);
            log.push_back(route.check(width, "route", -1, static_cast<int>(blocked.size())));
            if (route.result() == z3::unknown) throw fail("no answer from z3 for the routing at width " + std::to_string(width));
            if (route.result() == z3::sat) {
                Solution s = route.solution();
                s.spread = placed->spread;
                s.spread_least = placed->least;
                return std::make_pair(s, candidate);
            }
            blocked.push_back(candidate);
        }
    };

    // LEAST WIDTH
    std::optional<std::pair<Solution, Placement>> found;
    std::vector<Placement> blocked;
    int width = problem.min_width;
    for (; width <= problem.max_width; ++width) {
        blocked.clear();
        found = place_and_route(width, blocked, "place");
        if (found) break;
    }
    if (!found) throw fail("no layout up to " + std::to_string(problem.max_width) + " sites");
    if (!problem.fixed_width && width == problem.min_width) {
        // One site less must be proven unsatisfiable too
        std::vector<Placement> none;
        if (place_and_route(width - 1, none, "place"))
            throw fail("a layout fits below the least width bound");
    }
    Solution best = found->first;
    const Placement placement = found->second;

    // LEAST WIRE FOR THAT PLACEMENT
    // A few global steps under a smaller budget, then the least wire within the found routing, so that
    // no node stays that the routing can do without.
    auto keep_figures = [&](Solution next) {
        next.spread = best.spread;
        next.spread_least = best.spread_least;
        next.wire_least = best.wire_least;
        next.wire_trimmed = best.wire_trimmed;
        best = next;
    };
    SolveOptions step = options;
    step.rlimit = options.rlimit / 4;
    for (int attempt = 0; attempt < options.wire_steps && best.wire > 0; ++attempt) {
        RouteModel route(problem, width, placement, best.wire - 1, nullptr, step);
        log.push_back(route.check(width, "wire", best.wire - 1, 0));
        if (route.result() == z3::unknown) break;
        if (route.result() == z3::unsat) { best.wire_least = true; break; }
        keep_figures(route.solution());
    }
    while (!best.wire_least && best.wire > 0) {
        const Solution within = best;
        RouteModel route(problem, width, placement, best.wire - 1, &within, options);
        log.push_back(route.check(width, "trim", best.wire - 1, 0));
        if (route.result() == z3::unknown) throw fail("no answer from z3 while trimming the routing");
        if (route.result() == z3::unsat) break;
        keep_figures(route.solution());
    }
    best.wire_trimmed = true;
    best.queries = log;
    return best;
}

nlohmann::json Solution::to_json(const Problem& p) const {
    using nlohmann::json;
    json doc;
    doc["cell"] = p.cell;
    doc["width"] = width;
    doc["spread"] = spread;
    doc["spread_least"] = spread_least;
    doc["wire"] = wire;
    doc["wire_least"] = wire_least;
    doc["wire_trimmed"] = wire_trimmed;
    json queries_json = json::array();
    for (const auto& q : queries)
        queries_json.push_back({{"width", q.width}, {"goal", q.goal}, {"bound", q.bound}, {"blocked", q.blocked},
                                {"result", q.result}, {"rlimit_used", q.rlimit_used}, {"seconds", q.seconds}});
    doc["queries"] = queries_json;
    json proof;
    proof["sat_width"] = width;
    proof["unsat_width"] = p.fixed_width ? json(nullptr) : json(width - 1);
    proof["fixed_width"] = p.fixed_width;
    doc["proof"] = proof;
    json place_json = json::array();
    for (std::size_t i = 0; i < place.size(); ++i)
        place_json.push_back({{"finger", p.fingers[i].device + "." + std::to_string(p.fingers[i].copy)}, {"x", place[i].x},
                              {"flip", place[i].flip}, {"gate_column", place[i].gate_column}, {"gate_track", place[i].gate_track}});
    doc["place"] = place_json;
    json pins_json = json::array();
    for (std::size_t i = 0; i < pins.size(); ++i)
        pins_json.push_back({{"net", p.nets[p.ports[i]]}, {"column", pins[i].first}, {"track", pins[i].second}});
    doc["pins"] = pins_json;
    return doc;
}

}  // namespace dustack
