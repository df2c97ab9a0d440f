#include "netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "error.hpp"

namespace gird {

namespace {

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
    return s;
}

struct Card {
    int line;
    std::vector<std::string> words;
};

std::vector<Card> read_cards(const std::string &path) {
    std::ifstream in(path);
    if (!in)
        throw InputError(path, 0, "cannot read the schematic");
    std::vector<Card> cards;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        auto first = text.find_first_not_of(" \t");
        if (first == std::string::npos || text[first] == '*')
            continue;
        auto semicolon = text.find(';');
        if (semicolon != std::string::npos)
            text.erase(semicolon);
        std::istringstream words(text);
        std::vector<std::string> list;
        for (std::string w; words >> w;)
            list.push_back(w);
        if (list.empty())
            continue;
        if (list[0][0] == '+') {
            if (cards.empty())
                throw InputError(path, number, "a continuation line has nothing to continue");
            list[0].erase(0, 1);
            for (auto &w : list)
                if (!w.empty())
                    cards.back().words.push_back(w);
            continue;
        }
        cards.push_back({number, list});
    }
    return cards;
}

// a plain decimal in um, on the 5 nm grid
long parse_length(const std::string &path, int line, const std::string &key, const std::string &value, double grid) {
    const char *begin = value.c_str();
    char *end = nullptr;
    double um = std::strtod(begin, &end);
    if (value.empty() || end != begin + value.size() || !std::isfinite(um))
        throw InputError(path, line, "bad number '" + value + "' for " + key);
    double units = um / grid;
    long rounded = std::lround(units);
    if (std::fabs(units - rounded) > 1e-6)
        throw InputError(path, line, key + "=" + value + " is off the 5 nm grid");
    return rounded;
}

std::string um_text(long units, double grid) {
    std::ostringstream s;
    s << units * grid;
    return s.str();
}

}

Subckt read_subckt(const std::string &path, const std::string &cell, const Template &t) {
    auto cards = read_cards(path);
    Subckt s;
    s.file = path;
    bool open = false, closed = false;
    std::set<std::string> names;

    for (const auto &card : cards) {
        const auto &w = card.words;
        std::string head = lower(w[0]);
        if (head == ".subckt") {
            if (open || closed)
                throw InputError(path, card.line, "only one .subckt is allowed");
            if (w.size() < 2)
                throw InputError(path, card.line, ".subckt has no name");
            if (w[1] != cell)
                throw InputError(path, card.line, ".subckt " + w[1] + " does not match the cell " + cell);
            s.name = w[1];
            s.line = card.line;
            std::set<std::string> seen;
            for (size_t i = 2; i < w.size(); ++i) {
                if (w[i].find('=') != std::string::npos)
                    throw InputError(path, card.line, "parameters on the .subckt line are not supported");
                if (!seen.insert(w[i]).second)
                    throw InputError(path, card.line, "port " + w[i] + " is listed twice");
                s.ports.push_back(w[i]);
            }
            open = true;
            continue;
        }
        if (head == ".ends") {
            if (!open)
                throw InputError(path, card.line, ".ends without .subckt");
            open = false;
            closed = true;
            continue;
        }
        if (head == ".end")
            continue;
        if (!open)
            throw InputError(path, card.line, "'" + w[0] + "' stands outside the .subckt");
        if (head[0] != 'x')
            throw InputError(path, card.line, "unknown device '" + w[0] + "': devices are X subcircuit calls");
        if (!names.insert(lower(w[0])).second)
            throw InputError(path, card.line, "device " + w[0] + " is named twice");

        size_t first_param = 1;
        while (first_param < w.size() && w[first_param].find('=') == std::string::npos)
            ++first_param;
        if (first_param != 6)
            throw InputError(path, card.line, "device " + w[0] + " needs four nets and a model before its parameters");
        Device d;
        d.name = w[0];
        d.line = card.line;
        d.drain = w[1];
        d.gate = w[2];
        d.source = w[3];
        d.body = w[4];
        d.model = lower(w[5]);
        if (d.model == t.pfet)
            d.kind = Kind::P;
        else if (d.model == t.nfet || d.model == t.nfet_special)
            d.kind = Kind::N;
        else
            throw InputError(path, card.line, "unknown device model '" + w[5] + "'");

        bool have_w = false, have_l = false;
        long length = 0;
        for (size_t i = first_param; i < w.size(); ++i) {
            auto eq = w[i].find('=');
            std::string key = lower(w[i].substr(0, eq));
            std::string value = w[i].substr(eq + 1);
            if (key == "m")
                throw InputError(path, card.line, "m= is not supported: draw each device on its own line");
            if (key == "nf")
                throw InputError(path, card.line, "nf= is not supported: draw each finger on its own line");
            if (key == "w") {
                d.width = parse_length(path, card.line, "w", value, t.grid_um);
                have_w = true;
            } else if (key == "l") {
                length = parse_length(path, card.line, "l", value, t.grid_um);
                have_l = true;
            } else {
                throw InputError(path, card.line, "parameter " + key + "= is not supported");
            }
        }
        if (!have_w || !have_l)
            throw InputError(path, card.line, "device " + d.name + " needs w= and l=");
        if (length != t.length)
            throw InputError(path, card.line, "l must be " + um_text(t.length, t.grid_um));

        std::string width = um_text(d.width, t.grid_um);
        if (d.model == t.pfet && d.width < t.pfet_min_width)
            throw InputError(path, card.line, t.pfet + " needs w >= " + um_text(t.pfet_min_width, t.grid_um) + ", not " + width);
        if (d.model == t.nfet && d.width < t.nfet_special_below)
            throw InputError(path, card.line, t.nfet + " needs w >= " + um_text(t.nfet_special_below, t.grid_um) +
                                                  ", not " + width + "; below that the device is " + t.nfet_special);
        if (d.model == t.nfet_special && (d.width < t.nfet_min_width || d.width >= t.nfet_special_below))
            throw InputError(path, card.line, t.nfet_special + " needs w from " + um_text(t.nfet_min_width, t.grid_um) +
                                                  " up to but not " + um_text(t.nfet_special_below, t.grid_um) + ", not " + width);
        if (d.width > t.max_width)
            throw InputError(path, card.line, "w = " + width + " exceeds the row's " + um_text(t.max_width, t.grid_um) + " um");

        const char *body = d.kind == Kind::P ? "VPB" : "VNB";
        if (d.body != body)
            throw InputError(path, card.line, "the body of " + d.name + " must be " + body);
        s.devices.push_back(d);
    }
    if (!closed)
        throw InputError(path, open ? s.line : 0, open ? ".subckt has no .ends" : "no .subckt " + cell + " found");
    return s;
}

void check_ports(const Subckt &s, const std::vector<std::string> &required) {
    for (const auto &port : required)
        if (std::find(s.ports.begin(), s.ports.end(), port) == s.ports.end())
            throw InputError(s.file, s.line, "port " + port + " is missing from the .subckt line");
}

}
