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
    std::string model;   // style or general
    double seconds = 0;  // wall time, a measurement only
};

// how a width of the search was settled: no placement, refuted, or the layout drawn, and by which model
struct WidthReport {
    int sites = 0;
    std::string outcome;
    std::string model;
};

// what the drawn layout holds, counted the way the contact report and the margin figures count it
struct ContactCount {
    int connections = 0;
    int with_two = 0;
    int single_where_two_fit = 0;
    int single_where_one_fits = 0;
};

struct Figures {
    ContactCount diff, poly, mcon;
    int li1_minimum = 0, li1_relaxed = 0;
    int met1_minimum = 0, met1_relaxed = 0;
};

struct CellResult {
    Layout layout;
    int sites = 0;
    int transistors = 0;
    std::vector<StageReport> stages;
    std::vector<CheckReport> checks;
    std::vector<WidthReport> widths;
    std::string routing;   // the model that drew the layout
    bool fixed = false;    // a fixed placement, routed at its own width
    int free_met1_low = -1;   // lowest track of the free met1 band, -1 for none
    int free_met1_tracks = 0;
    Figures figures;
};

// rails, wells and implants that every cell carries
void draw_frame(Layout &l, const Template &t, const Subckt &s, bool implants);
// the Magic port class of a port, from the direction its Verilog model declares
std::string port_class(const Subckt &s, const std::string &port);
void add_port_label(Layout &l, const Subckt &s, const std::string &net, const std::string &layer, const Rect &box,
                    const std::string &port_class, const std::string &use, bool abutment = false);

void count_rails(ContactCount &mcon, const Template &t, long width);
CellResult generate_fixed(const Subckt &s, const Settings &settings, const Template &t);
CellResult generate_flat(const Subckt &s, const Settings &settings, const Template &t);

std::string z3_version();

}
