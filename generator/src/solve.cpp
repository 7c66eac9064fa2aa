#include "solve.h"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <numeric>
#include <optional>
#include <tuple>

#include <nlohmann/json.hpp>

#include "placement.h"
#include "query.h"
#include "router.h"
#include "routing.h"

namespace dustack {

namespace {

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
    Budget budget;
    budget.per_query = options.rlimit;
    budget.total = options.total;
    budget.seed = options.seed;
    std::vector<Query> log;
    auto fail = [&](const std::string& what) -> Error {
        return Error(problem.cell + ": " + what + " (rlimit " + std::to_string(options.rlimit) + " per query)");
    };
    const bool verbose = std::getenv("DUSTACK_VERBOSE") != nullptr;

    // STAGE 1: the placement of least spread at one width, among those not excluded
    struct Placed {
        Placement placement;
        int spread = 0;
        bool least = false;
    };
    // Every placement found on the way, the least spread last
    auto placements = [&](int width, const Exclusions& excluded) -> std::vector<Placed> {
        auto query = [&](std::optional<int> spread, std::optional<int> density, const std::string& goal, bool first,
                         int bound, const Placement* held = nullptr) -> std::optional<Placed> {
            Budget step = budget;
            if (!first) step.per_query = budget.per_query / 16;
            PlaceModel place(problem, width, excluded, spread, step, true, density);
            if (held) place.hold(*held, 'n');
            log.push_back(place.check(width, "placement", goal, bound, excluded.size()));
            budget.used = step.used;
            if (place.result() == z3::unknown && first)
                throw fail("no answer from z3 for the placement at width " + std::to_string(width));
            if (place.result() != z3::sat) return std::nullopt;
            return Placed{place.placement(), place.spread(), false};
        };
        std::vector<Placed> found;
        auto first = query(std::nullopt, std::nullopt, "place", true, -1);
        if (!first) return found;
        found.push_back(*first);

        // The least load of the NMOS channel first, because it decides whether the channel routes
        int density = nmos_density(problem, width, found.back().placement);
        for (int step = 0; step < options.density_steps && density > 0; ++step) {
            auto denser = query(std::nullopt, density - 1, "density", false, density - 1);
            if (!denser) break;
            found.push_back(*denser);
            density = nmos_density(problem, width, found.back().placement);
        }

        // Then the least spread at that load. The bound steps down by a quarter of the gap to the largest bound
        // that failed, at least by one. It returns whether the last spread found is proven least.
        auto descend = [&](const std::string& goal, const Placement* held) {
            int floor = -1;            // largest spread bound that failed
            bool floor_proven = true;  // that bound failed as unsatisfiable, not by the budget
            for (int attempt = 1;; ++attempt) {
                const int spread = found.back().spread;
                if (attempt > options.spread_steps || floor + 1 >= spread) return floor + 1 >= spread && floor_proven;
                const int bound = std::max(floor + 1, spread - std::max(1, (spread - floor) / 4));
                const std::size_t before = log.size();
                auto tighter = query(bound, density, goal, false, bound, held);
                if (tighter) {
                    found.push_back(*tighter);
                    continue;
                }
                floor = bound;
                floor_proven = log[before].result == "unsat";
            }
        };
        const bool least = descend("spread", nullptr);
        found.back().least = least;

        // Where the whole row's steps leave the spread unproven, the PMOS band alone takes the same steps with the
        // NMOS band held. The search is small, so it answers where the row's ends unknown, as on three-level cells
        // whose outputs would otherwise run the length of the row to their PMOS stripes.
        if (!found.back().least) {
            const Placement held = found.back().placement;
            descend("pmos", &held);
        }
        return found;
    };

    // STAGE 2: placements at one width in turn, each routed. z3 decides the router's routing where there is one.
    // A placement that the router cannot route is set aside, and its NMOS part alone is asked: where that has no
    // routing, every placement with the same NMOS columns is excluded with it. Only once no placement is left at
    // the width does z3 search the set-aside placements itself, for the proof.
    std::string open;             // why the width found is not proven least, where it is not
    bool excluded_below = false;  // a narrower width was ruled out by routing queries, not by the cut alone
    std::vector<Excluded> exclusions;
    auto exact = [&](int width, const Placement& candidate, int blocked) -> std::optional<Solution> {
        const Grid grid = make_grid(problem, width, candidate);
        RouteModel route(problem, grid, candidate, std::nullopt, nullptr, budget);
        log.push_back(route.check(width, "routing", "route", -1, blocked));
        if (route.result() == z3::unsat) exclusions.push_back({width, candidate, "routing"});
        if (route.result() == z3::unknown && open.empty())
            open = "the routing of a placement at width " + std::to_string(width) + " was not decided";
        if (route.result() != z3::sat) return std::nullopt;
        Solution s = route.solution();
        if (auto broken = check_routing(problem, grid, s)) throw fail("z3's routing breaks a rule: " + *broken);
        return s;
    };
    auto place_and_route = [&](int width) -> std::optional<std::pair<Solution, Placement>> {
        Exclusions excluded;                 // proven not to route
        std::vector<Placed> set_aside;       // the router found no routing
        for (;;) {
            if (static_cast<int>(set_aside.size()) + excluded.size() > options.max_placements) {
                if (open.empty())
                    open = "more than " + std::to_string(options.max_placements) + " placements failed to route at width " +
                           std::to_string(width);
                return std::nullopt;
            }
            Exclusions all = excluded;
            for (const auto& placed : set_aside) all.placements.push_back(placed.placement);
            const std::vector<Placed> found = placements(width, all);
            if (found.empty()) break;

            // The router tries every placement found, the least spread first, as a compact placement may not route
            for (auto it = found.rbegin(); it != found.rend(); ++it) {
                const Placement& candidate = it->placement;
                if (verbose) print_placement(problem, candidate);
                const Grid grid = make_grid(problem, width, candidate);
                const RouterResult routed = route_by_negotiation(problem, grid, candidate, options.router_rounds);
                if (verbose)
                    std::fprintf(stderr, "    router: %s after %d rounds%s%s, %d nodes reserved\n",
                                 routed.routing ? "routed" : "no routing", routed.rounds, routed.left.empty() ? "" : ", ",
                                 routed.left.c_str(), grid.reserved);
                if (!routed.routing) continue;
                RouteModel route(problem, grid, candidate, std::nullopt, nullptr, budget);
                route.assume(*routed.routing);
                log.push_back(route.check(width, "routing", "route", -1, all.size()));
                if (route.result() != z3::sat) continue;
                Solution s = route.solution();
                if (auto broken = check_routing(problem, grid, s)) throw fail("z3's routing breaks a rule: " + *broken);
                s.spread = it->spread;
                s.spread_least = it->least;
                return std::make_pair(s, candidate);
            }

            // None routed: z3 repairs the router's last round on the least spread, and its NMOS part alone is asked
            const Placed& placed = found.back();
            const Placement& candidate = placed.placement;
            const Grid grid = make_grid(problem, width, candidate);
            const RouterResult routed = route_by_negotiation(problem, grid, candidate, options.router_rounds);
            if (!routed.left.empty()) {
                Budget step = budget;
                step.per_query = budget.per_query / 4;
                RouteModel route(problem, grid, candidate, std::nullopt, nullptr, step);
                log.push_back(route.repair(routed.last, routed.conflicted_nets, width, all.size(), options.repair_rounds));
                budget.used = step.used;
                if (route.result() == z3::sat) {
                    Solution s = route.solution();
                    if (auto broken = check_routing(problem, grid, s)) throw fail("z3's routing breaks a rule: " + *broken);
                    s.spread = placed.spread;
                    s.spread_least = placed.least;
                    return std::make_pair(s, candidate);
                }
            }
            const Grid nmos = make_nmos_grid(problem, width, candidate);
            Budget step = budget;
            step.per_query = budget.per_query / 8;
            RouteModel part(problem, nmos, candidate, std::nullopt, nullptr, step);
            log.push_back(part.check(width, "routing", "nmos", -1, all.size()));
            budget.used = step.used;
            if (part.result() == z3::unsat) {
                excluded.nmos.push_back(candidate);
                exclusions.push_back({width, candidate, "nmos"});
            }
            for (const auto& other : found)
                if (part.result() != z3::unsat || !(other.placement == candidate)) set_aside.push_back(other);
        }
        for (const auto& placed : set_aside)
            if (auto s = exact(width, placed.placement, excluded.size())) {
                s->spread = placed.spread;
                s->spread_least = placed.least;
                return std::make_pair(*s, placed.placement);
            }
        return std::nullopt;
    };

    // LEAST WIDTH
    std::optional<std::pair<Solution, Placement>> found;
    int width = problem.min_width;
    for (; width <= problem.max_width; ++width) {
        const std::size_t before = log.size();
        found = place_and_route(width);
        if (found) break;
        for (std::size_t i = before; i < log.size(); ++i) excluded_below |= log[i].stage == "routing";
    }
    if (!found) throw fail("no layout up to " + std::to_string(problem.max_width) + " sites");
    if (!problem.fixed_width && width == problem.min_width) {
        // The finger spans alone must leave no placement one site narrower
        Budget step = budget;
        PlaceModel narrower(problem, width - 1, Exclusions{}, std::nullopt, step, false);
        log.push_back(narrower.check(width - 1, "placement", "place", -1, 0));
        budget.used = step.used;
        if (narrower.result() != z3::unsat) throw fail("a placement fits below the finger-span bound");
    }
    Solution best = found->first;
    Placement placement = found->second;
    best.least = problem.fixed_width             ? "fixed"
                 : width == problem.min_width      ? "span"
                 : !open.empty()                   ? "open"
                 : excluded_below                  ? "exclusion"
                                                   : "cut";
    best.open_reason = best.least == "open" ? open : "";

    // LEAST WIRE WITHIN THE ROUTING
    // Queries that may only drop nodes of the routing found, until one is unsatisfiable, so that no node
    // stays that the routing can do without. Where a cost is given, the routing keeps within it.
    auto keep_figures = [&](Solution next) {
        next.spread = best.spread;
        next.spread_least = best.spread_least;
        next.wire_trimmed = best.wire_trimmed;
        next.least = best.least;
        next.open_reason = best.open_reason;
        best = next;
    };
    // A query without an answer leaves no trimmed routing
    auto trim = [&](Solution routing, const Placement& at, const Grid& on, std::optional<int> cost,
                    Budget& spend) -> std::optional<Solution> {
        while (routing.wire > 0) {
            const Solution within = routing;
            RouteModel route(problem, on, at, routing.wire - 1, &within, spend);
            if (cost) route.bound_cost(*cost, options.weights);
            log.push_back(route.check(width, "routing", "trim", routing.wire - 1, 0));
            if (route.result() == z3::unknown) return std::nullopt;
            if (route.result() == z3::unsat) break;
            routing = route.solution();
        }
        if (auto broken = check_routing(problem, on, routing)) throw fail("the trimmed routing breaks a rule: " + *broken);
        return routing;
    };
    Grid grid = make_grid(problem, width, placement);
    const std::optional<Solution> trimmed = trim(best, placement, grid, std::nullopt, budget);
    if (!trimmed) throw fail("no answer from z3 while trimming the routing");
    keep_figures(*trimmed);
    best.wire_trimmed = true;

    // BALANCE OF THE DIFFERENTIAL PAIRS
    // A Metal1 node of a signal net beside a bias line, and one of a pair's net beside a rail line, costs more
    // than other wire (options.weights). The router routes the kept placement again at that cost, and then
    // placements of the same width whose pairs' column spans differ less. z3 decides each routing, which is
    // trimmed within its cost, and the routing kept is the one with the fewest pair nodes beside a bias line, then
    // the least difference of nodes beside each rail within a pair, then the least wire difference within a pair,
    // then the least cost. The width stays. These queries are limited by their count and each by a sixteenth of
    // the per-query limit, outside the cell's total. A candidate whose query has no answer is dropped, and nothing
    // here is proven least.
    BalanceRecord record;
    if (!problem.pairs.empty()) {
        const Weights& weight = options.weights;
        auto key = [&](const Solution& routing, const Grid& on) {
            const Balance b = balance_of(problem, on, routing);
            return std::tuple{b.beside_total(problem), b.rail_imbalance(problem), b.difference(problem),
                              b.cost(problem, weight)};
        };
        const Balance start = balance_of(problem, grid, best);
        record.weights = {weight.bias, weight.rail};
        record.beside_before = start.beside_total(problem);
        record.rail_before = start.rail_imbalance(problem);
        record.difference_before = start.difference(problem);
        record.cost_before = start.cost(problem, weight);
        record.gap_before = pair_gap(problem, placement);

        Budget step = budget;
        step.per_query = budget.per_query / 16;
        step.total = 0;
        auto attempt = [&](const Placement& at) -> bool {
            const Grid on = make_grid(problem, width, at);
            const RouterResult routed = route_by_negotiation(problem, on, at, options.router_rounds, weight);
            if (!routed.routing) return false;
            RouteModel route(problem, on, at, std::nullopt, nullptr, step);
            route.assume(*routed.routing);
            log.push_back(route.check(width, "routing", "route", -1, 0));
            if (route.result() != z3::sat) return false;
            const Solution found = route.solution();
            const int cost = balance_of(problem, on, found).cost(problem, weight);
            const std::optional<Solution> trimmed = trim(found, at, on, cost, step);
            if (!trimmed) return false;
            const Solution& routing = *trimmed;
            ++record.routed;
            if (key(routing, on) >= key(best, grid)) return true;
            const bool moved = !(at == placement);
            keep_figures(routing);
            if (moved) {
                const std::vector<int> spans = net_spans(problem, at);
                best.spread = std::accumulate(spans.begin(), spans.end(), 0);
                best.spread_least = false;
                placement = at;
            }
            grid = on;
            return true;
        };
        attempt(placement);
        int gap = record.gap_before;
        Exclusions tried;
        tried.placements.push_back(placement);
        // Once the gap is 0, further placements of gap 0 are tried, as they may route with a better balance
        for (int count = 0; count < options.balance_placements; ++count) {
            const int bound = std::max(0, gap - 1);
            PlaceModel place(problem, width, tried, std::nullopt, step, true, std::nullopt, bound);
            log.push_back(place.check(width, "placement", "gap", bound, tried.size()));
            if (place.result() != z3::sat) break;
            const Placement at = place.placement();
            tried.placements.push_back(at);
            if (attempt(at)) gap = pair_gap(problem, at);
        }
        const Balance end = balance_of(problem, grid, best);
        record.gap = pair_gap(problem, placement);
        record.cost = end.cost(problem, weight);
        record.beside = end.beside_total(problem);
        record.rail = end.rail_imbalance(problem);
        record.difference = end.difference(problem);
        for (auto [a, b] : problem.pairs)
            record.pairs.push_back({a, b, end.wire[a], end.wire[b], end.beside[a], end.beside[b]});
    }
    best.balance = record;
    best.queries = log;
    best.excluded = exclusions;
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
    doc["wire_trimmed"] = wire_trimmed;
    json queries_json = json::array();
    std::uint64_t placement_units = 0, routing_units = 0;
    for (const auto& q : queries) {
        queries_json.push_back({{"width", q.width}, {"stage", q.stage}, {"goal", q.goal}, {"bound", q.bound},
                                {"blocked", q.blocked}, {"result", q.result}, {"given", q.given}, {"units", q.units},
                                {"seconds", q.seconds}});
        (q.stage == "placement" ? placement_units : routing_units) += q.units;
    }
    doc["queries"] = queries_json;
    doc["units"] = {{"placement", placement_units}, {"routing", routing_units}, {"total", placement_units + routing_units}};
    json proof;
    proof["width"] = width;
    proof["least"] = least;
    proof["below"] = least == "fixed" ? json(nullptr) : json(width - 1);
    if (!open_reason.empty()) proof["open"] = open_reason;
    doc["proof"] = proof;
    json excluded_json = json::array();
    for (const auto& e : excluded)
        excluded_json.push_back({{"width", e.width}, {"x", e.placement.x}, {"flip", e.placement.flip}, {"by", e.by}});
    doc["excluded"] = excluded_json;
    json pairs_json = json::array();
    for (const auto& pair : balance.pairs)
        pairs_json.push_back({{"nets", {p.nets[pair.net], p.nets[pair.complement]}},
                              {"wire", {pair.wire, pair.complement_wire}},
                              {"beside", {pair.beside, pair.complement_beside}}});
    doc["balance"] = {{"weights", {{"bias", balance.weights.first}, {"rail", balance.weights.second}}},
                      {"rail_before", balance.rail_before}, {"rail", balance.rail},
                      {"routed", balance.routed}, {"gap_before", balance.gap_before},
                      {"gap", balance.gap}, {"cost_before", balance.cost_before},
                      {"cost", balance.cost}, {"beside_before", balance.beside_before}, {"beside", balance.beside},
                      {"difference_before", balance.difference_before}, {"difference", balance.difference},
                      {"pairs", pairs_json}};
    json place_json = json::array();
    for (std::size_t i = 0; i < place.size(); ++i)
        place_json.push_back({{"finger", p.fingers[i].device + "." + std::to_string(p.fingers[i].copy)}, {"x", place[i].x},
                              {"flip", place[i].flip}, {"gate_column", place[i].gate_column}, {"gate_track", place[i].gate_track}});
    doc["place"] = place_json;
    json pins_json = json::array();
    for (std::size_t i = 0; i < pins.size(); ++i)
        pins_json.push_back({{"net", p.nets[p.ports[i]]}, {"column", pins[i].first}, {"track", pins[i].second}});
    doc["pins"] = pins_json;
    json grid_json = json::array();
    for (const auto& layer : grid) grid_json.push_back(layer);
    doc["routing"] = grid_json;
    return doc;
}

}  // namespace dustack
