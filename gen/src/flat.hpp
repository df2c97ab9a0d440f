#pragma once
#include <map>
#include <string>
#include <tuple>
#include <vector>

#include <z3++.h>

#include "cell.hpp"

namespace gird::flat {

enum Row { NROW = 0, PROW = 1 };
enum Layer { LI1 = 0, MET1 = 1, MCON = 2, RAIL = 3 };
enum class Side { GATE, DRAIN, SOURCE };

// general: each net joined by Boolean commodity flow over the whole grid; style: one horizontal trunk
// a net with a vertical riser to it in each gap column that holds the net's diffusion or gate jog
enum class Routing { GENERAL, STYLE };

struct NetInfo {
    std::string name;
    bool port = false;
    bool routed = true;     // VPB and VNB are wells, not wires
    int gates = 0;
    int diffusions = 0;
    bool internal2 = false; // two diffusion terminals, no gate, not a port
};

struct Node {
    Layer layer;
    int col;      // x-order column: even for gaps, odd for gates
    int track;
};

struct Edge {
    Layer layer;
    int a, b;     // node ids
};

// a terminal that a net's wires must reach
struct Slot {
    int device;
    Side side;
};

// a pin: a horizontal li1 run on one track, long enough to hold a pin column
struct Run {
    int track;
    int col;      // the run covers col to col + steps
    int steps;    // 1 or 2
    z3::expr chosen;
};

// distances in 5 nm units, from the template's rules
// two mcons of one net joined on li1 and met1: side by side on one track in neighbouring gap
// columns, or stacked two tracks apart in one gap column
struct Pair {
    int net;
    std::vector<int> edges;   // the two mcons and the li1 and met1 that join them
    z3::expr chosen;
};

// where a device stands when a case fixes its placement
struct Fixed {
    int column;
    bool flipped;
};

struct Distances {
    long cut = 0;          // half a contact
    long edge = 0;         // cell edge to the outer gap centre
    long gate_pitch = 0;   // gate to gate
    long notch_pitch = 0;  // gate to gate across a notch
    long notch_offset = 0; // wide gate centre to the notch
    long gap_break = 0;    // gap to gap across a skipped gate
    long li1_pitch = 0;
    long pin_step = 0;     // a one-step run at least this long holds a pin column
    long side_half = 0;    // gap centre to each of two diffusion contacts side by side
    long side_step = 0;    // gap to gate beside two diffusion contacts side by side
    long mcon_side = 0;    // least distance of an mcon pair side by side
    int mcon_stack = 0;    // tracks between the mcons of a stacked pair, 0 for none
    std::vector<long> steps;   // the distances a step between neighbouring columns may take
};

Distances distances(const Template &t);

class Model {
public:
    Model(const Subckt &s, const Settings &settings, const Template &t, int columns, Routing routing = Routing::GENERAL);

    const Subckt &sub;
    const Settings &set;
    const Template &tpl;
    Distances dist;
    int S = 0;   // gate columns
    int K = 0;   // x-order columns
    Routing routing;
    bool fixed_placement = false;   // set before build(): no symmetry is broken

    z3::context ctx;
    z3::solver relax;   // placement alone
    z3::solver joint;   // placement and routing

    std::vector<NetInfo> nets;
    std::map<std::string, int> net_index;
    std::vector<int> routed;
    int vgnd = -1, vpwr = -1;
    std::vector<int> devices[2];

    // placement
    std::vector<std::vector<z3::expr>> A;            // device, column
    std::vector<z3::expr> F;                         // device flipped: drain on the right
    std::vector<z3::expr> occ[2];                    // row, column
    std::vector<z3::expr> used;                      // column holds a device in either row
    std::vector<z3::expr> inside;                    // column lies within the cell's span
    std::vector<z3::expr> contact[2];                // row, gap
    std::vector<std::vector<z3::expr>> strip[2];     // row, gap, index into the row's contact tracks
    std::vector<std::vector<z3::expr>> gap_net[2];   // row, gap, net
    std::vector<std::vector<z3::expr>> gate_net;     // column, net
    std::vector<std::vector<z3::expr>> gate_row[2];  // row, column, net
    std::vector<z3::expr> split;                     // column: its p and n gates take different nets
    std::vector<z3::expr> side[2];                   // row, gap: two contacts side by side
    z3::expr wide_left{ctx}, wide_right{ctx};        // an outer gap holds two contacts side by side
    std::vector<std::vector<z3::expr>> level;        // step, level: the step is at least steps[level]

    // routing
    std::vector<Node> nodes;
    std::vector<Edge> edges;
    std::map<std::tuple<int, int, int>, int> node_at;   // layer, col, track
    std::vector<std::vector<int>> incident;
    std::map<int, std::vector<z3::expr>> UN, UE;        // net -> node or edge in use
    std::map<int, std::vector<z3::expr>> forced_node, forced_edge;
    std::map<int, std::vector<z3::expr>> pad_inner;     // net -> node: the inner node of the net's split pad
    std::map<int, std::vector<Run>> runs;
    std::vector<Pair> pairs;
    std::map<int, z3::expr> band;                       // lowest track of the free met1 band, if the settings ask for one
    std::map<int, std::vector<std::vector<z3::expr>>> reasons;   // net -> edge -> what may put the edge in use

    // objectives: two contacts on every connection that can take them, and no spacing at the
    // kit minimum on li1 or met1; each is an assumption, so a layout that meets it proves it
    std::vector<z3::expr> double_gate;                  // gate column
    std::vector<z3::expr> pad_across;                   // its li1 runs past the contacts across the column
    z3::expr contacts_goal{ctx}, margin_goal{ctx};
    Figures figures;

    // a gate pad: shared by both rows on pad tracks 7 and 8, or the n or p pad of a split column on
    // its own two tracks, of which the outer one is held and the inner one joins the pad if used
    enum Pad { SHARED = 0, SPLIT_N = 1, SPLIT_P = 2 };
    z3::expr pad_at(int pad, int c, int n);
    std::vector<int> pad_tracks(int pad) const;
    int pad_held(int pad) const;

    void classify_nets();
    void fix(const std::map<std::string, Fixed> &where);
    void build();
    z3::expr width_within(int sites);
    int lower_bound() const;
    int columns_within(int sites) const;
    Layout draw(const z3::model &m, int sites);
    std::vector<bool> drawn_wires(const z3::model &m, std::vector<bool> &edges_kept, int net);

    // helpers
    z3::expr tru() { return ctx.bool_val(true); }
    z3::expr fls() { return ctx.bool_val(false); }
    z3::expr any(const std::vector<z3::expr> &v);
    z3::expr all(const std::vector<z3::expr> &v);
    z3::expr join(const std::vector<z3::expr> &v, bool disjunction);
    z3::expr bool_var(const std::string &name) { return ctx.bool_const(name.c_str()); }
    z3::expr_vector stated{ctx};   // every constraint of the joint problem, to check its model
    void add_place(const z3::expr &e) {
        relax.add(e);
        joint.add(e);
        stated.push_back(e);
    }
    void add_route(const z3::expr &e) {
        joint.add(e);
        stated.push_back(e);
    }

    const Device &dev(int d) const { return sub.devices[d]; }
    int row_of(int d) const { return dev(d).kind == Kind::N ? NROW : PROW; }
    bool is_gap(int col) const { return col % 2 == 0; }
    std::vector<int> contact_tracks(int d) const;
    const std::vector<int> &row_tracks(int r) const { return r == NROW ? tpl.n_contact_tracks : tpl.p_contact_tracks; }
    int net_of(int d, Side side) const;
    z3::expr side_at(int d, Side side, int gap);
    z3::expr at_least(int step, long distance);
    z3::expr pair_at_least(int first, int second, long distance);

    int add_node(Layer layer, int col, int track);
    int node(Layer layer, int col, int track) const { return node_at.at({layer, col, track}); }
    bool has_node(Layer layer, int col, int track) const { return node_at.count({layer, col, track}) > 0; }
    int add_edge(Layer layer, int a, int b);
    int find_edge(int a, int b) const;
    z3::expr present(int v);
    z3::expr edge_present(int e);

private:
    void place();
    void space();
    void derive();
    void build_grid();
    void route();
    void pins();
    void pair_up();
    void connect();
    void trunks();
    void explain();
    void objectives();
    bool supply(int n) const { return n == vgnd || n == vpwr; }
    int rail_of(int v) const;
    Figures tally(const z3::model &m, const std::map<int, std::vector<bool>> &kept_nodes,
                  const std::map<int, std::vector<bool>> &kept_edges, int sites, const std::vector<long> &x);
};

long value_of(const z3::model &m, const z3::expr &e);
bool truth(const z3::model &m, const z3::expr &e);

}
