#pragma once
#include <filesystem>
#include <fstream>
#include <string>

#include "template.hpp"

inline std::string source_dir() { return GIRD_SOURCE_DIR; }

inline gird::Template project_template() { return gird::read_template(source_dir() + "/template/gird.toml"); }

// a scratch file under the build folder
inline std::string scratch(const std::string &name, const std::string &text) {
    auto dir = std::filesystem::temp_directory_path() / "girdgen_tests";
    std::filesystem::create_directories(dir);
    auto path = dir / name;
    std::ofstream(path) << text;
    return path.string();
}
