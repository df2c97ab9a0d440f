#include "flat.hpp"

namespace gird::flat {

// The gate-matrix style. A signal net runs along one horizontal trunk, on one track and one layer,
// over the columns between its outermost risers. Each gap column that holds the net's diffusion, or
// a jog from one of its gate pads, carries one vertical riser on li1 or met1 from those terminals to
// the trunk's track, and an mcon joins the two layers wherever they differ. A pad joins the trunk
// directly where an li1 trunk runs along its track. Each net is then connected by construction, so
// no flow is needed. A supply's diffusion drops to its own rail in its own gap column.
void Model::trunks() {
    int tracks = tpl.track_count;
    auto name = [&](const std::string &what, int n, int a, int b = -1) {
        return what + "_" + nets[n].name + "_" + std::to_string(a) + (b >= 0 ? "_" + std::to_string(b) : "");
    };
    auto mcon = [&](int col, int t) { return find_edge(node(LI1, col, t), node(MET1, col, t)); };
    auto need_edge = [&](int n, int e, const z3::expr &why) {
        add_route(z3::implies(why, UE[n][e]));
        reasons[n][e].push_back(why);
    };

    // supplies
    for (int n : {vgnd, vpwr}) {
        int own = n == vgnd ? NROW : PROW;
        for (int c = 0; c < S; ++c)
            add_route(!gate_net[c][n]);
        for (int r = 0; r < 2; ++r)
            for (int g = 0; g <= S; ++g) {
                z3::expr here = contact[r][g] && gap_net[r][g][n];
                if (r != own) {
                    add_route(!here);
                    continue;
                }
                int col = 2 * g, from = n == vgnd ? 0 : row_tracks(r).front(), to = n == vgnd ? row_tracks(r).front() : tracks - 1;
                for (int t = from; t < to; ++t)
                    need_edge(n, find_edge(node(LI1, col, t), node(LI1, col, t + 1)), here);
            }
    }

    for (int n : routed) {
        if (supply(n))
            continue;

        // the trunk: one track on one layer
        std::map<std::pair<int, int>, z3::expr> trunk;
        z3::expr_vector choice(ctx);
        std::vector<z3::expr> at_track(tracks, fls());
        for (Layer layer : {LI1, MET1}) {
            int first = layer == LI1 ? tpl.li1_low : tpl.met1_low, last = layer == LI1 ? tpl.li1_high : tpl.met1_high;
            for (int t = first; t <= last; ++t) {
                z3::expr v = bool_var(name(layer == LI1 ? "trunk_li1" : "trunk_met1", n, t));
                trunk.emplace(std::make_pair((int)layer, t), v);
                choice.push_back(v);
                at_track[t] = at_track[t] || v;
            }
        }
        add_route(z3::atleast(choice, 1));
        add_route(z3::atmost(choice, 1));
        auto trunk_on = [&](Layer layer, int t) {
            auto it = trunk.find({(int)layer, t});
            return it == trunk.end() ? fls() : it->second;
        };

        // gate pads: along an li1 trunk on one of the pad's tracks, or by a jog on one of them to a gap
        // column beside
        std::vector<z3::expr> reach(K, fls());
        std::vector<std::vector<z3::expr>> jog_into(S + 1, std::vector<z3::expr>(tracks, fls()));
        if (nets[n].gates)
            for (int c = 0; c < S; ++c)
                for (int kind : {SHARED, SPLIT_N, SPLIT_P}) {
                    if (kind != SHARED && !set.split_gates)
                        continue;
                    z3::expr pad = pad_at(kind, c, n);
                    auto on = pad_tracks(kind);
                    z3::expr_vector options(ctx);
                    z3::expr direct = bool_var(name("direct", n, c, kind));
                    add_route(z3::implies(direct, pad && (trunk_on(LI1, on[0]) || trunk_on(LI1, on[1]))));
                    options.push_back(direct);
                    reach[2 * c + 1] = reach[2 * c + 1] || direct;
                    for (int side = 0; side < 2; ++side)
                        for (int k = 0; k < 2; ++k) {
                            int g = c + side, tp = on[k];
                            z3::expr jog = bool_var(name("jog", n, c, 8 * kind + 2 * side + k));
                            add_route(z3::implies(jog, pad));
                            need_edge(n, find_edge(node(LI1, 2 * c + 1, tp), node(LI1, 2 * g, tp)), jog);
                            jog_into[g][tp] = jog_into[g][tp] || jog;
                            options.push_back(jog);
                        }
                    add_route(z3::implies(pad, z3::atleast(options, 1)));
                    add_route(z3::atmost(options, 1));
                }

        // risers
        for (int g = 0; g <= S; ++g) {
            int col = 2 * g;
            z3::expr strip_n = contact[NROW][g] && gap_net[NROW][g][n];
            z3::expr strip_p = contact[PROW][g] && gap_net[PROW][g][n];
            z3::expr anchor = strip_n || strip_p || any(jog_into[g]);
            z3::expr li = bool_var(name("riser_li1", n, g)), m1 = bool_var(name("riser_met1", n, g));
            add_route(z3::implies(anchor, li || m1));
            add_route(z3::implies(li || m1, anchor));
            add_route(!(li && m1));
            reach[col] = anchor;

            // ties: the met1 riser's mcons onto its strips and jogs, and the mcon where riser and trunk differ
            std::vector<z3::expr> tie(tracks, fls());
            for (int r = 0; r < 2; ++r) {
                const auto &row = row_tracks(r);
                z3::expr_vector attach(ctx);
                for (size_t i = 0; i < row.size(); ++i) {
                    int t = row[i];
                    if (t < tpl.met1_low || t > tpl.met1_high)
                        continue;
                    z3::expr a = bool_var(name(r == NROW ? "attach_n" : "attach_p", n, g, t));
                    add_route(z3::implies(a, m1 && strip[r][g][i] && gap_net[r][g][n]));
                    attach.push_back(a);
                    tie[t] = tie[t] || a;
                }
                z3::expr strip_here = r == NROW ? strip_n : strip_p;
                if (attach.empty()) {
                    add_route(!(m1 && strip_here));
                    continue;
                }
                add_route(z3::implies(m1 && strip_here, z3::atleast(attach, 1)));
                add_route(z3::atmost(attach, 1));
            }
            for (int t = tpl.met1_low; t <= tpl.met1_high; ++t)
                if (!z3::eq(jog_into[g][t], fls()))
                    tie[t] = tie[t] || (m1 && jog_into[g][t]);

            // each riser spans its terminals and the trunk's track
            std::vector<z3::expr> point_li(tracks, fls()), point_m1(tracks, fls());
            for (int t = tpl.li1_low; t <= tpl.li1_high; ++t) {
                point_li[t] = at_track[t];
                if (t == row_tracks(NROW).front())
                    point_li[t] = point_li[t] || strip_n;
                if (t == row_tracks(PROW).front())
                    point_li[t] = point_li[t] || strip_p;
                if (!z3::eq(jog_into[g][t], fls()))
                    point_li[t] = point_li[t] || jog_into[g][t];
            }
            for (int t = tpl.met1_low; t <= tpl.met1_high; ++t)
                point_m1[t] = tie[t] || at_track[t];
            for (int t = tpl.met1_low; t <= tpl.met1_high; ++t)
                tie[t] = tie[t] || (li && trunk_on(MET1, t)) || (m1 && trunk_on(LI1, t));
            for (int t : {tpl.li1_low, tpl.li1_high})
                if (t < tpl.met1_low || t > tpl.met1_high)
                    add_route(!(m1 && trunk_on(LI1, t)));
            for (int t = tpl.met1_low; t <= tpl.met1_high; ++t)
                if (!z3::eq(tie[t], fls()))
                    need_edge(n, mcon(col, t), tie[t]);

            for (Layer layer : {LI1, MET1}) {
                int first = layer == LI1 ? tpl.li1_low : tpl.met1_low, last = layer == LI1 ? tpl.li1_high : tpl.met1_high;
                const auto &point = layer == LI1 ? point_li : point_m1;
                z3::expr on = layer == LI1 ? li : m1;
                std::vector<z3::expr> below(tracks, fls()), above(tracks, fls()), cover(tracks, fls());
                for (int t = first; t <= last; ++t) {
                    below[t] = bool_var(name(layer == LI1 ? "below_li1" : "below_met1", n, g, t));
                    add_route(below[t] == (t > first ? point[t] || below[t - 1] : point[t]));
                }
                for (int t = last; t >= first; --t) {
                    above[t] = bool_var(name(layer == LI1 ? "above_li1" : "above_met1", n, g, t));
                    add_route(above[t] == (t < last ? point[t] || above[t + 1] : point[t]));
                }
                for (int t = first; t <= last; ++t) {
                    cover[t] = on && below[t] && above[t];
                    add_route(z3::implies(cover[t], UN[n][node(layer, col, t)]));
                }
                for (int t = first; t < last; ++t)
                    need_edge(n, find_edge(node(layer, col, t), node(layer, col, t + 1)), cover[t] && cover[t + 1]);
            }
        }

        // the trunk spans the columns from the first riser or pad it meets to the last
        std::vector<z3::expr> left(K, fls()), right(K, fls()), span(K, fls());
        for (int col = 0; col < K; ++col) {
            left[col] = bool_var(name("left", n, col));
            add_route(left[col] == (col > 0 ? reach[col] || left[col - 1] : reach[col]));
        }
        for (int col = K - 1; col >= 0; --col) {
            right[col] = bool_var(name("right", n, col));
            add_route(right[col] == (col + 1 < K ? reach[col] || right[col + 1] : reach[col]));
        }
        for (int col = 0; col < K; ++col)
            span[col] = left[col] && right[col];
        for (int t = tpl.li1_low; t <= tpl.li1_high; ++t) {
            z3::expr on = trunk_on(LI1, t);
            for (int col = 0; col < K; ++col) {
                add_route(z3::implies(on && span[col], UN[n][node(LI1, col, t)]));
                if (col + 1 < K)
                    need_edge(n, find_edge(node(LI1, col, t), node(LI1, col + 1, t)), on && span[col] && span[col + 1]);
            }
        }
        for (int t = tpl.met1_low; t <= tpl.met1_high; ++t) {
            z3::expr on = trunk_on(MET1, t);
            for (int col = 0; col < K; col += 2) {
                add_route(z3::implies(on && span[col], UN[n][node(MET1, col, t)]));
                if (col + 2 < K)
                    need_edge(n, find_edge(node(MET1, col, t), node(MET1, col + 2, t)), on && span[col] && span[col + 2]);
            }
        }
    }
}

}
