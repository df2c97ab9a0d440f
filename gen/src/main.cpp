#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>

#include "cell.hpp"
#include "error.hpp"
#include "mag.hpp"
#include "report.hpp"
#include "verilog.hpp"

#include <z3++.h>

namespace fs = std::filesystem;
using namespace gird;

static const char *usage =
    "usage: girdgen --template TEMPLATE --cell CELL [--cells DIR] [--settings FILE] [--out DIR] [--report DIR]\n"
    "               [--routing style|general] [--verbose]\n";

int main(int argc, char **argv) {
    std::string template_path, cell, cells = "cells", out = "build/mag", report = "build/gen", settings_path;
    bool verbose = false, general = false;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) {
                std::cerr << "girdgen: " << arg << " needs a value\n" << usage;
                std::exit(2);
            }
            return argv[++i];
        };
        if (arg == "--template")
            template_path = value();
        else if (arg == "--cell")
            cell = value();
        else if (arg == "--cells")
            cells = value();
        else if (arg == "--settings")
            settings_path = value();
        else if (arg == "--out")
            out = value();
        else if (arg == "--report")
            report = value();
        else if (arg == "--verbose")
            verbose = true;
        else if (arg == "--routing") {
            std::string routing = value();
            if (routing != "style" && routing != "general") {
                std::cerr << "girdgen: --routing takes style or general\n" << usage;
                return 2;
            }
            general = routing == "general";
        }
        else {
            std::cerr << "girdgen: unknown argument " << arg << "\n" << usage;
            return 2;
        }
    }
    if (template_path.empty() || cell.empty()) {
        std::cerr << usage;
        return 2;
    }

    std::string generator = "girdgen --template " + template_path + " --cell " + cell + (settings_path.empty() ? "" : " --settings " + settings_path) +
                            (general ? " --routing general" : "");
    try {
        Template t = read_template(template_path);
        fs::path dir = fs::path(cells) / cell;
        Settings settings = read_settings(settings_path.empty() ? (dir / (cell + ".toml")).string() : settings_path);
        settings.verbose = verbose;
        settings.general = general;
        Subckt sub = read_subckt((dir / (cell + ".spice")).string(), cell, t);
        read_directions((dir / (cell + ".v")).string(), sub);

        KitSize kit;
        if (!settings.kit_cell.empty()) {
            const char *root = std::getenv("PDK_ROOT");
            if (!root || !*root)
                throw InputError(settings.path, 0, "kit_cell needs PDK_ROOT to be set");
            std::string library = settings.kit_cell.substr(0, settings.kit_cell.find("__"));
            fs::path lef = fs::path(root) / t.kit / "libs.ref" / library / "lef" / (library + ".lef");
            kit = kit_cell_size(lef.string(), settings.kit_cell);
        }

        CellResult result = settings.mode == "flat" ? generate_flat(sub, settings, t) : generate_fixed(sub, settings, t);
        std::string mag = mag_text(result.layout, generator);
        std::string json = report_json(result, t, settings, kit, generator);
        write_file((fs::path(out) / (cell + ".mag")).string(), mag);
        write_file((fs::path(report) / (cell + ".json")).string(), json);
        std::cout << cell << ": " << result.sites << " sites";
        for (const auto &st : result.stages)
            std::cout << ", " << st.name << " " << st.result << " (rlimit " << st.used << " of " << st.rlimit << ")";
        std::cout << "\n";
        return 0;
    } catch (const InputError &e) {
        std::cerr << "girdgen: " << e.file << ":" << e.line << ": " << e.reason << "\n";
        return 2;
    } catch (const SolveError &e) {
        std::cerr << "girdgen: " << cell << ": stage " << e.stage << ": " << e.reason << "\n";
        return 3;
    } catch (const z3::exception &e) {
        std::cerr << "girdgen: " << cell << ": z3 failed: " << e.msg() << "\n";
        return 3;
    }
}
