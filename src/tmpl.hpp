#pragma once

#include <string>
#include <vector>

#include "gds.hpp"
#include "geom.hpp"

namespace pix {

struct Rules {
    Coord act_b, gat_b, gat_c, gat_d;
    Coord cnt_a, cnt_b, cnt_c, cnt_d, cnt_e, cnt_f;
    Coord m1_a, m1_b, m1_c1;
    Coord v1_a, v1_b, v1_c, v1_c1;
    Coord m2_b, m2_c, m2_c1;
    long long m1_d, m2_d;  // least areas, nm2
};

struct TapRules {
    int sites;
    Coord pitch;
    Coord ntie_side, ntie_top, ntie_height;
    Coord psd_inset, psd_top, psd_c1;
};

struct PlacerLimits {
    int max_fingers;
    long long rlimit;
    int seed;
    int candidates;
    int extra_sites;
    double cpsat_time;  // CP-SAT deterministic time limit
};

struct RouterLimits {
    int iterations;      // negotiation rounds per phase
    int present_cost;    // per conflicting net, this round
    int history_cost;    // added to an element per round in conflict
    int metal2_cost;     // per nm of Metal2, against 1 per nm of Metal1
    int via_cost;        // per Via1
    int access_paths;    // extensions tried per pin when growing access
    int strap_cost;      // per grid element that cuts back a supply strap
    int bend_cost;       // per turn between along and across the tracks
    int access_reroutes; // crossings per pin taken from other nets, each with a new negotiation
};

struct Template {
    std::string path;
    Coord grid;

    std::string site_name;
    std::string site_symmetry;
    Coord site_width, height;
    Coord rail_width;

    std::vector<Coord> metal1_tracks;  // y of tracks 1 to n
    Coord metal2_pitch, metal2_offset, metal2_width;

    std::string nmos_model, pmos_model;
    Coord gate_length;
    Coord nmos_activ_bottom, nmos_activ_top_max;
    Coord pmos_activ_bottom_min, pmos_activ_top;

    Coord well_split, nwell_overhang, psd_overhang, psd_overhang_top;
    Coord contact_row_y, pad, pad_offset_max;
    Coord edge_activ, edge_gatpoly, edge_metal1;

    Rules rules;
    TapRules tap;
    PlacerLimits placer;
    RouterLimits router;
    int min_access_points;
    LayerMap layers;

    Coord nmos_finger_max() const { return nmos_activ_top_max - nmos_activ_bottom; }
    Coord pmos_finger_max() const { return pmos_activ_top - pmos_activ_bottom_min; }
    Coord metal2_track(int index) const { return metal2_offset + index * metal2_pitch; }
};

// Lengths in um become nm; a length off the manufacturing grid is an error
Template load_template(const std::string& path);

double to_um(Coord value);

}  // namespace pix
