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
    static const std::set<std::string> stages = {"placement", "contacts", "margin"};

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
        } else {
            throw InputError(path, line(value), "unknown key " + k);
        }
    }
    if (s.mode.empty())
        throw InputError(path, 0, "mode is missing");
    if ((s.mode == "tap" || s.mode == "fill") && s.sites < 1)
        throw InputError(path, 0, "a " + s.mode + " cell needs sites");
    if (s.mode == "flat")
        for (const char *stage : {"placement", "contacts", "margin"})
            if (!s.rlimit.count(stage))
                throw InputError(path, 0, std::string("rlimit.") + stage + " is missing");
    return s;
}

}
