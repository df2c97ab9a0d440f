#pragma once
#include <map>
#include <string>
#include <vector>

#include <boost/polygon/polygon.hpp>

#include "geometry.hpp"

namespace gird::check {

using Set = boost::polygon::polygon_90_set_data<long>;

struct MagRect {
    Rect box;
    int line = 0;
};

struct MagLabel {
    std::string layer;
    Rect box;
    std::string text;
    int line = 0;
};

// a flat .mag as read, 5 nm units
struct MagCell {
    std::string path;
    std::string cell;
    std::map<std::string, std::vector<MagRect>> layers;
    std::vector<MagLabel> labels;
    std::vector<std::pair<std::string, std::string>> properties;
};

MagCell read_mag(const std::string &path);

enum class CutLayer { licon, mcon };

struct Cut {
    Rect box;
    std::string type;
    int line = 0;
};

// the layers the checks work on, each the union of the Magic types it takes
struct Planes {
    Set diffusion;       // diffusion types, their contacts and the transistors
    Set p_diffusion;     // p+ of the above
    Set n_diffusion;     // n+ of the above
    Set transistors;
    Set terminals;       // diffusion and its contacts less the transistors
    Set poly;
    Set li1;
    Set metal1;
    std::vector<Cut> diff_cuts, poly_cuts, mcon_cuts;
};

Planes planes(const MagCell &cell);

bool is_tap_contact(const std::string &type);

Set rects_set(const std::vector<Rect> &rects, long scale = 1);
std::vector<Rect> rects_of(const Set &set);

// erosion and growth by a box of half sizes (x, y); exact for rectilinear sets
Set eroded(const Set &set, long x, long y);
Set grown(const Set &set, long x, long y);

// connected pieces: rectangles of the set and a piece index for each
struct Pieces {
    std::vector<Rect> rects;
    std::vector<int> piece;
    int count = 0;
    // the piece holding a point given in doubled units, or -1
    int at(long x2, long y2) const;
};

Pieces pieces(const Set &set);

}
