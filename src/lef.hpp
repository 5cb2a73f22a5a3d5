#pragma once

#include <string>

#include "geom.hpp"

namespace pix {

// LEF 5.8 abstract of one cell. Metal1 and Metal2 shapes whose net is a pin go into that PIN,
// every other Metal1 and Metal2 shape into OBS.
std::string lef_text(const CellLayout& cell);
void write_lef(const CellLayout& cell, const std::string& path);

}  // namespace pix
