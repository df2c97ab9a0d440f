#include <algorithm>

#include "cell.hpp"
#include "error.hpp"

namespace gird {

void add_port_label(Layout &l, const Subckt &s, const std::string &net, const std::string &layer, const Rect &box,
                    const std::string &port_class, const std::string &use, bool abutment) {
    auto it = std::find(s.ports.begin(), s.ports.end(), net);
    Label label;
    label.layer = layer;
    label.box = box;
    label.text = net;
    label.port = it == s.ports.end() ? 0 : int(it - s.ports.begin()) + 1;
    label.port_class = port_class;
    label.port_use = use;
    label.abutment = abutment;
    l.labels.push_back(label);
}

std::string port_class(const Subckt &s, const std::string &port) {
    auto it = s.directions.find(port);
    if (it == s.directions.end())
        throw InputError(s.file, s.line, "port " + port + " has no direction in the cell's Verilog model");
    if (it->second == "inout")
        return "bidirectional";
    return it->second;
}

static bool has_port(const Subckt &s, const std::string &p) {
    return std::find(s.ports.begin(), s.ports.end(), p) != s.ports.end();
}

void draw_frame(Layout &l, const Template &t, const Subckt &s, bool implants) {
    long w = l.width, h = l.height, half = t.rail_met1_width / 2;
    long cut = t.rule("ct.1") / 2;

    // rails
    l.add("metal1", {0, -half, w, half});
    l.add("metal1", {0, h - half, w, h + half});
    l.add("locali", {0, t.rail_li1_bottom, w, t.rail_li1_top});
    l.add("locali", {0, h - t.rail_li1_top, w, h - t.rail_li1_bottom});
    for (long x = t.rail_mcon_offset; x + cut <= w; x += t.rail_mcon_pitch) {
        l.add("viali", centred(x, 0, cut, cut));
        l.add("viali", centred(x, h, cut, cut));
    }
    add_port_label(l, s, "VGND", "metal1", {0, -half, w, half}, "bidirectional", "ground", true);
    add_port_label(l, s, "VPWR", "metal1", {0, h - half, w, h + half}, "bidirectional", "power", true);

    // wells
    l.add("nwell", {-t.nwell_overhang, t.well_boundary, w + t.nwell_overhang, h + t.nwell_overhang});
    long lx = t.column_offset;
    if (has_port(s, "VPB"))
        add_port_label(l, s, "VPB", "nwell", centred(lx, t.track_y(t.li1_high - 1), cut, cut), "bidirectional", "power");
    if (has_port(s, "VNB")) {
        l.add("pwell", {0, 0, w, t.well_boundary});
        add_port_label(l, s, "VNB", "pwell", centred(lx, t.track_y(t.li1_low), cut, cut), "bidirectional", "ground");
    }

    if (implants) {
        l.properties.push_back({"MASKHINTS_NSDM", "0 0 " + std::to_string(w) + " " + std::to_string(t.well_boundary)});
        l.properties.push_back({"MASKHINTS_PSDM", "0 " + std::to_string(t.well_boundary) + " " + std::to_string(w) + " " + std::to_string(h)});
    }
}

// each rail's li1 and met1 meet in one connection with an mcon a site
void count_rails(ContactCount &mcon, const Template &t, long width) {
    long cut = t.rule("ct.1") / 2;
    int cuts = 0;
    for (long x = t.rail_mcon_offset; x + cut <= width; x += t.rail_mcon_pitch)
        cuts++;
    long room = width - 2 * (cut + t.rule("m1.5"));
    for (int rail = 0; rail < 2; ++rail) {
        mcon.connections++;
        if (cuts >= 2)
            mcon.with_two++;
        else if (room >= t.rule("ct.1") + t.rule("ct.2"))
            mcon.single_where_two_fit++;
        else
            mcon.single_where_one_fits++;
    }
}

CellResult generate_fixed(const Subckt &s, const Settings &settings, const Template &t) {
    if (!s.devices.empty())
        throw InputError(s.file, s.devices.front().line, "a " + settings.mode + " cell holds no devices");
    if (settings.sites > t.max_sites)
        throw SolveError("width", std::to_string(settings.sites) + " sites exceed the cell limit of " +
                                      std::to_string(t.max_sites) + " sites");

    CellResult r;
    r.sites = settings.sites;
    Layout &l = r.layout;
    l.cell = s.name;
    l.width = t.site_width * settings.sites;
    l.height = t.height;

    if (settings.mode == "fill") {
        check_ports(s, {"VGND", "VNB", "VPB", "VPWR"});
        // the logic cells' implants, so that a row's implant runs on across every fill
        draw_frame(l, t, s, true);
        l.properties.push_back({"LEFclass", "CORE SPACER"});
    } else {
        check_ports(s, {"VGND", "VPWR"});
        draw_frame(l, t, s, false);
        l.properties.push_back({"LEFclass", "CORE WELLTAP"});

        // ties: a row of contacts at the relaxed licon spacing, centred
        long cut = t.rule("licon.1") / 2;
        long pitch = t.rule("licon.1") + t.rule("licon.2") + t.margin;
        long keep = t.rule("difftap.3") / 2 + t.margin;
        long room = l.width - 2 * keep - t.rule("licon.1");
        if (room < 0)
            throw SolveError("tap", "no layout: " + std::to_string(settings.sites) + " sites leave no room for a tie contact");
        int count = int(room / pitch) + 1;
        long first = l.width / 2 - pitch * (count - 1) / 2;
        long enclose = t.rule("licon.7");
        long li_keep = t.rule("li.3") / 2 + t.margin;

        struct Tie { int track; const char *diff, *cont; };
        // each tie stands one track in from its rail, so that its implant clears the edge strip
        int substrate = t.li1_low + 1, well = t.li1_high - 1;
        for (const Tie &tie : {Tie{substrate, "psubdiff", "psubdiffcont"}, Tie{well, "nsubdiff", "nsubdiffcont"}}) {
            long y = t.track_y(tie.track);
            for (int i = 0; i < count; ++i)
                l.add(tie.cont, centred(first + pitch * i, y, cut, cut));
            long left = first - cut, right = first + pitch * (count - 1) + cut;
            l.add(tie.diff, {left, y - cut - enclose, right, y + cut + enclose});
            r.figures.diff.connections++;
            if (count >= 2)
                r.figures.diff.with_two++;
            else
                r.figures.diff.single_where_one_fits++;
            long ext = t.rule("li.5");
            if (tie.track == substrate)
                l.add("locali", {li_keep, t.rail_li1_top, l.width - li_keep, y + cut + ext});
            else
                l.add("locali", {li_keep, y - cut - ext, l.width - li_keep, l.height - t.rail_li1_top});
        }

        // implants: p+ around the substrate tie and n+ around the well tie, each an island that keeps a
        // strip of the logic cells' implant, nsd.1 wide, along the cell edge, so that taps in neighbouring
        // rows never meet corner to corner whatever their offset
        auto text = [](long v) { return std::to_string(v); };
        std::string w = text(l.width), b = text(t.well_boundary);
        long edge = t.rule("nsd.1");
        long low = t.track_y(substrate + 1) + t.track_pitch / 2;
        long high = t.height - low;
        std::string top = text(t.height - edge), h = text(t.height);
        l.properties.push_back({"MASKHINTS_PSDM", "0 " + text(edge) + " " + w + " " + text(low) + " 0 " + b + " " + w + " " +
                                                      text(high) + " 0 " + top + " " + w + " " + h});
        l.properties.push_back({"MASKHINTS_NSDM", "0 0 " + w + " " + text(edge) + " 0 " + text(low) + " " + w + " " + b +
                                                      " 0 " + text(high) + " " + w + " " + top});
    }
    count_rails(r.figures.mcon, t, l.width);
    l.properties.push_back({"LEFsite", t.site});
    l.properties.push_back({"LEFsymmetry", "X Y"});
    return r;
}

}
