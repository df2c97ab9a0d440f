#include <algorithm>

#include "error.hpp"
#include "flat.hpp"

namespace gird::flat {

int Model::add_node(Layer layer, int col, int track) {
    int id = (int)nodes.size();
    nodes.push_back({layer, col, track});
    node_at[{layer, col, track}] = id;
    incident.emplace_back();
    return id;
}

int Model::add_edge(Layer layer, int a, int b) {
    int id = (int)edges.size();
    edges.push_back({layer, a, b});
    incident[a].push_back(id);
    incident[b].push_back(id);
    return id;
}

int Model::find_edge(int a, int b) const {
    for (int e : incident[a])
        if ((edges[e].a == a && edges[e].b == b) || (edges[e].a == b && edges[e].b == a))
            return e;
    return -1;
}

z3::expr Model::present(int v) {
    std::vector<z3::expr> uses;
    for (int n : routed)
        uses.push_back(UN[n][v]);
    return any(uses);
}

z3::expr Model::edge_present(int e) {
    std::vector<z3::expr> uses;
    for (int n : routed)
        uses.push_back(UE[n][e]);
    return any(uses);
}

void Model::build_grid() {
    int tracks = tpl.track_count;
    for (int col = 0; col < K; ++col) {
        if (is_gap(col)) {
            for (int t = 0; t < tracks; ++t)
                add_node(LI1, col, t);
        } else {
            for (int t = tpl.li1_low; t <= tpl.li1_high; ++t)
                add_node(LI1, col, t);
        }
    }
    for (int col = 0; col < K; col += 2)
        for (int t = tpl.met1_low; t <= tpl.met1_high; ++t)
            add_node(MET1, col, t);

    // li1: vertical in gap columns, the pad in gate columns, horizontal between neighbours
    for (int col = 0; col < K; ++col) {
        if (is_gap(col)) {
            for (int t = 0; t + 1 < tracks; ++t)
                add_edge(LI1, node(LI1, col, t), node(LI1, col, t + 1));
        } else {
            add_edge(LI1, node(LI1, col, tpl.pad_tracks[0]), node(LI1, col, tpl.pad_tracks[1]));
            for (int r = 0; r < 2; ++r)
                add_edge(LI1, node(LI1, col, tpl.split_pad_tracks[r][0]), node(LI1, col, tpl.split_pad_tracks[r][1]));
        }
    }
    for (int col = 0; col + 1 < K; ++col)
        for (int t = tpl.li1_low; t <= tpl.li1_high; ++t)
            add_edge(LI1, node(LI1, col, t), node(LI1, col + 1, t));

    // rails join every gap column's track 0 and top track
    for (int col = 0; col + 2 < K; col += 2) {
        add_edge(RAIL, node(LI1, col, 0), node(LI1, col + 2, 0));
        add_edge(RAIL, node(LI1, col, tracks - 1), node(LI1, col + 2, tracks - 1));
    }

    // met1 and mcons in gap columns only
    for (int col = 0; col < K; col += 2) {
        for (int t = tpl.met1_low; t <= tpl.met1_high; ++t) {
            add_edge(MCON, node(LI1, col, t), node(MET1, col, t));
            if (t < tpl.met1_high)
                add_edge(MET1, node(MET1, col, t), node(MET1, col, t + 1));
            if (col + 2 < K)
                add_edge(MET1, node(MET1, col, t), node(MET1, col + 2, t));
        }
    }
}

void Model::route() {
    int tracks = tpl.track_count;
    for (int n : routed) {
        std::vector<z3::expr> un, ue;
        for (int v = 0; v < (int)nodes.size(); ++v)
            un.push_back(bool_var("u_" + nets[n].name + "_" + std::to_string(v)));
        for (int e = 0; e < (int)edges.size(); ++e)
            ue.push_back(bool_var("e_" + nets[n].name + "_" + std::to_string(e)));
        UN[n] = un;
        UE[n] = ue;
        reasons[n].assign(edges.size(), {});
        forced_node[n] = std::vector<z3::expr>(nodes.size(), fls());
        forced_edge[n] = std::vector<z3::expr>(edges.size(), fls());
        pad_inner[n] = std::vector<z3::expr>(nodes.size(), fls());
    }

    // one net a node; an edge's net is its ends' net
    for (int v = 0; v < (int)nodes.size(); ++v) {
        z3::expr_vector uses(ctx);
        for (int n : routed)
            uses.push_back(UN[n][v]);
        add_route(z3::atmost(uses, 1));
    }
    for (int n : routed)
        for (int e = 0; e < (int)edges.size(); ++e)
            add_route(z3::implies(UE[n][e], UN[n][edges[e].a] && UN[n][edges[e].b]));

    // a band of met1 tracks that no net of the cell uses, for wires that pass over it
    int free = set.free_met1_tracks;
    if (free > 0) {
        std::vector<z3::expr> starts;
        for (int low = tpl.met1_low; low + free - 1 <= tpl.met1_high; ++low) {
            z3::expr start = bool_var("band_" + std::to_string(low));
            band.emplace(low, start);
            starts.push_back(start);
            for (int v = 0; v < (int)nodes.size(); ++v)
                if (nodes[v].layer == MET1 && nodes[v].track >= low && nodes[v].track < low + free)
                    for (int n : routed)
                        add_route(z3::implies(start, !UN[n][v]));
        }
        if (starts.empty())
            throw InputError(set.path, set.free_met1_line, "free_met1_tracks asks for " + std::to_string(free) +
                                                               " tracks, more than the template's " +
                                                               std::to_string(tpl.met1_high - tpl.met1_low + 1) + " met1 tracks");
        add_route(any(starts));
    }

    // rails
    for (int col = 0; col < K; col += 2) {
        forced_node[vgnd][node(LI1, col, 0)] = tru();
        forced_node[vpwr][node(LI1, col, tracks - 1)] = tru();
    }
    for (int e = 0; e < (int)edges.size(); ++e) {
        int ta = nodes[edges[e].a].track, tb = nodes[edges[e].b].track;
        if (edges[e].layer == RAIL) {
            int owner = ta == 0 ? vgnd : vpwr;
            forced_edge[owner][e] = tru();
            for (int n : routed)
                if (n != owner)
                    add_route(!UE[n][e]);
        } else if (edges[e].layer == LI1) {
            int only = ta == 0 || tb == 0 ? vgnd : (ta == tracks - 1 || tb == tracks - 1 ? vpwr : -1);
            if (only >= 0)
                for (int n : routed)
                    if (n != only)
                        add_route(!UE[n][e]);
        }
    }

    // wires stay over the columns in use
    for (int v = 0; v < (int)nodes.size(); ++v) {
        const Node &nd = nodes[v];
        if (nd.layer == LI1 && (nd.track == 0 || nd.track == tracks - 1))
            continue;
        z3::expr inside = fls();
        if (is_gap(nd.col)) {
            int g = nd.col / 2;
            inside = (g > 0 ? this->inside[g - 1] : fls()) || (g < S ? this->inside[g] : fls());
        } else {
            inside = this->inside[nd.col / 2];
        }
        for (int n : routed)
            add_route(z3::implies(UN[n][v], inside));
    }

    // diffusion contact strips
    for (int r = 0; r < 2; ++r) {
        const auto &row = row_tracks(r);
        int inward = r == NROW ? 1 : -1;
        for (int g = 0; g <= S; ++g) {
            int col = 2 * g;
            for (size_t i = 0; i < row.size(); ++i)
                for (int n : routed) {
                    int v = node(LI1, col, row[i]);
                    forced_node[n][v] = forced_node[n][v] || (strip[r][g][i] && gap_net[r][g][n]);
                    if (i > 0) {
                        int e = find_edge(node(LI1, col, row[i - 1]), v);
                        forced_edge[n][e] = forced_edge[n][e] || (strip[r][g][i] && gap_net[r][g][n]);
                    }
                }

            // li.5 extends each strip past its end contacts, so a node just beyond an end joins the strip or
            // stays empty, and one in a gate column beside it does so unless the step keeps the li1 pitch
            std::vector<std::pair<z3::expr, std::pair<int, int>>> ends;
            ends.push_back({strip[r][g][0], {row[0], row[0] + inward}});
            for (size_t i = 0; i + 1 < row.size(); ++i)
                ends.push_back({strip[r][g][i] && !strip[r][g][i + 1], {row[i], row[i + 1]}});
            if (row.size() > 1)
                ends.push_back({strip[r][g].back(), {row.back(), row.back() + (row.back() - row[row.size() - 2])}});
            for (auto &[active, tracks_pair] : ends) {
                active = active && !side[r][g];
                auto [end, beyond] = tracks_pair;
                if (beyond < 0 || beyond >= tracks)
                    continue;
                int e = find_edge(node(LI1, col, end), node(LI1, col, beyond));
                z3::expr joined = edge_present(e);
                add_route(z3::implies(active && present(node(LI1, col, beyond)), joined));
                for (int gate_col : {col - 1, col + 1})
                    if (gate_col > 0 && gate_col < K && has_node(LI1, gate_col, beyond))
                        add_route(z3::implies(active && present(node(LI1, gate_col, beyond)),
                                              joined || at_least(std::min(col, gate_col), dist.li1_pitch)));
            }
        }
    }

    // two diffusion contacts side by side take li1 0.08 past both along their track (li.5), which
    // reaches over the gate columns beside them, so a node there joins the strip or stays empty
    for (int r = 0; r < 2; ++r)
        for (int g = 0; g <= S; ++g) {
            int col = 2 * g, t = row_tracks(r).front();
            for (int gate_col : {col - 1, col + 1}) {
                if (gate_col < 0 || gate_col >= K)
                    continue;
                int e = find_edge(node(LI1, col, t), node(LI1, gate_col, t));
                add_route(z3::implies(side[r][g] && present(node(LI1, gate_col, t)), edge_present(e)));
                for (int n : routed)
                    reasons[n][e].push_back(side[r][g] && gap_net[r][g][n]);
            }
        }

    // gate pads: a shared pad holds both pad tracks; a split pad holds its outer track, and its li1
    // covers half of the inner one, so the inner node joins it or stays empty and a gap node beside
    // it on that track joins it or keeps the li1 pitch
    for (int c = 0; c < S; ++c) {
        int col = 2 * c + 1;
        int a = node(LI1, col, tpl.pad_tracks[0]), b = node(LI1, col, tpl.pad_tracks[1]);
        int e = find_edge(a, b);
        for (int n : routed) {
            z3::expr shared = pad_at(SHARED, c, n);
            forced_node[n][a] = forced_node[n][a] || shared;
            forced_node[n][b] = forced_node[n][b] || shared;
            forced_edge[n][e] = forced_edge[n][e] || shared;
            if (!set.split_gates)
                continue;
            for (int pad : {SPLIT_N, SPLIT_P}) {
                z3::expr here = pad_at(pad, c, n);
                auto tracks_of = pad_tracks(pad);
                int held = pad_held(pad), inner = held == tracks_of[0] ? tracks_of[1] : tracks_of[0];
                int h = node(LI1, col, held), i = node(LI1, col, inner);
                forced_node[n][h] = forced_node[n][h] || here;
                pad_inner[n][i] = pad_inner[n][i] || here;
                int joint = find_edge(h, i);
                add_route(z3::implies(here && present(i), UE[n][joint]));
                reasons[n][joint].push_back(here);
                for (int gap : {col - 1, col + 1}) {
                    int beside = node(LI1, gap, inner);
                    add_route(z3::implies(here && present(beside),
                                          edge_present(find_edge(beside, i)) || at_least(std::min(col, gap), dist.li1_pitch)));
                }
            }
        }
    }
    for (int n : routed) {
        for (int v = 0; v < (int)nodes.size(); ++v)
            if (!z3::eq(forced_node[n][v], fls()))
                add_route(z3::implies(forced_node[n][v], UN[n][v]));
        for (int e = 0; e < (int)edges.size(); ++e)
            if (!z3::eq(forced_edge[n][e], fls()))
                add_route(z3::implies(forced_edge[n][e], UE[n][e]));
    }

    // li1 in neighbouring columns on one track merges or keeps the li1 pitch
    for (int col = 0; col + 1 < K; ++col)
        for (int t = tpl.li1_low; t <= tpl.li1_high; ++t) {
            int a = node(LI1, col, t), b = node(LI1, col + 1, t);
            int e = find_edge(a, b);
            add_route(z3::implies(present(a) && present(b) && !edge_present(e), at_least(col, dist.li1_pitch)));
        }

    // vertical li1 in neighbouring columns between the same tracks keeps the li1 pitch
    for (int col = 0; col + 1 < K; ++col)
        for (int t = 0; t + 1 < tracks; ++t) {
            if (!has_node(LI1, col, t) || !has_node(LI1, col, t + 1) || !has_node(LI1, col + 1, t) || !has_node(LI1, col + 1, t + 1))
                continue;
            int e1 = find_edge(node(LI1, col, t), node(LI1, col, t + 1));
            int e2 = find_edge(node(LI1, col + 1, t), node(LI1, col + 1, t + 1));
            if (e1 < 0 || e2 < 0)
                continue;
            add_route(z3::implies(edge_present(e1) && edge_present(e2), at_least(col, dist.li1_pitch)));
        }

    // met1 pads of mcons on neighbouring tracks would stand closer than m1.2
    for (int col = 0; col < K; col += 2)
        for (int t = tpl.met1_low; t < tpl.met1_high; ++t) {
            int e1 = find_edge(node(LI1, col, t), node(MET1, col, t));
            int e2 = find_edge(node(LI1, col, t + 1), node(MET1, col, t + 1));
            add_route(!(edge_present(e1) && edge_present(e2)));
        }
}

void Model::pins() {
    for (int n : routed) {
        if (!nets[n].port || n == vgnd || n == vpwr)
            continue;

        // the router's mcon needs room on at least one gap node of the run
        std::map<std::pair<int, int>, z3::expr> access;
        for (int t = tpl.met1_low; t <= tpl.met1_high; ++t)
            for (int gap = 0; gap < K; gap += 2) {
                z3::expr here = bool_var("access_" + nets[n].name + "_" + std::to_string(t) + "_" + std::to_string(gap));
                add_route(z3::implies(here, UN[n][node(LI1, gap, t)]));
                for (int other = t - 1; other <= t + 1; ++other)
                    if (has_node(MET1, gap, other))
                        for (int m : routed)
                            if (m != n)
                                add_route(z3::implies(here, !UN[m][node(MET1, gap, other)]));
                access.emplace(std::make_pair(t, gap), here);
            }

        std::vector<Run> list;
        z3::expr_vector choices(ctx);
        for (int t = tpl.met1_low; t <= tpl.met1_high; ++t)
            for (int steps : {1, 2})
                for (int col = 0; col + steps < K; ++col) {
                    std::string id = nets[n].name + "_" + std::to_string(t) + "_" + std::to_string(col) + "_" + std::to_string(steps);
                    z3::expr chosen = bool_var("pin_" + id);
                    std::vector<z3::expr> needs, room;
                    for (int k = 0; k < steps; ++k)
                        needs.push_back(UE[n][find_edge(node(LI1, col + k, t), node(LI1, col + k + 1, t))]);
                    if (steps == 1)
                        needs.push_back(at_least(col, dist.pin_step));
                    for (int gap = col + (col % 2); gap <= col + steps; gap += 2)
                        room.push_back(access.at({t, gap}));
                    needs.push_back(any(room));

                    // the router's mcon may land anywhere on the run, so no mcon of the cell stands
                    // within the cut spacing of it
                    for (int gap = col - 1 + ((col - 1) % 2 != 0); gap <= col + steps + 1; gap += 2)
                        for (int other = t - 1; other <= t + 1; ++other)
                            if (gap >= 0 && gap < K && has_node(MET1, gap, other))
                                needs.push_back(!edge_present(find_edge(node(LI1, gap, other), node(MET1, gap, other))));
                    add_route(z3::implies(chosen, all(needs)));
                    list.push_back({t, col, steps, chosen});
                    choices.push_back(chosen);
                }
        add_route(z3::atleast(choices, 1));

        // a pin run takes in a pad or a contact strip of its net, so it never stands apart from the
        // net's wires
        for (const Run &run : list) {
            std::vector<z3::expr> touch;
            for (int col = run.col; col <= run.col + run.steps; ++col) {
                int v = node(LI1, col, run.track);
                if (!z3::eq(forced_node[n][v], fls()))
                    touch.push_back(forced_node[n][v]);
                if (!z3::eq(pad_inner[n][v], fls()))
                    touch.push_back(pad_inner[n][v]);
            }
            add_route(z3::implies(run.chosen, any(touch)));
            for (int col = run.col; col < run.col + run.steps; ++col)
                reasons[n][find_edge(node(LI1, col, run.track), node(LI1, col + 1, run.track))].push_back(run.chosen);
        }
        runs.emplace(n, list);
    }
}

int Model::rail_of(int v) const {
    const Node &nd = nodes[v];
    if (nd.layer != LI1)
        return -1;
    return nd.track == 0 ? vgnd : nd.track == tpl.track_count - 1 ? vpwr : -1;
}

// every terminal of a net is reached by a path of its own from the net's root (Boolean commodity
// flow), and a rail is the root of a supply
void Model::connect() {
    int count = (int)nodes.size();
    for (int n : routed) {
        // terminals: node -> condition
        std::vector<std::map<int, z3::expr>> terminals;
        for (int d = 0; d < (int)sub.devices.size(); ++d)
            for (Side side : {Side::GATE, Side::DRAIN, Side::SOURCE}) {
                if (net_of(d, side) != n)
                    continue;
                std::map<int, z3::expr> where;
                if (side == Side::GATE) {
                    int own = pad_held(row_of(d) == NROW ? SPLIT_N : SPLIT_P);
                    for (int c = 0; c < S; ++c) {
                        where.emplace(node(LI1, 2 * c + 1, tpl.pad_tracks[0]), A[d][c] && !split[c]);
                        if (set.split_gates)
                            where.emplace(node(LI1, 2 * c + 1, own), A[d][c] && split[c]);
                    }
                } else {
                    int r = row_of(d);
                    for (int g = 0; g <= S; ++g)
                        where.emplace(node(LI1, 2 * g, row_tracks(r).front()), contact[r][g] && side_at(d, side, g));
                }
                terminals.push_back(where);
            }
        std::map<int, z3::expr> root;
        if (!supply(n) && !terminals.empty()) {
            root = terminals.front();
            terminals.erase(terminals.begin());
        }

        for (size_t k = 0; k < terminals.size(); ++k) {
            std::vector<std::vector<z3::expr>> ins(count), outs(count);
            for (int e = 0; e < (int)edges.size(); ++e) {
                const Edge &edge = edges[e];
                if (edge.layer == RAIL)
                    continue;
                int ra = rail_of(edge.a), rb = rail_of(edge.b);
                if ((ra >= 0 && ra != n) || (rb >= 0 && rb != n) || (ra >= 0 && rb >= 0))
                    continue;
                std::string id = nets[n].name + "_" + std::to_string(k) + "_" + std::to_string(e);
                for (int dir = 0; dir < 2; ++dir) {
                    int from = dir == 0 ? edge.a : edge.b, to = dir == 0 ? edge.b : edge.a;
                    if (rail_of(to) >= 0)
                        continue;   // flow leaves a rail and never enters one
                    z3::expr f = bool_var("f" + std::to_string(dir) + "_" + id);
                    outs[from].push_back(f);
                    ins[to].push_back(f);
                    reasons[n][e].push_back(f);
                    add_route(z3::implies(f, UE[n][e]));
                }
            }
            for (int v = 0; v < count; ++v) {
                if (ins[v].empty() && outs[v].empty())
                    continue;
                z3::expr_vector in_list(ctx), out_list(ctx);
                for (auto &f : ins[v])
                    in_list.push_back(f);
                for (auto &f : outs[v])
                    out_list.push_back(f);
                if (in_list.size() > 1)
                    add_route(z3::atmost(in_list, 1));
                if (out_list.size() > 1)
                    add_route(z3::atmost(out_list, 1));
                if (rail_of(v) >= 0)
                    continue;
                z3::expr in = any(ins[v]), out = any(outs[v]);
                auto it = terminals[k].find(v);
                z3::expr sink = it == terminals[k].end() ? fls() : it->second;
                auto rt = root.find(v);
                z3::expr source = rt == root.end() ? fls() : rt->second;
                add_route((in || source) == (out || sink));
                if (!z3::eq(source, fls()))
                    add_route(z3::implies(source, !in));
                if (!z3::eq(sink, fls()))
                    add_route(z3::implies(sink, !out));
            }

            // a terminal on no node of the grid cannot be reached
            for (auto &[v, condition] : terminals[k])
                if (ins[v].empty() && rail_of(v) < 0)
                    add_route(!condition);
        }
    }
}

// no wire without a reason (a path, a trunk or riser, a pin, a strip, a pad or an mcon pair), and no
// node without a wire
void Model::explain() {
    int count = (int)nodes.size();
    for (int n : routed) {
        for (int e = 0; e < (int)edges.size(); ++e) {
            if (edges[e].layer == RAIL)
                continue;
            std::vector<z3::expr> why = reasons[n][e];
            if (!z3::eq(forced_edge[n][e], fls()))
                why.push_back(forced_edge[n][e]);
            add_route(z3::implies(UE[n][e], any(why)));
        }
        for (int v = 0; v < count; ++v) {
            std::vector<z3::expr> why;
            for (int e : incident[v])
                why.push_back(UE[n][e]);
            if (!z3::eq(forced_node[n][v], fls()))
                why.push_back(forced_node[n][v]);
            add_route(z3::implies(UN[n][v], any(why)));
        }

        // a met1 loop around one grid cell encloses less than the m1.7 hole area
        for (int col = 0; col + 2 < K; col += 2)
            for (int t = tpl.met1_low; t < tpl.met1_high; ++t) {
                int a = node(MET1, col, t), b = node(MET1, col + 2, t), c = node(MET1, col, t + 1), d = node(MET1, col + 2, t + 1);
                add_route(!(UE[n][find_edge(a, b)] && UE[n][find_edge(c, d)] && UE[n][find_edge(a, c)] && UE[n][find_edge(b, d)]));
            }
    }
}

}
