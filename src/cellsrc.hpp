#pragma once

#include <map>
#include <string>
#include <vector>

namespace pix {

// A Metal1 bar along one Metal1 track, spanning Metal2 tracks `from` to `to`
struct Bar {
    std::string net;
    int track = 0;
    int from = 0, to = 0;
    int line = 0;  // in the cell source
};

// A vertical Metal1 riser on one Metal2 track, spanning Metal1 tracks `from` to `to`
struct Riser {
    std::string net;
    int track = 0;
    int from = 0, to = 0;
    int line = 0;
};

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
    std::vector<Bar> bars;
    std::vector<Riser> risers;

    const PinSource* pin(const std::string& name) const;
};

CellSource load_cell_source(const std::string& path);

}  // namespace pix
