#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "common.hpp"
#include "error.hpp"
#include "netlist.hpp"

using Catch::Matchers::ContainsSubstring;
using gird::InputError;

static std::string inverter(const std::string &model, const std::string &width) {
    return ".subckt t A Y VGND VNB VPB VPWR\n"
           "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
           "XN Y A VGND VNB " + model + " w=" + width + " l=0.15\n"
           ".ends\n";
}

static void refused(const std::string &text, const std::string &words, int line) {
    auto t = project_template();
    auto path = scratch("t.spice", text);
    try {
        gird::read_subckt(path, "t", t);
        FAIL("accepted: " << text);
    } catch (const InputError &e) {
        CHECK_THAT(e.reason, ContainsSubstring(words));
        CHECK(e.line == line);
        CHECK(e.file == path);
    }
}

static long accepted_width(const std::string &text) {
    auto t = project_template();
    auto s = gird::read_subckt(scratch("t.spice", text), "t", t);
    return s.devices.at(1).width;
}

TEST_CASE("nfet names pair with widths as Magic extracts them", "[dr1]") {
    refused(inverter("sky130_fd_pr__special_nfet_01v8", "0.355"), "needs w", 3);
    CHECK(accepted_width(inverter("sky130_fd_pr__special_nfet_01v8", "0.36")) == 72);
    refused(inverter("sky130_fd_pr__nfet_01v8", "0.36"), "needs w", 3);
    CHECK(accepted_width(inverter("sky130_fd_pr__special_nfet_01v8", "0.415")) == 83);
    refused(inverter("sky130_fd_pr__nfet_01v8", "0.415"), "needs w", 3);
    refused(inverter("sky130_fd_pr__special_nfet_01v8", "0.42"), "needs w", 3);
    CHECK(accepted_width(inverter("sky130_fd_pr__nfet_01v8", "0.42")) == 84);
}

TEST_CASE("pfets below 0.42 um have no model bin", "[dr1]") {
    refused(".subckt t A Y VGND VNB VPB VPWR\nXP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.415 l=0.15\n.ends\n", "needs w", 2);
}

TEST_CASE("garbled and unsupported devices are refused with their line") {
    refused(".subckt t A VGND VNB VPB VPWR\nXN A A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends\n", "unknown device", 2);
    refused(inverter("sky130_fd_pr__nfet_01v8", "0.4x"), "bad number", 3);
    refused(".subckt t A Y VGND VNB VPB VPWR\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2\n.ends\n", "m= is not supported", 2);
    refused(".subckt t A Y VGND VNB VPB VPWR\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=2\n.ends\n", "nf= is not supported", 2);
    refused(".subckt t A Y A VGND VNB VPB VPWR\n.ends\n", "twice", 1);
    refused(".subckt t A Y VGND VNB VPB VPWR\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18\n.ends\n", "l must be 0.15", 2);
    refused(".subckt t A Y VGND VNB VPB VPWR\nXN Y A VGND VPB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n", "body", 2);
    refused(".subckt t A Y VGND VNB VPB VPWR\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65\n+ l=0.15 x=1\n.ends\n", "not supported", 2);
    refused(".subckt t A Y VGND VNB VPB VPWR\n", ".ends", 1);
}

TEST_CASE("continuation lines and comments are read") {
    auto t = project_template();
    auto s = gird::read_subckt(scratch("t.spice", "* comment\n.subckt t A Y VGND\n+ VNB VPB VPWR\nXN Y A VGND VNB\n+ sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ; tail\n.ends\n"), "t", t);
    REQUIRE(s.ports.size() == 6);
    REQUIRE(s.devices.size() == 1);
    CHECK(s.devices[0].width == 130);
    CHECK(s.devices[0].line == 4);
}

TEST_CASE("a missing supply port is refused") {
    auto t = project_template();
    auto s = gird::read_subckt(scratch("t.spice", ".subckt t A Y VGND VPB VPWR\n.ends\n"), "t", t);
    CHECK_THROWS_AS(gird::check_ports(s, {"VGND", "VNB", "VPB", "VPWR"}), InputError);
}
