#include "placement.h"

#include <algorithm>
#include <cstdlib>
#include <map>
#include <numeric>
#include <set>

namespace dustack {

namespace {

bool has_line(const Problem& p, int net) {
    return std::any_of(p.lines.begin(), p.lines.end(), [&](const FixedLine& line) { return line.net == net; });
}

}  // namespace

ColumnTracks column_tracks(const Problem& p) {
    std::set<int> closed;
    for (const auto& line : p.lines) closed.insert(line.track);
    for (const auto& r : p.reserved) closed.insert(r.track);
    for (int t : p.stripe_only) closed.insert(t);
    const std::set<int> no_metal2(p.m2_forbidden.begin(), p.m2_forbidden.end());
    const int pmos_top = p.pmos_tracks.empty() ? p.tracks : *std::max_element(p.pmos_tracks.begin(), p.pmos_tracks.end());
    const int nmos_bottom = p.nmos_tracks.empty() ? 0 : *std::min_element(p.nmos_tracks.begin(), p.nmos_tracks.end());
    ColumnTracks out;
    for (int t = 0; t <= p.tracks; ++t) {
        if (closed.count(t)) continue;
        if (!no_metal2.count(t)) ++out.channel;
        else if (t > pmos_top) ++out.beyond_pmos;
        else if (t < nmos_bottom) ++out.beyond_nmos;
    }
    return out;
}

std::vector<std::pair<int, int>> required_spans(const Problem& p, const Placement& placement) {
    const int K = static_cast<int>(p.nets.size());
    std::vector<int> lo(K, 1 << 30), hi(K, -1);
    for (std::size_t i = 0; i < p.fingers.size(); ++i) {
        const auto& f = p.fingers[i];
        const int x = placement.x[i];
        const int left = placement.flip[i] ? f.drain : f.source, right = placement.flip[i] ? f.source : f.drain;
        for (auto [net, column] : {std::pair{left, x}, {right, x + f.span}}) {
            lo[net] = std::min(lo[net], column);
            hi[net] = std::max(hi[net], column);
        }
        lo[f.gate] = std::min(lo[f.gate], x + f.span - 1);
        hi[f.gate] = std::max(hi[f.gate], x + 1);
    }
    std::vector<std::pair<int, int>> out(K, {0, -1});
    for (int k = 0; k < K; ++k)
        if (!has_line(p, k) && hi[k] > lo[k]) out[k] = {lo[k], hi[k]};
    return out;
}

std::optional<int> cut_violation(const Problem& p, int width, const Placement& placement) {
    const ColumnTracks tracks = column_tracks(p);
    const auto spans = required_spans(p, placement);
    const int K = static_cast<int>(p.nets.size());
    std::vector<int> plo(K, 1 << 30), phi(K, -1), nlo(K, 1 << 30), nhi(K, -1);
    for (std::size_t i = 0; i < p.fingers.size(); ++i) {
        const auto& f = p.fingers[i];
        const int x = placement.x[i];
        const int left = placement.flip[i] ? f.drain : f.source, right = placement.flip[i] ? f.source : f.drain;
        auto& lo = f.kind == 'p' ? plo : nlo;
        auto& hi = f.kind == 'p' ? phi : nhi;
        for (auto [net, column] : {std::pair{left, x}, {right, x + f.span}}) {
            lo[net] = std::min(lo[net], column);
            hi[net] = std::max(hi[net], column);
        }
    }
    for (int c = 0; c < width; ++c) {
        int crossing = 0;
        bool above = false, below = false;
        for (int k = 0; k < K; ++k) {
            if (spans[k].second < spans[k].first || c < spans[k].first || c > spans[k].second) continue;
            ++crossing;
            above |= plo[k] <= c && c <= phi[k];
            below |= nlo[k] <= c && c <= nhi[k];
        }
        const int capacity = tracks.channel + (above ? tracks.beyond_pmos : 0) + (below ? tracks.beyond_nmos : 0);
        if (crossing > capacity) return c;
    }
    return std::nullopt;
}

int nmos_density(const Problem& p, int width, const Placement& placement) {
    const auto spans = required_spans(p, placement);
    const int K = static_cast<int>(p.nets.size());
    std::vector<char> pmos(K, 0);
    for (const auto& f : p.fingers)
        if (f.kind == 'p') pmos[f.source] = pmos[f.drain] = 1;
    int most = 0;
    for (int c = 0; c < width; ++c) {
        int crossing = 0;
        for (int k = 0; k < K; ++k)
            if (!pmos[k] && spans[k].second >= spans[k].first && c >= spans[k].first && c <= spans[k].second) ++crossing;
        most = std::max(most, crossing);
    }
    return most;
}

std::vector<int> net_spans(const Problem& p, const Placement& placement) {
    const int K = static_cast<int>(p.nets.size());
    std::vector<int> lo(K, 1 << 30), hi(K, -1);
    auto at = [&](int net, int column) {
        lo[net] = std::min(lo[net], column);
        hi[net] = std::max(hi[net], column);
    };
    for (std::size_t i = 0; i < p.fingers.size(); ++i) {
        const auto& f = p.fingers[i];
        const int x = placement.x[i];
        at(placement.flip[i] ? f.drain : f.source, x);
        at(placement.flip[i] ? f.source : f.drain, x + f.span);
        at(f.gate, x + f.span / 2);
    }
    std::vector<int> out(K, 0);
    for (int k = 0; k < K; ++k)
        if (!has_line(p, k) && hi[k] > lo[k]) out[k] = hi[k] - lo[k];
    return out;
}

int pair_gap(const Problem& p, const Placement& placement) {
    const std::vector<int> spans = net_spans(p, placement);
    int most = 0;
    for (auto [a, b] : p.pairs) most = std::max(most, std::abs(spans[a] - spans[b]));
    return most;
}

int least_islands(const Problem& p, char kind) {
    std::map<Coord, std::vector<const Finger*>> classes;
    for (const auto& f : p.fingers)
        if (f.kind == kind) classes[f.w].push_back(&f);
    int islands = 0;
    for (const auto& [w, fingers] : classes) {
        const int K = static_cast<int>(p.nets.size());
        std::vector<int> parent(K), degree(K, 0);
        std::iota(parent.begin(), parent.end(), 0);
        auto root = [&](int k) {
            while (parent[k] != k) k = parent[k] = parent[parent[k]];
            return k;
        };
        for (const Finger* f : fingers) {
            ++degree[f->source];
            ++degree[f->drain];
            parent[root(f->source)] = root(f->drain);
        }
        std::map<int, int> odd;   // odd nets of each connected part
        for (int k = 0; k < K; ++k)
            if (degree[k]) odd[root(k)] += degree[k] % 2;
        for (const auto& [part, count] : odd) islands += std::max(1, count / 2);
    }
    return islands;
}

PlaceModel::PlaceModel(const Problem& p, int width, const Exclusions& excluded, std::optional<int> spread_bound,
                       Budget& budget, bool cut, std::optional<int> density_bound, std::optional<int> gap_bound)
    : Model(budget, p.cell), p_(p) {
    auto& s = solver_;
    const int edge = p.edge_columns;
    const std::size_t n = p.fingers.size();
    const z3::expr yes = ctx_.bool_val(true);

    // COLUMNS
    std::map<char, int> spans;
    for (const auto& f : p.fingers) spans[f.kind] += f.span;
    bool fits = true;
    for (const auto& [kind, total] : spans) fits &= total <= width - 1 - 2 * edge;  // half-open spans are disjoint
    for (std::size_t i = 0; i < n; ++i) {
        low_.push_back(edge);
        high_.push_back(width - 1 - edge - p.fingers[i].span);
        fits &= high_[i] >= low_[i];
        flip_.push_back(ctx_.bool_const(("f" + std::to_string(i)).c_str()));
        at_least_.emplace_back();
        for (int c = low_[i] + 1; c <= high_[i]; ++c)
            at_least_[i].push_back(ctx_.bool_const(("x" + std::to_string(i) + ">=" + std::to_string(c)).c_str()));
        for (std::size_t k = 1; k < at_least_[i].size(); ++k) s.add(z3::implies(at_least_[i][k], at_least_[i][k - 1]));
    }
    if (!fits) {
        s.add(ctx_.bool_val(false));
        return;
    }

    // FINGERS APART OR SHARING A COLUMN
    // A literal that puts x_j at least a columns right of x_i, or exactly a columns right of it
    auto apart = [&](std::size_t i, std::size_t j, int a, const z3::expr& when) {
        for (int c = low_[i]; c <= high_[i]; ++c) s.add(z3::implies(when && ge(i, c), ge(j, c + a)));
    };
    auto exactly = [&](std::size_t i, std::size_t j, int a, const z3::expr& when) {
        for (int c = std::min(low_[i], low_[j] - a); c <= std::max(high_[i], high_[j] - a) + 1; ++c)
            s.add(z3::implies(when, ge(i, c) == ge(j, c + a)));
    };
    auto left_net = [&](std::size_t i, bool flipped) { return flipped ? p.fingers[i].drain : p.fingers[i].source; };
    auto right_net = [&](std::size_t i, bool flipped) { return flipped ? p.fingers[i].source : p.fingers[i].drain; };
    std::vector<z3::expr_vector> shared_left, shared_right;   // the literals that share each finger's sides
    for (std::size_t i = 0; i < n; ++i) {
        shared_left.emplace_back(ctx_);
        shared_right.emplace_back(ctx_);
    }
    for (std::size_t i = 0; i < n; ++i)
        for (std::size_t j = i + 1; j < n; ++j) {
            const auto& a = p.fingers[i];
            const auto& b = p.fingers[j];
            if (a.kind != b.kind) continue;
            // Copies of one device are interchangeable: keep them in order
            const bool copies = a.device == b.device;
            z3::expr_vector ways(ctx_);
            for (auto [first, second] : {std::pair{i, j}, std::pair{j, i}}) {
                if (copies && first == j) continue;
                const int span = p.fingers[first].span;
                const z3::expr away = fresh();
                apart(first, second, span + p.break_columns, away);
                ways.push_back(away);
                if (a.w != b.w) continue;
                const z3::expr share = fresh();
                exactly(first, second, span, share);
                for (bool flip_first : {false, true})
                    for (bool flip_second : {false, true})
                        if (right_net(first, flip_first) != left_net(second, flip_second))
                            s.add(!share || flip_[first] != ctx_.bool_val(flip_first) ||
                                  flip_[second] != ctx_.bool_val(flip_second));
                ways.push_back(share);
                shared_right[first].push_back(share);
                shared_left[second].push_back(share);
            }
            s.add(z3::mk_or(ways));
            if (copies) apart(i, j, 1, yes);
        }

    // ISLANDS AND THE PARITY OF THEIR ENDS
    for (const auto& [kind, total] : spans) {
        const int most = (width - 1 - 2 * edge - total) / p.break_columns + 1;
        z3::expr_vector starts(ctx_), ends(ctx_);
        std::map<Coord, std::vector<std::size_t>> classes;
        for (std::size_t i = 0; i < n; ++i)
            if (p.fingers[i].kind == kind) {
                starts.push_back(!z3::mk_or(shared_left[i]));
                ends.push_back(!z3::mk_or(shared_right[i]));
                classes[p.fingers[i].w].push_back(i);
            }
        s.add(z3::atmost(starts, most));
        s.add(z3::atmost(ends, most));
        for (const auto& [w, members] : classes) {
            std::map<int, int> degree;
            for (std::size_t i : members) {
                ++degree[p.fingers[i].source];
                ++degree[p.fingers[i].drain];
            }
            for (const auto& [net, count] : degree) {
                if (count % 2 == 0) continue;
                z3::expr_vector ending(ctx_);
                for (std::size_t i : members) {
                    const auto& f = p.fingers[i];
                    auto side_is = [&](bool left) {
                        if (f.source == net && f.drain == net) return yes;
                        if (f.source == net) return left ? !flip_[i] : flip_[i];
                        if (f.drain == net) return left ? flip_[i] : !flip_[i];
                        return ctx_.bool_val(false);
                    };
                    ending.push_back(!z3::mk_or(shared_left[i]) && side_is(true));
                    ending.push_back(!z3::mk_or(shared_right[i]) && side_is(false));
                }
                s.add(z3::mk_or(ending));
            }
        }
    }

    // EXCLUSIONS
    auto differs = [&](const Placement& placement, bool nmos_only) {
        z3::expr_vector out(ctx_);
        for (std::size_t i = 0; i < n; ++i) {
            if (nmos_only && p.fingers[i].kind != 'n') continue;
            out.push_back(!at(i, placement.x[i]));
            out.push_back(flip_[i] != ctx_.bool_val(placement.flip[i]));
        }
        return out.empty() ? ctx_.bool_val(false) : z3::mk_or(out);
    };
    for (const auto& placement : excluded.placements) s.add(differs(placement, false));
    for (const auto& placement : excluded.nmos) s.add(differs(placement, true));

    // TERMINAL COLUMNS
    const int K = static_cast<int>(p.nets.size());
    std::vector<std::vector<Terminal>> sd(K), gate_late(K), gate_early(K), gate_middle(K), pmos(K), nmos(K);
    for (std::size_t i = 0; i < n; ++i) {
        const auto& f = p.fingers[i];
        auto& band = f.kind == 'p' ? pmos : nmos;
        std::vector<std::pair<int, Terminal>> sides;
        if (f.source == f.drain)
            sides = {{f.source, {i, 0, 0}}, {f.source, {i, f.span, 0}}};
        else
            sides = {{f.source, {i, 0, 1}}, {f.drain, {i, 0, 2}}};
        for (const auto& [net, terminal] : sides) {
            sd[net].push_back(terminal);
            band[net].push_back(terminal);
        }
        gate_late[f.gate].push_back({i, f.span - 1, 0});
        gate_early[f.gate].push_back({i, 1, 0});
        gate_middle[f.gate].push_back({i, f.span / 2, 0});
    }
    // Literals "the least of the terminals <= c" and "the greatest >= c" for every column c, and one past each end
    auto reach = [&](const std::vector<Terminal>& terminals, bool least) {
        std::vector<z3::expr> out;
        for (int c = -1; c <= width; ++c) {
            z3::expr_vector any(ctx_);
            for (const auto& t : terminals) any.push_back(least ? before(t, c) : after(t, c));
            out.push_back(named(z3::mk_or(any)));
        }
        return out;
    };
    auto lowest = [&](const std::vector<Terminal>& terminals) { return reach(terminals, true); };
    auto highest = [&](const std::vector<Terminal>& terminals) { return reach(terminals, false); };
    auto column = [](const std::vector<z3::expr>& literals, int c) { return literals[c + 1]; };

    // SPREAD AND PAIR GAP: integer ends of each net's terminals, each tied to the column literals, because a sum
    // of integers takes a spread bound far better than a count of literals does
    if (spread_bound || gap_bound) {
        std::vector<std::optional<z3::expr>> span(K);
        z3::expr_vector all(ctx_), spanned(ctx_);
        for (int k = 0; k < K; ++k) {
            std::vector<Terminal> positions = sd[k];
            positions.insert(positions.end(), gate_middle[k].begin(), gate_middle[k].end());
            if (has_line(p, k) || positions.size() < 2) continue;
            const auto lo_at = lowest(positions), hi_at = highest(positions);
            const z3::expr lo = ctx_.int_const(("lo" + std::to_string(k)).c_str());
            const z3::expr hi = ctx_.int_const(("hi" + std::to_string(k)).c_str());
            for (int c = -1; c <= width; ++c) {
                s.add(z3::implies(column(lo_at, c), lo <= c) && z3::implies(!column(lo_at, c), lo >= c + 1));
                s.add(z3::implies(column(hi_at, c), hi >= c) && z3::implies(!column(hi_at, c), hi <= c - 1));
            }
            span[k] = hi - lo;
            all.push_back(*span[k]);
            for (int c = 0; c + 1 < width; ++c) spanned.push_back(named(column(lo_at, c) && column(hi_at, c + 1)));
        }
        if (spread_bound && !all.empty()) {
            s.add(z3::sum(all) <= *spread_bound);
            s.add(z3::atmost(spanned, static_cast<unsigned>(std::max(0, *spread_bound))));
        }
        if (gap_bound)
            for (auto [a, b] : p.pairs) {
                const z3::expr gap = (span[a] ? *span[a] : ctx_.int_val(0)) - (span[b] ? *span[b] : ctx_.int_val(0));
                s.add(gap <= *gap_bound && -gap <= *gap_bound);
            }
    }

    // COLUMN-DENSITY CUT: the nets that must cross a column need a free Metal1 track each there. A net crosses
    // c where its least late terminal is <= c, its greatest early terminal >= c, and the two are apart.
    if (!cut && !density_bound) return;
    const ColumnTracks tracks = column_tracks(p);
    std::vector<std::vector<z3::expr>> crosses(K);
    std::vector<std::optional<std::pair<std::vector<z3::expr>, std::vector<z3::expr>>>> pmos_span(K), nmos_span(K);
    for (int k = 0; k < K; ++k) {
        if (has_line(p, k)) continue;
        std::vector<Terminal> late = sd[k], early = sd[k];
        late.insert(late.end(), gate_late[k].begin(), gate_late[k].end());
        early.insert(early.end(), gate_early[k].begin(), gate_early[k].end());
        if (late.size() < 2) continue;
        const auto lo = lowest(late), hi = highest(early);
        for (int c = 0; c < width; ++c)
            crosses[k].push_back(named(column(lo, c) && column(hi, c) && (column(lo, c - 1) || column(hi, c + 1))));
        if (!pmos[k].empty()) pmos_span[k].emplace(lowest(pmos[k]), highest(pmos[k]));
        if (!nmos[k].empty()) nmos_span[k].emplace(lowest(nmos[k]), highest(nmos[k]));
    }
    for (int c = 0; c < width; ++c) {
        z3::expr_vector terms(ctx_), above(ctx_), below(ctx_), nmos_only(ctx_);
        std::vector<int> coefficients;
        for (int k = 0; k < K; ++k) {
            if (crosses[k].empty()) continue;
            const z3::expr& crossing = crosses[k][c];
            terms.push_back(crossing);
            coefficients.push_back(1);
            if (pmos_span[k]) above.push_back(crossing && column(pmos_span[k]->first, c) && column(pmos_span[k]->second, c));
            else nmos_only.push_back(crossing);
            if (nmos_span[k]) below.push_back(crossing && column(nmos_span[k]->first, c) && column(nmos_span[k]->second, c));
        }
        if (density_bound && !nmos_only.empty())
            s.add(z3::atmost(nmos_only, static_cast<unsigned>(std::max(0, *density_bound))));
        if (!cut || terms.empty()) continue;
        // The tracks beyond a band count where a crossing net has stripes of that band on both sides: a literal
        // that may hold only then frees them
        int capacity = tracks.channel;
        for (auto [group, extra] : {std::pair{&above, tracks.beyond_pmos}, std::pair{&below, tracks.beyond_nmos}}) {
            if (!extra || group->empty()) continue;
            const z3::expr open = named(z3::mk_or(*group));
            terms.push_back(!open);
            coefficients.push_back(extra);
            capacity += extra;
        }
        s.add(z3::pble(terms, coefficients.data(), capacity));
    }
}

Placement PlaceModel::placement() {
    z3::model m = solver_.get_model();
    Placement out;
    for (std::size_t i = 0; i < p_.fingers.size(); ++i) {
        int x = low_[i];
        for (const auto& literal : at_least_[i])
            if (m.eval(literal, true).is_true()) ++x;
        out.x.push_back(x);
        out.flip.push_back(m.eval(flip_[i], true).is_true());
    }
    return out;
}

void PlaceModel::hold(const Placement& at, char kind) {
    for (std::size_t i = 0; i < p_.fingers.size(); ++i)
        if (p_.fingers[i].kind == kind) {
            solver_.add(this->at(i, at.x[i]));
            solver_.add(flip_[i] == ctx_.bool_val(at.flip[i]));
        }
}

int PlaceModel::spread() {
    const std::vector<int> spans = net_spans(p_, placement());
    return std::accumulate(spans.begin(), spans.end(), 0);
}

z3::expr PlaceModel::ge(std::size_t i, int c) {
    if (c <= low_[i]) return ctx_.bool_val(true);
    if (c > high_[i]) return ctx_.bool_val(false);
    return at_least_[i][c - low_[i] - 1];
}

z3::expr PlaceModel::le(std::size_t i, int c) { return !ge(i, c + 1); }

z3::expr PlaceModel::at(std::size_t i, int c) { return ge(i, c) && !ge(i, c + 1); }

// The source sits on the left unless flipped: its column is <= c where x <= c - span, or unflipped with x <= c
z3::expr PlaceModel::before(const Terminal& t, int c) {
    if (t.side == 0) return le(t.finger, c - t.offset);
    const z3::expr on_left = t.side == 1 ? !flip_[t.finger] : flip_[t.finger];
    return le(t.finger, c - p_.fingers[t.finger].span) || (on_left && le(t.finger, c));
}

z3::expr PlaceModel::after(const Terminal& t, int c) {
    if (t.side == 0) return ge(t.finger, c - t.offset);
    const z3::expr on_right = t.side == 1 ? flip_[t.finger] : !flip_[t.finger];
    return ge(t.finger, c) || (on_right && ge(t.finger, c - p_.fingers[t.finger].span));
}

z3::expr PlaceModel::fresh() { return ctx_.bool_const(("l" + std::to_string(named_++)).c_str()); }

// A fresh literal equal to a value, so that a pseudo-Boolean bound or a clause can name it
z3::expr PlaceModel::named(const z3::expr& value) {
    const z3::expr literal = fresh();
    solver_.add(literal == value);
    return literal;
}

}  // namespace dustack
