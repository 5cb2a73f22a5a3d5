#pragma once

#include <string>

namespace pix {

// Writes next to the target and renames, so a failed run never leaves a partial file.
// Messages start with `what` (gds, lef, dump).
void write_file(const std::string& path, const std::string& bytes, const std::string& what);

}  // namespace pix
