#pragma once
#include <string>
#include <vector>

#include "magread.hpp"
#include "template.hpp"

namespace gird::check {

// facing intervals of one layer between shapes of different nets, by distance class
struct LayerMargins {
    std::string layer;
    std::string rule_name;
    long rule = 0;
    int minimum = 0;    // rule <= d < rule + margin
    int relaxed = 0;    // rule + margin <= d < rule + 2 margin
    int below = 0;      // d < rule
};

struct MarginReport {
    std::string cell;
    std::vector<LayerMargins> layers;
};

MarginReport check_margins(const MagCell &cell, const Planes &planes, const Template &t);

}
