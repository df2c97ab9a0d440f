#include <cstdio>
#include <filesystem>
#include <iostream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "contacts.hpp"
#include "error.hpp"
#include "magread.hpp"
#include "margins.hpp"
#include "report.hpp"

namespace fs = std::filesystem;
using namespace gird;
using namespace gird::check;

static const char *usage =
    "usage: girdcheck contacts --template TEMPLATE [--json FILE] [--no-gate] FILE.mag...\n"
    "       girdcheck margins --template TEMPLATE [--json FILE] FILE.mag...\n";

static std::string um(long half_units, const Template &t) {
    char text[32];
    std::snprintf(text, sizeof text, half_units % 2 ? "%.4f" : "%.3f", half_units * t.grid_um / 2);
    return text;
}

static std::string padded(const std::string &text, size_t width) {
    return text.size() >= width ? text + " " : text + std::string(width - text.size(), ' ');
}

static std::string right(const std::string &text, size_t width) {
    return text.size() >= width ? text : std::string(width - text.size(), ' ') + text;
}

static void print_contacts(const ContactReport &r, const Template &t) {
    std::cout << r.cell << "\n";
    std::cout << "  " << padded("kind", 6) << padded("first cut (um)", 18) << right("cuts", 4) << "  "
              << padded("second", 8) << "verdict\n";
    for (const auto &c : r.connections) {
        std::string verdict = c.cuts >= 2 ? "two or more" : c.two_fit() ? "one cut where two fit" : "single, one fits";
        std::cout << "  " << padded(c.kind, 6) << padded("(" + um(c.x2, t) + ", " + um(c.y2, t) + ")", 18)
                  << right(std::to_string(c.cuts), 4) << "  " << padded(c.two_fit() ? c.form : "no", 8) << verdict << "\n";
    }
    ContactTally all = r.total();
    std::cout << r.cell << ": " << all.connections << " connections, " << all.with_two << " with two or more cuts, "
              << all.single_where_two_fit << " single where two fit (";
    for (int i = 0; i < 3; ++i) {
        ContactTally k = r.tally(contact_kinds[i]);
        std::cout << (i ? ", " : "") << contact_kinds[i] << " " << k.with_two << "/" << k.connections;
    }
    std::cout << ")\n";
}

static std::string contacts_json(const std::vector<ContactReport> &reports) {
    std::ostringstream o;
    o << "{";
    for (size_t i = 0; i < reports.size(); ++i) {
        o << (i ? ",\n" : "\n") << "  " << quote(reports[i].cell) << ": {";
        for (int k = 0; k < 3; ++k) {
            ContactTally c = reports[i].tally(contact_kinds[k]);
            o << (k ? ",\n" : "\n") << "    \"" << contact_kinds[k] << "\": {\"connections\": " << c.connections
              << ", \"with_two\": " << c.with_two << ", \"single_where_two_fit\": " << c.single_where_two_fit
              << ", \"single_where_one_fits\": " << c.single_where_one_fits << "}";
        }
        o << "\n  }";
    }
    o << (reports.empty() ? "}\n" : "\n}\n");
    return o.str();
}

static void print_margins(const MarginReport &r, const Template &t) {
    std::cout << r.cell << "\n";
    std::cout << "  " << padded("layer", 11) << padded("rule", 6) << right("at minimum", 11) << right("relaxed", 9)
              << right("below rule", 12) << "\n";
    for (const auto &m : r.layers)
        std::cout << "  " << padded(m.layer, 11) << padded(um(2 * m.rule, t), 6) << right(std::to_string(m.minimum), 11)
                  << right(std::to_string(m.relaxed), 9) << right(std::to_string(m.below), 12) << "\n";
}

static std::string margins_json(const std::vector<MarginReport> &reports) {
    std::ostringstream o;
    o << "{";
    for (size_t i = 0; i < reports.size(); ++i) {
        o << (i ? ",\n" : "\n") << "  " << quote(reports[i].cell) << ": {";
        const auto &layers = reports[i].layers;
        for (size_t k = 0; k < layers.size(); ++k)
            o << (k ? ",\n" : "\n") << "    \"" << layers[k].layer << "\": {\"minimum\": " << layers[k].minimum
              << ", \"relaxed\": " << layers[k].relaxed << ", \"below\": " << layers[k].below << "}";
        o << "\n  }";
    }
    o << (reports.empty() ? "}\n" : "\n}\n");
    return o.str();
}

int main(int argc, char **argv) {
    if (argc < 2 || (std::string(argv[1]) != "contacts" && std::string(argv[1]) != "margins")) {
        std::cerr << usage;
        return 2;
    }
    std::string command = argv[1], template_path, json;
    bool gate = true;
    std::vector<std::string> files;
    for (int i = 2; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) {
                std::cerr << "girdcheck: " << arg << " needs a value\n" << usage;
                std::exit(2);
            }
            return argv[++i];
        };
        if (arg == "--template")
            template_path = value();
        else if (arg == "--json")
            json = value();
        else if (arg == "--no-gate" && command == "contacts")
            gate = false;
        else if (arg.rfind("--", 0) == 0) {
            std::cerr << "girdcheck: unknown argument " << arg << "\n" << usage;
            return 2;
        } else
            files.push_back(arg);
    }
    if (template_path.empty() || files.empty()) {
        std::cerr << usage;
        return 2;
    }

    Template t;
    try {
        t = read_template(template_path);
    } catch (const InputError &e) {
        std::cerr << "girdcheck: " << e.file << ":" << e.line << ": " << e.reason << "\n";
        return 2;
    }

    // every file is read before any verdict, so one bad file names itself and leaves no JSON
    std::vector<ContactReport> contacts;
    std::vector<MarginReport> margins;
    std::set<std::string> cells;
    bool bad = false;
    for (const auto &file : files) {
        try {
            MagCell cell = read_mag(file);
            if (!cells.insert(cell.cell).second)
                throw InputError(file, 0, "cell " + cell.cell + " is given twice");
            Planes p = planes(cell);
            if (command == "contacts")
                contacts.push_back(check_contacts(cell, p, t));
            else
                margins.push_back(check_margins(cell, p, t));
        } catch (const InputError &e) {
            std::cerr << "girdcheck: " << e.file << ":" << e.line << ": " << e.reason << "\n";
            bad = true;
        }
    }
    if (bad)
        return 2;

    try {
        if (command == "margins") {
            for (const auto &r : margins)
                print_margins(r, t);
            if (!json.empty())
                write_file(json, margins_json(margins));
            return 0;
        }

        for (const auto &r : contacts)
            print_contacts(r, t);
        if (!json.empty())
            write_file(json, contacts_json(contacts));
        int failures = 0;
        for (const auto &r : contacts)
            for (const auto &c : r.connections)
                if (c.cuts == 1 && c.two_fit()) {
                    std::cout << r.cell << ": one cut where two fit: " << c.kind << " at (" << um(c.x2, t) << ", "
                              << um(c.y2, t) << ")\n";
                    failures++;
                }
        std::cout << "contacts: " << (failures ? "FAIL" : "PASS") << "\n";
        return failures && gate ? 1 : 0;
    } catch (const InputError &e) {
        std::cerr << "girdcheck: " << e.file << ":" << e.line << ": " << e.reason << "\n";
        return 2;
    } catch (const fs::filesystem_error &e) {
        std::cerr << "girdcheck: " << e.what() << "\n";
        return 2;
    }
}
