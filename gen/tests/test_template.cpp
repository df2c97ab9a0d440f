#include <catch2/catch_test_macros.hpp>

#include "common.hpp"
#include "error.hpp"

TEST_CASE("the template reads in 5 nm units") {
    auto t = project_template();
    CHECK(t.site_width == 92);
    CHECK(t.height == 1088);
    CHECK(t.track_y(0) == 34);
    CHECK(t.track_y(15) == 1054);
    CHECK(t.column_x(0) == 46);
    CHECK(t.margin == 6);
    CHECK(t.rule("licon.1") == 34);
}

TEST_CASE("the row plan follows from the contact tracks") {
    auto t = project_template();
    long enclose = t.rule("licon.1") / 2 + t.rule("licon.5a");
    CHECK(t.n_diff_top == t.track_y(t.n_contact_tracks.front()) + enclose);
    CHECK(t.p_diff_bottom == t.track_y(t.p_contact_tracks.front()) - enclose);
    CHECK(t.well_boundary - t.n_diff_top >= t.rule("difftap.9"));
    CHECK(t.p_diff_bottom - t.well_boundary >= t.rule("difftap.8"));
}

TEST_CASE("a garbled or missing template is refused") {
    CHECK_THROWS_AS(gird::read_template(scratch("bad.toml", "kit = \n")), gird::InputError);
    CHECK_THROWS_AS(gird::read_template(scratch("none.toml", "kit = \"sky130A\"\n")), gird::InputError);
    CHECK_THROWS_AS(gird::read_template("/nonexistent/gird.toml"), gird::InputError);
}
