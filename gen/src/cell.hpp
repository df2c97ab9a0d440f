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

// one solver call: the stage, the width asked for, the answer and the rlimit it used
struct CheckReport {
    std::string stage;
    int sites = 0;
    std::string answer;
    long used = 0;
};

struct CellResult {
    Layout layout;
    int sites = 0;
    int transistors = 0;
    std::vector<StageReport> stages;
    std::vector<CheckReport> checks;
};

// rails, wells and implants that every cell carries
void draw_frame(Layout &l, const Template &t, const Subckt &s, bool implants);
// the Magic port class of a port, from the direction its Verilog model declares
std::string port_class(const Subckt &s, const std::string &port);
void add_port_label(Layout &l, const Subckt &s, const std::string &net, const std::string &layer, const Rect &box,
                    const std::string &port_class, const std::string &use, bool abutment = false);

CellResult generate_fixed(const Subckt &s, const Settings &settings, const Template &t);
CellResult generate_flat(const Subckt &s, const Settings &settings, const Template &t);

std::string z3_version();

}
