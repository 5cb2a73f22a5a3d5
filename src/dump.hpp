#pragma once

#include <string>

#include "gds.hpp"

namespace pix {

// Shape dump in JSON: every shape and label with its GDS layer, in database units
std::string dump_json(const CellLayout& cell, const LayerMap& layers);
void write_dump(const CellLayout& cell, const LayerMap& layers, const std::string& path);

}  // namespace pix
