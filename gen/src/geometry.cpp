#include "geometry.hpp"

#include <algorithm>
#include <set>

#include <boost/polygon/polygon.hpp>

namespace gird {

namespace bp = boost::polygon;

static const std::set<std::string> cut_layers = {
    "ndiffc", "pdiffc", "polycont", "viali", "psubdiffcont", "nsubdiffcont", "scnfet", "scpfet"};

void Layout::normalise() {
    for (auto &[name, rects] : layers) {
        if (cut_layers.count(name)) {
            std::sort(rects.begin(), rects.end());
            rects.erase(std::unique(rects.begin(), rects.end()), rects.end());
            continue;
        }
        bp::polygon_90_set_data<long> set;
        for (const auto &r : rects)
            set.insert(bp::rectangle_data<long>(r.x1, r.y1, r.x2, r.y2));
        std::vector<bp::rectangle_data<long>> parts;
        set.get_rectangles(parts);
        rects.clear();
        for (const auto &p : parts)
            rects.push_back({bp::xl(p), bp::yl(p), bp::xh(p), bp::yh(p)});
        std::sort(rects.begin(), rects.end());
    }
}

}
