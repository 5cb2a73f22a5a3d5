#pragma once

#include <map>
#include <string>

#include "geom.hpp"

namespace pix {

using LayerMap = std::map<std::string, GdsLayer>;

// One cell as a GDSII stream library of the same name. Dates are zero, so equal input gives
// byte-equal output. Throws std::runtime_error for a layer missing from the map or a failed write.
std::string gds_bytes(const CellLayout& cell, const LayerMap& layers);
void write_gds(const CellLayout& cell, const LayerMap& layers, const std::string& path);

}  // namespace pix
