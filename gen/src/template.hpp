#pragma once
#include <map>
#include <string>
#include <vector>

namespace gird {

// a second cut against the first: on one track at least `side` apart, or along one column exactly
// `stack` apart; zero where the kind has no such form
struct SecondContact {
    long side = 0;
    long stack = 0;
};

// the cell template, every length in 5 nm units
struct Template {
    std::string path;
    std::string kit;
    std::string site;
    double grid_um = 0.005;
    long margin = 0;
    int max_sites = 0;

    long site_width = 0;
    long height = 0;
    int track_count = 0;
    long track_pitch = 0;
    long track_offset = 0;
    long column_pitch = 0;
    long column_offset = 0;

    long rail_met1_width = 0;
    long rail_li1_bottom = 0;
    long rail_li1_top = 0;
    long rail_mcon_offset = 0;
    long rail_mcon_pitch = 0;

    long well_boundary = 0;
    long nwell_overhang = 0;

    long n_diff_top = 0;
    long p_diff_bottom = 0;
    std::vector<int> n_contact_tracks;
    std::vector<int> p_contact_tracks;
    long gate_contact_y = 0;
    std::vector<int> pad_tracks;
    std::vector<int> split_pad_tracks[2];   // n, p
    int li1_low = 0, li1_high = 0;
    int met1_low = 0, met1_high = 0;

    long length = 0;
    long nfet_min_width = 0;
    long nfet_special_below = 0;
    long pfet_min_width = 0;
    long max_width = 0;
    std::string nfet, nfet_special, pfet;

    int tap_sites = 0;

    std::map<std::string, SecondContact> second_contacts;   // diff, poly, mcon

    std::map<std::string, long> rules;

    long track_y(int k) const { return track_offset + track_pitch * k; }
    long column_x(int j) const { return column_offset + column_pitch * j; }
    long rule(const std::string &name) const;
    const SecondContact &second(const std::string &kind) const;
    long to_units(double um) const;
};

Template read_template(const std::string &path);

}
