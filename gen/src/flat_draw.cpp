#include <algorithm>
#include <cstdlib>

#include "error.hpp"
#include "flat.hpp"

namespace gird::flat {

long value_of(const z3::model &m, const z3::expr &e) { return m.eval(e, true).get_numeral_int64(); }
bool truth(const z3::model &m, const z3::expr &e) { return m.eval(e, true).is_true(); }

// the wires drawn for a net: the piece joined to its strips, pads and rails, less any dead end, so
// a flow cycle that z3 left beside the paths draws no floating or dangling metal
std::vector<bool> Model::drawn_wires(const z3::model &m, std::vector<bool> &edges_kept, int n) {
    int count = (int)nodes.size();
    std::vector<bool> anchor(count, false), kept(count, false);
    std::vector<int> queue;
    for (int v = 0; v < count; ++v) {
        bool rail = nodes[v].layer == LI1 && (nodes[v].track == 0 || nodes[v].track == tpl.track_count - 1);
        if (truth(m, UN[n][v]) && (rail || truth(m, forced_node[n][v]))) {
            anchor[v] = kept[v] = true;
            queue.push_back(v);
        }
    }
    std::vector<bool> in_use(edges.size());
    for (int e = 0; e < (int)edges.size(); ++e)
        in_use[e] = truth(m, UE[n][e]);
    while (!queue.empty()) {
        int v = queue.back();
        queue.pop_back();
        for (int e : incident[v]) {
            int w = edges[e].a == v ? edges[e].b : edges[e].a;
            if (in_use[e] && !kept[w]) {
                kept[w] = true;
                queue.push_back(w);
            }
        }
    }

    // a chosen pin run stays whole
    std::vector<bool> held = anchor;
    if (runs.count(n))
        for (const Run &run : runs[n])
            if (truth(m, run.chosen))
                for (int col = run.col; col <= run.col + run.steps; ++col)
                    if (kept[node(LI1, col, run.track)])
                        held[node(LI1, col, run.track)] = true;

    for (bool pruned = true; pruned;) {
        pruned = false;
        for (int v = 0; v < count; ++v) {
            if (!kept[v] || held[v])
                continue;
            int degree = 0;
            for (int e : incident[v]) {
                int w = edges[e].a == v ? edges[e].b : edges[e].a;
                degree += in_use[e] && kept[w];
            }
            if (degree <= 1) {
                kept[v] = false;
                pruned = true;
            }
        }
    }
    edges_kept.assign(edges.size(), false);
    for (int e = 0; e < (int)edges.size(); ++e)
        edges_kept[e] = in_use[e] && kept[edges[e].a] && kept[edges[e].b];
    return kept;
}

Layout Model::draw(const z3::model &m, int sites) {
    Layout l;
    l.cell = sub.name;
    l.height = tpl.height;
    l.width = sites * tpl.site_width;
    draw_frame(l, tpl, sub, true);

    long cut = dist.cut;
    long gate_half = tpl.length / 2;
    long endcap = tpl.rule("poly.8");
    long end_ext = cut + tpl.rule("licon.5c");
    long pad_half_x = cut + tpl.rule("licon.8"), pad_half_y = cut + tpl.rule("licon.8a");
    long li_ext = tpl.rule("li.5");
    long m1_half = tpl.rule("m1.1") / 2;
    long mcon_half_x = cut + tpl.rule("m1.5"), mcon_half_y = cut + tpl.rule("m1.4");

    // x positions: the chosen steps from the left gap, centred in the cell
    std::vector<long> x(K, 0);
    long span = 0;
    std::vector<long> step(K - 1, 0);
    for (int s = 0; s < K - 1; ++s) {
        if (!truth(m, inside[s / 2]))
            continue;
        step[s] = dist.steps.front();
        for (size_t k = 1; k < dist.steps.size(); ++k)
            if (truth(m, level[s][k]))
                step[s] = dist.steps[k];
        span += step[s];
    }
    long extra_left = truth(m, wide_left) ? dist.side_half : 0, extra_right = truth(m, wide_right) ? dist.side_half : 0;
    long left = dist.edge + extra_left + (l.width - 2 * dist.edge - span - extra_left - extra_right) / 2;
    x[0] = left;
    for (int col = 1; col < K; ++col)
        x[col] = x[col - 1] + step[col - 1];
    auto gx = [&](int c) { return x[2 * c + 1]; };
    auto px = [&](int g) { return x[2 * g]; };

    std::vector<int> at[2];
    for (int r = 0; r < 2; ++r) {
        at[r].assign(S, -1);
        for (int d : devices[r])
            for (int c = 0; c < S; ++c)
                if (truth(m, A[d][c]))
                    at[r][c] = d;
    }

    // devices and diffusion; a shared gap between unequal widths steps at the notch
    for (int r = 0; r < 2; ++r) {
        const char *diff = r == NROW ? "ndiff" : "pdiff";
        const char *fet = r == NROW ? "scnfet" : "scpfet";
        const char *cont = r == NROW ? "ndiffc" : "pdiffc";
        auto boundary = [&](int g) {
            int a = at[r][g - 1], b = at[r][g];
            if (dev(a).width == dev(b).width)
                return px(g);
            return dev(a).width > dev(b).width ? gx(g - 1) + dist.notch_offset : gx(g) - dist.notch_offset;
        };
        for (int c = 0; c < S; ++c) {
            int d = at[r][c];
            if (d < 0)
                continue;
            long y1 = r == NROW ? tpl.n_diff_top - dev(d).width : tpl.p_diff_bottom;
            long y2 = r == NROW ? tpl.n_diff_top : tpl.p_diff_bottom + dev(d).width;
            bool shared_left = c > 0 && at[r][c - 1] >= 0;
            bool shared_right = c + 1 < S && at[r][c + 1] >= 0;
            long x1 = shared_left ? boundary(c) : px(c) - end_ext - (truth(m, side[r][c]) ? dist.side_half : 0);
            long x2 = shared_right ? boundary(c + 1) : px(c + 1) + end_ext + (truth(m, side[r][c + 1]) ? dist.side_half : 0);
            l.add(diff, {x1, y1, x2, y2});
            l.add(fet, {gx(c) - gate_half, y1, gx(c) + gate_half, y2});
        }
        const auto &row = row_tracks(r);
        for (int g = 0; g <= S; ++g) {
            if (!truth(m, contact[r][g]))
                continue;
            std::vector<int> on;
            for (size_t i = 0; i < row.size(); ++i)
                if (truth(m, strip[r][g][i]))
                    on.push_back(row[i]);
            if (truth(m, side[r][g])) {
                long y = tpl.track_y(on.front()), reach = dist.side_half + cut + li_ext;
                l.add(cont, centred(px(g) - dist.side_half, y, cut, cut));
                l.add(cont, centred(px(g) + dist.side_half, y, cut, cut));
                l.add("locali", {px(g) - reach, y - cut, px(g) + reach, y + cut});
                continue;
            }
            for (int k : on)
                l.add(cont, centred(px(g), tpl.track_y(k), cut, cut));
            long low = tpl.track_y(*std::min_element(on.begin(), on.end())) - cut - li_ext;
            long high = tpl.track_y(*std::max_element(on.begin(), on.end())) + cut + li_ext;
            l.add("locali", {px(g) - cut, low, px(g) + cut, high});
        }
    }

    // poly: one line a column from the lower device's end cap to the upper one's, through the pad;
    // a pad with two contacts holds them on the two pad tracks
    for (int c = 0; c < S; ++c) {
        int n = at[NROW][c], p = at[PROW][c];
        if (n < 0 && p < 0)
            continue;
        if (truth(m, split[c])) {
            for (int r = 0; r < 2; ++r) {
                const auto &on = tpl.split_pad_tracks[r];
                long y = (tpl.track_y(on[0]) + tpl.track_y(on[1])) / 2;
                int d = r == NROW ? n : p;
                long end = r == NROW ? tpl.n_diff_top - dev(d).width - endcap : tpl.p_diff_bottom + dev(d).width + endcap;
                l.add("poly", {gx(c) - gate_half, std::min(end, y), gx(c) + gate_half, std::max(end, y)});
                l.add("poly", {gx(c) - pad_half_x, y - pad_half_y, gx(c) + pad_half_x, y + pad_half_y});
                l.add("polycont", centred(gx(c), y, cut, cut));
                l.add("locali", {gx(c) - cut, y - cut - li_ext, gx(c) + cut, y + cut + li_ext});
            }
            continue;
        }
        std::vector<long> cuts = {tpl.gate_contact_y};
        if (truth(m, double_gate[c]))
            cuts = {tpl.track_y(tpl.pad_tracks[0]), tpl.track_y(tpl.pad_tracks[1])};
        long pad_low = cuts.front() - pad_half_y, pad_high = cuts.back() + pad_half_y;
        long bottom = n >= 0 ? tpl.n_diff_top - dev(n).width - endcap : pad_low;
        long top = p >= 0 ? tpl.p_diff_bottom + dev(p).width + endcap : pad_high;
        l.add("poly", {gx(c) - gate_half, bottom, gx(c) + gate_half, top});
        l.add("poly", {gx(c) - pad_half_x, pad_low, gx(c) + pad_half_x, pad_high});
        for (long y : cuts)
            l.add("polycont", centred(gx(c), y, cut, cut));
        if (cuts.size() == 1)
            l.add("locali", centred(gx(c), tpl.gate_contact_y, cut, cut));
        else if (truth(m, pad_across[c]))
            l.add("locali", {gx(c) - cut - li_ext, cuts.front() - cut, gx(c) + cut + li_ext, cuts.back() + cut});
        else
            l.add("locali", {gx(c) - cut, cuts.front() - cut - li_ext, gx(c) + cut, cuts.back() + cut + li_ext});
    }

    // wires
    std::map<int, std::vector<bool>> kept_nodes, kept_edges;
    for (int n : routed) {
        kept_nodes[n] = drawn_wires(m, kept_edges[n], n);
        for (int v = 0; v < (int)nodes.size(); ++v) {
            if (!kept_nodes[n][v])
                continue;
            const Node &nd = nodes[v];
            long y = tpl.track_y(nd.track);
            if (nd.layer == LI1 && nd.track > 0 && nd.track < tpl.track_count - 1)
                l.add("locali", centred(x[nd.col], y, cut, cut));
            if (nd.layer == MET1)
                l.add("metal1", centred(x[nd.col], y, m1_half, m1_half));
        }
        for (int e = 0; e < (int)edges.size(); ++e) {
            if (!kept_edges[n][e])
                continue;
            const Node &a = nodes[edges[e].a], &b = nodes[edges[e].b];
            long xa = x[a.col], xb = x[b.col], ya = tpl.track_y(a.track), yb = tpl.track_y(b.track);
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

    // labels: ports on the pin column nearest the middle of their run, inner nets on a piece of their own
    for (int n = 0; n < (int)nets.size(); ++n) {
        const auto &net = nets[n];
        if (!net.routed || n == vgnd || n == vpwr)
            continue;
        if (runs.count(n)) {
            bool placed = false;
            for (const Run &run : runs[n]) {
                if (!truth(m, run.chosen))
                    continue;
                bool joined = true;
                for (int col = run.col; col < run.col + run.steps; ++col)
                    joined = joined && kept_edges[n][find_edge(node(LI1, col, run.track), node(LI1, col + 1, run.track))];
                if (!joined)
                    continue;
                placed = true;
                long x1 = x[run.col] - cut + 1, x2 = x[run.col + run.steps] + cut - 1, middle = (x1 + x2) / 2;
                long best = -1;
                for (long j = 0; tpl.column_x(j) <= x2; ++j)
                    if (tpl.column_x(j) >= x1 && (best < 0 || std::labs(tpl.column_x(j) - middle) < std::labs(best - middle)))
                        best = tpl.column_x(j);
                add_port_label(l, sub, net.name, "locali", centred(best, tpl.track_y(run.track), 1, 1),
                               port_class(sub, net.name), "signal");
                break;
            }
            if (!placed)
                throw SolveError("width", "the pin of " + net.name + " is not joined to its net");
            continue;
        }
        int where = -1;
        for (int v = 0; v < (int)nodes.size() && where < 0; ++v)
            if (nodes[v].layer == LI1 && kept_nodes[n][v])
                where = v;
        if (where >= 0) {
            const Node &nd = nodes[where];
            add_port_label(l, sub, net.name, "locali", centred(x[nd.col], tpl.track_y(nd.track), cut, cut), "", "");
            continue;
        }

        // an inner net that never leaves the diffusion it shares
        for (int r = 0; r < 2 && where < 0; ++r)
            for (int g = 0; g <= S; ++g)
                if (truth(m, gap_net[r][g][n])) {
                    long y = r == NROW ? tpl.n_diff_top - tpl.rule("licon.1") : tpl.p_diff_bottom + tpl.rule("licon.1");
                    add_port_label(l, sub, net.name, r == NROW ? "ndiff" : "pdiff", centred(px(g), y, 1, 1), "", "");
                    where = g;
                    break;
                }
    }

    figures = tally(m, kept_nodes, kept_edges, sites, x);

    l.properties.push_back({"LEFclass", "CORE"});
    l.properties.push_back({"LEFsite", tpl.site});
    l.properties.push_back({"LEFsymmetry", "X Y"});
    return l;
}

}
