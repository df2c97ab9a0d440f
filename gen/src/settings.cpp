#include "settings.hpp"

#include <set>

#include "error.hpp"
#include "toml_file.hpp"

namespace gird {

Settings read_settings(const std::string &path) {
    toml::table root = parse_toml(path, "settings");


    Settings s;
    s.path = path;
    auto line = [](const toml::node &n) { return (int)n.source().begin.line; };
    static const std::set<std::string> stages = {"placement", "contacts", "margin", "general", "route"};

    for (const auto &[key, value] : root) {
        std::string k(key.str());
        if (k == "mode") {
            auto v = value.value_exact<std::string>();
            if (!v || (*v != "flat" && *v != "tap" && *v != "fill"))
                throw InputError(path, line(value), "mode must be flat, tap or fill");
            s.mode = *v;
        } else if (k == "sites") {
            auto v = value.value_exact<int64_t>();
            if (!v || *v < 0 || *v > 1000)
                throw InputError(path, line(value), "bad number for " + k);
            s.sites = (int)*v;
        } else if (k == "kit_cell") {
            auto v = value.value_exact<std::string>();
            if (!v)
                throw InputError(path, line(value), "kit_cell must be text");
            s.kit_cell = *v;
        } else if (k == "split_gates") {
            auto v = value.value_exact<bool>();
            if (!v)
                throw InputError(path, line(value), "split_gates must be true or false");
            s.split_gates = *v;
        } else if (k == "free_met1_tracks") {
            auto v = value.value_exact<int64_t>();
            if (!v || *v < 0 || *v > 1000)
                throw InputError(path, line(value), "free_met1_tracks must be a whole number of tracks");
            s.free_met1_tracks = (int)*v;
            s.free_met1_line = line(value);
        } else if (k == "rlimit") {
            const auto *table = value.as_table();
            if (!table)
                throw InputError(path, line(value), "rlimit must be a table of stages");
            for (const auto &[stage, count] : *table) {
                std::string name(stage.str());
                if (!stages.count(name))
                    throw InputError(path, line(count), "unknown key rlimit." + name);
                auto v = count.value_exact<int64_t>();
                if (!v || *v <= 0)
                    throw InputError(path, line(count), "bad number for rlimit." + name);
                s.rlimit[name] = (long)*v;
            }
        } else if (k == "fixed") {
            const auto *table = value.as_table();
            if (!table)
                throw InputError(path, line(value), "fixed must be a table");
            s.fixed.line = line(value);
            for (const auto &[key2, item] : *table) {
                std::string name(key2.str());
                if (name == "sites") {
                    auto v = item.value_exact<int64_t>();
                    if (!v || *v < 1 || *v > 1000)
                        throw InputError(path, line(item), "bad number for fixed.sites");
                    s.fixed.sites = (int)*v;
                    continue;
                }
                if (name != "devices" || !item.as_table())
                    throw InputError(path, line(item), "unknown key fixed." + name);
                for (const auto &[device, where] : *item.as_table()) {
                    std::string id(device.str());
                    const auto *spec = where.as_table();
                    if (!spec)
                        throw InputError(path, line(where), "fixed.devices." + id + " must be a table of column and flipped");
                    FixedDevice f;
                    f.line = line(where);
                    bool has_column = false;
                    for (const auto &[field, v] : *spec) {
                        std::string fname(field.str());
                        if (fname == "column") {
                            auto c = v.value_exact<int64_t>();
                            if (!c || *c < 0 || *c > 1000)
                                throw InputError(path, line(v), "bad column for " + id);
                            f.column = (int)*c;
                            has_column = true;
                        } else if (fname == "flipped") {
                            auto b = v.value_exact<bool>();
                            if (!b)
                                throw InputError(path, line(v), "flipped of " + id + " must be true or false");
                            f.flipped = *b;
                        } else {
                            throw InputError(path, line(v), "unknown key fixed.devices." + id + "." + fname);
                        }
                    }
                    if (!has_column)
                        throw InputError(path, f.line, "fixed.devices." + id + " has no column");
                    s.fixed.devices[id] = f;
                }
            }
            if (s.fixed.sites < 1)
                throw InputError(path, s.fixed.line, "fixed.sites is missing");
        } else {
            throw InputError(path, line(value), "unknown key " + k);
        }
    }
    if (s.mode.empty())
        throw InputError(path, 0, "mode is missing");
    if ((s.mode == "tap" || s.mode == "fill") && s.sites < 1)
        throw InputError(path, 0, "a " + s.mode + " cell needs sites");
    if (s.fixed.sites && s.mode != "flat")
        throw InputError(path, s.fixed.line, "only a flat cell can fix its placement");
    std::vector<const char *> needed = {"placement", "contacts", "margin", "general"};
    if (s.fixed.sites)
        needed = {"route", "contacts", "margin"};
    if (s.mode == "flat")
        for (const char *stage : needed)
            if (!s.rlimit.count(stage))
                throw InputError(path, 0, std::string("rlimit.") + stage + " is missing");
    return s;
}

}
