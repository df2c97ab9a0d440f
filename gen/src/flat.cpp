#include <algorithm>
#include <map>
#include <set>

#include <z3++.h>

#include "cell.hpp"
#include "error.hpp"

namespace gird {

std::string z3_version() {
    unsigned major, minor, build, revision;
    Z3_get_version(&major, &minor, &build, &revision);
    return std::to_string(major) + "." + std::to_string(minor) + "." + std::to_string(build);
}

namespace {

enum Row { NROW = 0, PROW = 1 };
enum Layer { LI1 = 0, MET1 = 1, MCON = 2, RAIL = 3 };

struct NetInfo {
    std::string name;
    bool port = false;
    bool routed = true;     // VPB and VNB are wells, not wires
    int gates = 0;
    int diffusions = 0;
    bool internal2 = false; // two diffusion terminals, no gate, not a port
};

struct Node {
    Layer layer;
    int col;      // x-order column: even for gaps, odd for gates
    int track;
};

struct Edge {
    Layer layer;
    int a, b;     // node ids
};

class Flat {
public:
    Flat(const Subckt &s, const Settings &settings, const Template &t) : sub(s), set(settings), tpl(t), solver(ctx) {}
    CellResult run();

private:
    const Subckt &sub;
    const Settings &set;
    const Template &tpl;
    z3::context ctx;
    z3::solver solver;
    z3::expr_vector assertions{ctx};
    void add(const z3::expr &e) { assertions.push_back(e); solver.add(e); }

    std::vector<NetInfo> nets;
    std::map<std::string, int> net_index;
    std::vector<int> routed;     // net ids that take wires
    int vgnd = -1, vpwr = -1;
    std::vector<int> devices[2];
    int S = 0;                   // gate columns
    int K = 0;                   // x-order columns

    std::vector<Node> nodes;
    std::vector<Edge> edges;
    std::map<std::tuple<int, int, int>, int> node_at;   // layer, col, track
    std::vector<std::vector<int>> incident;

    // variables
    std::vector<std::vector<z3::expr>> A;   // device, column
    std::vector<z3::expr> F;                // device flipped
    std::vector<z3::expr> xg, xp;           // gate and gap centres
    z3::expr sites{ctx};
    std::map<int, std::vector<z3::expr>> UN, UE;   // net -> node / edge usage
    std::vector<z3::expr> depth;
    std::map<int, std::vector<z3::expr>> pin_at;
    std::map<int, z3::expr> pin_x;

    // derived
    std::vector<z3::expr> occ[2];           // row, column
    std::vector<z3::expr> contact[2];       // row, gap
    std::vector<std::vector<z3::expr>> gap_net[2];   // row, gap, net
    std::vector<std::vector<z3::expr>> gate_net;     // column, net
    std::map<int, std::vector<z3::expr>> forced_node, forced_edge, terminal, root;

    // rule-derived distances
    long cut = 0, edge_gap = 0, gap_gate = 0, gate_pitch = 0, gap_break = 0, li1_pitch = 0;

    z3::expr tru() { return ctx.bool_val(true); }
    z3::expr fls() { return ctx.bool_val(false); }
    z3::expr any(const std::vector<z3::expr> &v) {
        if (v.empty())
            return fls();
        z3::expr_vector ev(ctx);
        for (auto &e : v)
            ev.push_back(e);
        return z3::mk_or(ev);
    }
    z3::expr x_of(int col) { return col % 2 == 0 ? xp[col / 2] : xg[col / 2]; }
    bool is_gap(int col) const { return col % 2 == 0; }

    const Device &dev(int d) const { return sub.devices[d]; }
    int row_of(int d) const { return dev(d).kind == Kind::N ? NROW : PROW; }
    z3::expr side_is(int d, int n, bool right);
    z3::expr left_is(int d, int n) { return side_is(d, n, false); }
    z3::expr right_is(int d, int n) { return side_is(d, n, true); }
    std::vector<int> contact_tracks(int d) const;

    int add_node(Layer layer, int col, int track);
    int node(Layer layer, int col, int track) const;
    bool has_node(Layer layer, int col, int track) const { return node_at.count({layer, col, track}) > 0; }
    int add_edge(Layer layer, int a, int b);
    int find_edge(int a, int b) const;
    z3::expr present(int v);
    z3::expr edge_present(int e);

    void classify_nets();
    void build_grid();
    void place();
    void derive();
    void route();
    void connect();
    void pins();
    Layout draw(const z3::model &m);
};

// the net on a device's left side is its drain unless the device is flipped
z3::expr Flat::side_is(int d, int n, bool right) {
    bool drain = net_index[dev(d).drain] == n, source = net_index[dev(d).source] == n;
    if (drain && source)
        return tru();
    if (drain)
        return right ? F[d] : !F[d];
    if (source)
        return right ? !F[d] : F[d];
    return fls();
}

// diffusion contacts sit on track centres inside the device, with licon.5a enclosure
std::vector<int> Flat::contact_tracks(int d) const {
    std::vector<int> out;
    long enclose = cut + tpl.rule("licon.5a");
    if (dev(d).kind == Kind::N) {
        long bottom = tpl.n_diff_top - dev(d).width;
        for (int k : tpl.n_contact_tracks)
            if (tpl.track_y(k) - enclose >= bottom && tpl.track_y(k) + enclose <= tpl.n_diff_top)
                out.push_back(k);
    } else {
        long top = tpl.p_diff_bottom + dev(d).width;
        for (int k : tpl.p_contact_tracks)
            if (tpl.track_y(k) + enclose <= top && tpl.track_y(k) - enclose >= tpl.p_diff_bottom)
                out.push_back(k);
    }
    return out;
}

int Flat::add_node(Layer layer, int col, int track) {
    int id = (int)nodes.size();
    nodes.push_back({layer, col, track});
    node_at[{layer, col, track}] = id;
    incident.emplace_back();
    return id;
}

int Flat::node(Layer layer, int col, int track) const { return node_at.at({layer, col, track}); }

int Flat::add_edge(Layer layer, int a, int b) {
    int id = (int)edges.size();
    edges.push_back({layer, a, b});
    incident[a].push_back(id);
    incident[b].push_back(id);
    return id;
}

int Flat::find_edge(int a, int b) const {
    for (int e : incident[a])
        if ((edges[e].a == a && edges[e].b == b) || (edges[e].a == b && edges[e].b == a))
            return e;
    return -1;
}

z3::expr Flat::present(int v) {
    std::vector<z3::expr> uses;
    for (int n : routed)
        uses.push_back(UN[n][v]);
    return any(uses);
}

z3::expr Flat::edge_present(int e) {
    std::vector<z3::expr> uses;
    for (int n : routed)
        uses.push_back(UE[n][e]);
    return any(uses);
}

void Flat::classify_nets() {
    auto add = [&](const std::string &name) {
        if (!net_index.count(name)) {
            net_index[name] = (int)nets.size();
            nets.push_back({name});
        }
        return net_index[name];
    };
    for (const auto &p : sub.ports)
        nets[add(p)].port = true;
    for (const auto &d : sub.devices) {
        nets[add(d.drain)].diffusions++;
        nets[add(d.source)].diffusions++;
        nets[add(d.gate)].gates++;
        add(d.body);
    }
    for (auto &n : nets) {
        if (n.name == "VPB" || n.name == "VNB") {
            n.routed = false;
            if (n.gates || n.diffusions)
                throw InputError(sub.file, sub.line, n.name + " is a well and may only be a body");
        }
        if (!n.port && n.gates + n.diffusions < 2)
            throw InputError(sub.file, sub.line, "net " + n.name + " reaches one terminal only");
        if (n.port && n.routed && n.name != "VGND" && n.name != "VPWR" && n.gates + n.diffusions == 0)
            throw InputError(sub.file, sub.line, "port " + n.name + " connects to no device");
        n.internal2 = !n.port && n.gates == 0 && n.diffusions == 2;
    }
    for (int i = 0; i < (int)nets.size(); ++i)
        if (nets[i].routed)
            routed.push_back(i);
    vgnd = net_index["VGND"];
    vpwr = net_index["VPWR"];
    for (int d = 0; d < (int)sub.devices.size(); ++d) {
        devices[row_of(d)].push_back(d);
        if (contact_tracks(d).empty())
            throw InputError(sub.file, dev(d).line, "device " + dev(d).name + " has no room for a contact on a track");
    }
}

void Flat::build_grid() {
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

void Flat::place() {
    int nd = (int)sub.devices.size();
    for (int d = 0; d < nd; ++d) {
        std::vector<z3::expr> row;
        for (int c = 0; c < S; ++c)
            row.push_back(ctx.bool_const(("a_" + dev(d).name + "_" + std::to_string(c)).c_str()));
        A.push_back(row);
        F.push_back(ctx.bool_const(("f_" + dev(d).name).c_str()));
        z3::expr_vector one(ctx);
        for (auto &e : row)
            one.push_back(e);
        add(z3::atleast(one, 1));
        add(z3::atmost(one, 1));
    }
    for (int r = 0; r < 2; ++r)
        for (int c = 0; c < S; ++c) {
            z3::expr_vector here(ctx);
            std::vector<z3::expr> list;
            for (int d : devices[r]) {
                here.push_back(A[d][c]);
                list.push_back(A[d][c]);
            }
            if (here.size() > 1)
                add(z3::atmost(here, 1));
            occ[r].push_back(any(list));
        }

    // one gate net per column, so the p and n gates of a column share one poly line and one pad
    for (int p : devices[PROW])
        for (int n : devices[NROW])
            if (dev(p).gate != dev(n).gate)
                for (int c = 0; c < S; ++c)
                    add(!(A[p][c] && A[n][c]));

    // neighbours in a row share diffusion, so their facing nets and their widths agree
    for (int r = 0; r < 2; ++r)
        for (int d1 : devices[r])
            for (int d2 : devices[r]) {
                if (d1 == d2)
                    continue;
                std::vector<z3::expr> agree;
                for (int n = 0; n < (int)nets.size(); ++n)
                    agree.push_back(right_is(d1, n) && left_is(d2, n));
                for (int c = 0; c + 1 < S; ++c) {
                    if (dev(d1).width != dev(d2).width)
                        add(!(A[d1][c] && A[d2][c + 1]));
                    else
                        add(z3::implies(A[d1][c] && A[d2][c + 1], any(agree)));
                }
            }

    // empty columns come last
    for (int c = 0; c + 1 < S; ++c)
        add(z3::implies(occ[NROW][c + 1] || occ[PROW][c + 1], occ[NROW][c] || occ[PROW][c]));

    // x positions
    for (int c = 0; c < S; ++c)
        xg.push_back(ctx.int_const(("xg_" + std::to_string(c)).c_str()));
    for (int g = 0; g <= S; ++g)
        xp.push_back(ctx.int_const(("xp_" + std::to_string(g)).c_str()));
    sites = ctx.int_const("sites");
    z3::expr width = sites * (int)tpl.site_width;
    add(sites >= 1 && sites <= tpl.max_sites);
    add(xp[0] >= (int)edge_gap);
    for (int c = 0; c < S; ++c) {
        add(xg[c] - xp[c] >= (int)gap_gate);
        add(xp[c + 1] - xg[c] >= (int)gap_gate);
        if (c + 1 < S)
            add(xg[c + 1] - xg[c] >= (int)gate_pitch);
        add(z3::implies(occ[NROW][c] || occ[PROW][c], width - xp[c + 1] >= (int)edge_gap));
    }
    // a row that skips a column breaks its diffusion there
    for (int r = 0; r < 2; ++r)
        for (int c = 0; c < S; ++c) {
            z3::expr left = c > 0 ? occ[r][c - 1] : fls();
            z3::expr right = c + 1 < S ? occ[r][c + 1] : fls();
            add(z3::implies(!occ[r][c] && left && right, xp[c + 1] - xp[c] >= (int)gap_break));
        }
}

void Flat::derive() {
    int nn = (int)nets.size();
    for (int r = 0; r < 2; ++r) {
        for (int g = 0; g <= S; ++g) {
            std::vector<z3::expr> per_net;
            z3::expr left = g > 0 ? occ[r][g - 1] : fls();
            z3::expr right = g < S ? occ[r][g] : fls();
            std::vector<z3::expr> merged;   // an internal net shared here needs no contact
            for (int n = 0; n < nn; ++n) {
                std::vector<z3::expr> from_left, from_right;
                for (int d : devices[r]) {
                    if (g > 0)
                        from_left.push_back(A[d][g - 1] && right_is(d, n));
                    if (g < S)
                        from_right.push_back(A[d][g] && left_is(d, n));
                }
                z3::expr l = any(from_left), rr = any(from_right);
                per_net.push_back(l || rr);
                if (nets[n].internal2)
                    merged.push_back(l && rr);
            }
            gap_net[r].push_back(per_net);
            contact[r].push_back((left || right) && !any(merged));
        }
    }
    for (int c = 0; c < S; ++c) {
        std::vector<z3::expr> per_net;
        for (int n = 0; n < nn; ++n) {
            std::vector<z3::expr> list;
            for (int d = 0; d < (int)sub.devices.size(); ++d)
                if (net_index[dev(d).gate] == n)
                    list.push_back(A[d][c]);
            per_net.push_back(any(list));
        }
        gate_net.push_back(per_net);
    }
}

void Flat::route() {
    int tracks = tpl.track_count;
    for (int n : routed) {
        std::vector<z3::expr> un, ue;
        for (int v = 0; v < (int)nodes.size(); ++v)
            un.push_back(ctx.bool_const(("u_" + nets[n].name + "_" + std::to_string(v)).c_str()));
        for (int e = 0; e < (int)edges.size(); ++e)
            ue.push_back(ctx.bool_const(("e_" + nets[n].name + "_" + std::to_string(e)).c_str()));
        UN[n] = un;
        UE[n] = ue;
        forced_node[n] = std::vector<z3::expr>(nodes.size(), fls());
        forced_edge[n] = std::vector<z3::expr>(edges.size(), fls());
        terminal[n] = std::vector<z3::expr>(nodes.size(), fls());
        root[n] = std::vector<z3::expr>(nodes.size(), fls());
    }

    // one net a node; an edge's net is its ends' net
    for (int v = 0; v < (int)nodes.size(); ++v) {
        z3::expr_vector uses(ctx);
        for (int n : routed)
            uses.push_back(UN[n][v]);
        add(z3::atmost(uses, 1));
    }
    for (int n : routed)
        for (int e = 0; e < (int)edges.size(); ++e)
            add(z3::implies(UE[n][e], UN[n][edges[e].a] && UN[n][edges[e].b]));

    // rails
    for (int col = 0; col < K; col += 2) {
        int low = node(LI1, col, 0), high = node(LI1, col, tracks - 1);
        forced_node[vgnd][low] = tru();
        forced_node[vpwr][high] = tru();
    }
    for (int e = 0; e < (int)edges.size(); ++e)
        if (edges[e].layer == RAIL) {
            int n = nodes[edges[e].a].track == 0 ? vgnd : vpwr;
            forced_edge[n][e] = tru();
        }
    for (int n : routed)
        for (int e = 0; e < (int)edges.size(); ++e)
            if (edges[e].layer == RAIL && !z3::eq(forced_edge[n][e], tru()))
                add(!UE[n][e]);
    for (int e = 0; e < (int)edges.size(); ++e) {
        if (edges[e].layer != LI1)
            continue;
        int ta = nodes[edges[e].a].track, tb = nodes[edges[e].b].track;
        int only = ta == 0 || tb == 0 ? vgnd : (ta == tracks - 1 || tb == tracks - 1 ? vpwr : -1);
        if (only >= 0)
            for (int n : routed)
                if (n != only)
                    add(!UE[n][e]);
    }

    // wires stay over the columns in use
    for (int v = 0; v < (int)nodes.size(); ++v) {
        const Node &nd = nodes[v];
        if (nd.layer == LI1 && (nd.track == 0 || nd.track == tracks - 1))
            continue;
        z3::expr inside = fls();
        if (is_gap(nd.col)) {
            int g = nd.col / 2;
            inside = (g > 0 ? occ[NROW][g - 1] || occ[PROW][g - 1] : fls()) || (g < S ? occ[NROW][g] || occ[PROW][g] : fls());
        } else {
            int c = nd.col / 2;
            inside = occ[NROW][c] || occ[PROW][c];
        }
        for (int n : routed)
            add(z3::implies(UN[n][v], inside));
    }
    terminal[vgnd][node(LI1, 0, 0)] = tru();
    root[vgnd][node(LI1, 0, 0)] = tru();
    terminal[vpwr][node(LI1, 0, tracks - 1)] = tru();
    root[vpwr][node(LI1, 0, tracks - 1)] = tru();

    // diffusion contact strips
    for (int r = 0; r < 2; ++r) {
        const auto &row_tracks = r == NROW ? tpl.n_contact_tracks : tpl.p_contact_tracks;
        int rep = row_tracks.front();
        for (int g = 0; g <= S; ++g) {
            int col = 2 * g;
            for (int k : row_tracks) {
                std::vector<z3::expr> on;
                for (int d : devices[r]) {
                    auto tr = contact_tracks(d);
                    if (std::find(tr.begin(), tr.end(), k) == tr.end())
                        continue;
                    if (g > 0)
                        on.push_back(A[d][g - 1]);
                    if (g < S)
                        on.push_back(A[d][g]);
                }
                z3::expr here = contact[r][g] && any(on);
                for (int n : routed) {
                    int v = node(LI1, col, k);
                    forced_node[n][v] = forced_node[n][v] || (here && gap_net[r][g][n]);
                    if (k == rep)
                        terminal[n][v] = terminal[n][v] || (contact[r][g] && gap_net[r][g][n]);
                }
            }
            for (size_t i = 0; i + 1 < row_tracks.size(); ++i) {
                int a = node(LI1, col, row_tracks[i]), b = node(LI1, col, row_tracks[i + 1]);
                int e = find_edge(a, b);
                for (int n : routed)
                    forced_edge[n][e] = forced_edge[n][e] || (forced_node[n][a] && forced_node[n][b]);
            }

            // li.5 extends each strip past its end contacts, so a node just beyond an end joins the strip or stays empty
            for (int d : devices[r]) {
                std::vector<z3::expr> at;
                if (g > 0)
                    at.push_back(A[d][g - 1]);
                if (g < S)
                    at.push_back(A[d][g]);
                z3::expr active = contact[r][g] && any(at);
                auto tr = contact_tracks(d);
                int low = *std::min_element(tr.begin(), tr.end()), high = *std::max_element(tr.begin(), tr.end());
                for (auto [end, beyond] : {std::pair<int, int>{low, low - 1}, std::pair<int, int>{high, high + 1}}) {
                    if (beyond < 0 || beyond >= tracks)
                        continue;
                    int e = find_edge(node(LI1, col, end), node(LI1, col, beyond));
                    z3::expr joined = edge_present(e);
                    add(z3::implies(active && present(node(LI1, col, beyond)), joined));
                    for (int gate_col : {col - 1, col + 1})
                        if (gate_col > 0 && gate_col < K && has_node(LI1, gate_col, beyond))
                            add(z3::implies(active && present(node(LI1, gate_col, beyond)), joined));
                }
            }
        }
    }

    // gate pads
    for (int c = 0; c < S; ++c) {
        int col = 2 * c + 1;
        int a = node(LI1, col, tpl.pad_tracks[0]), b = node(LI1, col, tpl.pad_tracks[1]);
        int e = find_edge(a, b);
        for (int n : routed) {
            forced_node[n][a] = forced_node[n][a] || gate_net[c][n];
            forced_node[n][b] = forced_node[n][b] || gate_net[c][n];
            forced_edge[n][e] = forced_edge[n][e] || gate_net[c][n];
            terminal[n][a] = terminal[n][a] || gate_net[c][n];
        }
    }
    for (int n : routed) {
        for (int v = 0; v < (int)nodes.size(); ++v)
            if (!z3::eq(forced_node[n][v], fls()))
                add(z3::implies(forced_node[n][v], UN[n][v]));
        for (int e = 0; e < (int)edges.size(); ++e)
            if (!z3::eq(forced_edge[n][e], fls()))
                add(z3::implies(forced_edge[n][e], UE[n][e]));
    }

    // li1 in neighbouring columns on one track merges or keeps the li1 pitch
    for (int col = 0; col + 1 < K; ++col)
        for (int t = tpl.li1_low; t <= tpl.li1_high; ++t) {
            int a = node(LI1, col, t), b = node(LI1, col + 1, t);
            int e = find_edge(a, b);
            add(z3::implies(present(a) && present(b) && !edge_present(e), x_of(col + 1) - x_of(col) >= (int)li1_pitch));
        }

    // vertical li1 in neighbouring columns between the same tracks merges or keeps the li1 pitch
    for (int col = 0; col + 1 < K; ++col)
        for (int t = 0; t + 1 < tpl.track_count; ++t) {
            if (!has_node(LI1, col, t) || !has_node(LI1, col, t + 1) || !has_node(LI1, col + 1, t) || !has_node(LI1, col + 1, t + 1))
                continue;
            int e1 = find_edge(node(LI1, col, t), node(LI1, col, t + 1));
            int e2 = find_edge(node(LI1, col + 1, t), node(LI1, col + 1, t + 1));
            if (e1 < 0 || e2 < 0)
                continue;
            add(z3::implies(edge_present(e1) && edge_present(e2), x_of(col + 1) - x_of(col) >= (int)li1_pitch));
        }

    // met1 pads of mcons on neighbouring tracks would stand closer than m1.2
    for (int col = 0; col < K; col += 2)
        for (int t = tpl.met1_low; t < tpl.met1_high; ++t) {
            int e1 = find_edge(node(LI1, col, t), node(MET1, col, t));
            int e2 = find_edge(node(LI1, col, t + 1), node(MET1, col, t + 1));
            add(!(edge_present(e1) && edge_present(e2)));
        }
}

void Flat::pins() {
    for (int n : routed) {
        if (!nets[n].port || n == vgnd || n == vpwr)
            continue;
        std::vector<z3::expr> at(nodes.size(), fls());
        z3::expr_vector choices(ctx);
        z3::expr px = ctx.int_const(("px_" + nets[n].name).c_str());
        z3::expr j = ctx.int_const(("pj_" + nets[n].name).c_str());
        add(j >= 0 && px == (int)tpl.column_offset + (int)tpl.column_pitch * j);
        for (int v = 0; v < (int)nodes.size(); ++v) {
            const Node &nd = nodes[v];
            if (nd.layer != LI1 || nd.track < tpl.met1_low || nd.track > tpl.met1_high)
                continue;
            at[v] = ctx.bool_const(("pin_" + nets[n].name + "_" + std::to_string(v)).c_str());
            choices.push_back(at[v]);
            add(z3::implies(at[v], UN[n][v] && px == x_of(nd.col)));

            // room for the router's mcon: no other net's met1 beside the pin
            std::vector<int> cols;
            if (is_gap(nd.col))
                cols = {nd.col};
            else
                cols = {nd.col - 1, nd.col + 1};
            for (int col : cols)
                for (int t = nd.track - 1; t <= nd.track + 1; ++t)
                    if (has_node(MET1, col, t))
                        for (int m : routed)
                            if (m != n)
                                add(z3::implies(at[v], !UN[m][node(MET1, col, t)]));
        }
        add(z3::atleast(choices, 1));
        add(z3::atmost(choices, 1));
        pin_at[n] = at;
        pin_x.emplace(n, px);
    }
}

void Flat::connect() {
    int count = (int)nodes.size();
    for (int v = 0; v < count; ++v) {
        depth.push_back(ctx.int_const(("d_" + std::to_string(v)).c_str()));
        add(depth[v] >= 0 && depth[v] <= count);
    }

    // each net grows from one fixed terminal: the first gate pad, else the first device's diffusion
    for (int n : routed) {
        if (n == vgnd || n == vpwr)
            continue;
        int first_gate = -1, first_diff = -1;
        for (int d = 0; d < (int)sub.devices.size(); ++d) {
            if (first_gate < 0 && net_index[dev(d).gate] == n)
                first_gate = d;
            if (first_diff < 0 && (net_index[dev(d).drain] == n || net_index[dev(d).source] == n))
                first_diff = d;
        }
        if (first_gate >= 0) {
            for (int c = 0; c < S; ++c)
                root[n][node(LI1, 2 * c + 1, tpl.pad_tracks[0])] = A[first_gate][c];
        } else if (first_diff >= 0) {
            int d = first_diff, r = row_of(d);
            int rep = (r == NROW ? tpl.n_contact_tracks : tpl.p_contact_tracks).front();
            for (int g = 0; g <= S; ++g) {
                std::vector<z3::expr> here;
                if (g < S)
                    here.push_back(A[d][g] && left_is(d, n));
                if (g > 0)
                    here.push_back(A[d][g - 1] && right_is(d, n));
                root[n][node(LI1, 2 * g, rep)] = any(here);
            }
        }
    }

    // each net's wires form a tree: every used node but the root hangs from one neighbour nearer
    // the root, and every used edge is the hanging edge of one of its ends, so no loop can form
    for (int n : routed) {
        std::vector<z3::expr> hangs_a, hangs_b;   // a hangs from b, b hangs from a
        for (int e = 0; e < (int)edges.size(); ++e) {
            std::string id = nets[n].name + "_" + std::to_string(e);
            z3::expr ha = ctx.bool_const(("ha_" + id).c_str()), hb = ctx.bool_const(("hb_" + id).c_str());
            add(UE[n][e] == (ha || hb));
            add(!(ha && hb));
            add(z3::implies(ha, depth[edges[e].b] < depth[edges[e].a]));
            add(z3::implies(hb, depth[edges[e].a] < depth[edges[e].b]));
            hangs_a.push_back(ha);
            hangs_b.push_back(hb);
        }
        for (int v = 0; v < count; ++v) {
            z3::expr_vector from(ctx);
            for (int e : incident[v])
                from.push_back(edges[e].a == v ? hangs_a[e] : hangs_b[e]);
            add(z3::implies(UN[n][v] && !root[n][v], z3::atleast(from, 1)));
            add(z3::atmost(from, 1));
            add(z3::implies(root[n][v], !z3::mk_or(from)));

            // no stubs: a free node carries its wire through
            bool is_rail = nodes[v].layer == LI1 && (nodes[v].track == 0 || nodes[v].track == tpl.track_count - 1);
            if (is_rail)
                continue;
            z3::expr_vector around(ctx);
            for (int e : incident[v])
                around.push_back(UE[n][e]);
            z3::expr exempt = forced_node[n][v] || terminal[n][v];
            if (pin_at.count(n))
                exempt = exempt || pin_at[n][v];
            add(z3::implies(UN[n][v] && !exempt, z3::atleast(around, 2)));
        }
    }
}

long value_of(const z3::model &m, const z3::expr &e) { return m.eval(e, true).get_numeral_int64(); }
bool truth(const z3::model &m, const z3::expr &e) { return m.eval(e, true).is_true(); }

Layout Flat::draw(const z3::model &m) {
    Layout l;
    l.cell = sub.name;
    l.height = tpl.height;
    l.width = value_of(m, sites) * tpl.site_width;
    draw_frame(l, tpl, sub, true);

    long gate_half = tpl.length / 2;
    long endcap = tpl.rule("poly.8");
    long end_ext = cut + tpl.rule("licon.5c");
    long pad_half_x = cut + tpl.rule("licon.8"), pad_half_y = cut + tpl.rule("licon.8a");
    long li_ext = tpl.rule("li.5");
    long m1_half = tpl.rule("m1.1") / 2;
    long mcon_half_x = cut + tpl.rule("m1.5"), mcon_half_y = cut + tpl.rule("m1.4");

    std::vector<long> gx(S), px(S + 1);
    for (int c = 0; c < S; ++c)
        gx[c] = value_of(m, xg[c]);
    for (int g = 0; g <= S; ++g)
        px[g] = value_of(m, xp[g]);
    auto col_x = [&](int col) { return is_gap(col) ? px[col / 2] : gx[col / 2]; };

    std::vector<int> at[2];
    for (int r = 0; r < 2; ++r) {
        at[r].assign(S, -1);
        for (int d : devices[r])
            for (int c = 0; c < S; ++c)
                if (truth(m, A[d][c]))
                    at[r][c] = d;
    }

    // devices, diffusion and contacts
    for (int r = 0; r < 2; ++r) {
        const char *diff = r == NROW ? "ndiff" : "pdiff";
        const char *fet = r == NROW ? "scnfet" : "scpfet";
        const char *cont = r == NROW ? "ndiffc" : "pdiffc";
        for (int c = 0; c < S; ++c) {
            int d = at[r][c];
            if (d < 0)
                continue;
            long y1 = r == NROW ? tpl.n_diff_top - dev(d).width : tpl.p_diff_bottom;
            long y2 = r == NROW ? tpl.n_diff_top : tpl.p_diff_bottom + dev(d).width;
            bool shared_left = c > 0 && at[r][c - 1] >= 0;
            bool shared_right = c + 1 < S && at[r][c + 1] >= 0;
            long left = shared_left ? px[c] : px[c] - end_ext;
            long right = shared_right ? px[c + 1] : px[c + 1] + end_ext;
            l.add(diff, {left, y1, right, y2});
            l.add(fet, {gx[c] - gate_half, y1, gx[c] + gate_half, y2});
        }
        for (int g = 0; g <= S; ++g) {
            if (!truth(m, contact[r][g]))
                continue;
            int d = g > 0 && at[r][g - 1] >= 0 ? at[r][g - 1] : at[r][g];
            auto tr = contact_tracks(d);
            for (int k : tr)
                l.add(cont, centred(px[g], tpl.track_y(k), cut, cut));
            long low = tpl.track_y(*std::min_element(tr.begin(), tr.end())) - cut - li_ext;
            long high = tpl.track_y(*std::max_element(tr.begin(), tr.end())) + cut + li_ext;
            l.add("locali", {px[g] - cut, low, px[g] + cut, high});
        }
    }

    // poly: one line a column from the lower device's end cap to the upper one's, through the pad
    for (int c = 0; c < S; ++c) {
        int n = at[NROW][c], p = at[PROW][c];
        if (n < 0 && p < 0)
            continue;
        long pad_low = tpl.gate_contact_y - pad_half_y, pad_high = tpl.gate_contact_y + pad_half_y;
        long bottom = n >= 0 ? tpl.n_diff_top - dev(n).width - endcap : pad_low;
        long top = p >= 0 ? tpl.p_diff_bottom + dev(p).width + endcap : pad_high;
        l.add("poly", {gx[c] - gate_half, bottom, gx[c] + gate_half, top});
        l.add("poly", centred(gx[c], tpl.gate_contact_y, pad_half_x, pad_half_y));
        l.add("polycont", centred(gx[c], tpl.gate_contact_y, cut, cut));
        l.add("locali", {gx[c] - cut, tpl.gate_contact_y - cut, gx[c] + cut, tpl.gate_contact_y + cut});
    }

    // wires
    for (int n : routed) {
        for (int v = 0; v < (int)nodes.size(); ++v) {
            if (!truth(m, UN[n][v]))
                continue;
            const Node &nd = nodes[v];
            long x = col_x(nd.col), y = tpl.track_y(nd.track);
            if (nd.layer == LI1 && nd.track > 0 && nd.track < tpl.track_count - 1)
                l.add("locali", centred(x, y, cut, cut));
            if (nd.layer == MET1)
                l.add("metal1", centred(x, y, m1_half, m1_half));
        }
        for (int e = 0; e < (int)edges.size(); ++e) {
            if (!truth(m, UE[n][e]))
                continue;
            const Node &a = nodes[edges[e].a], &b = nodes[edges[e].b];
            long xa = col_x(a.col), xb = col_x(b.col), ya = tpl.track_y(a.track), yb = tpl.track_y(b.track);
            switch (edges[e].layer) {
            case LI1:
                l.add("locali", {std::min(xa, xb) - cut, std::min(ya, yb) - cut, std::max(xa, xb) + cut, std::max(ya, yb) + cut});
                break;
            case MET1:
                l.add("metal1", {std::min(xa, xb) - m1_half, std::min(ya, yb) - m1_half, std::max(xa, xb) + m1_half, std::max(ya, yb) + m1_half});
                break;
            case MCON:
                l.add("viali", centred(xa, ya, cut, cut));
                l.add("metal1", centred(xa, ya, mcon_half_x, mcon_half_y));
                break;
            case RAIL:
                break;
            }
        }
    }

    // labels: ports on their pins, inner nets on a piece of their own
    for (int n = 0; n < (int)nets.size(); ++n) {
        const auto &net = nets[n];
        if (!net.routed || n == vgnd || n == vpwr)
            continue;
        int where = -1;
        if (pin_at.count(n)) {
            for (int v = 0; v < (int)nodes.size(); ++v)
                if (!z3::eq(pin_at[n][v], fls()) && truth(m, pin_at[n][v]))
                    where = v;
        } else {
            for (int v = 0; v < (int)nodes.size() && where < 0; ++v)
                if (nodes[v].layer == LI1 && truth(m, UN[n][v]))
                    where = v;
        }
        if (where >= 0) {
            const Node &nd = nodes[where];
            Rect box = centred(col_x(nd.col), tpl.track_y(nd.track), cut, cut);
            std::string dir = net.diffusions > 0 ? "output" : "input";
            add_port_label(l, sub, net.name, "locali", box, dir, "signal");
            continue;
        }
        // an inner net that never leaves the diffusion it shares
        for (int r = 0; r < 2 && where < 0; ++r)
            for (int g = 0; g <= S; ++g)
                if (truth(m, gap_net[r][g][n])) {
                    long y = r == NROW ? tpl.n_diff_top - tpl.rule("licon.1") : tpl.p_diff_bottom + tpl.rule("licon.1");
                    add_port_label(l, sub, net.name, r == NROW ? "ndiff" : "pdiff", centred(px[g], y, 1, 1), "", "");
                    where = g;
                    break;
                }
    }

    l.properties.push_back({"LEFclass", "CORE"});
    l.properties.push_back({"LEFsite", tpl.site});
    l.properties.push_back({"LEFsymmetry", "X Y"});
    return l;
}

CellResult Flat::run() {
    check_ports(sub, {"VGND", "VNB", "VPB", "VPWR"});
    if (sub.devices.empty())
        throw InputError(sub.file, sub.line, "a flat cell needs devices");

    cut = tpl.rule("licon.1") / 2;
    edge_gap = tpl.rule("difftap.3") / 2 + tpl.margin + cut + tpl.rule("licon.5c");
    gap_gate = tpl.rule("poly.1a") / 2 + tpl.rule("licon.11") + tpl.margin + cut;
    gate_pitch = tpl.rule("licon.1") + 2 * tpl.rule("licon.8") + tpl.rule("poly.2") + tpl.margin;
    gap_break = 2 * (cut + tpl.rule("licon.5c")) + tpl.rule("difftap.3") + tpl.margin;
    li1_pitch = tpl.rule("li.1") + tpl.rule("li.3") + tpl.margin;

    classify_nets();
    S = (int)std::max(devices[NROW].size(), devices[PROW].size()) + set.extra_slots;
    K = 2 * S + 1;

    z3::set_param("smt.random_seed", 0);
    z3::set_param("sat.random_seed", 0);
    z3::set_param("smt.phase_selection", 0);
    z3::set_param("parallel.enable", false);

    build_grid();
    place();
    derive();
    route();
    pins();
    connect();

    // width: find a layout, then prove that one site less has none
    const std::string stage = "width";
    long budget = set.rlimit.at("width");
    long used = 0;
    auto counter = [&]() -> long {
        auto st = solver.statistics();
        for (unsigned i = 0; i < st.size(); ++i)
            if (st.key(i) == "rlimit count")
                return st.is_uint(i) ? (long)st.uint_value(i) : (long)st.double_value(i);
        return 0;
    };
    auto check = [&](const z3::expr &bound) {
        if (used >= budget)
            throw SolveError(stage, "rlimit " + std::to_string(budget) + " reached before the optimum was proven");
        z3::params limit(ctx);
        limit.set("rlimit", (unsigned)std::min<long>(budget - used, 4000000000L));
        solver.set(limit);
        long before = counter();
        z3::expr_vector assumptions(ctx);
        assumptions.push_back(bound);
        auto answer = solver.check(assumptions);
        used += std::max(0L, counter() - before);
        if (answer == z3::unknown) {
            std::string why = solver.reason_unknown();
            if (why.find("resource") != std::string::npos || why.find("canceled") != std::string::npos)
                throw SolveError(stage, "rlimit " + std::to_string(budget) + " reached (z3: " + why + ")");
            throw SolveError(stage, "z3 answered unknown (" + why + ")");
        }
        return answer;
    };

    if (check(sites <= tpl.max_sites) == z3::unsat)
        throw SolveError("width", "no layout fits in " + std::to_string(tpl.max_sites) + " sites");
    z3::model best = solver.get_model();
    long best_sites = value_of(best, sites);
    while (best_sites > 1) {
        if (check(sites <= (int)(best_sites - 1)) == z3::unsat)
            break;
        best = solver.get_model();
        best_sites = value_of(best, sites);
    }

    CellResult result;
    result.layout = draw(best);
    result.sites = (int)best_sites;
    result.transistors = (int)sub.devices.size();
    result.stages.push_back({"width", budget, used, "optimal", best_sites});
    return result;
}

}

CellResult generate_flat(const Subckt &s, const Settings &settings, const Template &t) {
    Flat flat(s, settings, t);
    return flat.run();
}

}
