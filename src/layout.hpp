#pragma once

#include <stdexcept>

#include "cdl.hpp"
#include "cellsrc.hpp"
#include "geom.hpp"
#include "tmpl.hpp"

namespace pix {

class LayoutError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Draws a cell from its schematic and its fixed placement and routing. Pins come in the schematic's
// port order, with their access points filled in.
CellLayout build_layout(const Template& tmpl, const Subckt& schematic, const CellSource& source);

}  // namespace pix
