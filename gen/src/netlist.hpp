#pragma once
#include <map>
#include <string>
#include <vector>

#include "template.hpp"

namespace gird {

enum class Kind { N, P };

struct Device {
    std::string name;
    Kind kind;
    std::string model;
    std::string drain, gate, source, body;
    long width = 0;   // 5 nm units
    int line = 0;
};

struct Subckt {
    std::string file;
    std::string name;
    int line = 0;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::map<std::string, std::string> directions;   // port -> input, output or inout, from the Verilog model
};

// reads the one .subckt of a cell; throws InputError with the file and line
Subckt read_subckt(const std::string &path, const std::string &cell, const Template &t);

// the supply ports that a cell of this mode must have
void check_ports(const Subckt &s, const std::vector<std::string> &required);

}
