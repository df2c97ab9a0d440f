#include <algorithm>
#include <set>

#include "error.hpp"
#include "flat.hpp"

namespace gird::flat {

Distances distances(const Template &t) {
    Distances d;
    d.cut = t.rule("licon.1") / 2;
    d.edge = t.rule("difftap.3") / 2 + t.margin + d.cut + t.rule("licon.5c");
    long gap_gate = t.rule("poly.1a") / 2 + t.rule("licon.11") + t.margin + d.cut;
    d.gate_pitch = t.rule("licon.1") + 2 * t.rule("licon.8") + t.rule("poly.2") + t.margin;
    d.notch_offset = t.length / 2 + t.rule("poly.7") + t.margin;
    d.notch_pitch = d.notch_offset + t.rule("poly.4") + t.margin + t.length / 2;
    d.gap_break = 2 * (d.cut + t.rule("licon.5c")) + t.rule("difftap.3") + t.margin;
    d.li1_pitch = t.rule("li.1") + t.rule("li.3") + t.margin;
    d.pin_step = t.column_pitch - 2 * d.cut + 2;

    // the second-contact forms of the template, as girdgen draws them
    const SecondContact &diff = t.second("diff"), &poly = t.second("poly"), &mcon = t.second("mcon");
    if (diff.stack != t.track_pitch)
        throw InputError(t.path, 0, "second_contacts.diff.stack must be the track pitch, where girdgen stacks diffusion contacts");
    if (poly.stack != (t.pad_tracks[1] - t.pad_tracks[0]) * t.track_pitch)
        throw InputError(t.path, 0, "second_contacts.poly.stack must be the distance of the pad tracks");
    if (diff.side < t.rule("licon.1") + t.rule("licon.2"))
        throw InputError(t.path, 0, "second_contacts.diff.side is under licon.1 plus licon.2");
    d.side_half = (diff.side + 1) / 2;
    // the li1 of the pair runs 0.08 past both contacts (li.5); it ends short of the li1 of a gate
    // column node on its track, and two such pairs across one gate keep li.3 plus the margin
    long pair_li1 = d.side_half + d.cut + t.rule("li.5");
    long pairs_apart = (t.rule("li.3") + t.margin + 1) / 2;
    d.side_step = std::max({gap_gate + d.side_half, pair_li1 + d.cut + 1, pair_li1 + pairs_apart});
    d.mcon_side = mcon.side;
    d.mcon_stack = (int)(mcon.stack / t.track_pitch);

    // a step takes the least gap to gate distance, or a value that meets one of the pair
    // distances with a neighbour at the least or at half, the li1 pitch or the pin step
    std::set<long> values = {gap_gate, d.li1_pitch, d.pin_step};
    for (long pair : {d.gate_pitch, d.notch_pitch, d.gap_break}) {
        values.insert((pair + 1) / 2);
        values.insert(pair - gap_gate);
    }

    // beside two contacts side by side, and across a break beside one or two such gaps
    values.insert(d.side_step);
    for (long pair : {d.gap_break + d.side_half, d.gap_break + 2 * d.side_half})
        values.insert(pair - d.side_step);
    for (long v : values)
        if (v >= gap_gate)
            d.steps.push_back(v);
    return d;
}

Model::Model(const Subckt &s, const Settings &settings, const Template &t, int columns, Routing kind)
    : sub(s), set(settings), tpl(t), dist(distances(t)), S(columns), K(2 * columns + 1), routing(kind), relax(ctx, "QF_FD"),
      joint(ctx, "QF_FD") {}

z3::expr Model::any(const std::vector<z3::expr> &v) { return join(v, true); }

z3::expr Model::all(const std::vector<z3::expr> &v) { return join(v, false); }

z3::expr Model::join(const std::vector<z3::expr> &v, bool disjunction) {
    if (v.empty())
        return ctx.bool_val(!disjunction);
    if (v.size() == 1)
        return v[0];
    z3::expr_vector ev(ctx);
    for (auto &e : v)
        ev.push_back(e);
    return disjunction ? z3::mk_or(ev) : z3::mk_and(ev);
}

// diffusion contacts sit on track centres inside the device, with licon.5a enclosure
std::vector<int> Model::contact_tracks(int d) const {
    std::vector<int> out;
    long enclose = dist.cut + tpl.rule("licon.5a");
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

int Model::net_of(int d, Side side) const {
    const Device &x = dev(d);
    return net_index.at(side == Side::GATE ? x.gate : side == Side::DRAIN ? x.drain : x.source);
}

// the drain sits on the device's left unless the device is flipped
z3::expr Model::side_at(int d, Side side, int gap) {
    bool drain = side == Side::DRAIN;
    std::vector<z3::expr> here;
    if (gap < S)
        here.push_back(A[d][gap] && (drain ? !F[d] : F[d]));
    if (gap > 0)
        here.push_back(A[d][gap - 1] && (drain ? F[d] : !F[d]));
    return any(here);
}

z3::expr Model::at_least(int step, long distance) {
    if (distance <= dist.steps.front())
        return tru();
    for (size_t k = 1; k < dist.steps.size(); ++k)
        if (dist.steps[k] >= distance)
            return level[step][k];
    return fls();
}

z3::expr Model::pair_at_least(int first, int second, long distance) {
    std::vector<z3::expr> ways;
    for (long v : dist.steps) {
        z3::expr other = at_least(second, distance - v);
        if (z3::eq(other, fls()))
            continue;
        ways.push_back(at_least(first, v) && other);
    }
    return any(ways);
}

void Model::classify_nets() {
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

int Model::lower_bound() const {
    int m = (int)std::max(devices[NROW].size(), devices[PROW].size());
    long width = 2 * dist.edge + 2 * dist.steps.front() * m + (m - 1) * (dist.gate_pitch - 2 * dist.steps.front());
    return (int)((width + tpl.site_width - 1) / tpl.site_width);
}

// the most columns that a layout of this many sites can hold, an empty one taking two least steps
int Model::columns_within(int sites) const {
    long room = sites * tpl.site_width - 2 * dist.edge;
    return room < 0 ? 0 : (int)(room / (2 * dist.steps.front()));
}

void Model::place() {
    int nd = (int)sub.devices.size();
    for (int d = 0; d < nd; ++d) {
        std::vector<z3::expr> row;
        z3::expr_vector one(ctx);
        for (int c = 0; c < S; ++c) {
            row.push_back(bool_var("a_" + dev(d).name + "_" + std::to_string(c)));
            one.push_back(row.back());
        }
        A.push_back(row);
        F.push_back(bool_var("f_" + dev(d).name));
        add_place(z3::atleast(one, 1));
        add_place(z3::atmost(one, 1));
        if (dev(d).drain == dev(d).source)
            add_place(!F[d]);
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
                add_place(z3::atmost(here, 1));
            occ[r].push_back(any(list));
        }
    for (int c = 0; c < S; ++c) {
        used.push_back(bool_var("used_" + std::to_string(c)));
        add_place(used[c] == (occ[NROW][c] || occ[PROW][c]));
    }

    // the cell spans from the first column to the last one in use; a column inside it may be
    // empty in both rows and then serves the wires alone
    inside.assign(S, fls());
    for (int c = S - 1; c >= 0; --c) {
        inside[c] = bool_var("inside_" + std::to_string(c));
        add_place(inside[c] == (c + 1 < S ? used[c] || inside[c + 1] : used[c]));
    }
    add_place(used[0]);

    // without split gates, the p and n gates of a column share one poly line and one pad
    if (!set.split_gates)
        for (int p : devices[PROW])
            for (int n : devices[NROW])
                if (dev(p).gate != dev(n).gate)
                    for (int c = 0; c < S; ++c)
                        add_place(!(A[p][c] && A[n][c]));

    // neighbours in a row share diffusion, so their facing nets agree
    for (int r = 0; r < 2; ++r)
        for (int d1 : devices[r])
            for (int d2 : devices[r]) {
                if (d1 == d2)
                    continue;
                std::vector<z3::expr> agree;
                for (Side s1 : {Side::DRAIN, Side::SOURCE})
                    for (Side s2 : {Side::DRAIN, Side::SOURCE})
                        if (net_of(d1, s1) == net_of(d2, s2))
                            agree.push_back((s1 == Side::DRAIN ? F[d1] : !F[d1]) && (s2 == Side::DRAIN ? !F[d2] : F[d2]));
                z3::expr ok = any(agree);
                for (int c = 0; c + 1 < S; ++c)
                    add_place(z3::implies(A[d1][c] && A[d2][c + 1], ok));
            }

    // a fixed placement keeps whichever order and image it was given
    if (fixed_placement)
        return;

    // parallel fingers on the same nets stand in a fixed order
    std::vector<bool> grouped(nd, false);
    for (int d1 = 0; d1 < nd; ++d1) {
        if (grouped[d1])
            continue;
        int last = d1;
        for (int d2 = d1 + 1; d2 < nd; ++d2) {
            const Device &a = dev(d1), &b = dev(d2);
            bool same = a.kind == b.kind && a.gate == b.gate && a.width == b.width && a.body == b.body &&
                        std::minmax(a.drain, a.source) == std::minmax(b.drain, b.source);
            if (!same || grouped[d2])
                continue;
            grouped[d2] = true;
            for (int c = 0; c < S; ++c) {
                std::vector<z3::expr> before;
                for (int k = 0; k < c; ++k)
                    before.push_back(A[last][k]);
                add_place(z3::implies(A[d2][c], any(before)));
            }
            last = d2;
        }
    }

    // the mirror image: device 0, first of its fingers, stands in the left half
    for (int c = 0; c < S; ++c)
        add_place(z3::implies(A[0][c], 2 * c < S ? inside[2 * c] : fls()));
}

void Model::space() {
    int steps = K - 1;
    for (int s = 0; s < steps; ++s) {
        std::vector<z3::expr> levels = {tru()};
        for (size_t k = 1; k < dist.steps.size(); ++k) {
            levels.push_back(bool_var("x_" + std::to_string(s) + "_" + std::to_string(k)));
            if (k > 1)
                add_place(z3::implies(levels[k], levels[k - 1]));
        }
        level.push_back(levels);
        if (levels.size() > 1)
            add_place(z3::implies(!inside[s / 2], !levels[1]));
    }

    // gate pitch, and a wider one where neighbours of unequal widths share diffusion with a notch
    for (int c = 0; c + 1 < S; ++c)
        add_place(z3::implies(used[c] && used[c + 1], pair_at_least(2 * c + 1, 2 * c + 2, dist.gate_pitch)));
    for (int r = 0; r < 2; ++r) {
        std::map<long, std::vector<std::vector<z3::expr>>> by_width;
        for (int d : devices[r]) {
            auto &list = by_width[dev(d).width];
            list.resize(S);
            for (int c = 0; c < S; ++c)
                list[c].push_back(A[d][c]);
        }
        if (by_width.size() < 2)
            continue;
        for (int c = 0; c + 1 < S; ++c) {
            std::vector<z3::expr> unequal;
            for (auto &[w1, left] : by_width)
                for (auto &[w2, right] : by_width)
                    if (w1 != w2)
                        unequal.push_back(any(left[c]) && any(right[c + 1]));
            add_place(z3::implies(any(unequal), pair_at_least(2 * c + 1, 2 * c + 2, dist.notch_pitch)));
        }
    }

    // a row that skips a column breaks its diffusion there
    for (int r = 0; r < 2; ++r)
        for (int c = 1; c + 1 < S; ++c)
            add_place(z3::implies(!occ[r][c] && occ[r][c - 1] && occ[r][c + 1], pair_at_least(2 * c, 2 * c + 1, dist.gap_break)));
}

z3::expr Model::width_within(int sites) {
    z3::expr_vector terms(ctx);
    std::vector<int> weights;
    for (int c = 0; c < S; ++c) {
        terms.push_back(inside[c]);
        weights.push_back((int)(2 * dist.steps.front()));
    }
    for (const z3::expr &wide : {wide_left, wide_right}) {
        terms.push_back(wide);
        weights.push_back((int)dist.side_half);
    }
    for (int s = 0; s < K - 1; ++s)
        for (size_t k = 1; k < dist.steps.size(); ++k) {
            terms.push_back(level[s][k]);
            weights.push_back((int)(dist.steps[k] - dist.steps[k - 1]));
        }
    z3::expr limit = bool_var("sites_" + std::to_string(sites));
    add_place(z3::implies(limit, z3::pble(terms, weights.data(), (int)(sites * tpl.site_width - 2 * dist.edge))));
    for (int c = columns_within(sites); c < S; ++c)
        add_place(z3::implies(limit, !used[c]));
    return limit;
}

void Model::derive() {
    int nn = (int)nets.size();
    for (int r = 0; r < 2; ++r) {
        const auto &tracks = row_tracks(r);
        for (int g = 0; g <= S; ++g) {
            std::vector<z3::expr> per_net, merged, near;
            for (int n = 0; n < nn; ++n) {
                std::vector<z3::expr> from_left, from_right;
                for (int d : devices[r])
                    for (Side side : {Side::DRAIN, Side::SOURCE}) {
                        if (net_of(d, side) != n)
                            continue;
                        bool drain = side == Side::DRAIN;
                        if (g > 0)
                            from_left.push_back(A[d][g - 1] && (drain ? F[d] : !F[d]));
                        if (g < S)
                            from_right.push_back(A[d][g] && (drain ? !F[d] : F[d]));
                    }
                z3::expr l = any(from_left), rr = any(from_right);
                per_net.push_back(l || rr);
                if (nets[n].internal2)
                    merged.push_back(l && rr);   // an inner net shared here needs no contact
            }
            gap_net[r].push_back(per_net);
            z3::expr left = g > 0 ? occ[r][g - 1] : fls();
            z3::expr right = g < S ? occ[r][g] : fls();
            contact[r].push_back((left || right) && !any(merged));

            // the contact strip takes the tracks that every device beside the gap holds
            std::vector<z3::expr> on;
            for (int k : tracks) {
                std::vector<z3::expr> short_of;
                for (int d : devices[r]) {
                    auto own = contact_tracks(d);
                    if (std::find(own.begin(), own.end(), k) != own.end())
                        continue;
                    if (g > 0)
                        short_of.push_back(A[d][g - 1]);
                    if (g < S)
                        short_of.push_back(A[d][g]);
                }
                on.push_back(contact[r][g] && !any(short_of));
            }
            strip[r].push_back(on);
        }
    }
    for (int c = 0; c < S; ++c) {
        std::vector<z3::expr> per_net, per_row[2];
        for (int n = 0; n < nn; ++n) {
            std::vector<z3::expr> list, in_row[2];
            for (int d = 0; d < (int)sub.devices.size(); ++d)
                if (net_of(d, Side::GATE) == n) {
                    list.push_back(A[d][c]);
                    in_row[row_of(d)].push_back(A[d][c]);
                }
            per_net.push_back(any(list));
            for (int r = 0; r < 2; ++r)
                per_row[r].push_back(any(in_row[r]));
        }
        gate_net.push_back(per_net);
        for (int r = 0; r < 2; ++r)
            gate_row[r].push_back(per_row[r]);

        std::vector<z3::expr> apart;
        for (int p : devices[PROW])
            for (int n : devices[NROW])
                if (dev(p).gate != dev(n).gate)
                    apart.push_back(A[p][c] && A[n][c]);
        split.push_back(bool_var("split_" + std::to_string(c)));
        add_place(split[c] == any(apart));
    }

    // two contacts side by side on a strip of one track: the gap widens to keep licon.11 to the
    // gates on both sides, and an outer gap widens the cell
    std::vector<z3::expr> right_end;
    for (int r = 0; r < 2; ++r)
        for (int g = 0; g <= S; ++g) {
            z3::expr two = bool_var(std::string(r == NROW ? "side_n_" : "side_p_") + std::to_string(g));
            side[r].push_back(two);
            z3::expr single = strip[r][g].size() > 1 ? contact[r][g] && !strip[r][g][1] : contact[r][g];
            add_place(z3::implies(two, single));
            if (g > 0)
                add_place(z3::implies(two, at_least(2 * g - 1, dist.side_step)));
            if (g < S)
                add_place(z3::implies(two && inside[g], at_least(2 * g, dist.side_step)));
            if (g > 0) {
                z3::expr last = g < S ? inside[g - 1] && !inside[g] : inside[g - 1];
                right_end.push_back(last && two);
            }
        }
    for (int r = 0; r < 2; ++r)
        for (int c = 1; c + 1 < S; ++c) {
            z3::expr gap = !occ[r][c] && occ[r][c - 1] && occ[r][c + 1];
            add_place(z3::implies(gap && (side[r][c] || side[r][c + 1]), pair_at_least(2 * c, 2 * c + 1, dist.gap_break + dist.side_half)));
            add_place(z3::implies(gap && side[r][c] && side[r][c + 1], pair_at_least(2 * c, 2 * c + 1, dist.gap_break + 2 * dist.side_half)));
        }
    wide_left = bool_var("wide_left");
    wide_right = bool_var("wide_right");
    add_place(wide_left == (side[NROW][0] || side[PROW][0]));
    add_place(wide_right == any(right_end));
}

z3::expr Model::pad_at(int pad, int c, int n) {
    if (pad == SHARED)
        return gate_net[c][n] && !split[c];
    return split[c] && gate_row[pad == SPLIT_N ? NROW : PROW][c][n];
}

std::vector<int> Model::pad_tracks(int pad) const {
    if (pad == SHARED)
        return tpl.pad_tracks;
    return tpl.split_pad_tracks[pad == SPLIT_N ? NROW : PROW];
}

int Model::pad_held(int pad) const {
    if (pad == SPLIT_N)
        return tpl.split_pad_tracks[NROW][0];
    if (pad == SPLIT_P)
        return tpl.split_pad_tracks[PROW][1];
    return -1;
}

void Model::build() {
    place();
    space();
    derive();
    build_grid();
    route();
    pins();
    pair_up();
    if (routing == Routing::STYLE)
        trunks();
    else
        connect();
    explain();
    objectives();
}

// a case that fixes its placement leaves routing alone to the solver
void Model::fix(const std::map<std::string, Fixed> &where) {
    for (int d = 0; d < (int)sub.devices.size(); ++d) {
        const Fixed &f = where.at(dev(d).name);
        add_place(A[d][f.column]);
        add_place(f.flipped ? F[d] : !F[d]);
    }
}

}
