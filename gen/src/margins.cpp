#include "margins.hpp"

#include <algorithm>
#include <map>
#include <numeric>
#include <tuple>

namespace gird::check {

namespace {

struct Shape {
    Rect box;
    int polygon;
    int net;
};

// a facing: its stretch along the edges, the gap it spans, and the gap's width
struct Facing {
    long low, high, gap_low, gap_high, distance;
};

class Nets {
public:
    explicit Nets(int count) : parent(count) { std::iota(parent.begin(), parent.end(), 0); }
    int find(int i) {
        while (parent[i] != i)
            i = parent[i] = parent[parent[i]];
        return i;
    }
    void join(int a, int b) {
        if (a >= 0 && b >= 0)
            parent[find(a)] = find(b);
    }

private:
    std::vector<int> parent;
};

long centre_x2(const Rect &r) { return r.x1 + r.x2; }
long centre_y2(const Rect &r) { return r.y1 + r.y2; }

// x or y view of a rectangle, so one routine serves both directions
struct Axis {
    bool along_x;
    long low(const Rect &r) const { return along_x ? r.x1 : r.y1; }
    long high(const Rect &r) const { return along_x ? r.x2 : r.y2; }
    long side_low(const Rect &r) const { return along_x ? r.y1 : r.x1; }
    long side_high(const Rect &r) const { return along_x ? r.y2 : r.x2; }
};

void count_layer(const std::vector<Shape> &shapes, long window, std::map<std::tuple<int, int, int>, std::vector<Facing>> &faces) {
    for (int direction = 0; direction < 2; ++direction) {
        Axis axis{direction == 0};
        for (size_t i = 0; i < shapes.size(); ++i)
            for (size_t j = 0; j < shapes.size(); ++j) {
                const Shape &a = shapes[i], &b = shapes[j];
                if (i == j || a.net == b.net || axis.high(a.box) > axis.low(b.box))
                    continue;
                long gap = axis.low(b.box) - axis.high(a.box);
                long low = std::max(axis.side_low(a.box), axis.side_low(b.box));
                long high = std::min(axis.side_high(a.box), axis.side_high(b.box));
                if (gap >= window || high <= low)
                    continue;

                // whatever stands in the gap hides the two from each other there
                std::vector<std::pair<long, long>> open = {{low, high}};
                for (size_t k = 0; k < shapes.size() && !open.empty(); ++k) {
                    const Rect &r = shapes[k].box;
                    if (k == i || k == j || axis.low(r) >= axis.low(b.box) || axis.high(r) <= axis.high(a.box))
                        continue;
                    std::vector<std::pair<long, long>> left;
                    for (auto [from, to] : open) {
                        long cut_from = std::max(from, axis.side_low(r)), cut_to = std::min(to, axis.side_high(r));
                        if (cut_to <= cut_from) {
                            left.push_back({from, to});
                            continue;
                        }
                        if (cut_from > from)
                            left.push_back({from, cut_from});
                        if (to > cut_to)
                            left.push_back({cut_to, to});
                    }
                    open = left;
                }

                auto key = std::make_tuple(std::min(a.polygon, b.polygon), std::max(a.polygon, b.polygon), direction);
                for (auto [from, to] : open)
                    faces[key].push_back({from, to, axis.high(a.box), axis.low(b.box), gap});
            }
    }
}

LayerMargins figures(const std::string &layer, const std::string &rule_name, const std::vector<Shape> &shapes,
                     const Template &t) {
    LayerMargins m;
    m.layer = layer;
    m.rule_name = rule_name;
    m.rule = t.rule(rule_name);
    std::map<std::tuple<int, int, int>, std::vector<Facing>> faces;
    count_layer(shapes, m.rule + 2 * t.margin, faces);

    // facings of one pair whose gaps overlap or touch count once, at their least distance; the same
    // pair facing across another gap is another spacing
    for (auto &[key, list] : faces) {
        Nets groups((int)list.size());
        for (size_t i = 0; i < list.size(); ++i)
            for (size_t j = i + 1; j < list.size(); ++j) {
                const Facing &a = list[i], &b = list[j];
                if (a.low <= b.high && b.low <= a.high && a.gap_low <= b.gap_high && b.gap_low <= a.gap_high)
                    groups.join((int)i, (int)j);
            }
        std::map<int, long> least;
        for (size_t i = 0; i < list.size(); ++i) {
            int group = groups.find((int)i);
            auto it = least.find(group);
            least[group] = it == least.end() ? list[i].distance : std::min(it->second, list[i].distance);
        }
        for (const auto &entry : least) {
            long distance = entry.second;
            if (distance < m.rule)
                m.below++;
            else if (distance < m.rule + t.margin)
                m.minimum++;
            else
                m.relaxed++;
        }
    }
    return m;
}

}

MarginReport check_margins(const MagCell &cell, const Planes &p, const Template &t) {
    Pieces li1 = pieces(p.li1), metal1 = pieces(p.metal1), poly = pieces(p.poly), terminals = pieces(p.terminals);
    int metal1_base = li1.count, poly_base = metal1_base + metal1.count, terminal_base = poly_base + poly.count;
    Nets nets(terminal_base + terminals.count);
    auto offset = [](int index, int base) { return index < 0 ? -1 : index + base; };

    // cuts join the pieces they stand in
    auto join = [&](const std::vector<Cut> &cuts, const Pieces &lower, int base) {
        for (const Cut &c : cuts) {
            long x = centre_x2(c.box), y = centre_y2(c.box);
            nets.join(offset(lower.at(x, y), base), li1.at(x, y));
        }
    };
    join(p.mcon_cuts, metal1, metal1_base);
    join(p.poly_cuts, poly, poly_base);
    join(p.diff_cuts, terminals, terminal_base);

    auto layer_shapes = [&](const Pieces &pieces_of_layer, int base) {
        std::vector<Shape> shapes;
        for (size_t i = 0; i < pieces_of_layer.rects.size(); ++i) {
            int piece = pieces_of_layer.piece[i];
            shapes.push_back({pieces_of_layer.rects[i], piece, base < 0 ? piece : nets.find(piece + base)});
        }
        return shapes;
    };

    // a cut takes the net of the li1 it stands in; nets above every piece index stand alone
    auto cut_shapes = [&](std::vector<const std::vector<Cut> *> lists) {
        std::vector<Shape> shapes;
        int alone = terminal_base + terminals.count;
        for (const auto *list : lists)
            for (const Cut &c : *list) {
                int at = li1.at(centre_x2(c.box), centre_y2(c.box));
                int index = (int)shapes.size();
                shapes.push_back({c.box, index, at < 0 ? alone++ : nets.find(at)});
            }
        return shapes;
    };

    MarginReport report;
    report.cell = cell.cell;
    report.layers.push_back(figures("diffusion", "difftap.3", layer_shapes(pieces(p.diffusion), -1), t));
    report.layers.push_back(figures("poly", "poly.2", layer_shapes(poly, poly_base), t));
    report.layers.push_back(figures("licon", "licon.2", cut_shapes({&p.diff_cuts, &p.poly_cuts}), t));
    report.layers.push_back(figures("li1", "li.3", layer_shapes(li1, 0), t));
    report.layers.push_back(figures("mcon", "ct.2", cut_shapes({&p.mcon_cuts}), t));
    report.layers.push_back(figures("metal1", "m1.2", layer_shapes(metal1, metal1_base), t));
    return report;
}

}
