#include "contacts.hpp"

#include <algorithm>
#include <cstdlib>

#include "error.hpp"

namespace gird::check {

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

struct Kind {
    std::string name;
    const std::vector<Cut> *cuts;
    const Set *lower, *upper;
    Enclosure lower_enclosure, tap_enclosure, upper_enclosure;
    std::vector<KeepOut> keep_outs;
    std::vector<const std::vector<Cut> *> cut_layer;
    long spacing;
};

const long cut_size = 34, half = 17;

Set doubled(const Set &set) { return rects_set(rects_of(set), 2); }

Set doubled(const std::vector<Rect> &rects) { return rects_set(rects, 2); }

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

// The area is one half unit wider on every side than the true centres, so a corner pair stands two
// half units farther apart than the nearest true pair. The separation only ever helps as |dx| and
// |dy| grow, so corners are enough.
bool two_fit(const std::vector<Rect> &area, long spacing) {
    for (size_t i = 0; i < area.size(); ++i)
        for (size_t j = i; j < area.size(); ++j)
            for (long ax : {area[i].x1, area[i].x2})
                for (long ay : {area[i].y1, area[i].y2})
                    for (long bx : {area[j].x1, area[j].x2})
                        for (long by : {area[j].y1, area[j].y2}) {
                            long dx = std::max(0L, std::labs(ax - bx) - 2), dy = std::max(0L, std::labs(ay - by) - 2);
                            long gap_x = std::max(0L, dx - 2 * cut_size), gap_y = std::max(0L, dy - 2 * cut_size);
                            if (gap_x * gap_x + gap_y * gap_y >= 4 * spacing * spacing)
                                return true;
                        }
    return false;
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
        else if (c.two_fit)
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
    Enclosure diffusion{t.rule("licon.5a"), t.rule("licon.5c")};
    // tap contacts take licon.7 one way and nothing across, as Magic's deck checks them
    Enclosure tap{0, t.rule("licon.7")};
    Enclosure li1_over_licon{0, t.rule("li.5")};
    Enclosure poly{t.rule("licon.8"), t.rule("licon.8a")};
    Enclosure li1_under_mcon{0, 0};
    Enclosure metal1{t.rule("m1.4"), t.rule("m1.5")};
    long licon_space = t.rule("licon.2"), mcon_space = t.rule("ct.2");

    std::vector<Kind> kinds = {
        {"diff", &p.diff_cuts, &p.terminals, &p.li1, diffusion, tap, li1_over_licon,
         {{&p.transistors, t.rule("licon.11")}}, {&p.diff_cuts, &p.poly_cuts}, licon_space},
        {"poly", &p.poly_cuts, &p.poly, &p.li1, poly, poly, li1_over_licon,
         {{&p.p_diffusion, t.rule("licon.9")}, {&p.n_diffusion, t.rule("licon.14")}},
         {&p.diff_cuts, &p.poly_cuts}, licon_space},
        {"mcon", &p.mcon_cuts, &p.li1, &p.metal1, li1_under_mcon, li1_under_mcon, metal1, {}, {&p.mcon_cuts},
         mcon_space},
    };

    ContactReport report;
    report.cell = cell.cell;
    for (const Kind &k : kinds) {
        if (k.cuts->empty())
            continue;

        // cuts by overlap piece
        Set overlap = *k.lower;
        overlap &= *k.upper;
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

        // legal centres in both layers, less the keep-outs
        Set lower = doubled(*k.lower), upper = doubled(*k.upper);
        Set upper_centres = centres(upper, k.upper_enclosure);
        Set common = centres(lower, k.lower_enclosure);
        common &= upper_centres;
        Set common_tap = centres(lower, k.tap_enclosure);
        common_tap &= upper_centres;
        Set blocked;
        for (const KeepOut &keep : k.keep_outs)
            blocked |= keep_out(doubled(*keep.layer), keep.distance);

        for (int piece = 0; piece < overlap_pieces.count; ++piece) {
            if (held[piece].empty())
                continue;
            std::vector<Rect> own, others;
            for (size_t i = 0; i < overlap_pieces.rects.size(); ++i)
                if (overlap_pieces.piece[i] == piece)
                    own.push_back(overlap_pieces.rects[i]);
            for (const auto *layer : k.cut_layer)
                for (size_t i = 0; i < layer->size(); ++i)
                    if (layer != k.cuts || piece_of[i] != piece)
                        others.push_back((*layer)[i].box);

            bool on_tap = std::all_of(held[piece].begin(), held[piece].end(),
                                      [](const Cut *c) { return is_tap_contact(c->type); });
            Set area = doubled(own);
            area &= on_tap ? common_tap : common;
            area -= blocked;
            if (!others.empty())
                area -= keep_out(doubled(others), k.spacing);

            const Cut *first = *std::min_element(held[piece].begin(), held[piece].end(), [](const Cut *a, const Cut *b) {
                return std::make_pair(a->box.y1, a->box.x1) < std::make_pair(b->box.y1, b->box.x1);
            });
            Connection c;
            c.kind = k.name;
            c.x2 = first->box.x1 + first->box.x2;
            c.y2 = first->box.y1 + first->box.y2;
            c.cuts = (int)held[piece].size();
            c.two_fit = two_fit(rects_of(area), k.spacing);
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
