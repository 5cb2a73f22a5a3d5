#pragma once

#include <stdexcept>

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

// The first placement of the least width, with Metal1 only over the contacts and no routing or pins
CellLayout build_placement(const Template& tmpl, const Subckt& schematic, const CellSource& source,
                           GenerationReport* report = nullptr);

}  // namespace pix
