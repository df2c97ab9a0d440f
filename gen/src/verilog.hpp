#pragma once
#include <string>

#include "netlist.hpp"

namespace gird {

// fills s.directions from the cell's Verilog model; throws InputError with the file and line
void read_directions(const std::string &path, Subckt &s);

}
