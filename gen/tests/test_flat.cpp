#include <catch2/catch_test_macros.hpp>

#include <set>

#include "cell.hpp"
#include "common.hpp"
#include "error.hpp"
#include "settings.hpp"

static gird::CellResult inverter(long rlimit, int max_sites = 40) {
    auto t = project_template();
    t.max_sites = max_sites;
    auto sub = gird::read_subckt(source_dir() + "/cells/gird_inv_2/gird_inv_2.spice", "gird_inv_2", t);
    gird::Settings s;
    s.mode = "flat";
    s.rlimit["width"] = rlimit;
    return gird::generate_flat(sub, s, t);
}

TEST_CASE("gird_inv_2 solves to its proven width") {
    auto r = inverter(40000000);
    CHECK(r.sites == 4);
    REQUIRE(r.stages.size() == 1);
    CHECK(r.stages[0].result == "optimal");
    CHECK(r.stages[0].used > 0);
    CHECK(r.stages[0].used <= r.stages[0].rlimit);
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
