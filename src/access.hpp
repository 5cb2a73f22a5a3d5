#pragma once

#include <vector>

#include "geom.hpp"
#include "tmpl.hpp"

namespace pix {

// Metal2 access points of one pin: Metal2 track x and Metal1 track y where a Via1 lands on the pin's
// own Metal1 with its Metal1 and Metal2 enclosures clear of other nets and of the cell's sides
std::vector<AccessPoint> access_points(const CellLayout& cell, const Template& tmpl, const std::string& net);

// True when `inner` lies wholly in the union of `cover`
bool covered(const Rect& inner, const std::vector<Rect>& cover);

}  // namespace pix
