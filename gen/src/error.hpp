#pragma once
#include <stdexcept>
#include <string>

namespace gird {

// bad input: exit status 2
class InputError : public std::runtime_error {
public:
    InputError(std::string file, int line, const std::string &reason);
    std::string file;
    int line;
    std::string reason;
};

// no proven layout: exit status 3
class SolveError : public std::runtime_error {
public:
    SolveError(std::string stage, const std::string &reason);
    std::string stage;
    std::string reason;
};

}
