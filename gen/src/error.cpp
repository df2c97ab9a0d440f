#include "error.hpp"

namespace gird {

InputError::InputError(std::string f, int l, const std::string &r)
    : std::runtime_error(f + ":" + std::to_string(l) + ": " + r), file(std::move(f)), line(l), reason(r) {}

SolveError::SolveError(std::string s, const std::string &r)
    : std::runtime_error("stage " + s + ": " + r), stage(std::move(s)), reason(r) {}

}
