#include "router.h"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <queue>
#include <set>

namespace dustack {

namespace {

struct Group {
    std::vector<int> nodes;
    bool fixed = false;          // every node is already the net's; otherwise one node is chosen
    int finger = -1;             // a gate contact's finger
    int port = -1;               // a pin's port
};

class Router {
public:
    Router(const Problem& p, const Grid& g, const Placement& placement, const Weights& weights)
        : p_(p), g_(g), placement_(placement) {
        for (int k = 0; k < g.nets; ++k)
            for (int t = 0; t < g.tracks; ++t) extra_.push_back(weights.of(p, k, t));
        const int N = 2 * g.width * g.tracks;
        users_.assign(N, 0);
        history_.assign(N, 0.0);
        nodes_.assign(g.nets, {});
        gate_.assign(p.fingers.size(), -1);
        pin_.assign(p.ports.size(), -1);
        groups_.assign(g.nets, {});
        build_groups();
    }

    RouterResult run(int max_rounds) {
        RouterResult result;
        double pressure = 0.5;
        for (int round = 1; round <= max_rounds; ++round) {
            result.rounds = round;
            // Nets in turn, the order reversed every other round
            for (int i = 0; i < g_.nets; ++i) {
                const int k = round % 2 ? i : g_.nets - 1 - i;
                if (groups_[k].size() < 2) continue;
                rip_up(k);
                route_net(k, pressure);
            }
            const std::vector<int> conflicts = conflicted();
            if (conflicts.empty()) {
                Solution s = solution();
                if (auto broken = check_routing(p_, g_, s)) {
                    result.left = *broken;
                    return result;
                }
                result.routing = s;
                result.left.clear();
                return result;
            }
            if (round == max_rounds) {
                result.last = solution();
                std::set<int> nets;
                for (int n : conflicts) {
                    result.last.grid[g_.layer_of(n)][g_.column_of(n)][g_.track_of(n)] = -2;
                    for (int k = 0; k < g_.nets; ++k)
                        if (g_.fixed[n] == k || nodes_[k].count(n)) nets.insert(k);
                }
                for (std::size_t i = 0; i < p_.fingers.size(); ++i)
                    if (gate_[i] < 0) nets.insert(p_.fingers[i].gate);
                for (std::size_t i = 0; i < p_.ports.size(); ++i)
                    if (pin_[i] < 0) nets.insert(p_.ports[i]);
                result.conflicted_nets.assign(nets.begin(), nets.end());
            }
            for (int n : conflicts) history_[n] += 0.5;
            pressure = std::min(pressure * 1.5, 1000.0);
            result.left = std::to_string(conflicts.size()) + " nodes in conflict";
            if (round == max_rounds && std::getenv("DUSTACK_ROUTER")) {
                // A map of both layers, a letter a net, top track first
                for (int layer : {kMetal1, kMetal2}) {
                    std::fprintf(stderr, "      %s\n", layer == kMetal1 ? "Metal1" : "Metal2");
                    for (int t = g_.tracks - 1; t >= 0; --t) {
                        std::string row;
                        for (int c = 0; c < g_.width; ++c) {
                            const int n = g_.node(layer, c, t);
                            const int k = carried(n);
                            row += users_[n] > 1 ? '#' : k < 0 ? (g_.fixed[n] == -1 ? ' ' : '.') : static_cast<char>('a' + k);
                        }
                        std::fprintf(stderr, "      %2d %s\n", t, row.c_str());
                    }
                }
                for (int k = 0; k < g_.nets; ++k) std::fprintf(stderr, "      %c %s\n", 'a' + k, p_.nets[k].c_str());
            }
            if (round == max_rounds && std::getenv("DUSTACK_ROUTER"))
                for (int n : conflicts)
                    std::fprintf(stderr, "      conflict %s c%d t%d users %d carried %s\n",
                                 g_.layer_of(n) == kMetal1 ? "M1" : "M2", g_.column_of(n), g_.track_of(n), users_[n],
                                 carried(n) >= 0 ? p_.nets[carried(n)].c_str() : "-");
        }
        return result;
    }

private:
    const Problem& p_;
    const Grid& g_;
    Placement placement_;
    std::vector<int> extra_;                     // per net and track: what a Metal1 node there adds to its cost
    std::vector<int> users_;                     // nets on each node, fixed ones included
    std::vector<double> history_;
    std::vector<std::set<int>> nodes_;           // free nodes each net holds now
    std::vector<int> gate_, pin_;                // chosen node of each gate contact and pin
    std::vector<std::vector<Group>> groups_;

    int carried(int n) const;

    void build_groups();
    void rip_up(int k);
    void route_net(int k, double pressure);
    double cost(int n, int k, double pressure) const;
    void add_stubs(int k, double pressure);
    void place_pins(int k, std::vector<char>& in_tree, double pressure);
    std::vector<int> conflicted() const;
    Solution solution() const;
};

void Router::build_groups() {
    const int N = 2 * g_.width * g_.tracks;
    std::vector<char> seen(N, 0);
    for (int k = 0; k < g_.nets; ++k) {
        // Lines of a net are one piece; so is every run of fixed nodes
        if (!g_.roots[k].empty() && g_.line_nodes.count(g_.roots[k].front())) {
            Group lines;
            lines.fixed = true;
            for (int n : g_.roots[k]) {
                lines.nodes.push_back(n);
                seen[n] = 1;
            }
            groups_[k].push_back(lines);
        }
    }
    for (int start = 0; start < N; ++start) {
        const int k = g_.fixed[start];
        if (k < 0 || seen[start]) continue;
        Group piece;
        piece.fixed = true;
        std::vector<int> stack{start};
        seen[start] = 1;
        while (!stack.empty()) {
            const int n = stack.back();
            stack.pop_back();
            piece.nodes.push_back(n);
            for (int m : g_.around(n))
                if (!seen[m] && g_.fixed[m] == k) {
                    seen[m] = 1;
                    stack.push_back(m);
                }
        }
        groups_[k].push_back(piece);
    }
    for (std::size_t i = 0; i < p_.fingers.size(); ++i) {
        Group gate;
        gate.finger = static_cast<int>(i);
        for (auto [c, t] : g_.gate_options[i]) gate.nodes.push_back(g_.node(kMetal1, c, t));
        groups_[p_.fingers[i].gate].push_back(gate);
    }
    for (std::size_t i = 0; i < p_.ports.size(); ++i) {
        Group pin;
        pin.port = static_cast<int>(i);
        for (auto [c, t] : g_.pin_options[i]) pin.nodes.push_back(g_.node(kMetal1, c, t));
        groups_[p_.ports[i]].push_back(pin);
    }
    for (int n = 0; n < N; ++n)
        if (g_.fixed[n] >= 0) ++users_[n];
}

int Router::carried(int n) const {
    if (g_.fixed[n] >= 0) return g_.fixed[n];
    for (int k = 0; k < g_.nets; ++k)
        if (nodes_[k].count(n)) return k;
    return -1;
}

void Router::rip_up(int k) {
    for (int n : nodes_[k]) --users_[n];
    nodes_[k].clear();
    for (auto& group : groups_[k]) {
        if (group.finger >= 0) gate_[group.finger] = -1;
        if (group.port >= 0) pin_[group.port] = -1;
    }
}

double Router::cost(int n, int k, double pressure) const {
    if (g_.fixed[n] == k) return 0.0;
    if (!g_.allowed(n, k)) return -1.0;
    // Congestion as in PathFinder: the base cost grows with the node's history and with the nets already on it
    int others = users_[n] - (nodes_[k].count(n) ? 1 : 0);
    // Metal2 of another net on a neighbouring track of the column is a conflict too
    if (g_.layer_of(n) == kMetal2) {
        const int col = g_.column_of(n), t = g_.track_of(n);
        for (int dt : {-1, 1}) {
            if (!g_.inside(col, t + dt)) continue;
            const int user = carried(g_.node(kMetal2, col, t + dt));
            if (user >= 0 && user != k) ++others;
        }
    }
    double base = 1.0;
    if (g_.layer_of(n) == kMetal1) base += extra_[k * g_.tracks + g_.track_of(n)];
    return (base + history_[n]) * (1.0 + pressure * others);
}

void Router::route_net(int k, double pressure) {
    const int N = 2 * g_.width * g_.tracks;
    std::vector<char> in_tree(N, 0);
    std::vector<char> done_group(groups_[k].size(), 0);

    // The tree starts from the root's group: the lines, a stripe, or every option of the rooting gate
    std::vector<int> sources;
    for (std::size_t i = 0; i < groups_[k].size(); ++i)
        if (groups_[k][i].fixed) {
            for (int n : groups_[k][i].nodes) in_tree[n] = 1;
            done_group[i] = 1;
            break;
        }
    bool rooted = std::any_of(in_tree.begin(), in_tree.end(), [](char v) { return v; });
    // Pins are placed once the net is routed, where no Metal2 comes near them
    for (std::size_t i = 0; i < groups_[k].size(); ++i)
        if (groups_[k][i].port >= 0) done_group[i] = 1;
    auto take = [&](int n) {
        if (in_tree[n]) return;
        in_tree[n] = 1;
        if (g_.fixed[n] == -2 && !nodes_[k].count(n)) {
            nodes_[k].insert(n);
            ++users_[n];
        }
    };

    for (;;) {
        // An option that the tree holds already is taken there
        if (rooted)
            for (std::size_t i = 0; i < groups_[k].size(); ++i) {
                if (done_group[i] || groups_[k][i].fixed) continue;
                for (int n : groups_[k][i].nodes)
                    if (in_tree[n]) {
                        if (groups_[k][i].finger >= 0) gate_[groups_[k][i].finger] = n;
                        if (groups_[k][i].port >= 0) pin_[groups_[k][i].port] = n;
                        done_group[i] = 1;
                        break;
                    }
            }

        std::vector<int> targets(N, -1);   // group index reached at each node
        bool open = false;
        for (std::size_t i = 0; i < groups_[k].size(); ++i) {
            if (done_group[i]) continue;
            open = true;
            for (int n : groups_[k][i].nodes) targets[n] = static_cast<int>(i);
        }
        if (!open) break;

        // Multi-source search from the tree; without a tree yet, from every option of the first open group
        std::vector<double> best(N, 1e18);
        std::vector<int> from(N, -1);
        using Item = std::pair<double, int>;
        std::priority_queue<Item, std::vector<Item>, std::greater<Item>> queue;
        int first_group = -1;
        if (rooted) {
            for (int n = 0; n < N; ++n)
                if (in_tree[n]) {
                    best[n] = 0;
                    queue.push({0.0, n});
                }
        } else {
            for (std::size_t i = 0; i < groups_[k].size(); ++i)
                if (!done_group[i]) { first_group = static_cast<int>(i); break; }
            for (int n : groups_[k][first_group].nodes) {
                const double c = cost(n, k, pressure);
                if (c < 0) continue;
                best[n] = c;
                queue.push({c, n});
                targets[n] = -1;
            }
        }
        int reached = -1;
        while (!queue.empty()) {
            const auto [d, n] = queue.top();
            queue.pop();
            if (d > best[n]) continue;
            if (targets[n] >= 0 && !in_tree[n]) {
                reached = n;
                break;
            }
            for (int m : g_.around(n)) {
                const double c = cost(m, k, pressure);
                if (c < 0) continue;
                const double via = g_.layer_of(m) != g_.layer_of(n) ? 0.5 : 0.0;
                if (d + c + via < best[m]) {
                    best[m] = d + c + via;
                    from[m] = n;
                    queue.push({best[m], m});
                }
            }
        }
        if (reached < 0) {
            // The net cannot reach a group at all: give up on it this round
            for (std::size_t i = 0; i < groups_[k].size(); ++i) done_group[i] = 1;
            break;
        }

        // Take the path, the group reached and, without a tree before, the option it started from
        int n = reached;
        int start = n;
        while (n >= 0) {
            take(n);
            start = n;
            n = from[n];
        }
        const int group = targets[reached];
        done_group[group] = 1;
        if (groups_[k][group].fixed)
            for (int m : groups_[k][group].nodes) take(m);
        auto choose = [&](int g, int node) {
            if (groups_[k][g].finger >= 0) gate_[groups_[k][g].finger] = node;
            if (groups_[k][g].port >= 0) pin_[groups_[k][g].port] = node;
        };
        choose(group, reached);
        if (!rooted) {
            done_group[first_group] = 1;
            choose(first_group, start);
            rooted = true;
        }
    }

    place_pins(k, in_tree, pressure);
    add_stubs(k, pressure);
}

// A pin goes to the option that is cheapest to reach from the net, with Metal2 near it counted as a conflict
void Router::place_pins(int k, std::vector<char>& in_tree, double pressure) {
    const int N = 2 * g_.width * g_.tracks;
    for (auto& group : groups_[k]) {
        if (group.port < 0) continue;
        std::vector<double> best(N, 1e18);
        std::vector<int> from(N, -1);
        using Item = std::pair<double, int>;
        std::priority_queue<Item, std::vector<Item>, std::greater<Item>> queue;
        for (int n = 0; n < N; ++n)
            if (in_tree[n]) {
                best[n] = 0;
                queue.push({0.0, n});
            }
        if (queue.empty()) return;
        while (!queue.empty()) {
            const auto [d, n] = queue.top();
            queue.pop();
            if (d > best[n]) continue;
            for (int m : g_.around(n)) {
                if (g_.layer_of(m) != kMetal1) continue;
                const double c = cost(m, k, pressure);
                if (c < 0 || d + c >= best[m]) continue;
                best[m] = d + c;
                from[m] = n;
                queue.push({best[m], m});
            }
        }
        int pick = -1;
        double pick_cost = 1e18;
        for (int n : group.nodes) {
            if (best[n] >= 1e17) continue;
            const int c = g_.column_of(n), t = g_.track_of(n);
            double near = 0;
            for (int dt : {-1, 0, 1})
                if (g_.inside(c, t + dt) && carried(g_.node(kMetal2, c, t + dt)) >= 0) near += 1;
            const double total = best[n] + near * (4.0 * pressure + 1.0) + history_[n];
            if (total < pick_cost) {
                pick = n;
                pick_cost = total;
            }
        }
        if (pick < 0) continue;
        for (int n = pick; n >= 0 && !in_tree[n]; n = from[n]) {
            in_tree[n] = 1;
            if (g_.fixed[n] == -2 && !nodes_[k].count(n)) {
                nodes_[k].insert(n);
                ++users_[n];
            }
        }
        pin_[group.port] = pick;
    }
}

// A Metal1 node of the net with no Metal1 neighbour of the net gets one, for its area
void Router::add_stubs(int k, double pressure) {
    bool again = true;
    while (again) {
        again = false;
        for (int n : std::vector<int>(nodes_[k].begin(), nodes_[k].end())) {
            if (g_.layer_of(n) != kMetal1) continue;
            bool beside = false;
            int pick = -1;
            double pick_cost = 1e18;
            for (int m : g_.around(n)) {
                if (g_.layer_of(m) != kMetal1) continue;
                if (g_.fixed[m] == k || nodes_[k].count(m)) beside = true;
                const double c = cost(m, k, pressure);
                if (c >= 0 && c < pick_cost && g_.fixed[m] == -2) {
                    pick = m;
                    pick_cost = c;
                }
            }
            if (beside || pick < 0) continue;
            nodes_[k].insert(pick);
            ++users_[pick];
            again = true;
        }
    }
}

std::vector<int> Router::conflicted() const {
    std::vector<int> out;
    const int N = 2 * g_.width * g_.tracks;
    for (int n = 0; n < N; ++n)
        if (users_[n] > 1) out.push_back(n);
    for (int n = 0; n < N; ++n) {
        if (g_.layer_of(n) != kMetal2) continue;
        const int k = carried(n);
        const int c = g_.column_of(n), t = g_.track_of(n);
        if (k < 0 || t + 1 >= g_.tracks) continue;
        const int above = g_.node(kMetal2, c, t + 1);
        const int other = carried(above);
        if (other >= 0 && other != k) {
            out.push_back(n);
            out.push_back(above);
        }
    }
    for (std::size_t i = 0; i < p_.ports.size(); ++i) {
        if (pin_[i] < 0) continue;
        const int c = g_.column_of(pin_[i]), t = g_.track_of(pin_[i]);
        for (int dt : {-1, 0, 1})
            if (g_.inside(c, t + dt) && carried(g_.node(kMetal2, c, t + dt)) >= 0) {
                out.push_back(pin_[i]);
                out.push_back(g_.node(kMetal2, c, t + dt));
            }
    }
    // A net that missed a group, a gate without a contact or a port without a pin is a conflict of its own
    for (std::size_t i = 0; i < p_.fingers.size(); ++i)
        if (gate_[i] < 0)
            for (auto [c, t] : g_.gate_options[i]) out.push_back(g_.node(kMetal1, c, t));
    for (std::size_t i = 0; i < p_.ports.size(); ++i)
        if (pin_[i] < 0)
            for (auto [c, t] : g_.pin_options[i]) out.push_back(g_.node(kMetal1, c, t));
    std::sort(out.begin(), out.end());
    out.erase(std::unique(out.begin(), out.end()), out.end());
    return out;
}

// A gate or pin without a node is left at column -1
Solution Router::solution() const {
    Solution s;
    s.width = g_.width;
    s.grid.assign(2, std::vector<std::vector<int>>(g_.width, std::vector<int>(g_.tracks, -1)));
    for (int n = 0; n < 2 * g_.width * g_.tracks; ++n)
        s.grid[g_.layer_of(n)][g_.column_of(n)][g_.track_of(n)] = carried(n);
    for (std::size_t i = 0; i < p_.fingers.size(); ++i)
        s.place.push_back({placement_.x[i], placement_.flip[i], gate_[i] < 0 ? -1 : g_.column_of(gate_[i]),
                           gate_[i] < 0 ? -1 : g_.track_of(gate_[i])});
    for (std::size_t i = 0; i < p_.ports.size(); ++i)
        s.pins.push_back({pin_[i] < 0 ? -1 : g_.column_of(pin_[i]), pin_[i] < 0 ? -1 : g_.track_of(pin_[i])});
    return s;
}

}  // namespace

RouterResult route_by_negotiation(const Problem& p, const Grid& grid, const Placement& placement, int max_rounds,
                                  const Weights& weights) {
    Router router(p, grid, placement, weights);
    return router.run(max_rounds);
}

}  // namespace dustack
