#include "routing.h"

#include "placement.h"

#include <algorithm>
#include <cstdlib>
#include <deque>
#include <map>
#include <string>

namespace dustack {

// GRID

bool Grid::allowed(int n, int net) const {
    if (fixed[n] != -2) return fixed[n] == net;
    if (only[n] >= 0 && only[n] != net) return false;
    const int c = column_of(n);
    return c >= lo[net] && c <= hi[net];
}

std::vector<int> Grid::around(int n) const {
    std::vector<int> out;
    const int layer = layer_of(n), c = column_of(n), t = track_of(n);
    out.push_back(node(1 - layer, c, t));
    if (layer == kMetal1) {
        for (auto [dc, dt] : {std::pair{-1, 0}, {1, 0}, {0, -1}, {0, 1}})
            if (inside(c + dc, t + dt)) out.push_back(node(kMetal1, c + dc, t + dt));
    } else {
        for (int dt : {-1, 1})
            if (inside(c, t + dt)) out.push_back(node(kMetal2, c, t + dt));
    }
    return out;
}

namespace {

// Nodes that net k must take: free nodes whose removal leaves a terminal of k, or every option of one of its
// contacts or its pin, out of reach of its root
std::vector<int> forced_nodes(const Problem& p, const Grid& g, int k) {
    const int N = 2 * g.width * g.tracks;
    std::vector<std::vector<int>> groups;   // each must be reached at one node at least
    std::vector<int> seed;                  // where the search starts: the root's group
    std::vector<char> seen(N, 0);
    for (int n = 0; n < N; ++n) {
        if (g.fixed[n] != k || seen[n]) continue;
        std::vector<int> piece, stack{n};
        seen[n] = 1;
        while (!stack.empty()) {
            const int m = stack.back();
            stack.pop_back();
            piece.push_back(m);
            for (int next : g.around(m))
                if (!seen[next] && g.fixed[next] == k) {
                    seen[next] = 1;
                    stack.push_back(next);
                }
            // The lines of a net are one piece
            if (g.line_nodes.count(m))
                for (int line : g.roots[k])
                    if (!seen[line] && g.line_nodes.count(line)) {
                        seen[line] = 1;
                        stack.push_back(line);
                    }
        }
        groups.push_back(piece);
    }
    for (std::size_t i = 0; i < p.fingers.size(); ++i)
        if (p.fingers[i].gate == k) {
            std::vector<int> options;
            for (auto [c, t] : g.gate_options[i]) options.push_back(g.node(kMetal1, c, t));
            groups.push_back(options);
        }
    for (std::size_t i = 0; i < p.ports.size(); ++i)
        if (p.ports[i] == k) {
            std::vector<int> options;
            for (auto [c, t] : g.pin_options[i]) options.push_back(g.node(kMetal1, c, t));
            groups.push_back(options);
        }
    if (groups.size() < 2) return {};
    seed = groups.front();

    auto reaches_all = [&](int removed) {
        std::vector<char> reached(N, 0);
        std::vector<int> stack;
        for (int n : seed)
            if (n != removed) {
                reached[n] = 1;
                stack.push_back(n);
            }
        while (!stack.empty()) {
            const int n = stack.back();
            stack.pop_back();
            for (int m : g.around(n))
                if (!reached[m] && m != removed && g.allowed(m, k)) {
                    reached[m] = 1;
                    stack.push_back(m);
                }
            if (g.line_nodes.count(n))
                for (int line : g.roots[k])
                    if (!reached[line] && line != removed) {
                        reached[line] = 1;
                        stack.push_back(line);
                    }
        }
        for (const auto& group : groups)
            if (std::none_of(group.begin(), group.end(), [&](int n) { return reached[n]; })) return false;
        return true;
    };
    std::vector<int> out;
    if (!reaches_all(-1)) return out;   // no routing at all; the query will say so
    for (int n = 0; n < N; ++n)
        if (g.fixed[n] == -2 && g.allowed(n, k) && !reaches_all(n)) out.push_back(n);
    return out;
}

}  // namespace

Grid make_grid(const Problem& p, int width, const Placement& placement, bool reserve) {
    Grid g;
    g.width = width;
    g.tracks = p.tracks + 1;
    g.nets = static_cast<int>(p.nets.size());
    const int W = width, T = g.tracks, K = g.nets;
    g.fixed.assign(2 * W * T, -2);
    g.only.assign(2 * W * T, -1);

    // FIXED NODES
    for (int t : p.stripe_only)
        for (int c = 0; c < W; ++c) g.fixed[g.node(kMetal1, c, t)] = -1;
    // A stripe column may carry its own net on the band tracks beyond a short finger's contacts
    for (std::size_t i = 0; i < p.fingers.size(); ++i) {
        const auto& f = p.fingers[i];
        const int left = placement.flip[i] ? f.drain : f.source;
        const int right = placement.flip[i] ? f.source : f.drain;
        const auto& band = f.kind == 'n' ? p.nmos_tracks : p.pmos_tracks;
        for (int t : band)
            for (auto [c, net] : {std::pair{placement.x[i], left}, {placement.x[i] + f.span, right}}) {
                const int n = g.node(kMetal1, c, t);
                const bool contact = std::find(f.contact_tracks.begin(), f.contact_tracks.end(), t) != f.contact_tracks.end();
                if (contact) g.fixed[n] = net;
                else if (g.fixed[n] == -1) {
                    g.fixed[n] = -2;
                    g.only[n] = net;
                }
            }
    }
    for (const auto& line : p.lines)
        for (int c = 0; c < W; ++c) {
            g.fixed[g.node(kMetal1, c, line.track)] = line.net;
            g.line_nodes.insert(g.node(kMetal1, c, line.track));
        }
    for (const auto& r : p.reserved)
        for (int c = 0; c < W; ++c)
            if (g.fixed[g.node(kMetal1, c, r.track)] == -2) g.only[g.node(kMetal1, c, r.track)] = r.net;
    for (int t : p.m2_forbidden)
        for (int c = 0; c < W; ++c) g.fixed[g.node(kMetal2, c, t)] = -1;

    // NET BOXES: a net's free nodes lie within its terminals' columns, widened by the margin
    g.lo.assign(K, W);
    g.hi.assign(K, -1);
    auto cover = [&](int k, int c0, int c1) {
        g.lo[k] = std::min(g.lo[k], c0);
        g.hi[k] = std::max(g.hi[k], c1);
    };
    for (const auto& line : p.lines) cover(line.net, 0, W - 1);
    for (std::size_t i = 0; i < p.fingers.size(); ++i) {
        const auto& f = p.fingers[i];
        const int x = placement.x[i];
        cover(f.source, x, x + f.span);
        cover(f.drain, x, x + f.span);
        cover(f.gate, x + 1, x + f.span - 1);
    }
    for (int k = 0; k < K; ++k) {
        g.lo[k] -= p.box_columns;
        g.hi[k] += p.box_columns;
    }

    // GATE CONTACTS
    for (std::size_t i = 0; i < p.fingers.size(); ++i) {
        const auto& f = p.fingers[i];
        const int x = placement.x[i];
        std::vector<std::pair<int, int>> options;
        for (int c = std::max(p.edge_columns, x + 1); c <= x + f.span - 1; ++c)
            for (int t : f.gate_tracks)
                if (g.allowed(g.node(kMetal1, c, t), f.gate)) options.push_back({c, t});
        g.gate_options.push_back(options);
    }

    // PINS
    for (int net : p.ports) {
        std::vector<std::pair<int, int>> options;
        for (int c = 0; c < W; ++c)
            for (int t : p.pin_tracks)
                if (g.allowed(g.node(kMetal1, c, t), net)) options.push_back({c, t});
        g.pin_options.push_back(options);
    }

    // ROOTS: the lines of a net are joined (the VSS rail and the ring through the ring's own Activ); otherwise
    // the lead contact of the net's first stripe, or else the contact of its first gate
    g.roots.assign(K, {});
    g.gate_root.assign(K, -1);
    for (int n : g.line_nodes) g.roots[g.fixed[n]].push_back(n);
    for (std::size_t i = 0; i < p.fingers.size(); ++i) {
        const auto& f = p.fingers[i];
        const int left = placement.flip[i] ? f.drain : f.source;
        const int right = placement.flip[i] ? f.source : f.drain;
        const int lead = f.contact_tracks.front();
        if (g.roots[left].empty()) g.roots[left].push_back(g.node(kMetal1, placement.x[i], lead));
        if (g.roots[right].empty()) g.roots[right].push_back(g.node(kMetal1, placement.x[i] + f.span, lead));
    }
    for (std::size_t i = 0; i < p.fingers.size(); ++i)
        if (g.roots[p.fingers[i].gate].empty() && g.gate_root[p.fingers[i].gate] < 0)
            g.gate_root[p.fingers[i].gate] = static_cast<int>(i);

    // RESERVED NODES, until no net gains one
    for (bool again = reserve; again;) {
        again = false;
        for (int k = 0; k < K; ++k)
            for (int n : forced_nodes(p, g, k))
                if (g.only[n] != k) {
                    g.only[n] = k;
                    ++g.reserved;
                    again = true;
                }
    }
    return g;
}

Grid make_nmos_grid(const Problem& p, int width, const Placement& placement) {
    // Nodes reserved for this placement's PMOS terminals would not hold for other PMOS columns
    Grid g = make_grid(p, width, placement, false);
    g.split = p.split_track;
    for (int layer : {kMetal1, kMetal2})
        for (int c = 0; c < width; ++c)
            for (int t = p.split_track + 1; t < g.tracks; ++t) {
                const int n = g.node(layer, c, t);
                g.fixed[n] = -1;
                g.line_nodes.erase(n);
            }
    g.escape_root.assign(g.nets, 0);
    for (int k = 0; k < g.nets; ++k) {
        auto& roots = g.roots[k];
        roots.erase(std::remove_if(roots.begin(), roots.end(), [&](int n) { return g.track_of(n) > p.split_track; }),
                    roots.end());
    }
    for (std::size_t i = 0; i < p.fingers.size(); ++i) {
        const auto& f = p.fingers[i];
        if (f.kind != 'p') continue;
        g.gate_options[i].clear();
        for (int net : {f.source, f.drain, f.gate}) {
            g.escape_root[net] = 1;
            g.lo[net] = 0;
            g.hi[net] = width - 1;
        }
    }
    for (int k = 0; k < g.nets; ++k)
        if (g.roots[k].empty() && g.gate_root[k] < 0) g.escape_root[k] = 1;
    for (auto& options : g.pin_options) options.clear();
    return g;
}

// CHECKS OF A ROUTING

namespace {

int at(const Grid& g, const Solution& s, int n) { return s.grid[g.layer_of(n)][g.column_of(n)][g.track_of(n)]; }

}  // namespace

std::vector<int> distances(const Grid& g, const Solution& s) {
    const int N = 2 * g.width * g.tracks;
    std::vector<int> dist(N, -1);
    std::deque<int> queue;
    for (int k = 0; k < g.nets; ++k) {
        std::vector<int> starts = g.roots[k];
        if (starts.empty() && g.gate_root[k] >= 0) {
            const FingerPlace& f = s.place[g.gate_root[k]];
            starts.push_back(g.node(kMetal1, f.gate_column, f.gate_track));
        }
        for (int n : starts)
            if (at(g, s, n) == k && dist[n] < 0) {
                dist[n] = 0;
                queue.push_back(n);
            }
    }
    while (!queue.empty()) {
        const int n = queue.front();
        queue.pop_front();
        for (int m : g.around(n))
            if (dist[m] < 0 && at(g, s, m) == at(g, s, n)) {
                dist[m] = dist[n] + 1;
                queue.push_back(m);
            }
    }
    return dist;
}

std::optional<std::string> check_routing(const Problem& p, const Grid& g, const Solution& s) {
    const int N = 2 * g.width * g.tracks;
    auto where = [&](int n) {
        return std::string(g.layer_of(n) == kMetal1 ? "Metal1" : "Metal2") + " column " + std::to_string(g.column_of(n)) +
               " track " + std::to_string(g.track_of(n));
    };
    if (static_cast<int>(s.grid.size()) != 2 || static_cast<int>(s.grid[0].size()) != g.width)
        return std::string("the routing is not on this grid");

    // NODES
    for (int n = 0; n < N; ++n) {
        const int k = at(g, s, n);
        if (g.fixed[n] >= 0 && k != g.fixed[n]) return where(n) + " must carry " + p.nets[g.fixed[n]];
        if (k >= 0 && !g.allowed(n, k)) return where(n) + " may not carry " + p.nets[k];
    }

    // GATE CONTACTS
    for (std::size_t i = 0; i < p.fingers.size(); ++i) {
        const auto& f = s.place[i];
        const auto& options = g.gate_options[i];
        if (std::find(options.begin(), options.end(), std::pair{f.gate_column, f.gate_track}) == options.end())
            return p.fingers[i].device + ": its gate contact is not on one of its options";
        if (at(g, s, g.node(kMetal1, f.gate_column, f.gate_track)) != p.fingers[i].gate)
            return p.fingers[i].device + ": its gate contact does not carry " + p.nets[p.fingers[i].gate];
    }

    // METAL RULES
    for (int n = 0; n < N; ++n) {
        const int k = at(g, s, n);
        if (k < 0) continue;
        const int c = g.column_of(n), t = g.track_of(n);
        if (g.layer_of(n) == kMetal2) {
            if (t + 1 < g.tracks && at(g, s, g.node(kMetal2, c, t + 1)) >= 0 && at(g, s, g.node(kMetal2, c, t + 1)) != k)
                return where(n) + ": Metal2 of two nets on neighbouring tracks";
            const bool up = t + 1 < g.tracks && at(g, s, g.node(kMetal2, c, t + 1)) == k;
            const bool down = t > 0 && at(g, s, g.node(kMetal2, c, t - 1)) == k;
            if (!up && !down) return where(n) + ": a Metal2 piece of one node";
        } else if (g.fixed[n] == -2) {
            bool beside = false;
            for (int m : g.around(n))
                if (g.layer_of(m) == kMetal1 && at(g, s, m) == k) beside = true;
            if (!beside) return where(n) + ": a Metal1 piece of one node";
        }
    }

    // CONNECTIVITY
    const std::vector<int> dist = distances(g, s);
    for (int n = 0; n < N; ++n)
        if (at(g, s, n) >= 0 && dist[n] < 0) return where(n) + ": " + p.nets[at(g, s, n)] + " is not joined to its root";

    // PINS
    if (s.pins.size() != p.ports.size()) return std::string("a port has no pin");
    for (std::size_t i = 0; i < p.ports.size(); ++i) {
        const auto [c, t] = s.pins[i];
        const auto& options = g.pin_options[i];
        if (std::find(options.begin(), options.end(), std::pair{c, t}) == options.end() ||
            at(g, s, g.node(kMetal1, c, t)) != p.ports[i])
            return "the pin of " + p.nets[p.ports[i]] + " is not on a pin node of its net";
        for (int dt : {-1, 0, 1})
            if (g.inside(c, t + dt) && at(g, s, g.node(kMetal2, c, t + dt)) >= 0)
                return "the pin of " + p.nets[p.ports[i]] + " has Metal2 on its column";
    }
    return std::nullopt;
}

// BALANCE

bool beside_bias(const Problem& p, int track) {
    return std::any_of(p.bias_tracks.begin(), p.bias_tracks.end(), [&](int bias) { return std::abs(track - bias) == 1; });
}

int beside_rail(const Problem& p, int track) {
    std::map<int, int> rail;   // track and rail net
    for (const auto& line : p.lines)
        if (std::find(p.bias_tracks.begin(), p.bias_tracks.end(), line.track) == p.bias_tracks.end()) rail[line.track] = line.net;
    for (const auto& r : p.reserved) rail[r.track] = r.net;
    if (rail.count(track)) return -1;
    for (int dt : {-1, 1})
        if (rail.count(track + dt)) return rail[track + dt];
    return -1;
}

int Weights::of(const Problem& p, int net, int track) const {
    if (std::any_of(p.lines.begin(), p.lines.end(), [&](const FixedLine& line) { return line.net == net; })) return 0;
    if (beside_bias(p, track)) return bias;
    const bool paired = std::any_of(p.pairs.begin(), p.pairs.end(), [&](auto pair) { return pair.first == net || pair.second == net; });
    return paired && beside_rail(p, track) >= 0 ? rail : 0;
}

Balance balance_of(const Problem& p, const Grid& g, const Solution& s) {
    Balance out;
    out.wire.assign(g.nets, 0);
    out.beside.assign(g.nets, 0);
    out.rails.assign(g.nets, {});
    for (int n = 0; n < 2 * g.width * g.tracks; ++n) {
        const int k = s.grid[g.layer_of(n)][g.column_of(n)][g.track_of(n)];
        if (k < 0 || g.fixed[n] != -2) continue;
        ++out.wire[k];
        if (g.layer_of(n) != kMetal1) continue;
        if (beside_bias(p, g.track_of(n))) ++out.beside[k];
        const int rail = beside_rail(p, g.track_of(n));
        if (rail >= 0) ++out.rails[k][rail];
    }
    return out;
}

int Balance::beside_total(const Problem& p) const {
    int total = 0;
    for (auto [a, b] : p.pairs) total += beside[a] + beside[b];
    return total;
}

int Balance::rail_imbalance(const Problem& p) const {
    int total = 0;
    for (auto [a, b] : p.pairs) {
        std::map<int, int> gap = rails[a];
        for (auto [rail, count] : rails[b]) gap[rail] -= count;
        for (auto [rail, count] : gap) total += std::abs(count);
    }
    return total;
}

int Balance::cost(const Problem& p, const Weights& weights) const {
    int total = 0;
    for (int k = 0; k < static_cast<int>(wire.size()); ++k) {
        total += wire[k];
        if (std::none_of(p.lines.begin(), p.lines.end(), [&](const FixedLine& line) { return line.net == k; }))
            total += weights.bias * beside[k];
    }
    for (auto [a, b] : p.pairs)
        for (int k : {a, b})
            for (auto [rail, count] : rails[k]) total += weights.rail * count;
    return total;
}

int Balance::difference(const Problem& p) const {
    int most = 0;
    for (auto [a, b] : p.pairs) most = std::max(most, std::abs(wire[a] - wire[b]));
    return most;
}

// EXACT QUERY

RouteModel::RouteModel(const Problem& p, const Grid& grid, const Placement& placement, std::optional<int> wire_bound,
                       const Solution* within, Budget& budget)
    : Model(budget, p.cell), p_(p), g_(grid), placement_(placement), within_(within) {
    build();
    if (wire_bound) solver_.add(z3::atmost(counted_, static_cast<unsigned>(*wire_bound)));
}

z3::expr RouteModel::occupied(int n) {
    z3::expr_vector any(ctx_);
    for (int k = 0; k < g_.nets; ++k) any.push_back(occ(n, k));
    return z3::mk_or(any);
}

void RouteModel::build() {
    const int W = g_.width, T = g_.tracks, K = g_.nets, N = 2 * W * T;
    auto& s = solver_;

    // NODES
    variable_.assign(static_cast<std::size_t>(N) * K, 0);
    auto& variable = variable_;
    for (int n = 0; n < N; ++n) {
        z3::expr_vector here(ctx_);
        for (int k = 0; k < K; ++k) {
            const bool free = g_.fixed[n] == -2 && g_.allowed(n, k) &&
                              (!within_ || within_->grid[g_.layer_of(n)][g_.column_of(n)][g_.track_of(n)] == k);
            if (free) {
                occ_.push_back(ctx_.bool_const(("o" + std::to_string(n) + "_" + std::to_string(k)).c_str()));
                here.push_back(occ_.back());
                variable[static_cast<std::size_t>(n) * K + k] = 1;
            } else {
                occ_.push_back(ctx_.bool_val(g_.fixed[n] == k));
            }
        }
        if (here.size() > 1) s.add(z3::atmost(here, 1));
        label_.push_back(ctx_.int_const(("d" + std::to_string(n)).c_str()));
    }

    // ESCAPES: on an NMOS grid every net may leave across the split track, and must where it has a PMOS terminal
    const bool nmos_only = g_.split >= 0;
    if (nmos_only)
        for (int k = 0; k < K; ++k) {
            escape_.push_back(g_.escape_root[k] ? ctx_.bool_val(true)
                                                : ctx_.bool_const(("u" + std::to_string(k)).c_str()));
            escape_label_.push_back(ctx_.int_const(("du" + std::to_string(k)).c_str()));
        }

    // GATE CONTACTS
    for (std::size_t i = 0; i < p_.fingers.size(); ++i) {
        const auto& f = p_.fingers[i];
        std::vector<std::tuple<int, int, z3::expr>> choices;
        if (nmos_only && g_.gate_options[i].empty()) {
            gate_choice_.push_back(choices);
            continue;
        }
        z3::expr_vector any(ctx_);
        for (auto [c, t] : g_.gate_options[i]) {
            if (occ(g_.node(kMetal1, c, t), f.gate).is_false()) continue;
            const z3::expr here = ctx_.bool_const(("g" + std::to_string(i) + "_" + std::to_string(c) + "_" + std::to_string(t)).c_str());
            choices.push_back({c, t, here});
            any.push_back(here);
            s.add(z3::implies(here, occ(g_.node(kMetal1, c, t), f.gate)));
        }
        s.add(any.empty() ? ctx_.bool_val(false) : z3::mk_or(any));
        if (any.size() > 1) s.add(z3::atmost(any, 1));
        gate_choice_.push_back(choices);
    }

    // METAL RULES
    for (int c = 0; c < W; ++c)
        for (int t = 0; t < T; ++t) {
            const int m2 = g_.node(kMetal2, c, t), m1 = g_.node(kMetal1, c, t);
            for (int k = 0; k < K; ++k) {
                // Metal2 ends of two nets must not meet on neighbouring tracks of one column
                if (t + 1 < T) {
                    const int above = g_.node(kMetal2, c, t + 1);
                    s.add(z3::implies(occ(m2, k) && occupied(above), occ(above, k)));
                }
                z3::expr_vector along(ctx_);
                if (t > 0) along.push_back(occ(g_.node(kMetal2, c, t - 1), k));
                if (t + 1 < T) along.push_back(occ(g_.node(kMetal2, c, t + 1), k));
                if (nmos_only && t == g_.split) along.push_back(escape_[k]);
                s.add(z3::implies(occ(m2, k), along.empty() ? ctx_.bool_val(false) : z3::mk_or(along)));
                // No Metal1 piece of a single node (area); source/drain stripes are drawn to their area
                if (!variable[static_cast<std::size_t>(m1) * K + k]) continue;
                z3::expr_vector beside(ctx_);
                for (int nb : g_.around(m1))
                    if (g_.layer_of(nb) == kMetal1) beside.push_back(occ(nb, k));
                s.add(z3::implies(occ(m1, k), z3::mk_or(beside)));
            }
        }

    // CONNECTIVITY
    for (int n = 0; n < N; ++n)
        for (int k = 0; k < K; ++k) {
            const z3::expr here = occ(n, k);
            if (here.is_false()) continue;
            z3::expr is_root = ctx_.bool_val(std::find(g_.roots[k].begin(), g_.roots[k].end(), n) != g_.roots[k].end());
            if (g_.gate_root[k] >= 0 && g_.layer_of(n) == kMetal1 && !(nmos_only && g_.escape_root[k]))
                for (const auto& [gc, gt, chosen] : gate_choice_[g_.gate_root[k]])
                    if (g_.node(kMetal1, gc, gt) == n) is_root = chosen;
            if (is_root.is_true()) continue;
            z3::expr_vector nearer(ctx_);
            for (int m : g_.around(n)) {
                const z3::expr there = occ(m, k);
                if (!there.is_false()) nearer.push_back(there && label_[m] < label_[n]);
            }
            if (nmos_only && g_.track_of(n) == g_.split) nearer.push_back(escape_[k] && escape_label_[k] < label_[n]);
            s.add(z3::implies(here && !is_root, nearer.empty() ? ctx_.bool_val(false) : z3::mk_or(nearer)));
        }
    if (nmos_only)
        for (int k = 0; k < K; ++k) {
            if (g_.escape_root[k]) continue;
            z3::expr_vector nearer(ctx_);
            for (int c = 0; c < W; ++c)
                for (int layer : {kMetal1, kMetal2}) {
                    const int n = g_.node(layer, c, g_.split);
                    if (!occ(n, k).is_false()) nearer.push_back(occ(n, k) && label_[n] < escape_label_[k]);
                }
            s.add(z3::implies(escape_[k], nearer.empty() ? ctx_.bool_val(false) : z3::mk_or(nearer)));
        }

    // CROSSINGS: a net whose terminals lie on both sides of a column takes a Metal1 node on a free track there,
    // and those nodes carry one net each. Every routing keeps this, and it lets z3 count where a column is full.
    if (!nmos_only) {
        std::set<int> closed;
        for (const auto& line : p_.lines) closed.insert(line.track);
        for (const auto& r : p_.reserved) closed.insert(r.track);
        for (int t : p_.stripe_only) closed.insert(t);
        const auto spans = required_spans(p_, placement_);
        for (int c = 0; c < W; ++c) {
            z3::expr_vector uses(ctx_);
            int free_tracks = 0;
            for (int t = 0; t < T; ++t)
                if (!closed.count(t)) ++free_tracks;
            for (int k = 0; k < K; ++k) {
                z3::expr_vector here(ctx_);
                for (int t = 0; t < T; ++t)
                    if (!closed.count(t) && !occ(g_.node(kMetal1, c, t), k).is_false()) here.push_back(occ(g_.node(kMetal1, c, t), k));
                if (here.empty()) {
                    if (spans[k].first < spans[k].second && c >= spans[k].first && c <= spans[k].second) s.add(ctx_.bool_val(false));
                    continue;
                }
                const z3::expr used = z3::mk_or(here);
                if (spans[k].first < spans[k].second && c >= spans[k].first && c <= spans[k].second) s.add(used);
                uses.push_back(used);
            }
            if (static_cast<int>(uses.size()) > free_tracks) s.add(z3::atmost(uses, static_cast<unsigned>(free_tracks)));
        }
    }

    // PINS
    for (std::size_t i = 0; i < p_.ports.size() && !nmos_only; ++i) {
        const int net = p_.ports[i];
        std::vector<std::tuple<int, int, z3::expr>> choices;
        z3::expr_vector any(ctx_);
        for (auto [c, t] : g_.pin_options[i]) {
            if (occ(g_.node(kMetal1, c, t), net).is_false()) continue;
            const z3::expr here = ctx_.bool_const(("p" + std::to_string(i) + "_" + std::to_string(c) + "_" + std::to_string(t)).c_str());
            choices.push_back({c, t, here});
            any.push_back(here);
            z3::expr_vector need(ctx_);
            need.push_back(occ(g_.node(kMetal1, c, t), net));
            for (int dt : {-1, 0, 1})
                if (g_.inside(c, t + dt)) need.push_back(!occupied(g_.node(kMetal2, c, t + dt)));
            s.add(z3::implies(here, z3::mk_and(need)));
        }
        s.add(any.empty() ? ctx_.bool_val(false) : z3::mk_or(any));
        if (any.size() > 1) s.add(z3::atmost(any, 1));
        pin_choice_.push_back(choices);
    }

    // WIRE COUNT: free nodes in use
    for (std::size_t n = 0; n < occ_.size(); ++n)
        if (variable[n]) counted_.push_back(occ_[n]);
}

void RouteModel::bound_cost(int cost, const Weights& weights) {
    const int N = 2 * g_.width * g_.tracks, K = g_.nets;
    z3::expr_vector terms(ctx_);
    for (int n = 0; n < N; ++n)
        for (int k = 0; k < K; ++k) {
            if (!variable_[static_cast<std::size_t>(n) * K + k]) continue;
            const int extra = g_.layer_of(n) == kMetal1 ? weights.of(p_, k, g_.track_of(n)) : 0;
            terms.push_back(z3::ite(occ(n, k), ctx_.int_val(1 + extra), ctx_.int_val(0)));
        }
    if (!terms.empty()) solver_.add(z3::sum(terms) <= cost);
}

void RouteModel::assume(const Solution& routing) {
    const int N = 2 * g_.width * g_.tracks;
    for (int n = 0; n < N; ++n) {
        const int carried = routing.grid[g_.layer_of(n)][g_.column_of(n)][g_.track_of(n)];
        for (int k = 0; k < g_.nets; ++k) {
            const z3::expr& e = occ(n, k);
            if (e.is_const() && !e.is_true() && !e.is_false()) assumptions_.push_back(carried == k ? e : !e);
        }
    }
    for (std::size_t i = 0; i < gate_choice_.size(); ++i)
        for (const auto& [c, t, chosen] : gate_choice_[i])
            assumptions_.push_back(routing.place[i].gate_column == c && routing.place[i].gate_track == t ? chosen : !chosen);
    for (std::size_t i = 0; i < pin_choice_.size(); ++i)
        for (const auto& [c, t, chosen] : pin_choice_[i])
            assumptions_.push_back(routing.pins[i] == std::pair{c, t} ? chosen : !chosen);
}

Query RouteModel::repair(const Solution& near, std::vector<int> free, int width, int blocked, int rounds) {
    const int N = 2 * g_.width * g_.tracks;
    Query total;
    for (int round = 0; round < rounds; ++round) {
        std::vector<char> is_free(g_.nets, 0);
        for (int k : free) is_free[k] = 1;
        assumptions_ = z3::expr_vector(ctx_);
        std::vector<int> owner;   // the net each assumption holds in place
        auto hold = [&](const z3::expr& literal, int net) {
            assumptions_.push_back(literal);
            owner.push_back(net);
        };
        for (int n = 0; n < N; ++n) {
            const int carried = near.grid[g_.layer_of(n)][g_.column_of(n)][g_.track_of(n)];
            for (int k = 0; k < g_.nets; ++k) {
                const z3::expr& e = occ(n, k);
                if (!e.is_const() || e.is_true() || e.is_false() || is_free[k]) continue;
                hold(carried == k ? e : !e, k);
            }
        }
        for (std::size_t i = 0; i < gate_choice_.size(); ++i) {
            const int net = p_.fingers[i].gate;
            if (is_free[net] || near.place[i].gate_column < 0) continue;
            for (const auto& [c, t, chosen] : gate_choice_[i])
                hold(near.place[i].gate_column == c && near.place[i].gate_track == t ? chosen : !chosen, net);
        }
        for (std::size_t i = 0; i < pin_choice_.size(); ++i) {
            const int net = p_.ports[i];
            if (is_free[net] || near.pins[i].first < 0) continue;
            for (const auto& [c, t, chosen] : pin_choice_[i]) hold(near.pins[i] == std::pair{c, t} ? chosen : !chosen, net);
        }

        Query q = check(width, "routing", "repair", static_cast<int>(free.size()), blocked);
        total.width = q.width;
        total.stage = q.stage;
        total.goal = q.goal;
        total.bound = q.bound;
        total.blocked = q.blocked;
        total.result = q.result;
        total.given = true;
        total.units += q.units;
        total.seconds += q.seconds;
        if (result_ != z3::unsat || assumptions_.empty()) return total;

        // Free the nets whose held literals the core names; where it names none that is new, free every net
        std::map<unsigned, int> net_of;
        for (unsigned i = 0; i < assumptions_.size(); ++i) net_of[assumptions_[i].id()] = owner[i];
        const z3::expr_vector core = solver_.unsat_core();
        const std::size_t before = free.size();
        for (unsigned i = 0; i < core.size(); ++i) {
            auto it = net_of.find(core[i].id());
            if (it != net_of.end() && !is_free[it->second]) {
                is_free[it->second] = 1;
                free.push_back(it->second);
            }
        }
        if (free.size() == before)
            for (int k = 0; k < g_.nets; ++k)
                if (!is_free[k]) free.push_back(k);
    }
    return total;
}

Solution RouteModel::solution() {
    z3::model m = solver_.get_model();
    Solution s;
    s.width = g_.width;
    auto chosen = [&](const std::vector<std::tuple<int, int, z3::expr>>& choices) {
        for (const auto& [c, t, here] : choices)
            if (m.eval(here, true).is_true()) return std::make_pair(c, t);
        throw Error(p_.cell + ": a choice has no value in the model");
    };
    for (std::size_t i = 0; i < p_.fingers.size(); ++i) {
        const auto [c, t] = chosen(gate_choice_[i]);
        s.place.push_back({placement_.x[i], placement_.flip[i], c, t});
    }
    s.grid.assign(2, std::vector<std::vector<int>>(g_.width, std::vector<int>(g_.tracks, -1)));
    for (int n = 0; n < 2 * g_.width * g_.tracks; ++n)
        for (int k = 0; k < g_.nets; ++k)
            if (m.eval(occ(n, k), true).is_true()) s.grid[g_.layer_of(n)][g_.column_of(n)][g_.track_of(n)] = k;
    for (std::size_t i = 0; i < p_.ports.size(); ++i) s.pins.push_back(chosen(pin_choice_[i]));
    s.wire = 0;
    for (unsigned n = 0; n < counted_.size(); ++n) s.wire += m.eval(counted_[n], true).is_true() ? 1 : 0;
    return s;
}

}  // namespace dustack
