#pragma once
#include <string>

#include "cell.hpp"

namespace gird {

struct KitSize {
    bool found = false;
    double width_um = 0;
    double height_um = 0;
};

// a kit cell's SIZE from the kit's LEF under $PDK_ROOT
KitSize kit_cell_size(const std::string &lef_path, const std::string &cell);

// a JSON string with its quotes
std::string quote(const std::string &s);

// writes through a .partial file, so a failed run leaves no half-written view
void write_file(const std::string &path, const std::string &text);

std::string report_json(const CellResult &r, const Template &t, const Settings &s, const KitSize &kit, const std::string &generator);

}
