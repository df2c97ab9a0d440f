#pragma once
#include <string>

#include <toml++/toml.hpp>

namespace gird {

// parses a TOML file; a missing file or a syntax error is bad input with its line
toml::table parse_toml(const std::string &path, const std::string &what);

}
