#include "toml_file.hpp"

#include "error.hpp"

namespace gird {

toml::table parse_toml(const std::string &path, const std::string &what) {
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error &e) {
        std::string description(e.description());
        if (description.find("File could not be opened") != std::string::npos)
            throw InputError(path, 0, "cannot read the " + what);
        throw InputError(path, (int)e.source().begin.line, description);
    }
}

}
