#include "contacts.hpp"

#include <algorithm>
#include <array>
#include <numeric>
#include <sstream>

#include "error.hpp"

namespace gird::check {

namespace bp = boost::polygon;
using namespace boost::polygon::operators;

const char *const contact_kinds[3] = {"diff", "poly", "mcon"};

namespace {

// e1 on every side and e2 on one of two adjacent sides
struct Enclosure {
    long all = 0;
    long one = 0;
};

struct KeepOut {
    const Set *layer;
    long distance;
};

enum Plane { terminals, poly, li1, metal1 };

struct Kind {
    std::string name;
    const std::vector<Cut> *cuts;
    Plane lower, upper;
    Enclosure lower_enclosure, tap_enclosure, upper_enclosure;
    std::vector<KeepOut> keep_outs;
    std::vector<const std::vector<Cut> *> cut_layer;
    long spacing;
};

// a drawn layer by connected piece, with the spacing it keeps to other nets where it may grow
struct Layer {
    const Set *drawn;
    long spacing;
    Pieces pieces;
    int first = 0;
};

const long half = 17;

Set doubled(const Set &set) { return rects_set(rects_of(set), 2); }

Set doubled(const std::vector<Rect> &rects) { return rects_set(rects, 2); }

Set box(long x1, long y1, long x2, long y2) {
    Set set;
    if (x1 < x2 && y1 < y2)
        set.insert(bp::rectangle_data<long>(x1, y1, x2, y2));
    return set;
}

// the connected piece that holds a point given in the set's own units
Set piece_at(const Set &set, long x, long y) {
    Pieces p = pieces(set);
    int at = p.at(2 * x, 2 * y);
    std::vector<Rect> rects;
    for (size_t i = 0; i < p.rects.size(); ++i)
        if (p.piece[i] == at)
            rects.push_back(p.rects[i]);
    return rects_set(rects);
}

// Every length below is in half units. Eroding by one half unit less than the distance leaves an
// exact fit as a strip two half units wide instead of a line of no area.
Set centres(const Set &layer, Enclosure e) {
    long along = 2 * (half + e.one) - 1, across = 2 * (half + e.all) - 1;
    Set result = eroded(layer, along, across);
    result |= eroded(layer, across, along);
    return result;
}

Set keep_out(const Set &layer, long distance) {
    long reach = 2 * (half + distance) - 1;
    return grown(layer, reach, reach);
}

// A centre fits where the area covers the 2 x 2 box around it, so the candidates, each two half
// units high, count only in columns that the area covers over their full height.
bool covers(const Set &area, const Set &candidates) {
    Set hit = area & candidates;
    Set missed = candidates - area;
    hit -= grown(missed, 0, 2);
    return !hit.empty();
}

std::string second_form(const Set &area, long x, long y, const SecondContact &form) {
    const long far = 1L << 30;
    long side = 2 * form.side, stack = 2 * form.stack;
    if (side) {
        Set beside = box(x + side - 1, y - 1, far, y + 1);
        beside |= box(-far, y - 1, x - side + 1, y + 1);
        if (covers(area, beside))
            return "side";
    }
    if (stack) {
        Set above = box(x - 1, y + stack - 1, x + 1, y + stack + 1);
        above |= box(x - 1, y - stack - 1, x + 1, y - stack + 1);
        if (covers(area, above))
            return "stack";
    }
    return "";
}

Rect boundary(const MagCell &cell) {
    for (const auto &[name, value] : cell.properties) {
        if (name != "FIXED_BBOX")
            continue;
        std::istringstream words(value);
        Rect r;
        std::string rest;
        if (!(words >> r.x1 >> r.y1 >> r.x2 >> r.y2) || words >> rest || r.x1 >= r.x2 || r.y1 >= r.y2)
            throw InputError(cell.path, 0, "garbled FIXED_BBOX " + value);
        return r;
    }
    throw InputError(cell.path, 0, "no FIXED_BBOX: the free space is bounded by the cell boundary");
}

std::string where(const Cut &c) {
    const Rect &b = c.box;
    return std::to_string(b.x1) + " " + std::to_string(b.y1) + " " + std::to_string(b.x2) + " " + std::to_string(b.y2);
}

}

ContactTally ContactReport::tally(const std::string &kind) const {
    ContactTally t;
    for (const auto &c : connections) {
        if (c.kind != kind)
            continue;
        t.connections++;
        if (c.cuts >= 2)
            t.with_two++;
        else if (c.two_fit())
            t.single_where_two_fit++;
        else
            t.single_where_one_fits++;
    }
    return t;
}

ContactTally ContactReport::total() const {
    ContactTally sum;
    for (const char *kind : contact_kinds) {
        ContactTally t = tally(kind);
        sum.connections += t.connections;
        sum.with_two += t.with_two;
        sum.single_where_two_fit += t.single_where_two_fit;
        sum.single_where_one_fits += t.single_where_one_fits;
    }
    return sum;
}

ContactReport check_contacts(const MagCell &cell, const Planes &p, const Template &t) {
    Rect frame = boundary(cell);
    Enclosure diffusion{t.rule("licon.5a"), t.rule("licon.5c")};
    // tap contacts take licon.7 one way and nothing across, as Magic's deck checks them
    Enclosure tap{0, t.rule("licon.7")};
    Enclosure li1_over_licon{0, t.rule("li.5")};
    Enclosure poly_enclosure{t.rule("licon.8"), t.rule("licon.8a")};
    Enclosure li1_under_mcon{0, 0};
    Enclosure metal1_over_mcon{t.rule("m1.4"), t.rule("m1.5")};
    long licon_space = t.rule("licon.2"), mcon_space = t.rule("ct.2");

    std::vector<Kind> kinds = {
        {"diff", &p.diff_cuts, terminals, li1, diffusion, tap, li1_over_licon,
         {{&p.transistors, t.rule("licon.11")}}, {&p.diff_cuts, &p.poly_cuts}, licon_space},
        {"poly", &p.poly_cuts, poly, li1, poly_enclosure, poly_enclosure, li1_over_licon,
         {{&p.p_diffusion, t.rule("licon.9")}, {&p.n_diffusion, t.rule("licon.14")}},
         {&p.diff_cuts, &p.poly_cuts}, licon_space},
        {"mcon", &p.mcon_cuts, li1, metal1, li1_under_mcon, li1_under_mcon, metal1_over_mcon, {}, {&p.mcon_cuts},
         mcon_space},
    };

    // nets: pieces of the four layers joined by their cuts
    std::array<Layer, 4> layers = {{{&p.terminals, 0, {}},
                                     {&p.poly, t.rule("poly.2"), {}},
                                     {&p.li1, t.rule("li.3"), {}},
                                     {&p.metal1, t.rule("m1.2"), {}}}};
    int nodes = 0;
    for (Layer &l : layers) {
        l.pieces = pieces(*l.drawn);
        l.first = nodes;
        nodes += l.pieces.count;
    }
    std::vector<int> parent(nodes);
    std::iota(parent.begin(), parent.end(), 0);
    auto root = [&](int i) {
        while (parent[i] != i)
            i = parent[i] = parent[parent[i]];
        return i;
    };
    auto node = [&](Plane plane, const Cut &c) {
        int at = layers[plane].pieces.at(c.box.x1 + c.box.x2, c.box.y1 + c.box.y2);
        return at < 0 ? -1 : layers[plane].first + at;
    };
    for (const Kind &k : kinds)
        for (const Cut &c : *k.cuts) {
            int a = node(k.lower, c), b = node(k.upper, c);
            if (a >= 0 && b >= 0)
                parent[root(a)] = root(b);
        }

    // A layer grows inside the cell boundary less half its spacing, so that abutting cells keep it, and
    // stays its spacing clear of other nets. Poly also stays poly.4 clear of all diffusion, its own
    // gates included, so a grown pad never makes or touches a transistor.
    Set poly_keep_off = grown(doubled(p.diffusion), 2 * t.rule("poly.4"), 2 * t.rule("poly.4"));
    auto grow = [&](Plane plane, int net, long x, long y) {
        const Layer &l = layers[plane];
        if (!l.spacing)
            return doubled(*l.drawn);
        std::vector<Rect> own, others;
        for (size_t i = 0; i < l.pieces.rects.size(); ++i)
            (root(l.first + l.pieces.piece[i]) == net ? own : others).push_back(l.pieces.rects[i]);
        Set room = box(2 * frame.x1 + l.spacing, 2 * frame.y1 + l.spacing, 2 * frame.x2 - l.spacing,
                       2 * frame.y2 - l.spacing);
        room -= grown(doubled(others), 2 * l.spacing, 2 * l.spacing);
        if (plane == poly)
            room -= poly_keep_off;
        room |= doubled(own);
        return piece_at(room, x, y);
    };

    ContactReport report;
    report.cell = cell.cell;
    for (const Kind &k : kinds) {
        if (k.cuts->empty())
            continue;

        // cuts by drawn overlap piece
        Set overlap = *layers[k.lower].drawn;
        overlap &= *layers[k.upper].drawn;
        Pieces overlap_pieces = pieces(overlap);
        std::vector<int> piece_of;
        std::vector<std::vector<const Cut *>> held(overlap_pieces.count);
        for (const Cut &c : *k.cuts) {
            int at = overlap_pieces.at(c.box.x1 + c.box.x2, c.box.y1 + c.box.y2);
            if (at < 0)
                throw InputError(cell.path, c.line,
                                 c.type + " cut " + where(c) + " lies outside the overlap of " + k.name + " layers");
            piece_of.push_back(at);
            held[at].push_back(&c);
        }

        Set blocked;
        for (const KeepOut &keep : k.keep_outs)
            blocked |= keep_out(doubled(*keep.layer), keep.distance);

        for (int piece = 0; piece < overlap_pieces.count; ++piece) {
            if (held[piece].empty())
                continue;
            // an li1 to met1 connection that reaches the bottom or top edge is a rail
            bool rail = false;
            for (size_t i = 0; i < overlap_pieces.rects.size(); ++i) {
                const Rect &r = overlap_pieces.rects[i];
                bool edge = (r.y1 <= frame.y1 && frame.y1 <= r.y2) || (r.y1 <= frame.y2 && frame.y2 <= r.y2);
                rail |= k.upper == metal1 && overlap_pieces.piece[i] == piece && edge;
            }
            std::vector<Rect> others;
            for (const auto *layer : k.cut_layer)
                for (size_t i = 0; i < layer->size(); ++i)
                    if (layer != k.cuts || piece_of[i] != piece)
                        others.push_back((*layer)[i].box);

            const Cut *first = *std::min_element(held[piece].begin(), held[piece].end(), [](const Cut *a, const Cut *b) {
                return std::make_pair(a->box.y1, a->box.x1) < std::make_pair(b->box.y1, b->box.x1);
            });
            long x = first->box.x1 + first->box.x2, y = first->box.y1 + first->box.y2;

            // rails are template shapes along the row, so they are judged as drawn
            int net = root(node(li1, *first));
            Set lower = rail ? doubled(*layers[k.lower].drawn) : grow(k.lower, net, x, y);
            Set upper = rail ? doubled(*layers[k.upper].drawn) : grow(k.upper, net, x, y);
            Set both = lower;
            both &= upper;

            bool on_tap = std::all_of(held[piece].begin(), held[piece].end(),
                                      [](const Cut *c) { return is_tap_contact(c->type); });
            Set area = piece_at(both, x, y);
            area &= centres(lower, on_tap ? k.tap_enclosure : k.lower_enclosure);
            area &= centres(upper, k.upper_enclosure);
            area -= blocked;
            if (!others.empty())
                area -= keep_out(doubled(others), k.spacing);

            Connection c;
            c.kind = k.name;
            c.x2 = x;
            c.y2 = y;
            c.cuts = (int)held[piece].size();
            c.form = second_form(area, x, y, t.second(k.name));
            report.connections.push_back(c);
        }
    }

    std::stable_sort(report.connections.begin(), report.connections.end(), [](const Connection &a, const Connection &b) {
        auto rank = [](const std::string &kind) {
            return std::find_if(std::begin(contact_kinds), std::end(contact_kinds),
                                [&](const char *name) { return kind == name; }) - std::begin(contact_kinds);
        };
        return std::make_tuple(rank(a.kind), a.y2, a.x2) < std::make_tuple(rank(b.kind), b.y2, b.x2);
    });
    return report;
}

}
