#pragma once

#include <map>
#include <string>
#include <vector>

namespace pix {

struct PinSource {
    std::string name;
    std::string kind;  // input, output, inout, power, ground
};

struct CellSource {
    std::string path;
    std::string name;
    std::string kind;  // logic or tap
    int sites = 0;  // 0 where a logic cell leaves its width to the placer
    std::vector<PinSource> pins;

    const PinSource* pin(const std::string& name) const;
};

CellSource load_cell_source(const std::string& path);

}  // namespace pix
