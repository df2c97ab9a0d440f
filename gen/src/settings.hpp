#pragma once
#include <map>
#include <string>
#include <vector>

namespace gird {

// a placement held fixed, so that routing alone is solved: a width and each device's gate column
// (counted from 0 at the left) and orientation
struct FixedDevice {
    int column = 0;
    bool flipped = false;   // drain on the right
    int line = 0;
};

struct FixedPlacement {
    int sites = 0;
    std::map<std::string, FixedDevice> devices;
    int line = 0;
};

struct Settings {
    std::string path;
    std::string mode;          // flat, tap or fill
    int sites = 0;             // tap and fill
    std::string kit_cell;
    std::map<std::string, long> rlimit;   // by stage
    FixedPlacement fixed;                 // sites 0: none
    bool split_gates = true;              // p and n gates of one column may take different nets
    int free_met1_tracks = 0;             // a band of this many met1 tracks left free across the cell
    int free_met1_line = 0;
    bool general = false;                 // the general routing model alone, from --routing general
    bool verbose = false;                 // each solver call to stderr, from --verbose
};

Settings read_settings(const std::string &path);

}
