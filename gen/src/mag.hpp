#pragma once
#include <string>

#include "geometry.hpp"

namespace gird {

// Magic .mag text: sections in paint order, sorted records, timestamp 0
std::string mag_text(Layout layout, const std::string &generator);

}
