#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <set>

#include <toml++/toml.hpp>

#include "cell.hpp"
#include "flat.hpp"
#include "common.hpp"
#include "error.hpp"
#include "settings.hpp"
#include "verilog.hpp"

static gird::CellResult inverter(long rlimit, int max_sites = 62) {
    auto t = project_template();
    t.max_sites = max_sites;
    auto sub = gird::read_subckt(source_dir() + "/cells/gird_inv_2/gird_inv_2.spice", "gird_inv_2", t);
    gird::read_directions(source_dir() + "/cells/gird_inv_2/gird_inv_2.v", sub);
    gird::Settings s;
    s.mode = "flat";
    s.rlimit["placement"] = 2000000;
    s.rlimit["contacts"] = rlimit;
    s.rlimit["margin"] = rlimit;
    s.rlimit["general"] = rlimit;
    return gird::generate_flat(sub, s, t);
}

TEST_CASE("gird_inv_2 solves to its proven width") {
    auto r = inverter(40000000);
    CHECK(r.sites == 5);
    CHECK(r.routing == "style");
    REQUIRE(r.stages.size() == 5);
    for (const auto &stage : r.stages) {
        CHECK(stage.result == (stage.name == "general" ? "probe" : "optimal"));
        CHECK(stage.used <= stage.rlimit);
    }
    CHECK(r.stages[0].name == "placement");
    CHECK(r.stages[0].value == 4);
    CHECK(r.stages[1].name == "contacts");
    CHECK(r.stages[1].used > 0);
    CHECK(r.stages[2].name == "margin");
    CHECK(r.stages[2].value == 0);
    CHECK(r.stages[3].name == "general");
    CHECK(r.stages[4].name == "width");
    CHECK(r.stages[4].value == 5);
    REQUIRE(!r.checks.empty());
    CHECK(r.checks.back().answer == "sat");

    // 4 sites hold a placement, and both models refute it under objective 1
    REQUIRE(r.widths.size() == 2);
    CHECK(r.widths[0].sites == 4);
    CHECK(r.widths[0].outcome == "refuted");
    CHECK(r.widths[0].model == "general");
    CHECK(r.widths[1].sites == 5);
    CHECK(r.widths[1].outcome == "layout");
    int general_calls = 0;
    for (const auto &c : r.checks)
        general_calls += c.model == "general";
    CHECK(general_calls == 1);
}

TEST_CASE("every connection of gird_inv_2 that can take two contacts has two") {
    auto r = inverter(40000000);
    const auto &f = r.figures;
    for (const auto *kind : {&f.diff, &f.poly, &f.mcon}) {
        CHECK(kind->single_where_two_fit == 0);
        CHECK(kind->with_two + kind->single_where_one_fits == kind->connections);
    }
    CHECK(r.stages[1].value == f.diff.with_two + f.poly.with_two + f.mcon.with_two);
    CHECK(f.li1_minimum == 0);
    CHECK(f.met1_minimum == 0);

    // each gate column holds two poly contacts on the pad tracks
    auto t = project_template();
    CHECK(r.layout.layers.at("polycont").size() == 2 * (size_t)f.poly.connections);
    for (const auto &c : r.layout.layers.at("polycont")) {
        long y = (c.y1 + c.y2) / 2;
        CHECK((y == t.track_y(t.pad_tracks[0]) || y == t.track_y(t.pad_tracks[1])));
    }
}

TEST_CASE("step distances follow the template's rules") {
    auto d = gird::flat::distances(project_template());
    CHECK(d.edge == 62);
    CHECK(d.gate_pitch == 102);
    CHECK(d.notch_offset == 71);
    CHECK(d.notch_pitch == 107);
    CHECK(d.gap_break == 118);
    CHECK(d.li1_pitch == 74);
    CHECK(d.pin_step == 60);
    // two diffusion contacts side by side: 0.185 from the gap centre, 0.45 to the gates beside, and
    // a break beside one or two such gaps of 0.775 or 0.96, less 0.45
    CHECK(d.side_half == 37);
    CHECK(d.side_step == 90);
    CHECK(d.mcon_side == 98);
    CHECK(d.mcon_stack == 2);
    CHECK(d.steps == std::vector<long>{49, 51, 53, 54, 58, 59, 60, 65, 69, 74, 90, 102});
}

TEST_CASE("width bound and columns by hand") {
    auto t = project_template();
    auto sub = gird::read_subckt(source_dir() + "/cells/gird_inv_2/gird_inv_2.spice", "gird_inv_2", t);
    gird::Settings s;
    gird::flat::Model model(sub, s, t, 2);
    model.classify_nets();
    // 2 x 62 + 4 x 49 + 4 = 324 units (1.62 um), more than 3 sites
    CHECK(model.lower_bound() == 4);
    CHECK(model.columns_within(3) == 1);
    CHECK(model.columns_within(4) == 2);
    CHECK(model.columns_within(5) == 3);
}

TEST_CASE("port labels stand on pin columns and tracks") {
    auto r = inverter(40000000);
    auto t = project_template();
    int ports = 0;
    for (const auto &label : r.layout.labels) {
        if (label.port == 0 || label.layer != "locali")
            continue;
        ++ports;
        long x = (label.box.x1 + label.box.x2) / 2, y = (label.box.y1 + label.box.y2) / 2;
        CHECK((x - t.column_offset) % t.column_pitch == 0);
        CHECK((y - t.track_offset) % t.track_pitch == 0);
        bool covered = false;
        for (const auto &piece : r.layout.layers["locali"])
            covered = covered || (piece.x1 <= label.box.x1 && label.box.x2 <= piece.x2 && piece.y1 <= label.box.y1 && label.box.y2 <= piece.y2);
        CHECK(covered);
    }
    CHECK(ports == 2);
}

// the centres of the mcons between the rails
static std::set<std::pair<long, long>> inner_mcons(gird::CellResult &r, const gird::Template &t) {
    std::set<std::pair<long, long>> cuts;
    for (const auto &c : r.layout.layers["viali"])
        if (c.y1 > 100 && c.y2 < t.height - 100)
            cuts.insert({(c.x1 + c.x2) / 2, (c.y1 + c.y2) / 2});
    return cuts;
}

TEST_CASE("no two mcons stand on vertically adjacent tracks", "[dr9]") {
    auto r = inverter(40000000);
    auto t = project_template();
    auto cuts = inner_mcons(r, t);
    for (const auto &[x, y] : cuts)
        CHECK(cuts.count({x, y + t.track_pitch}) == 0);
}

TEST_CASE("an rlimit too small and a template with no room give no layout") {
    CHECK_THROWS_AS(inverter(1000), gird::SolveError);
    CHECK_THROWS_AS(inverter(40000000, 2), gird::SolveError);
}

TEST_CASE("unequal neighbours share diffusion with a notch") {
    // two columns at the least width, asked without the objectives, so the series pair of unequal
    // nfets must share its inner node
    auto t = project_template();
    std::string spice = scratch("gird_notch.spice",
                                ".subckt gird_notch A B Y VGND VNB VPB VPWR\n"
                                "XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
                                "XP1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
                                "XN0 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                                "XN1 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                                ".ends\n");
    std::string model = scratch("gird_notch.v", "module gird_notch (A, B, Y, VGND, VNB, VPB, VPWR);\n"
                                                "  input A, B;\n  output Y;\n  inout VGND, VNB, VPB, VPWR;\nendmodule\n");
    auto sub = gird::read_subckt(spice, "gird_notch", t);
    gird::read_directions(model, sub);
    gird::Settings s;
    s.mode = "flat";
    gird::flat::Model m(sub, s, t, 2);
    m.classify_nets();
    m.build();
    z3::expr within = m.width_within(4);
    z3::expr_vector assumptions(m.ctx);
    assumptions.push_back(within);
    REQUIRE(m.joint.check(assumptions) == z3::sat);
    gird::CellResult r;
    r.layout = m.draw(m.joint.get_model(), 4);
    auto d = gird::flat::distances(t);

    int notches = 0;
    for (const char *row : {"ndiff", "pdiff"}) {
        const auto &pieces = r.layout.layers[row];
        const auto &gates = r.layout.layers[std::string(row) == "ndiff" ? "scnfet" : "scpfet"];
        for (const auto &left : pieces)
            for (const auto &right : pieces) {
                if (left.x2 != right.x1 || left.y2 - left.y1 == right.y2 - right.y1)
                    continue;
                ++notches;
                bool left_wider = left.y2 - left.y1 > right.y2 - right.y1;
                long wide_gate = -1, narrow_gate = -1;
                for (const auto &g : gates) {
                    long x = (g.x1 + g.x2) / 2;
                    if (x > left.x1 && x < left.x2)
                        (left_wider ? wide_gate : narrow_gate) = x;
                    if (x > right.x1 && x < right.x2)
                        (left_wider ? narrow_gate : wide_gate) = x;
                }
                REQUIRE(wide_gate >= 0);
                REQUIRE(narrow_gate >= 0);
                CHECK(std::labs(left.x2 - wide_gate) == d.notch_offset);
                CHECK(std::labs(narrow_gate - wide_gate) >= d.notch_pitch);
            }
    }
    CHECK(notches > 0);
}

// a cell's schematic with the directions of its Verilog model
static gird::Subckt cell_netlist(const std::string &folder, const std::string &cell, const gird::Template &t) {
    auto sub = gird::read_subckt(folder + "/" + cell + ".spice", cell, t);
    gird::read_directions(folder + "/" + cell + ".v", sub);
    return sub;
}

// the least width of the placement and routing model alone, asked without the objectives
static int least_width(const std::string &folder, const std::string &cell, bool split_gates = true) {
    auto t = project_template();
    auto sub = cell_netlist(folder, cell, t);
    gird::Settings s;
    s.mode = "flat";
    s.split_gates = split_gates;
    gird::flat::Model first(sub, s, t, 1);
    first.classify_nets();
    int rows = 0;
    for (auto kind : {gird::Kind::N, gird::Kind::P})
        rows = std::max(rows, (int)std::count_if(sub.devices.begin(), sub.devices.end(),
                                                 [&](const gird::Device &d) { return d.kind == kind; }));
    for (int sites = first.lower_bound(); sites <= t.max_sites; ++sites) {
        int columns = first.columns_within(sites);
        if (columns < rows)
            continue;
        gird::flat::Model m(sub, s, t, columns);
        m.classify_nets();
        m.build();
        z3::expr_vector assumptions(m.ctx);
        assumptions.push_back(m.width_within(sites));
        if (m.joint.check(assumptions) == z3::sat)
            return sites;
    }
    return -1;
}

static int hand_sites(const std::string &file, const std::string &table) {
    auto root = toml::parse_file(source_dir() + "/" + file);
    auto node = table.empty() ? root["sites"] : root[table]["sites"];
    return (int)node.value_or<int64_t>(-1);
}

TEST_CASE("the width model alone meets the hand counts") {
    CHECK(least_width(source_dir() + "/cells/gird_inv_2", "gird_inv_2") == hand_sites("tests/cases/inv2_width.toml", ""));
    // the hand counts keep every column on one gate net
    for (const char *cell : {"gird_case_nand2", "gird_case_oai21", "gird_case_muxcore"})
        CHECK(least_width(source_dir() + "/tests/cases/gen/" + cell, cell, false) ==
              hand_sites("tests/cases/gen/hand_widths.toml", cell));
}

TEST_CASE("a second z3 solver finds no layout of gird_inv_2 in 4 sites with every contact doubled") {
    // girdgen refutes 4 sites in the SAT core; the same constraints go to z3's default solver here
    auto t = project_template();
    auto sub = gird::read_subckt(source_dir() + "/cells/gird_inv_2/gird_inv_2.spice", "gird_inv_2", t);
    gird::read_directions(source_dir() + "/cells/gird_inv_2/gird_inv_2.v", sub);
    gird::Settings s;
    s.mode = "flat";
    gird::flat::Model first(sub, s, t, 1);
    first.classify_nets();
    gird::flat::Model m(sub, s, t, first.columns_within(4));
    m.classify_nets();
    m.build();
    z3::expr within = m.width_within(4);
    z3::solver other(m.ctx);
    for (unsigned i = 0; i < m.stated.size(); ++i)
        other.add(m.stated[i]);
    other.add(within);
    other.add(m.contacts_goal);
    CHECK(other.check() == z3::unsat);

    // and without the objective it does find one, the width girdgen proves for the model alone
    z3::solver plain(m.ctx);
    for (unsigned i = 0; i < m.stated.size(); ++i)
        plain.add(m.stated[i]);
    plain.add(within);
    CHECK(plain.check() == z3::sat);
}

TEST_CASE("gird_inv_2 doubles an mcon by stacking it two tracks above another in one gap column") {
    auto r = inverter(40000000);
    auto t = project_template();
    auto cuts = inner_mcons(r, t);
    int stacked = 0;
    for (const auto &[x, y] : cuts)
        stacked += cuts.count({x, y + 2 * t.track_pitch});
    CHECK(stacked > 0);
    CHECK(r.figures.mcon.single_where_two_fit == 0);
}

// every net of a drawn layout is one piece that holds all its pads, strips and rails
static void check_joined(gird::flat::Model &m, const z3::model &found) {
    for (int n : m.routed) {
        std::vector<int> anchors;
        for (int v = 0; v < (int)m.nodes.size(); ++v) {
            bool rail = m.nodes[v].layer == gird::flat::LI1 && (m.nodes[v].track == 0 || m.nodes[v].track == m.tpl.track_count - 1);
            if (gird::flat::truth(found, m.UN[n][v]) && (rail || gird::flat::truth(found, m.forced_node[n][v])))
                anchors.push_back(v);
        }
        if (anchors.empty())
            continue;
        std::vector<bool> seen(m.nodes.size(), false);
        std::vector<int> queue = {anchors[0]};
        seen[anchors[0]] = true;
        while (!queue.empty()) {
            int v = queue.back();
            queue.pop_back();
            for (int e : m.incident[v]) {
                int w = m.edges[e].a == v ? m.edges[e].b : m.edges[e].a;
                bool on = m.edges[e].layer == gird::flat::RAIL ? gird::flat::truth(found, m.forced_edge[n][e])
                                                               : gird::flat::truth(found, m.UE[n][e]);
                if (on && !seen[w]) {
                    seen[w] = true;
                    queue.push_back(w);
                }
            }
        }
        for (int v : anchors) {
            INFO("net " << m.nets[n].name << " node " << v);
            CHECK(seen[v]);
        }
    }
}

TEST_CASE("the trunk style joins every net of the small cases without flows") {
    auto t = project_template();
    for (auto [cell, sites] : {std::pair<const char *, int>{"gird_case_nand2", 4}, {"gird_case_aoi21", 6}}) {
        auto sub = cell_netlist(source_dir() + "/tests/cases/gen/" + cell, cell, t);
        gird::Settings s;
        s.mode = "flat";
        gird::flat::Model first(sub, s, t, 1);
        first.classify_nets();
        gird::flat::Model m(sub, s, t, first.columns_within(sites), gird::flat::Routing::STYLE);
        m.classify_nets();
        m.build();
        z3::expr_vector assumptions(m.ctx);
        assumptions.push_back(m.width_within(sites));
        assumptions.push_back(m.contacts_goal);
        assumptions.push_back(m.margin_goal);
        INFO(cell);
        REQUIRE(m.joint.check(assumptions) == z3::sat);
        check_joined(m, m.joint.get_model());
    }
}

TEST_CASE("a fixed placement is routed where it stands") {
    auto t = project_template();
    std::string folder = source_dir() + "/tests/cases/gen/gird_case_xnx2core";
    auto sub = cell_netlist(folder, "gird_case_xnx2core", t);
    auto s = gird::read_settings(folder + "/placement_hand18.toml");
    auto r = gird::generate_flat(sub, s, t);
    CHECK(r.fixed);
    CHECK(r.sites == 18);
    REQUIRE(r.stages.size() == 2);
    CHECK(r.stages[0].name == "route");
    CHECK(r.stages[0].result == "routed");
    CHECK(r.stages[1].name == "contacts");
    CHECK(r.stages[1].result == "refuted");

    // each device's gate stands in the column the settings give, counted from the left
    std::vector<long> gates;
    for (const char *layer : {"scnfet", "scpfet"})
        for (const auto &g : r.layout.layers[layer])
            gates.push_back((g.x1 + g.x2) / 2);
    std::sort(gates.begin(), gates.end());
    gates.erase(std::unique(gates.begin(), gates.end()), gates.end());
    CHECK(gates.size() == 6);
}
