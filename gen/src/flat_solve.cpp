#include <algorithm>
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

z3::check_result check(z3::context &ctx, z3::solver &solver, const std::vector<z3::expr> &literals, int sites, Budget &budget, long &count,
                       std::vector<CheckReport> &checks, bool verbose) {
    if (budget.used >= budget.given)
        throw SolveError(budget.stage, "rlimit " + std::to_string(budget.given) + " reached before the optimum was proven, asking " +
                                           std::to_string(sites) + " sites");
    z3::params limit(ctx);
    limit.set("rlimit", (unsigned)std::min<long>(budget.given - budget.used, 4000000000L));
    solver.set(limit);
    long before = count;
    z3::expr_vector assumptions(ctx);
    for (const auto &literal : literals)
        assumptions.push_back(literal);
    auto answer = solver.check(assumptions);
    long after = rlimit_count(solver, -1);
    if (after < before)
        throw SolveError(budget.stage, "z3 reported no rlimit count");
    count = after;
    checks.push_back({budget.stage, sites, answer == z3::sat ? "sat" : answer == z3::unsat ? "unsat" : "unknown", after - before});
    if (verbose)
        std::cerr << "girdgen: " << budget.stage << " " << sites << " sites: " << checks.back().answer << " (rlimit "
                  << checks.back().used << ")\n";
    budget.used += std::max(0L, after - before);
    if (answer == z3::unknown) {
        std::string why = solver.reason_unknown();
        if (why.find("resource") != std::string::npos || why.find("canceled") != std::string::npos ||
            budget.used >= budget.given)
            throw SolveError(budget.stage, "rlimit " + std::to_string(budget.given) + " reached asking " + std::to_string(sites) +
                                               " sites (z3: " + why + ")");
        throw SolveError(budget.stage, "z3 answered unknown (" + why + ")");
    }
    return answer;
}

}

// width is searched upward from the placement bound. The objectives come first, each as an
// assumption at its bound: the first width that holds a layout with every connection doubled
// proves objective 1, the first that also has no spacing at the minimum proves objective 2, and
// the unsat answers below it prove the width. The joint problem is asked only where placement fits.
CellResult generate_flat(const Subckt &s, const Settings &settings, const Template &t) {
    check_ports(s, {"VGND", "VNB", "VPB", "VPWR"});
    if (s.devices.empty())
        throw InputError(s.file, s.line, "a flat cell needs devices");

    z3::set_param("sat.random_seed", 0);
    z3::set_param("smt.random_seed", 0);
    z3::set_param("parallel.enable", false);

    Budget placement{"placement", settings.rlimit.at("placement")};
    Budget contacts{"contacts", settings.rlimit.at("contacts")};
    Budget margin{"margin", settings.rlimit.at("margin")};

    int rows = 0;
    for (Kind kind : {Kind::N, Kind::P})
        rows = std::max(rows, (int)std::count_if(s.devices.begin(), s.devices.end(), [&](const Device &d) { return d.kind == kind; }));

    // each width gets a model with as many columns as that width can hold, so no narrower layout
    // escapes the proof
    flat::Model first(s, settings, t, rows);
    first.classify_nets();
    int bound = first.lower_bound();
    if (bound > t.max_sites)
        throw SolveError("placement", "the devices need at least " + std::to_string(bound) +
                                          " sites, beyond the cell limit of " + std::to_string(t.max_sites) + " sites");
    int relaxed = 0, doubled = 0;
    std::vector<CheckReport> checks;
    for (int sites = bound; sites <= t.max_sites; ++sites) {
        int columns = first.columns_within(sites);
        if (columns < rows)
            continue;
        flat::Model model(s, settings, t, columns);
        model.classify_nets();
        model.build();
        z3::expr within = model.width_within(sites);
        long count = 0;
        if (!relaxed) {
            if (check(model.ctx, model.relax, {within}, sites, placement, count, checks, settings.verbose) == z3::unsat)
                continue;
            relaxed = sites;
        }
        if (!doubled) {
            if (check(model.ctx, model.joint, {within, model.contacts_goal}, sites, contacts, count, checks, settings.verbose) == z3::unsat)
                continue;
            doubled = sites;
        }
        z3::expr goals = within && model.contacts_goal && model.margin_goal;
        if (check(model.ctx, model.joint, {within, model.contacts_goal, model.margin_goal}, sites, margin, count, checks, settings.verbose) == z3::unsat)
            continue;

        // among the layouts of this width, take one whose devices fill no more columns than the larger
        // row needs and that has no mcon of its own, where there is one, so no spare gate pad or cut is
        // drawn; an empty column between them may still carry wires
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
        try {
            for (const auto &tidy : {std::vector<z3::expr>{compact, li1_only}, std::vector<z3::expr>{compact}}) {
                std::vector<z3::expr> literals = {within, model.contacts_goal, model.margin_goal};
                literals.insert(literals.end(), tidy.begin(), tidy.end());
                if (check(model.ctx, model.joint, literals, sites, margin, count, checks, settings.verbose) == z3::sat) {
                    found = model.joint.get_model();
                    break;
                }
            }
        } catch (const SolveError &) {
        }

        CellResult result;
        // z3's model is checked against every constraint before it is drawn
        int broken = 0;
        for (unsigned i = 0; i < model.stated.size(); ++i)
            if (!found.eval(model.stated[i], true).is_true())
                ++broken;
        if (broken || !found.eval(goals, true).is_true())
            throw SolveError("margin", "z3 returned a layout that breaks " + std::to_string(broken) + " constraints");

        result.layout = model.draw(found, sites);
        result.figures = model.figures;
        const Figures &f = result.figures;
        if (f.poly.single_where_two_fit || f.mcon.single_where_two_fit || f.li1_minimum || f.met1_minimum)
            throw SolveError("margin", "the drawn layout misses an objective that its model meets");
        result.sites = sites;
        result.transistors = (int)s.devices.size();
        int with_two = f.diff.with_two + f.poly.with_two + f.mcon.with_two;
        result.stages.push_back({"placement", placement.given, placement.used, "optimal", relaxed});
        result.stages.push_back({"contacts", contacts.given, contacts.used, "optimal", with_two});
        result.stages.push_back({"margin", margin.given, margin.used, "optimal", f.li1_minimum + f.met1_minimum});
        result.stages.push_back({"width", 0, 0, "optimal", sites});
        result.checks = checks;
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
