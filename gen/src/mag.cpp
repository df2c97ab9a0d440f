#include "mag.hpp"

#include <algorithm>
#include <sstream>

namespace gird {

// later layers paint over earlier ones when Magic reads the file
static const char *paint_order[] = {
    "nwell", "pwell", "ndiff", "pdiff", "psubdiff", "nsubdiff", "poly", "scnfet", "scpfet",
    "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "locali", "viali", "metal1"};

std::string mag_text(Layout layout, const std::string &generator) {
    layout.normalise();
    std::ostringstream out;
    out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
    for (const char *name : paint_order) {
        auto it = layout.layers.find(name);
        if (it == layout.layers.end() || it->second.empty())
            continue;
        out << "<< " << name << " >>\n";
        for (const auto &r : it->second)
            out << "rect " << r.x1 << " " << r.y1 << " " << r.x2 << " " << r.y2 << "\n";
    }

    auto labels = layout.labels;
    std::sort(labels.begin(), labels.end(), [](const Label &a, const Label &b) {
        return std::tie(a.port, a.text, a.layer, a.box) < std::tie(b.port, b.text, b.layer, b.box);
    });
    out << "<< labels >>\n";
    for (const auto &l : labels) {
        const Rect &b = l.box;
        if (l.port > 0) {
            out << "flabel " << l.layer << " s " << b.x1 << " " << b.y1 << " " << b.x2 << " " << b.y2
                << " 0 FreeSans 200 0 0 0 " << l.text << "\n";
            out << "port " << l.port << " nsew " << l.port_use << " " << l.port_class << (l.abutment ? " abutment" : "") << "\n";
        } else {
            out << "rlabel " << l.layer << " " << b.x1 << " " << b.y1 << " " << b.x2 << " " << b.y2 << " 0 " << l.text << "\n";
        }
    }

    out << "<< properties >>\n";
    out << "string FIXED_BBOX 0 0 " << layout.width << " " << layout.height << "\n";
    out << "string GENERATOR " << generator << "\n";
    auto props = layout.properties;
    std::sort(props.begin(), props.end());
    for (const auto &[key, value] : props)
        out << "string " << key << " " << value << "\n";
    out << "<< end >>\n";
    return out.str();
}

}
