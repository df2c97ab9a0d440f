#include <algorithm>
#include <functional>
#include <numeric>

#include "flat.hpp"

namespace gird::flat {

// the two forms of a doubled li1 to met1 connection: side by side on one track across a gate
// column, or stacked in one gap column two tracks apart, which costs no width
void Model::pair_up() {
    for (int n : routed) {
        if (routing == Routing::STYLE && supply(n))
            continue;
        for (int col = 0; col < K; col += 2)
            for (int t = tpl.met1_low; t <= tpl.met1_high; ++t) {
                auto mcon = [&](int c, int k) { return find_edge(node(LI1, c, k), node(MET1, c, k)); };
                std::vector<std::pair<std::string, std::vector<int>>> forms;
                if (dist.mcon_side && col + 2 < K)
                    forms.push_back({"side", {mcon(col, t), mcon(col + 2, t), find_edge(node(LI1, col, t), node(LI1, col + 1, t)),
                                              find_edge(node(LI1, col + 1, t), node(LI1, col + 2, t)),
                                              find_edge(node(MET1, col, t), node(MET1, col + 2, t))}});
                int top = t + dist.mcon_stack;
                if (dist.mcon_stack && top <= tpl.met1_high) {
                    std::vector<int> list = {mcon(col, t), mcon(col, top)};
                    for (int k = t; k < top; ++k) {
                        list.push_back(find_edge(node(LI1, col, k), node(LI1, col, k + 1)));
                        list.push_back(find_edge(node(MET1, col, k), node(MET1, col, k + 1)));
                    }
                    forms.push_back({"stack", list});
                }
                for (auto &[form, list] : forms) {
                    z3::expr chosen = bool_var("pair_" + form + "_" + nets[n].name + "_" + std::to_string(col) + "_" + std::to_string(t));
                    std::vector<z3::expr> needs;
                    if (form == "side")
                        needs.push_back(pair_at_least(col, col + 1, dist.mcon_side));
                    for (int e : list) {
                        needs.push_back(UE[n][e]);
                        reasons[n][e].push_back(chosen);
                    }
                    add_route(z3::implies(chosen, all(needs)));
                    pairs.push_back({n, list, chosen});
                }
            }
    }
}

void Model::objectives() {
    int tracks = tpl.track_count;
    contacts_goal = bool_var("goal_contacts");
    margin_goal = bool_var("goal_margin");

    // a second gate contact stacks on the other pad track, and li.5 carries the li1 0.08 past both,
    // either along the gate column or across it. Along it, the column's nodes just beyond stay empty
    // and a node beside them keeps the li1 pitch. Across it, the nodes beside the pad on its tracks
    // join it, and the neighbouring columns stand clear of its li1.
    int low = tpl.pad_tracks[0], high = tpl.pad_tracks[1];
    long pad_half = dist.cut + tpl.rule("li.5");
    for (int c = 0; c < S; ++c) {
        int col = 2 * c + 1;
        z3::expr two = bool_var("gate2_" + std::to_string(c));
        z3::expr across = bool_var("gate2_across_" + std::to_string(c));
        double_gate.push_back(two);
        pad_across.push_back(across);
        add_route(z3::implies(two, used[c] && !split[c]));
        add_route(z3::implies(across, two));
        for (int beyond : {low - 1, high + 1}) {
            if (has_node(LI1, col, beyond))
                add_route(z3::implies(two && !across, !present(node(LI1, col, beyond))));
            for (int gap : {col - 1, col + 1})
                if (has_node(LI1, gap, beyond))
                    add_route(z3::implies(two && !across && present(node(LI1, gap, beyond)),
                                          at_least(std::min(col, gap), dist.li1_pitch)));
        }
        for (int gap : {col - 1, col + 1}) {
            if (gap < 0 || gap >= K)
                continue;
            add_route(z3::implies(across, at_least(std::min(col, gap), pad_half + dist.cut)));
            for (int t : {low, high}) {
                int beside = node(LI1, gap, t);
                add_route(z3::implies(across && present(beside), edge_present(find_edge(beside, node(LI1, col, t)))));
            }
        }
        add_route(z3::implies(contacts_goal && used[c] && !split[c], two));
    }

    // a strip of one track takes its second contact side by side
    for (int r = 0; r < 2; ++r)
        for (int g = 0; g <= S; ++g) {
            z3::expr single = strip[r][g].size() > 1 ? contact[r][g] && !strip[r][g][1] : contact[r][g];
            add_route(z3::implies(contacts_goal && single, side[r][g]));
        }

    // every mcon has a partner
    std::map<std::pair<int, int>, std::vector<z3::expr>> partners;   // net, mcon edge -> pairs
    for (const Pair &p : pairs)
        for (int e : p.edges)
            if (edges[e].layer == MCON)
                partners[{p.net, e}].push_back(p.chosen);
    for (int col = 0; col < K; col += 2)
        for (int t = tpl.met1_low; t <= tpl.met1_high; ++t) {
            int e = find_edge(node(LI1, col, t), node(MET1, col, t));
            for (int n : routed)
                add_route(z3::implies(contacts_goal && UE[n][e], any(partners[{n, e}])));
        }

    // li1 on neighbouring tracks of one column, the rails included, holds one net or leaves a track empty
    for (int col = 0; col < K; ++col)
        for (int t = 0; t + 1 < tracks; ++t) {
            bool low_rail = t == 0, high_rail = t + 1 == tracks - 1;
            if (low_rail && high_rail)
                continue;
            if (low_rail) {
                if (has_node(LI1, col, t + 1)) {
                    int up = node(LI1, col, t + 1);
                    add_route(z3::implies(margin_goal && present(up), UN[vgnd][up]));
                }
            } else if (high_rail) {
                if (has_node(LI1, col, t)) {
                    int down = node(LI1, col, t);
                    add_route(z3::implies(margin_goal && present(down), UN[vpwr][down]));
                }
            } else if (has_node(LI1, col, t) && has_node(LI1, col, t + 1)) {
                int down = node(LI1, col, t), up = node(LI1, col, t + 1);
                for (int n : routed)
                    add_route(z3::implies(margin_goal && UN[n][down] && present(up), UN[n][up]));
            }
        }

    // an mcon's met1 pad stands 0.155 from met1 on the next track, under m1.2 plus the margin
    for (int col = 0; col < K; col += 2)
        for (int t = tpl.met1_low; t <= tpl.met1_high; ++t) {
            int e = find_edge(node(LI1, col, t), node(MET1, col, t));
            for (int other : {t - 1, t + 1}) {
                if (!has_node(MET1, col, other))
                    continue;
                int v = node(MET1, col, other);
                for (int n : routed)
                    add_route(z3::implies(margin_goal && UE[n][e] && present(v), UN[n][v]));
            }
        }
}

// the counts of the drawn layout, in the units of the contact report and the margin figures
Figures Model::tally(const z3::model &m, const std::map<int, std::vector<bool>> &kept_nodes,
                     const std::map<int, std::vector<bool>> &kept_edges, int sites, const std::vector<long> &x) {
    Figures f;
    int tracks = tpl.track_count;
    std::vector<int> net_at(nodes.size(), -1);
    for (auto &[n, kept] : kept_nodes)
        for (size_t v = 0; v < kept.size(); ++v)
            if (kept[v])
                net_at[v] = n;
    auto kept_edge = [&](int n, int a, int b) {
        if (n < 0)
            return false;
        int e = find_edge(a, b);
        return e >= 0 && kept_edges.at(n)[e];
    };

    // diffusion strips: stacked on every track the devices beside them hold
    for (int r = 0; r < 2; ++r)
        for (int g = 0; g <= S; ++g) {
            if (!truth(m, contact[r][g]))
                continue;
            int on = truth(m, side[r][g]) ? 2 : 0;
            for (auto &s : strip[r][g])
                on += truth(m, s);
            f.diff.connections++;
            if (on >= 2)
                f.diff.with_two++;
            else
                f.diff.single_where_one_fits++;
        }

    // gate contacts; a split column's two pads have no room for a second contact each, because the
    // other pad's poly and li1 stand where it would go
    for (int c = 0; c < S; ++c) {
        if (!truth(m, used[c]))
            continue;
        if (truth(m, split[c])) {
            f.poly.connections += 2;
            f.poly.single_where_one_fits += 2;
            continue;
        }
        f.poly.connections++;
        if (truth(m, double_gate[c]))
            f.poly.with_two++;
        else
            f.poly.single_where_two_fit++;
    }

    // an mcon connection is a piece of the net's li1 and met1 overlap: gap nodes holding both,
    // joined where both layers run between them; the rails are one connection each
    std::map<std::pair<int, int>, std::pair<int, int>> parent;   // gap node -> its piece's root
    auto overlaps = [&](int col, int t) {
        int n = net_at[node(MET1, col, t)];
        return n >= 0 && net_at[node(LI1, col, t)] == n ? n : -1;
    };
    std::function<std::pair<int, int>(std::pair<int, int>)> root = [&](std::pair<int, int> at) {
        while (parent[at] != at)
            at = parent[at] = parent[parent[at]];
        return at;
    };
    for (int col = 0; col < K; col += 2)
        for (int t = tpl.met1_low; t <= tpl.met1_high; ++t)
            if (overlaps(col, t) >= 0)
                parent[{col, t}] = {col, t};
    for (auto &[at, up] : parent) {
        auto [col, t] = at;
        int n = overlaps(col, t);
        if (col + 2 < K && overlaps(col + 2, t) == n && kept_edge(n, node(LI1, col, t), node(LI1, col + 1, t)) &&
            kept_edge(n, node(LI1, col + 1, t), node(LI1, col + 2, t)) && kept_edge(n, node(MET1, col, t), node(MET1, col + 2, t)))
            parent[root(at)] = root({col + 2, t});
        if (t < tpl.met1_high && overlaps(col, t + 1) == n && kept_edge(n, node(LI1, col, t), node(LI1, col, t + 1)) &&
            kept_edge(n, node(MET1, col, t), node(MET1, col, t + 1)))
            parent[root(at)] = root({col, t + 1});
    }
    std::map<std::pair<int, int>, int> cuts;
    for (auto &[at, up] : parent) {
        auto [col, t] = at;
        int n = overlaps(col, t);
        if (kept_edge(n, node(LI1, col, t), node(MET1, col, t)))
            cuts[root(at)]++;
    }
    for (auto &[piece, count] : cuts) {
        f.mcon.connections++;
        if (count >= 2)
            f.mcon.with_two++;
        else
            f.mcon.single_where_two_fit++;
    }
    count_rails(f.mcon, tpl, sites * tpl.site_width);

    // li1 across neighbouring tracks (the rails run the full width) and across neighbouring columns
    auto li1_net = [&](int col, int t) {
        if (t == 0)
            return vgnd;
        if (t == tracks - 1)
            return vpwr;
        return has_node(LI1, col, t) ? net_at[node(LI1, col, t)] : -1;
    };
    auto joined_along = [&](int n, int col, int t) {
        if (t == 0 || t == tracks - 1)
            return true;
        return has_node(LI1, col - 1, t) && has_node(LI1, col, t) && kept_edge(n, node(LI1, col - 1, t), node(LI1, col, t));
    };
    for (int t = 0; t + 1 < tracks; ++t) {
        bool facing_before = false;
        for (int col = 0; col < K; ++col) {
            int down = li1_net(col, t), up = li1_net(col, t + 1);
            bool facing = down >= 0 && up >= 0 && down != up;
            bool continues = facing && facing_before && joined_along(down, col, t) && joined_along(up, col, t + 1);
            if (facing && !continues)
                f.li1_minimum++;
            facing_before = facing;
        }
    }
    // a split pad's li1 covers part of its inner track, joined to the pad's own node
    std::map<std::pair<int, int>, std::pair<int, int>> pad_li1;   // gate column, inner track -> net, held track
    for (int c = 0; c < S; ++c)
        if (truth(m, split[c]))
            for (int kind : {SPLIT_N, SPLIT_P}) {
                int row = kind == SPLIT_N ? NROW : PROW;
                auto on = pad_tracks(kind);
                int inner = pad_held(kind) == on[0] ? on[1] : on[0];
                for (int n = 0; n < (int)nets.size(); ++n)
                    if (truth(m, gate_row[row][c][n]))
                        pad_li1[{2 * c + 1, inner}] = {n, pad_held(kind)};
            }
    auto li1_across = [&](int col, int t) {
        int n = li1_net(col, t);
        auto it = pad_li1.find({col, t});
        return n < 0 && it != pad_li1.end() ? it->second.first : n;
    };
    auto joined_up = [&](int n, int col, int t) {
        auto inner = pad_li1.find({col, t}), below = pad_li1.find({col, t - 1});
        if (inner != pad_li1.end() && inner->second == std::make_pair(n, t - 1))
            return true;
        if (below != pad_li1.end() && below->second == std::make_pair(n, t))
            return true;
        return has_node(LI1, col, t - 1) && kept_edge(n, node(LI1, col, t - 1), node(LI1, col, t));
    };
    long counted = tpl.rule("li.3") + 2 * tpl.margin + 2 * dist.cut;
    for (int col = 0; col + 1 < K; ++col) {
        bool facing_before = false;
        bool near = x[col + 1] - x[col] < counted;
        for (int t = 1; t + 1 < tracks; ++t) {
            int left = li1_across(col, t), right = li1_across(col + 1, t);
            bool facing = near && left >= 0 && right >= 0 && left != right;
            bool continues = facing && facing_before && joined_up(left, col, t) && joined_up(right, col + 1, t);
            if (facing && !continues)
                f.li1_relaxed++;
            facing_before = facing;
        }
    }

    // the li1 of two diffusion pairs side by side, facing each other across one gate column
    long bar = dist.side_half + dist.cut + tpl.rule("li.5");
    auto strip_net = [&](int r, int g) {
        for (int n = 0; n < (int)nets.size(); ++n)
            if (truth(m, gap_net[r][g][n]))
                return n;
        return -1;
    };
    for (int r = 0; r < 2; ++r)
        for (int g = 0; g < S; ++g) {
            if (!truth(m, side[r][g]) || !truth(m, side[r][g + 1]) || strip_net(r, g) == strip_net(r, g + 1))
                continue;
            long gap = x[2 * g + 2] - x[2 * g] - 2 * bar;
            if (gap < tpl.rule("li.3") + tpl.margin)
                f.li1_minimum++;
            else if (gap < tpl.rule("li.3") + 2 * tpl.margin)
                f.li1_relaxed++;
        }

    // met1 pads beside met1 of another net on the next track
    for (int col = 0; col < K; col += 2)
        for (int t = tpl.met1_low; t <= tpl.met1_high; ++t) {
            int n = net_at[node(MET1, col, t)];
            if (n < 0 || !kept_edge(n, node(LI1, col, t), node(MET1, col, t)))
                continue;
            for (int other : {t - 1, t + 1})
                if (has_node(MET1, col, other)) {
                    int o = net_at[node(MET1, col, other)];
                    if (o >= 0 && o != n)
                        f.met1_minimum++;
                }
        }
    return f;
}

}
