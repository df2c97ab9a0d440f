#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "mag.hpp"

using Catch::Matchers::ContainsSubstring;

TEST_CASE("the .mag text is sorted, merged and carries its box") {
    gird::Layout l;
    l.cell = "t";
    l.width = 92;
    l.height = 1088;
    l.add("locali", {10, 10, 20, 20});
    l.add("locali", {20, 10, 30, 20});
    l.add("viali", {40, 40, 74, 74});
    l.add("viali", {0, 0, 34, 34});
    auto a = gird::mag_text(l, "girdgen test");
    CHECK_THAT(a, ContainsSubstring("rect 10 10 30 20\n"));
    CHECK(a.find("rect 0 0 34 34") < a.find("rect 40 40 74 74"));
    CHECK_THAT(a, ContainsSubstring("string FIXED_BBOX 0 0 92 1088\n"));
    CHECK_THAT(a, ContainsSubstring("timestamp 0\n"));
    CHECK(a.rfind("magic\n", 0) == 0);

    std::swap(l.layers["viali"][0], l.layers["viali"][1]);
    CHECK(gird::mag_text(l, "girdgen test") == a);
}
