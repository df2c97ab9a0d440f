#pragma once
#include <string>
#include <vector>

#include "magread.hpp"
#include "template.hpp"

namespace gird::check {

// one connected piece of the overlap of a lower and an upper layer that holds a cut
struct Connection {
    std::string kind;    // diff, poly or mcon
    long x2 = 0, y2 = 0; // centre of its first cut, in half units
    int cuts = 0;
    std::string form;    // side or stack where a second cut fits, else empty
    bool two_fit() const { return !form.empty(); }
};

struct ContactTally {
    int connections = 0;
    int with_two = 0;
    int single_where_two_fit = 0;
    int single_where_one_fits = 0;
};

struct ContactReport {
    std::string cell;
    std::vector<Connection> connections;
    ContactTally tally(const std::string &kind) const;
    ContactTally total() const;
};

extern const char *const contact_kinds[3];

ContactReport check_contacts(const MagCell &cell, const Planes &planes, const Template &t);

}
