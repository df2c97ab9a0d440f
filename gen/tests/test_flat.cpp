#include <catch2/catch_test_macros.hpp>

#include <set>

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
    s.rlimit["width"] = rlimit;
    return gird::generate_flat(sub, s, t);
}

TEST_CASE("gird_inv_2 solves to its proven width") {
    auto r = inverter(40000000);
    CHECK(r.sites == 4);
    REQUIRE(r.stages.size() == 2);
    for (const auto &stage : r.stages) {
        CHECK(stage.result == "optimal");
        CHECK(stage.used > 0);
        CHECK(stage.used <= stage.rlimit);
        CHECK(stage.value == 4);
    }
    REQUIRE(!r.checks.empty());
    CHECK(r.checks.back().answer == "sat");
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
    CHECK(d.steps == std::vector<long>{49, 51, 53, 54, 58, 59, 60, 69, 74});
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

TEST_CASE("no two mcons stand on vertically adjacent tracks", "[dr9]") {
    auto r = inverter(40000000);
    auto t = project_template();
    std::set<std::pair<long, long>> cuts;
    for (const auto &c : r.layout.layers["viali"])
        if (c.y1 > 100 && c.y2 < t.height - 100)
            cuts.insert({(c.x1 + c.x2) / 2, (c.y1 + c.y2) / 2});
    for (const auto &[x, y] : cuts)
        CHECK(cuts.count({x, y + t.track_pitch}) == 0);
}

TEST_CASE("an rlimit too small and a template with no room give no layout") {
    CHECK_THROWS_AS(inverter(1000), gird::SolveError);
    CHECK_THROWS_AS(inverter(40000000, 2), gird::SolveError);
}

TEST_CASE("unequal neighbours share diffusion with a notch") {
    // two columns fill the least width, so the series pair of unequal nfets must share its inner node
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
    s.rlimit["placement"] = 2000000;
    s.rlimit["width"] = 50000000;
    auto r = gird::generate_flat(sub, s, t);
    REQUIRE(r.sites == 4);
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
