#pragma once

#include <map>
#include <string>
#include <vector>

namespace pix {

// One gate column: an NMOS and a PMOS finger on one poly line (either may be absent).
// An unflipped finger has its source on the left.
struct GateColumn {
    std::string nmos, pmos;
    bool flip_nmos = false, flip_pmos = false;
    int pad_track = -1;  // Metal2 track of the poly pad centre
};

// A Metal1 bar along one Metal1 track, spanning Metal2 tracks `from` to `to`
struct Bar {
    std::string net;
    int track = 0;
    int from = 0, to = 0;
};

struct PinSource {
    std::string name;
    std::string kind;  // input, output, inout, power, ground
};

struct CellSource {
    std::string path;
    std::string name;
    std::string kind;  // logic or tap
    int sites = 0;
    std::vector<PinSource> pins;
    std::vector<GateColumn> columns;
    std::vector<Bar> bars;

    const PinSource* pin(const std::string& name) const;
};

CellSource load_cell_source(const std::string& path);

}  // namespace pix
