#pragma once
#include <map>
#include <string>

namespace gird {

struct Settings {
    std::string path;
    std::string mode;          // flat, tap or fill
    int sites = 0;             // tap and fill
    int extra_slots = 1;       // flat: columns beyond the larger row, for breaks
    std::string kit_cell;
    std::map<std::string, long> rlimit;   // by stage
};

Settings read_settings(const std::string &path);

}
