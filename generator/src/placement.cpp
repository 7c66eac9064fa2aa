#include "placement.h"

#include <algorithm>
#include <cstdlib>
#include <map>
#include <set>

namespace dustack {

namespace {

bool has_line(const Problem& p, int net) {
    return std::any_of(p.lines.begin(), p.lines.end(), [&](const FixedLine& line) { return line.net == net; });
}

// The least or greatest of some columns, as a variable equal to one of them and bounding all
z3::expr extreme(z3::solver& s, const std::vector<z3::expr>& values, bool least, const std::string& name) {
    z3::context& ctx = s.ctx();
    const z3::expr out = ctx.int_const(name.c_str());
    z3::expr_vector equal(ctx);
    for (const auto& v : values) {
        s.add(least ? out <= v : out >= v);
        equal.push_back(out == v);
    }
    s.add(z3::mk_or(equal));
    return out;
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

PlaceModel::PlaceModel(const Problem& p, int width, const Exclusions& excluded, std::optional<int> spread_bound,
                       Budget& budget, bool cut, std::optional<int> density_bound, std::optional<int> gap_bound)
    : Model(budget, p.cell), p_(p), spread_(ctx_) {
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

    // EXCLUSIONS
    for (const auto& placement : excluded.placements) {
        z3::expr_vector differs(ctx_);
        for (std::size_t i = 0; i < p.fingers.size(); ++i) {
            differs.push_back(x_[i] != placement.x[i]);
            differs.push_back(flip_[i] != ctx_.bool_val(placement.flip[i]));
        }
        s.add(z3::mk_or(differs));
    }
    for (const auto& placement : excluded.nmos) {
        z3::expr_vector differs(ctx_);
        for (std::size_t i = 0; i < p.fingers.size(); ++i) {
            if (p.fingers[i].kind != 'n') continue;
            differs.push_back(x_[i] != placement.x[i]);
            differs.push_back(flip_[i] != ctx_.bool_val(placement.flip[i]));
        }
        s.add(differs.empty() ? ctx_.bool_val(false) : z3::mk_or(differs));
    }

    // TERMINAL COLUMNS
    const int K = static_cast<int>(p.nets.size());
    std::vector<std::vector<z3::expr>> sd(K), gate_late(K), gate_early(K), pmos(K), nmos(K);
    for (std::size_t i = 0; i < p.fingers.size(); ++i) {
        const auto& f = p.fingers[i];
        const z3::expr l = x_[i], r = x_[i] + f.span;
        auto& band = f.kind == 'p' ? pmos : nmos;
        if (f.source == f.drain) {
            for (const z3::expr& column : {l, r}) {
                sd[f.source].push_back(column);
                band[f.source].push_back(column);
            }
        } else {
            const z3::expr source = z3::ite(flip_[i], r, l), drain = z3::ite(flip_[i], l, r);
            sd[f.source].push_back(source);
            sd[f.drain].push_back(drain);
            band[f.source].push_back(source);
            band[f.drain].push_back(drain);
        }
        gate_late[f.gate].push_back(x_[i] + f.span - 1);
        gate_early[f.gate].push_back(x_[i] + 1);
    }

    // SPREAD: column span of every net's terminals, the fixed lines aside
    z3::expr_vector spans_sum(ctx_);
    std::vector<std::vector<z3::expr>> positions(K);
    for (int k = 0; k < K; ++k) {
        if (has_line(p, k)) continue;
        positions[k] = sd[k];
        for (std::size_t i = 0; i < p.fingers.size(); ++i)
            if (p.fingers[i].gate == k) positions[k].push_back(x_[i] + p.fingers[i].span / 2);
        if (positions[k].size() < 2) continue;
        const z3::expr lo = ctx_.int_const(("lo" + std::to_string(k)).c_str());
        const z3::expr hi = ctx_.int_const(("hi" + std::to_string(k)).c_str());
        for (const auto& position : positions[k]) s.add(lo <= position && hi >= position);
        spans_sum.push_back(hi - lo);
    }
    spread_ = spans_sum.empty() ? ctx_.int_val(0) : z3::sum(spans_sum);
    if (spread_bound) s.add(spread_ <= *spread_bound);

    // PAIR GAP: the spans of a differential pair's nets, each exactly its extreme columns, differ by no more than
    // the bound
    if (gap_bound) {
        auto exact_span = [&](int k) {
            if (positions[k].size() < 2) return ctx_.int_val(0);
            const std::string id = std::to_string(k);
            return extreme(s, positions[k], false, "ghi" + id) - extreme(s, positions[k], true, "glo" + id);
        };
        for (auto [a, b] : p.pairs) {
            const z3::expr gap = exact_span(a) - exact_span(b);
            s.add(gap <= *gap_bound && -gap <= *gap_bound);
        }
    }

    // COLUMN-DENSITY CUT: the nets that must cross a column need a free Metal1 track each there
    if (!cut) return;
    const ColumnTracks tracks = column_tracks(p);
    std::vector<std::optional<std::pair<z3::expr, z3::expr>>> required(K);
    std::vector<std::optional<std::pair<z3::expr, z3::expr>>> pmos_span(K), nmos_span(K);
    for (int k = 0; k < K; ++k) {
        if (has_line(p, k)) continue;
        std::vector<z3::expr> late = sd[k], early = sd[k];
        late.insert(late.end(), gate_late[k].begin(), gate_late[k].end());
        early.insert(early.end(), gate_early[k].begin(), gate_early[k].end());
        const std::string id = std::to_string(k);
        if (late.size() >= 2)
            required[k].emplace(extreme(s, late, true, "rlo" + id), extreme(s, early, false, "rhi" + id));
        if (!pmos[k].empty())
            pmos_span[k].emplace(extreme(s, pmos[k], true, "plo" + id), extreme(s, pmos[k], false, "phi" + id));
        if (!nmos[k].empty())
            nmos_span[k].emplace(extreme(s, nmos[k], true, "nlo" + id), extreme(s, nmos[k], false, "nhi" + id));
    }
    for (int c = 0; c < width; ++c) {
        z3::expr_vector crossing(ctx_), above(ctx_), below(ctx_);
        for (int k = 0; k < K; ++k) {
            if (!required[k]) continue;
            const auto& [lo, hi] = *required[k];
            const z3::expr crosses = lo < hi && lo <= c && hi >= c;
            crossing.push_back(z3::ite(crosses, ctx_.int_val(1), ctx_.int_val(0)));
            if (pmos_span[k]) above.push_back(crosses && pmos_span[k]->first <= c && pmos_span[k]->second >= c);
            if (nmos_span[k]) below.push_back(crosses && nmos_span[k]->first <= c && nmos_span[k]->second >= c);
        }
        if (density_bound) {
            z3::expr_vector nmos_only(ctx_);
            for (int k = 0; k < K; ++k)
                if (required[k] && !pmos_span[k]) {
                    const auto& [lo, hi] = *required[k];
                    nmos_only.push_back(z3::ite(lo < hi && lo <= c && hi >= c, ctx_.int_val(1), ctx_.int_val(0)));
                }
            if (!nmos_only.empty()) s.add(z3::sum(nmos_only) <= *density_bound);
        }
        if (crossing.empty()) continue;
        z3::expr capacity = ctx_.int_val(tracks.channel);
        if (tracks.beyond_pmos && !above.empty())
            capacity = capacity + z3::ite(z3::mk_or(above), ctx_.int_val(tracks.beyond_pmos), ctx_.int_val(0));
        if (tracks.beyond_nmos && !below.empty())
            capacity = capacity + z3::ite(z3::mk_or(below), ctx_.int_val(tracks.beyond_nmos), ctx_.int_val(0));
        s.add(z3::sum(crossing) <= capacity);
    }
}

Placement PlaceModel::placement() {
    z3::model m = solver_.get_model();
    Placement out;
    for (std::size_t i = 0; i < p_.fingers.size(); ++i) {
        out.x.push_back(m.eval(x_[i], true).get_numeral_int());
        out.flip.push_back(m.eval(flip_[i], true).is_true());
    }
    return out;
}

int PlaceModel::spread() { return solver_.get_model().eval(spread_, true).get_numeral_int(); }

z3::expr PlaceModel::left(std::size_t i) {
    return z3::ite(flip_[i], ctx_.int_val(p_.fingers[i].drain), ctx_.int_val(p_.fingers[i].source));
}

z3::expr PlaceModel::right(std::size_t i) {
    return z3::ite(flip_[i], ctx_.int_val(p_.fingers[i].source), ctx_.int_val(p_.fingers[i].drain));
}

}  // namespace dustack
