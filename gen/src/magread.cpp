#include "magread.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <numeric>
#include <set>
#include <sstream>

#include "error.hpp"

namespace gird::check {

namespace bp = boost::polygon;
using namespace boost::polygon::operators;

namespace {

// layer roles, by the type names Magic writes for sky130A and the aliases girdgen writes
const std::set<std::string> n_diffusion_types = {"ndiff", "nsubdiff"};
const std::set<std::string> p_diffusion_types = {"pdiff", "psubdiff"};
const std::set<std::string> n_transistor_types = {"scnfet", "nfet", "scnmos", "nmos"};
const std::set<std::string> p_transistor_types = {"scpfet", "pfet", "scpmos", "scpmoshvt", "pmos", "pmoshvt"};
const std::set<std::string> n_contact_types = {"ndiffc", "nsubdiffcont"};
const std::set<std::string> p_contact_types = {"pdiffc", "psubdiffcont"};

// known types that take no part in the reports
const std::set<std::string> passive_types = {
    "nwell", "pwell", "dnwell", "metal2", "metal3", "metal4", "metal5",
    "via1", "via2", "via3", "via4", "m2contact", "m3contact", "comment"};

// sections whose rectangles are not layout
const std::set<std::string> skipped_sections = {"checkpaint", "error_s", "error_p", "error_ps"};

bool in(const std::set<std::string> &names, const std::string &name) { return names.count(name) > 0; }

bool known_type(const std::string &name) {
    static const std::set<std::string> active = {"poly", "polycont", "locali", "viali", "metal1"};
    return in(n_diffusion_types, name) || in(p_diffusion_types, name) || in(n_transistor_types, name) ||
           in(p_transistor_types, name) || in(n_contact_types, name) || in(p_contact_types, name) ||
           in(active, name) || in(passive_types, name);
}

bool number(const std::string &word, long &value) {
    if (word.empty())
        return false;
    size_t used = 0;
    try {
        value = std::stol(word, &used);
    } catch (const std::exception &) {
        return false;
    }
    return used == word.size();
}

bool box(const std::vector<std::string> &words, size_t first, Rect &r) {
    if (words.size() < first + 4)
        return false;
    return number(words[first], r.x1) && number(words[first + 1], r.y1) && number(words[first + 2], r.x2) &&
           number(words[first + 3], r.y2);
}

}

MagCell read_mag(const std::string &path) {
    std::ifstream in_file(path);
    if (!in_file)
        throw InputError(path, 0, "cannot read the layout");

    MagCell cell;
    cell.path = path;
    cell.cell = std::filesystem::path(path).stem().string();

    enum class Section { header, layer, skipped, labels, properties, end };
    Section section = Section::header;
    std::string layer;
    bool magic = false, tech = false, magscale = false, after_label = false;
    int number_of_line = 0;
    std::string text;
    while (std::getline(in_file, text)) {
        ++number_of_line;
        auto fail = [&](const std::string &reason) { throw InputError(path, number_of_line, reason); };
        std::istringstream stream(text);
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (words.empty())
            continue;
        const std::string &key = words[0];

        if (section == Section::end)
            fail("text after << end >>");
        if (!magic) {
            if (words.size() != 1 || key != "magic")
                fail("not a Magic layout: the first line must be magic");
            magic = true;
            continue;
        }
        if (key == "use")
            fail("subcell " + (words.size() > 1 ? words[1] : std::string("")) + ": the reports need a flat layout");

        if (key == "<<") {
            if (words.size() != 3 || words[2] != ">>")
                fail("garbled section line");
            if (!tech || !magscale)
                fail("the header lacks its tech or magscale line");
            const std::string &name = words[1];
            after_label = false;
            if (name == "labels")
                section = Section::labels;
            else if (name == "properties")
                section = Section::properties;
            else if (name == "end")
                section = Section::end;
            else if (in(skipped_sections, name))
                section = Section::skipped;
            else if (known_type(name)) {
                section = Section::layer;
                layer = name;
            } else
                fail("unknown layer " + name);
            continue;
        }

        switch (section) {
        case Section::header:
            if (key == "tech") {
                if (words.size() != 2)
                    fail("garbled tech line");
                if (words[1] != "sky130A")
                    fail("technology " + words[1] + " is not sky130A");
                tech = true;
            } else if (key == "magscale") {
                if (words.size() != 3 || words[1] != "1" || words[2] != "2")
                    fail("magscale must be 1 2");
                magscale = true;
            } else if (key == "timestamp") {
                long stamp;
                if (words.size() != 2 || !number(words[1], stamp))
                    fail("garbled timestamp line");
            } else
                fail("unknown line in the header: " + key);
            break;
        case Section::layer:
        case Section::skipped: {
            Rect r;
            if (key != "rect" || words.size() != 5 || !box(words, 1, r))
                fail("expected rect x1 y1 x2 y2");
            if (r.x1 >= r.x2 || r.y1 >= r.y2)
                fail("empty rect");
            if (section == Section::layer)
                cell.layers[layer].push_back({r, number_of_line});
            break;
        }
        case Section::labels: {
            if (key == "port") {
                long index;
                if (!after_label || words.size() < 2 || !number(words[1], index))
                    fail("garbled port line");
                after_label = false;
                break;
            }
            // flabel LAYER [s] box pos font size rotation xoff yoff TEXT, rlabel LAYER [s] box pos TEXT
            if (key != "flabel" && key != "rlabel")
                fail("unknown line in labels: " + key);
            if (words.size() < 2)
                fail("garbled " + key + " line");
            MagLabel label;
            label.layer = words[1];
            label.line = number_of_line;
            size_t at = 2;
            if (words.size() > at && words[at] == "s")
                ++at;
            size_t fixed = key == "flabel" ? 6 : 1;
            long position;
            if (!box(words, at, label.box) || words.size() < at + 4 + fixed + 1 || !number(words[at + 4], position))
                fail("garbled " + key + " line");
            if (label.layer != "space" && !known_type(label.layer))
                fail("unknown layer " + label.layer);
            for (size_t i = at + 4 + fixed; i < words.size(); ++i)
                label.text += (label.text.empty() ? "" : " ") + words[i];
            cell.labels.push_back(label);
            after_label = true;
            break;
        }
        case Section::properties: {
            if (key != "string" || words.size() < 2)
                fail("unknown line in properties: " + key);
            std::string value;
            for (size_t i = 2; i < words.size(); ++i)
                value += (value.empty() ? "" : " ") + words[i];
            cell.properties.push_back({words[1], value});
            break;
        }
        case Section::end:
            break;
        }
    }
    if (!magic)
        throw InputError(path, number_of_line, "empty file");
    if (section != Section::end)
        throw InputError(path, number_of_line, "the layout ends without << end >>");
    return cell;
}

bool is_tap_contact(const std::string &type) { return type == "psubdiffcont" || type == "nsubdiffcont"; }

Set rects_set(const std::vector<Rect> &rects, long scale) {
    Set set;
    for (const auto &r : rects)
        set.insert(bp::rectangle_data<long>(r.x1 * scale, r.y1 * scale, r.x2 * scale, r.y2 * scale));
    set.clean();
    return set;
}

std::vector<Rect> rects_of(const Set &set) {
    std::vector<bp::rectangle_data<long>> parts;
    set.get_rectangles(parts);
    std::vector<Rect> out;
    for (const auto &p : parts)
        out.push_back({bp::xl(p), bp::yl(p), bp::xh(p), bp::yh(p)});
    std::sort(out.begin(), out.end());
    return out;
}

Set grown(const Set &set, long x, long y) {
    std::vector<Rect> rects = rects_of(set);
    for (auto &r : rects)
        r = {r.x1 - x, r.y1 - y, r.x2 + x, r.y2 + y};
    return rects_set(rects);
}

// the complement of the growth of the complement, taken inside a frame wider than the growth
Set eroded(const Set &set, long x, long y) {
    bp::rectangle_data<long> extent;
    if (!set.extents(extent))
        return Set();
    Set frame, inside;
    frame.insert(bp::rectangle_data<long>(bp::xl(extent) - x - 1, bp::yl(extent) - y - 1, bp::xh(extent) + x + 1,
                                          bp::yh(extent) + y + 1));
    inside.insert(extent);
    Set outside = frame - set;
    Set result = inside - grown(outside, x, y);
    return result;
}

int Pieces::at(long x2, long y2) const {
    for (size_t i = 0; i < rects.size(); ++i) {
        const Rect &r = rects[i];
        if (2 * r.x1 <= x2 && x2 <= 2 * r.x2 && 2 * r.y1 <= y2 && y2 <= 2 * r.y2)
            return piece[i];
    }
    return -1;
}

Pieces pieces(const Set &set) {
    Pieces p;
    p.rects = rects_of(set);
    size_t n = p.rects.size();
    std::vector<int> parent(n);
    std::iota(parent.begin(), parent.end(), 0);
    auto root = [&](int i) {
        while (parent[i] != i)
            i = parent[i] = parent[parent[i]];
        return i;
    };

    // rectangles join when they share an edge of positive length, never at a corner alone
    for (size_t i = 0; i < n; ++i)
        for (size_t j = i + 1; j < n; ++j) {
            const Rect &a = p.rects[i], &b = p.rects[j];
            bool side = (a.x2 == b.x1 || b.x2 == a.x1) && std::min(a.y2, b.y2) > std::max(a.y1, b.y1);
            bool level = (a.y2 == b.y1 || b.y2 == a.y1) && std::min(a.x2, b.x2) > std::max(a.x1, b.x1);
            if (side || level)
                parent[root((int)i)] = root((int)j);
        }

    std::map<int, int> index;
    p.piece.resize(n);
    for (size_t i = 0; i < n; ++i) {
        int r = root((int)i);
        auto [it, added] = index.emplace(r, (int)index.size());
        p.piece[i] = it->second;
    }
    p.count = (int)index.size();
    return p;
}

namespace {

// Magic's squares-grid rule with no border: the cuts of a rectangle are centred in it
std::vector<Cut> cuts_of(const MagCell &cell, const std::string &type, long size, long separation) {
    auto it = cell.layers.find(type);
    if (it == cell.layers.end())
        return {};
    std::vector<Rect> drawn;
    for (const auto &r : it->second)
        drawn.push_back(r.box);

    std::vector<Cut> cuts;
    for (const Rect &r : rects_of(rects_set(drawn))) {
        int line = 0;
        for (const auto &m : it->second)
            if (m.box.x1 <= r.x2 && r.x1 <= m.box.x2 && m.box.y1 <= r.y2 && r.y1 <= m.box.y2) {
                line = m.line;
                break;
            }
        long width = r.x2 - r.x1, height = r.y2 - r.y1;
        long across = (width + separation) / (size + separation), up = (height + separation) / (size + separation);
        if (across == 0 || up == 0)
            throw InputError(cell.path, line,
                             type + " piece " + std::to_string(width) + " x " + std::to_string(height) +
                                 " is smaller than one cut and makes no cut");
        long left = r.x1 + (width - (across * size + (across - 1) * separation)) / 2;
        long bottom = r.y1 + (height - (up * size + (up - 1) * separation)) / 2;
        for (long i = 0; i < across; ++i)
            for (long j = 0; j < up; ++j) {
                long x = left + i * (size + separation), y = bottom + j * (size + separation);
                cuts.push_back({{x, y, x + size, y + size}, type, line});
            }
    }
    return cuts;
}

}

Planes planes(const MagCell &cell) {
    auto gather = [&](const std::set<std::string> &types) {
        std::vector<Rect> rects;
        for (const auto &[name, list] : cell.layers)
            if (types.count(name))
                for (const auto &r : list)
                    rects.push_back(r.box);
        return rects_set(rects);
    };
    std::set<std::string> diffusion_types, transistor_types, contact_types;
    for (const auto *group : {&n_diffusion_types, &p_diffusion_types})
        diffusion_types.insert(group->begin(), group->end());
    for (const auto *group : {&n_transistor_types, &p_transistor_types})
        transistor_types.insert(group->begin(), group->end());
    for (const auto *group : {&n_contact_types, &p_contact_types})
        contact_types.insert(group->begin(), group->end());

    Set drawn_diffusion = gather(diffusion_types);
    Set contacts = gather(contact_types);
    Set polycont = gather({"polycont"});
    Set viali = gather({"viali"});

    Planes p;
    p.transistors = gather(transistor_types);
    p.diffusion = drawn_diffusion + contacts + p.transistors;
    p.n_diffusion = gather(n_diffusion_types) + gather(n_contact_types) + gather(n_transistor_types);
    p.p_diffusion = gather(p_diffusion_types) + gather(p_contact_types) + gather(p_transistor_types);
    p.terminals = (drawn_diffusion + contacts) - p.transistors;
    p.poly = gather({"poly"}) + polycont + p.transistors;
    p.li1 = gather({"locali"}) + contacts + polycont + viali;
    p.metal1 = gather({"metal1"}) + viali;

    // licon.1 and ct.1 are 0.17, licon.2 0.17 and ct.2 0.19, as Magic's cifoutput cuts them
    for (const auto &type : contact_types) {
        auto cuts = cuts_of(cell, type, 34, 34);
        p.diff_cuts.insert(p.diff_cuts.end(), cuts.begin(), cuts.end());
    }
    p.poly_cuts = cuts_of(cell, "polycont", 34, 34);
    p.mcon_cuts = cuts_of(cell, "viali", 34, 38);
    return p;
}

}
