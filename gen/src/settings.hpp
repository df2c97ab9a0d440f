#pragma once
#include <map>
#include <string>

namespace gird {

struct Settings {
    std::string path;
    std::string mode;          // flat, tap or fill
    int sites = 0;             // tap and fill
    std::string kit_cell;
    std::map<std::string, long> rlimit;   // by stage
    bool verbose = false;                 // each solver call to stderr, from --verbose
};

Settings read_settings(const std::string &path);

}
