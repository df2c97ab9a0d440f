#pragma once
#include <map>
#include <string>
#include <tuple>
#include <vector>

namespace gird {

// all coordinates in 5 nm units, as Magic's internal units at magscale 1 2
struct Rect {
    long x1, y1, x2, y2;
    bool operator<(const Rect &o) const { return std::tie(x1, y1, x2, y2) < std::tie(o.x1, o.y1, o.x2, o.y2); }
    bool operator==(const Rect &o) const { return std::tie(x1, y1, x2, y2) == std::tie(o.x1, o.y1, o.x2, o.y2); }
};

inline Rect centred(long x, long y, long half_w, long half_h) { return {x - half_w, y - half_h, x + half_w, y + half_h}; }

struct Label {
    std::string layer;
    Rect box;
    std::string text;
    int port = 0;              // 0 for a plain label
    std::string port_class;    // input, output, bidirectional
    std::string port_use;      // signal, power, ground
    bool abutment = false;
};

struct Layout {
    std::string cell;
    long width = 0;
    long height = 0;
    std::map<std::string, std::vector<Rect>> layers;
    std::vector<Label> labels;
    std::vector<std::pair<std::string, std::string>> properties;

    void add(const std::string &layer, const Rect &r) { layers[layer].push_back(r); }
    // merge each mergeable layer into disjoint rectangles; contact layers keep their cuts
    void normalise();
};

}
