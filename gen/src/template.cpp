#include "template.hpp"

#include <cmath>

#include "error.hpp"
#include "toml_file.hpp"

namespace gird {

long Template::rule(const std::string &name) const {
    auto it = rules.find(name);
    if (it == rules.end())
        throw InputError(path, 0, "rule " + name + " is missing from [rules]");
    return it->second;
}

const SecondContact &Template::second(const std::string &kind) const {
    auto it = second_contacts.find(kind);
    if (it == second_contacts.end())
        throw InputError(path, 0, "second_contacts has no table for " + kind);
    return it->second;
}

long Template::to_units(double um) const { return std::lround(um / grid_um); }

namespace {

struct Reader {
    const std::string &path;
    const toml::table &root;
    double grid = 0.005;

    const toml::node &node(const std::string &dotted) const {
        auto view = root.at_path(dotted);
        if (!view)
            throw InputError(path, 0, "key " + dotted + " is missing");
        return *view.node();
    }
    int line(const std::string &dotted) const { return (int)node(dotted).source().begin.line; }

    double number(const std::string &dotted) const {
        const auto &n = node(dotted);
        if (auto v = n.value<double>())
            return *v;
        throw InputError(path, (int)n.source().begin.line, "bad number for " + dotted);
    }
    long length(const std::string &dotted) const {
        double um = number(dotted);
        double units = um / grid;
        long rounded = std::lround(units);
        if (std::fabs(units - rounded) > 1e-6)
            throw InputError(path, line(dotted), dotted + " = " + std::to_string(um) + " is off the grid");
        return rounded;
    }
    int integer(const std::string &dotted) const {
        const auto &n = node(dotted);
        if (auto v = n.value_exact<int64_t>())
            return (int)*v;
        throw InputError(path, (int)n.source().begin.line, "bad number for " + dotted);
    }
    std::string text(const std::string &dotted) const {
        const auto &n = node(dotted);
        if (auto v = n.value_exact<std::string>())
            return *v;
        throw InputError(path, (int)n.source().begin.line, "bad text for " + dotted);
    }
    std::vector<int> integers(const std::string &dotted) const {
        const auto &n = node(dotted);
        const auto *array = n.as_array();
        if (!array)
            throw InputError(path, (int)n.source().begin.line, dotted + " must be a list");
        std::vector<int> out;
        for (const auto &item : *array) {
            auto v = item.value_exact<int64_t>();
            if (!v)
                throw InputError(path, (int)item.source().begin.line, "bad number in " + dotted);
            out.push_back((int)*v);
        }
        return out;
    }
};

}

Template read_template(const std::string &path) {
    toml::table root = parse_toml(path, "template");


    Template t;
    t.path = path;
    Reader r{path, root};
    t.grid_um = r.number("grid");
    r.grid = t.grid_um;
    t.kit = r.text("kit");
    t.site = r.text("site");
    t.margin = r.length("margin");
    t.max_sites = r.integer("max_sites");

    t.site_width = r.length("site_size.width");
    t.height = r.length("site_size.height");
    t.track_count = r.integer("tracks.count");
    t.track_pitch = r.length("tracks.pitch");
    t.track_offset = r.length("tracks.offset");
    t.column_pitch = r.length("columns.pitch");
    t.column_offset = r.length("columns.offset");

    t.rail_met1_width = r.length("rails.met1_width");
    t.rail_li1_bottom = r.length("rails.li1_bottom");
    t.rail_li1_top = r.length("rails.li1_top");
    t.rail_mcon_offset = r.length("rails.mcon_offset");
    t.rail_mcon_pitch = r.length("rails.mcon_pitch");

    t.well_boundary = r.length("wells.boundary");
    t.nwell_overhang = r.length("wells.nwell_overhang");

    t.n_diff_top = r.length("rows.n_diff_top");
    t.p_diff_bottom = r.length("rows.p_diff_bottom");
    t.n_contact_tracks = r.integers("rows.n_contact_tracks");
    t.p_contact_tracks = r.integers("rows.p_contact_tracks");
    t.gate_contact_y = r.length("rows.gate_contact_y");
    t.pad_tracks = r.integers("rows.pad_tracks");
    t.split_pad_tracks[0] = r.integers("rows.n_split_pad_tracks");
    t.split_pad_tracks[1] = r.integers("rows.p_split_pad_tracks");
    for (int row = 0; row < 2; ++row) {
        const auto &pair = t.split_pad_tracks[row];
        if (pair.size() != 2 || pair[1] != pair[0] + 1)
            throw InputError(path, r.line(row ? "rows.p_split_pad_tracks" : "rows.n_split_pad_tracks"),
                             "a split gate pad takes two neighbouring tracks");
    }
    auto li1 = r.integers("rows.li1_tracks");
    auto met1 = r.integers("rows.met1_tracks");
    if (li1.size() != 2 || met1.size() != 2 || t.pad_tracks.size() != 2)
        throw InputError(path, r.line("rows.li1_tracks"), "li1_tracks, met1_tracks and pad_tracks take two tracks each");
    t.li1_low = li1[0];
    t.li1_high = li1[1];
    t.met1_low = met1[0];
    t.met1_high = met1[1];

    t.length = r.length("devices.length");
    t.nfet_min_width = r.length("devices.nfet_min_width");
    t.nfet_special_below = r.length("devices.nfet_special_below");
    t.pfet_min_width = r.length("devices.pfet_min_width");
    t.max_width = r.length("devices.max_width");
    t.nfet = r.text("devices.nfet");
    t.nfet_special = r.text("devices.nfet_special");
    t.pfet = r.text("devices.pfet");

    t.tap_sites = r.integer("tap.sites");

    for (const char *kind : {"diff", "poly", "mcon"}) {
        std::string table = std::string("second_contacts.") + kind;
        r.node(table);
        SecondContact form;
        if (root.at_path(table + ".side"))
            form.side = r.length(table + ".side");
        if (root.at_path(table + ".stack"))
            form.stack = r.length(table + ".stack");
        t.second_contacts[kind] = form;
    }

    const auto *rules = root["rules"].as_table();
    if (!rules)
        throw InputError(path, 0, "table [rules] is missing");
    for (const auto &[key, value] : *rules) {
        auto v = value.value<double>();
        if (!v)
            throw InputError(path, (int)value.source().begin.line, "bad number for rule " + std::string(key.str()));
        t.rules[std::string(key.str())] = std::lround(*v / t.grid_um);
    }

    if (t.track_count < 2 || t.track_pitch <= 0 || t.site_width <= 0 || t.height <= 0 || t.max_sites < 1)
        throw InputError(path, 0, "the template's tracks, site or max_sites are out of range");
    for (const auto &[kind, form] : t.second_contacts)
        if (form.stack % t.track_pitch != 0 || form.side < 0 || form.stack < 0)
            throw InputError(path, r.line("second_contacts." + kind), "second_contacts." + kind +
                                                                          " stacks on whole tracks and never at a negative distance");
    for (int k : t.n_contact_tracks)
        if (k < 1 || k >= t.track_count - 1)
            throw InputError(path, r.line("rows.n_contact_tracks"), "contact track " + std::to_string(k) + " is out of range");
    for (int k : t.p_contact_tracks)
        if (k < 1 || k >= t.track_count - 1)
            throw InputError(path, r.line("rows.p_contact_tracks"), "contact track " + std::to_string(k) + " is out of range");
    return t;
}

}
