#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "common.hpp"
#include "error.hpp"
#include "verilog.hpp"

using Catch::Matchers::ContainsSubstring;
using gird::InputError;

static gird::Subckt inverter() {
    gird::Subckt s;
    s.name = "t";
    s.ports = {"A", "Y", "VGND", "VNB", "VPB", "VPWR"};
    return s;
}

static std::map<std::string, std::string> directions(const std::string &text) {
    auto s = inverter();
    gird::read_directions(scratch("t.v", text), s);
    return s.directions;
}

static void refused(const std::string &text, const std::string &words, int line) {
    auto s = inverter();
    auto path = scratch("t.v", text);
    try {
        gird::read_directions(path, s);
        FAIL("accepted: " << text);
    } catch (const InputError &e) {
        CHECK_THAT(e.reason, ContainsSubstring(words));
        CHECK(e.line == line);
        CHECK(e.file == path);
    }
    CHECK(s.directions.empty());
}

static const std::map<std::string, std::string> expected = {
    {"A", "input"}, {"Y", "output"}, {"VGND", "inout"}, {"VNB", "inout"}, {"VPB", "inout"}, {"VPWR", "inout"}};

TEST_CASE("a model with port declarations gives every port its direction") {
    CHECK(directions("`timescale 1ns / 1ps\n"
                     "// inverter\n"
                     "module t (A, Y,\n"
                     "          VGND, VNB, VPB, VPWR);\n"
                     "  input A; output reg Y;   /* two on a line */\n"
                     "  inout VGND, VNB,\n"
                     "        VPB, VPWR;\n"
                     "  wire unused;\n"
                     "  assign Y = ~A;\n"
                     "endmodule\n") == expected);
}

TEST_CASE("an ANSI module header is read") {
    CHECK(directions("module t (input wire A, output Y,\n"
                     "  /* supplies */ inout VGND, VNB, VPB, VPWR);\n"
                     "  not (Y, A);\n"
                     "endmodule\n") == expected);
}

TEST_CASE("a schematic port without a direction is refused at the module header") {
    refused("// no VNB\n"
            "module t (A, Y, VGND, VPB, VPWR);\n"
            "  input A;\n"
            "  output Y;\n"
            "  inout VGND, VPB, VPWR;\n"
            "endmodule\n",
            "port VNB of the schematic has no direction in the Verilog model", 2);
    refused("module t (A, Y, VGND, VNB, VPB, VPWR);\n"
            "  input A;\n"
            "  output Y;\n"
            "  inout VGND, VPB, VPWR;\n"
            "endmodule\n",
            "port VNB of the schematic", 1);
}

TEST_CASE("a port declared twice is refused") {
    refused("module t (A, Y, VGND, VNB, VPB, VPWR);\n"
            "  input A;\n"
            "  output Y;\n"
            "  inout VGND, VNB, VPB, VPWR, A;\n"
            "endmodule\n",
            "port A is declared twice", 4);
    refused("module t (input A, output Y, inout VGND, VNB, VPB, VPWR);\n"
            "  output Y;\n"
            "endmodule\n",
            "port Y is declared twice", 2);
    refused("module t (A, Y, A, VGND, VNB, VPB, VPWR);\nendmodule\n", "listed twice", 1);
}

TEST_CASE("a model port that the schematic lacks is refused") {
    refused("module t (A, B, Y, VGND, VNB, VPB, VPWR);\n"
            "  input A;\n"
            "  input B;\n"
            "  output Y;\n"
            "  inout VGND, VNB, VPB, VPWR;\n"
            "endmodule\n",
            "port B of the Verilog model is not a port of the schematic", 3);
    refused("module t (A, Y, VGND, VNB, VPB, VPWR);\n"
            "  input A, B;\n"
            "endmodule\n",
            "B is declared input but is not in the port list", 2);
}

TEST_CASE("a module of another name is refused") {
    refused("\nmodule u (A, Y, VGND, VNB, VPB, VPWR);\nendmodule\n", "module u does not match the cell t", 2);
    refused("// nothing here\n", "no module t found", 0);
    refused("module t (input A, output Y, inout VGND, VNB, VPB, VPWR);\nendmodule\n"
            "module u ();\nendmodule\n",
            "only one module", 3);
}

TEST_CASE("a missing model is refused") {
    auto s = inverter();
    auto path = (std::filesystem::temp_directory_path() / "girdgen_tests" / "absent.v").string();
    std::filesystem::remove(path);
    try {
        gird::read_directions(path, s);
        FAIL("accepted a missing file");
    } catch (const InputError &e) {
        CHECK_THAT(e.reason, ContainsSubstring("cannot read"));
        CHECK(e.line == 0);
        CHECK(e.file == path);
    }
}

TEST_CASE("garbled text is refused with its line") {
    refused("module t (input A, output Y, inout VGND, VNB, VPB, VPWR);\n"
            "  always @(*) Y = A;\n"
            "endmodule\n",
            "cannot read the statement", 2);
    refused("this is not verilog\n", "stands outside a module", 1);
    refused("module t (input A, output Y, inout VGND, VNB, VPB, VPWR)\nendmodule\n", "expected ;", 2);
    refused("module t (A Y);\nendmodule\n", "expected , or )", 1);
    refused("module t (A, output Y);\nendmodule\n", "mixes", 1);
    refused("module t (input A, output Y, inout VGND, VNB, VPB, VPWR);\n  assign Y = A\n", "no ;", 2);
    refused("module t (input A, output Y, inout VGND, VNB, VPB, VPWR);\n  assign Y = A;\n", "no endmodule", 1);
    refused("module t (input A, output Y, inout VGND, VNB, VPB, VPWR);\n/* open\n", "no */", 2);
    refused("`ifdef X\nmodule t ();\nendmodule\n", "`ifdef", 1);
    refused("module t (input A, output Y, inout VGND, VNB, VPB, VPWR);\n  input 1;\nendmodule\n", "port name", 2);
}
