#pragma once
#include <string>
#include <vector>

#include "geometry.hpp"
#include "netlist.hpp"
#include "settings.hpp"
#include "template.hpp"

namespace gird {

struct StageReport {
    std::string name;
    long rlimit = 0;
    long used = 0;
    std::string result;   // optimal
    long value = 0;       // the objective's proven value
};

struct CellResult {
    Layout layout;
    int sites = 0;
    int transistors = 0;
    std::vector<StageReport> stages;
};

// rails, wells and implants that every cell carries
void draw_frame(Layout &l, const Template &t, const Subckt &s, bool implants);
void add_port_label(Layout &l, const Subckt &s, const std::string &net, const std::string &layer, const Rect &box,
                    const std::string &port_class, const std::string &use, bool abutment = false);

CellResult generate_fixed(const Subckt &s, const Settings &settings, const Template &t);
CellResult generate_flat(const Subckt &s, const Settings &settings, const Template &t);

std::string z3_version();

}
