#include <algorithm>
#include <chrono>
#include <iostream>
#include <memory>

#include "error.hpp"
#include "flat.hpp"

namespace gird {

std::string z3_version() {
    unsigned major, minor, build, revision;
    Z3_get_version(&major, &minor, &build, &revision);
    return std::to_string(major) + "." + std::to_string(minor) + "." + std::to_string(build);
}

namespace {

struct Budget {
    std::string stage;
    long given = 0;
    long used = 0;
};

// z3 counts resources per context, and a solver reports the count only after its first check
long rlimit_count(z3::solver &solver, long last) {
    auto st = solver.statistics();
    for (unsigned i = 0; i < st.size(); ++i)
        if (st.key(i) == "rlimit count")
            return st.is_uint(i) ? (long)st.uint_value(i) : (long)st.double_value(i);
    return last;
}

const char *model_name(flat::Routing routing) { return routing == flat::Routing::STYLE ? "style" : "general"; }

// one solver call against a stage's budget; an unknown answer is a failure unless the call is a
// probe, whose rlimit is a cap on that call alone
z3::check_result check(flat::Model &model, z3::solver &solver, const std::vector<z3::expr> &literals, int sites, Budget &budget,
                       long &count, std::vector<CheckReport> &checks, bool verbose, bool probe = false) {
    if (!probe && budget.used >= budget.given)
        throw SolveError(budget.stage, "rlimit " + std::to_string(budget.given) + " reached before the optimum was proven, asking " +
                                           std::to_string(sites) + " sites");
    z3::params limit(model.ctx);
    long room = probe ? budget.given : budget.given - budget.used;
    limit.set("rlimit", (unsigned)std::min<long>(room, 4000000000L));
    solver.set(limit);
    long before = count;
    z3::expr_vector assumptions(model.ctx);
    for (const auto &literal : literals)
        assumptions.push_back(literal);
    auto start = std::chrono::steady_clock::now();
    auto answer = solver.check(assumptions);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    long after = rlimit_count(solver, -1);
    if (after < before)
        throw SolveError(budget.stage, "z3 reported no rlimit count");
    count = after;
    checks.push_back({budget.stage, sites, answer == z3::sat ? "sat" : answer == z3::unsat ? "unsat" : "unknown", after - before,
                      model_name(model.routing), seconds});
    if (verbose)
        std::cerr << "girdgen: " << budget.stage << " " << sites << " sites, " << checks.back().model << ": " << checks.back().answer
                  << " (rlimit " << checks.back().used << ")\n";
    budget.used += std::max(0L, after - before);
    if (answer == z3::unknown && !probe) {
        std::string why = solver.reason_unknown();
        if (why.find("resource") != std::string::npos || why.find("canceled") != std::string::npos ||
            budget.used >= budget.given)
            throw SolveError(budget.stage, "rlimit " + std::to_string(budget.given) + " reached asking " + std::to_string(sites) +
                                               " sites (z3: " + why + ")");
        throw SolveError(budget.stage, "z3 answered unknown (" + why + ")");
    }
    return answer;
}

int larger_row(const Subckt &s) {
    int rows = 0;
    for (Kind kind : {Kind::N, Kind::P})
        rows = std::max(rows, (int)std::count_if(s.devices.begin(), s.devices.end(), [&](const Device &d) { return d.kind == kind; }));
    return rows;
}

// z3's model is checked against every constraint before it is drawn
void draw_checked(flat::Model &model, const z3::model &found, const z3::expr &goals, int sites, CellResult &result, bool objectives) {
    int broken = 0;
    for (unsigned i = 0; i < model.stated.size(); ++i)
        if (!found.eval(model.stated[i], true).is_true())
            ++broken;
    if (broken || !found.eval(goals, true).is_true())
        throw SolveError("margin", "z3 returned a layout that breaks " + std::to_string(broken) + " constraints");
    result.layout = model.draw(found, sites);
    result.figures = model.figures;
    for (const auto &[low, start] : model.band)
        if (result.free_met1_low < 0 && flat::truth(found, start)) {
            result.free_met1_low = low;
            result.free_met1_tracks = model.set.free_met1_tracks;
        }
    const Figures &f = result.figures;
    if (objectives && (f.poly.single_where_two_fit || f.mcon.single_where_two_fit || f.li1_minimum || f.met1_minimum))
        throw SolveError("margin", "the drawn layout misses an objective that its model meets");
    result.routing = model_name(model.routing);
}

// a fixed placement is routed at its own width without objectives, then with objective 1, then with
// objectives 1 and 2, each on a model of its own, so each figure stands alone; the layout drawn is
// the one with the most objectives
CellResult route_fixed(const Subckt &s, const Settings &settings, const Template &t, flat::Routing routing) {
    const FixedPlacement &fixed = settings.fixed;
    flat::Model first(s, settings, t, 1, routing);
    first.classify_nets();
    int columns = first.columns_within(fixed.sites);
    std::map<std::string, flat::Fixed> where;
    for (const auto &d : s.devices) {
        auto it = fixed.devices.find(d.name);
        if (it == fixed.devices.end())
            throw InputError(settings.path, fixed.line, "fixed.devices has no place for " + d.name);
        if (it->second.column >= columns)
            throw InputError(settings.path, it->second.line, "column " + std::to_string(it->second.column) + " of " + d.name +
                                                                  " lies beyond the " + std::to_string(columns) + " columns of " +
                                                                  std::to_string(fixed.sites) + " sites");
        if (it->second.flipped && d.drain == d.source)
            throw InputError(settings.path, it->second.line, d.name + " has one net on both sides and is never flipped");
        where[d.name] = {it->second.column, it->second.flipped};
    }
    if (std::none_of(fixed.devices.begin(), fixed.devices.end(), [](const auto &entry) { return entry.second.column == 0; }))
        throw InputError(settings.path, fixed.line, "fixed.devices leaves column 0 empty, where every layout starts");
    for (const auto &[name, f] : fixed.devices)
        if (std::none_of(s.devices.begin(), s.devices.end(), [&](const Device &d) { return d.name == name; }))
            throw InputError(settings.path, f.line, "fixed.devices names " + name + ", which the schematic does not hold");

    CellResult result;
    result.fixed = true;
    result.sites = fixed.sites;
    result.transistors = (int)s.devices.size();
    bool drawn = false;
    for (int goals = 0; goals < 3; ++goals) {
        const char *stage = goals == 0 ? "route" : goals == 1 ? "contacts" : "margin";
        Budget budget{stage, settings.rlimit.at(stage)};
        flat::Model model(s, settings, t, columns, routing);
        model.fixed_placement = true;
        model.classify_nets();
        model.build();
        model.fix(where);
        std::vector<z3::expr> literals = {model.width_within(fixed.sites)};
        if (goals >= 1)
            literals.push_back(model.contacts_goal);
        if (goals >= 2)
            literals.push_back(model.margin_goal);
        long count = 0;
        auto answer = check(model, model.joint, literals, fixed.sites, budget, count, result.checks, settings.verbose);
        std::string outcome = answer == z3::sat ? "routed" : "refuted";
        result.stages.push_back({stage, budget.given, budget.used, outcome, 0});
        if (answer != z3::sat)
            break;
        z3::expr all = model.tru();
        for (const auto &literal : literals)
            all = all && literal;
        draw_checked(model, model.joint.get_model(), all, fixed.sites, result, goals == 2);
        drawn = true;
    }
    if (!drawn)
        throw SolveError("route", "the fixed placement has no route in " + std::to_string(fixed.sites) + " sites");
    result.widths.push_back({fixed.sites, "layout", result.routing});

    // the objectives' values are those of the layout drawn
    const Figures &f = result.figures;
    for (auto &stage : result.stages) {
        if (stage.result != "routed")
            continue;
        if (stage.name == "contacts")
            stage.value = f.diff.with_two + f.poly.with_two + f.mcon.with_two;
        if (stage.name == "margin")
            stage.value = f.li1_minimum + f.met1_minimum;
    }
    return result;
}

}

// width is searched upward from the placement bound. The objectives come first, each as an
// assumption at its bound: the first width that holds a layout with every connection doubled
// proves objective 1, the first that also has no spacing at the minimum proves objective 2, and
// the unsat answers below it prove the width. The joint problem is asked only where placement fits.
// In the style, a width that the style refutes is first put to the general model as a probe of its
// own rlimit, which either finds the layout that the style missed, refutes the width outright, or
// runs out and leaves the width refuted in the style.
CellResult generate_flat(const Subckt &s, const Settings &settings, const Template &t) {
    check_ports(s, {"VGND", "VNB", "VPB", "VPWR"});
    if (s.devices.empty())
        throw InputError(s.file, s.line, "a flat cell needs devices");

    z3::set_param("sat.random_seed", 0);
    z3::set_param("smt.random_seed", 0);
    z3::set_param("parallel.enable", false);

    flat::Routing routing = settings.general ? flat::Routing::GENERAL : flat::Routing::STYLE;
    if (settings.fixed.sites)
        return route_fixed(s, settings, t, routing);

    Budget placement{"placement", settings.rlimit.at("placement")};
    Budget contacts{"contacts", settings.rlimit.at("contacts")};
    Budget margin{"margin", settings.rlimit.at("margin")};
    Budget general{"general", routing == flat::Routing::STYLE ? settings.rlimit.at("general") : 0};
    int rows = larger_row(s);

    // each width gets a model with as many columns as that width can hold, so no narrower layout
    // escapes the proof
    flat::Model first(s, settings, t, rows, routing);
    first.classify_nets();
    int bound = first.lower_bound();
    if (bound > t.max_sites)
        throw SolveError("placement", "the devices need at least " + std::to_string(bound) +
                                          " sites, beyond the cell limit of " + std::to_string(t.max_sites) + " sites");
    int relaxed = 0, doubled = 0;
    CellResult result;
    for (int sites = bound; sites <= t.max_sites; ++sites) {
        int columns = first.columns_within(sites);
        if (columns < rows)
            continue;
        auto own = std::make_unique<flat::Model>(s, settings, t, columns, routing);
        own->classify_nets();
        own->build();
        z3::expr own_within = own->width_within(sites);
        long own_count = 0, probe_count = 0;
        if (!relaxed) {
            if (check(*own, own->relax, {own_within}, sites, placement, own_count, result.checks, settings.verbose) == z3::unsat) {
                result.widths.push_back({sites, "no placement", "placement"});
                continue;
            }
            relaxed = sites;
        }

        std::unique_ptr<flat::Model> probe;
        z3::expr probe_within(own->ctx);
        auto ask_general = [&](const std::vector<int> &goals) {
            if (!probe) {
                probe = std::make_unique<flat::Model>(s, settings, t, columns, flat::Routing::GENERAL);
                probe->classify_nets();
                probe->build();
                probe_within = probe->width_within(sites);
            }
            std::vector<z3::expr> literals = {probe_within};
            for (int goal : goals)
                literals.push_back(goal == 1 ? probe->contacts_goal : probe->margin_goal);
            return check(*probe, probe->joint, literals, sites, general, probe_count, result.checks, settings.verbose, true);
        };

        // objective 1, then objectives 1 and 2, on the own model first
        flat::Model *chosen = own.get();
        bool refuted = false;
        for (int goals = doubled ? 2 : 1; goals <= 2 && !refuted; ++goals) {
            std::vector<z3::expr> literals = {own_within, own->contacts_goal};
            if (goals == 2)
                literals.push_back(own->margin_goal);
            z3::check_result answer = z3::sat;
            if (chosen == own.get())
                answer = check(*own, own->joint, literals, sites, goals == 1 ? contacts : margin, own_count, result.checks,
                               settings.verbose);
            else
                answer = ask_general({1, 2});
            if (answer == z3::unsat && routing == flat::Routing::STYLE && chosen == own.get()) {
                std::vector<int> goal_list = {1};
                if (goals == 2)
                    goal_list.push_back(2);
                auto second = ask_general(goal_list);
                if (second == z3::sat) {
                    chosen = probe.get();
                    answer = z3::sat;
                } else {
                    result.widths.push_back({sites, "refuted", second == z3::unsat ? "general" : "style"});
                    refuted = true;
                }
            } else if (answer != z3::sat) {
                // a probe that runs out leaves the width to the style's own refutation of objective 1
                result.widths.push_back({sites, "refuted", answer == z3::unsat ? model_name(chosen->routing) : "style"});
                refuted = true;
            }
            if (!refuted && goals == 1)
                doubled = sites;
        }
        if (refuted)
            continue;

        // among the layouts of this width, take one whose devices fill no more columns than the larger
        // row needs and that has no mcon of its own, where there is one, so no spare gate pad or cut is
        // drawn; an empty column between them may still carry wires
        flat::Model &model = *chosen;
        z3::expr within = chosen == own.get() ? own_within : probe_within;
        long &count = chosen == own.get() ? own_count : probe_count;
        z3::expr goals = within && model.contacts_goal && model.margin_goal;
        z3::model found = model.joint.get_model();
        z3::expr_vector in_use(model.ctx);
        for (const auto &column : model.used)
            in_use.push_back(column);
        z3::expr compact = model.bool_var("compact"), li1_only = model.bool_var("li1_only");
        model.joint.add(z3::implies(compact, z3::atmost(in_use, rows)));
        for (int n : model.routed)
            for (size_t e = 0; e < model.edges.size(); ++e)
                if (model.edges[e].layer == flat::MCON)
                    model.joint.add(z3::implies(li1_only, !model.UE[n][e]));
        // the preference proves nothing, so a call that runs out of rlimit keeps the layout found
        Budget &tidy_budget = chosen == own.get() ? margin : general;
        try {
            for (const auto &tidy : {std::vector<z3::expr>{compact, li1_only}, std::vector<z3::expr>{compact}}) {
                std::vector<z3::expr> literals = {within, model.contacts_goal, model.margin_goal};
                literals.insert(literals.end(), tidy.begin(), tidy.end());
                auto answer = check(model, model.joint, literals, sites, tidy_budget, count, result.checks, settings.verbose,
                                    chosen != own.get());
                if (answer == z3::sat) {
                    found = model.joint.get_model();
                    break;
                }
            }
        } catch (const SolveError &) {
        }

        draw_checked(model, found, goals, sites, result, true);
        result.widths.push_back({sites, "layout", result.routing});
        const Figures &f = result.figures;
        result.sites = sites;
        result.transistors = (int)s.devices.size();
        int with_two = f.diff.with_two + f.poly.with_two + f.mcon.with_two;
        result.stages.push_back({"placement", placement.given, placement.used, "optimal", relaxed});
        result.stages.push_back({"contacts", contacts.given, contacts.used, "optimal", with_two});
        result.stages.push_back({"margin", margin.given, margin.used, "optimal", f.li1_minimum + f.met1_minimum});
        if (routing == flat::Routing::STYLE)
            result.stages.push_back({"general", general.given, general.used, "probe", 0});
        result.stages.push_back({"width", 0, 0, "optimal", sites});
        return result;
    }
    if (!relaxed)
        throw SolveError("placement", "no placement fits in " + std::to_string(t.max_sites) + " sites");
    if (!doubled)
        throw SolveError("contacts", "no layout within " + std::to_string(t.max_sites) +
                                         " sites gives every connection two contacts where two fit");
    throw SolveError("margin", "no layout within " + std::to_string(t.max_sites) +
                                   " sites keeps every li1 and met1 spacing at the rule plus the margin");
}

}
