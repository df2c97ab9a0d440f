#include "report.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "error.hpp"

namespace gird {

KitSize kit_cell_size(const std::string &lef_path, const std::string &cell) {
    std::ifstream in(lef_path);
    if (!in)
        throw InputError(lef_path, 0, "cannot read the kit's LEF");
    KitSize k;
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (first == "MACRO") {
            std::string name;
            words >> name;
            inside = name == cell;
        } else if (inside && first == "SIZE") {
            std::string by;
            words >> k.width_um >> by >> k.height_um;
            k.found = true;
            break;
        }
    }
    if (!k.found)
        throw InputError(lef_path, 0, "kit cell " + cell + " is not in the kit's LEF");
    return k;
}

std::string quote(const std::string &s) {
    std::string out = "\"";
    for (char c : s) {
        if (c == '"' || c == '\\')
            out += '\\';
        out += c;
    }
    return out + "\"";
}

void write_file(const std::string &path, const std::string &text) {
    std::filesystem::path target(path);
    if (target.has_parent_path())
        std::filesystem::create_directories(target.parent_path());
    std::filesystem::path partial = target;
    partial += ".partial";
    {
        std::ofstream out(partial, std::ios::binary);
        out << text;
        if (!out)
            throw InputError(path, 0, "cannot write");
    }
    std::filesystem::rename(partial, target);
}

static std::string fixed(double v, int places) {
    std::ostringstream s;
    s << std::fixed << std::setprecision(places) << v;
    return s.str();
}

std::string report_json(const CellResult &r, const Template &t, const Settings &s, const KitSize &kit, const std::string &generator) {
    double width = r.layout.width * t.grid_um, height = r.layout.height * t.grid_um;
    std::ostringstream o;
    o << "{\n";
    o << "  \"cell\": " << quote(r.layout.cell) << ",\n";
    o << "  \"generator\": " << quote(generator) << ",\n";
    o << "  \"girdgen_version\": " << quote(GIRDGEN_VERSION) << ",\n";
    o << "  \"z3_version\": " << quote(z3_version()) << ",\n";
    o << "  \"mode\": " << quote(s.mode) << ",\n";
    o << "  \"routing\": " << (r.routing.empty() ? "null" : quote(r.routing)) << ",\n";
    o << "  \"fixed_placement\": " << (r.fixed ? "true" : "false") << ",\n";
    o << "  \"transistors\": " << r.transistors << ",\n";
    o << "  \"sites\": " << r.sites << ",\n";
    o << "  \"width_um\": " << fixed(width, 3) << ",\n";
    o << "  \"height_um\": " << fixed(height, 3) << ",\n";
    o << "  \"area_um2\": " << fixed(width * height, 4) << ",\n";
    o << "  \"kit_cell\": " << (s.kit_cell.empty() ? "null" : quote(s.kit_cell)) << ",\n";
    if (kit.found) {
        int kit_sites = (int)std::lround(kit.width_um / (t.site_width * t.grid_um));
        o << "  \"kit_sites\": " << kit_sites << ",\n";
        o << "  \"kit_area_um2\": " << fixed(kit.width_um * kit.height_um, 4) << ",\n";
    } else {
        o << "  \"kit_sites\": null,\n  \"kit_area_um2\": null,\n";
    }
    if (r.free_met1_low >= 0)
        o << "  \"free_met1_tracks\": [" << r.free_met1_low << ", " << r.free_met1_low + r.free_met1_tracks - 1 << "],\n";
    else
        o << "  \"free_met1_tracks\": null,\n";
    const Figures &f = r.figures;
    auto kind = [&](const char *name, const ContactCount &c, bool last) {
        o << "    " << quote(name) << ": {\"connections\": " << c.connections
          << ", \"could_take_two\": " << c.with_two + c.single_where_two_fit << ", \"with_two\": " << c.with_two
          << ", \"single_where_two_fit\": " << c.single_where_two_fit << ", \"single_where_one_fits\": " << c.single_where_one_fits
          << "}" << (last ? "\n" : ",\n");
    };
    o << "  \"contacts\": {\n";
    kind("diff", f.diff, false);
    kind("poly", f.poly, false);
    kind("mcon", f.mcon, true);
    o << "  },\n";
    o << "  \"spacings\": {\n";
    o << "    \"li1\": {\"minimum\": " << f.li1_minimum << ", \"relaxed\": " << f.li1_relaxed << "},\n";
    o << "    \"met1\": {\"minimum\": " << f.met1_minimum << ", \"relaxed\": " << f.met1_relaxed << "}\n";
    o << "  },\n";
    o << "  \"stages\": [";
    for (size_t i = 0; i < r.stages.size(); ++i) {
        const auto &st = r.stages[i];
        o << (i ? ",\n" : "\n") << "    {\"name\": " << quote(st.name) << ", \"rlimit\": " << st.rlimit
          << ", \"rlimit_used\": " << st.used << ", \"result\": " << quote(st.result) << ", \"value\": " << st.value << "}";
    }
    o << (r.stages.empty() ? "],\n" : "\n  ],\n");
    o << "  \"checks\": [";
    for (size_t i = 0; i < r.checks.size(); ++i) {
        const auto &c = r.checks[i];
        o << (i ? ",\n" : "\n") << "    {\"stage\": " << quote(c.stage) << ", \"sites\": " << c.sites
          << ", \"model\": " << quote(c.model) << ", \"answer\": " << quote(c.answer) << ", \"rlimit_used\": " << c.used
          << ", \"seconds\": " << fixed(c.seconds, 3) << "}";
    }
    o << (r.checks.empty() ? "],\n" : "\n  ],\n");
    o << "  \"widths\": [";
    for (size_t i = 0; i < r.widths.size(); ++i) {
        const auto &w = r.widths[i];
        o << (i ? ",\n" : "\n") << "    {\"sites\": " << w.sites << ", \"outcome\": " << quote(w.outcome)
          << ", \"decided_by\": " << quote(w.model) << "}";
    }
    o << (r.widths.empty() ? "]\n" : "\n  ]\n");
    o << "}\n";
    return o.str();
}

}
