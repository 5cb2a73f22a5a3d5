#pragma once

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "cdl.hpp"
#include "cellsrc.hpp"
#include "place.hpp"
#include "geom.hpp"
#include "tmpl.hpp"

namespace pix {

class LayoutError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct GenerationReport {
    int minimum_sites = 0;   // the placement model's least width
    int sites = 0;           // the drawn width
    long long rlimit = 0;    // z3 resource count, every call
    int placements = 0;      // placements found at the drawn width
    int routed = 0;          // of those, the ones that routed
    int metal2 = 0;          // of those, the ones that needed Metal2
    int chosen = 0;          // the kept one, counted from 1
};

// Places a logic cell, routes every placement of the least width and keeps the one with the most access
// points on its worst pin, then in total. If none routes, the next width is tried. Pins come in the schematic's
// port order, with their access points filled in.
CellLayout build_layout(const Template& tmpl, const Subckt& schematic, const CellSource& source,
                        GenerationReport* report = nullptr);

// A strap joined through the contact row keeps `space` from the gate contact cover of every other net.
// Where it would come closer, the NMOS and PMOS straps are drawn apart and the router joins them.
bool crowds_a_pad(const Rect& strap, const std::string& net,
                  const std::vector<std::pair<Rect, std::string>>& gate_contacts, const std::vector<Rect>& covers,
                  Coord space);

// A signal strap that holds no Metal1 track reaches along its diffusion to the nearest one, `half` past
// the track's centre, because the router lands only on tracks
void reach_track(Rect& box, const std::vector<Coord>& tracks, Coord half);

// Throws a LayoutError naming the cell, layer and box of the first shape or label off the grid
void on_grid(const CellLayout& cell, Coord grid);

// The first placement of the least width, with Metal1 only over the contacts and no routing or pins
CellLayout build_placement(const Template& tmpl, const Subckt& schematic, const CellSource& source,
                           GenerationReport* report = nullptr);

}  // namespace pix
