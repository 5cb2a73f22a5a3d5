#pragma once

#include <optional>
#include <string>
#include <vector>

#include "cdl.hpp"
#include "geom.hpp"
#include "tmpl.hpp"

namespace pix {

// FINGERS
struct Finger {
    std::string device;
    int fold = 0;  // 0 to fingers - 1 within the device
    bool pmos = false;
    std::string gate, source, drain;
    Coord width = 0;
};

// Fingers of every device in netlist order. Throws naming the device when a fold passes
// placer.max_fingers or leaves the manufacturing grid.
std::vector<Finger> fold_devices(const Template& tmpl, const Subckt& netlist);

// MODEL
struct Spacing {
    Coord grid;
    Coord site;
    Coord gate_edge;        // gate centre to either cell edge
    Coord pad_edge;         // pad centre to either cell edge
    Coord same_gate;        // adjacent columns, gate nets equal
    Coord other_gate;       // adjacent columns, gate nets differ
    Coord contacted;        // neighbours sharing a contacted diffusion
    Coord diffusion_break;  // neighbours across a break
    Coord pad_offset;       // pad centre from its own gate centre, at most
    Coord pad_line;         // pad centre from any other gate line, at least
    Coord pad_pitch;        // pad centre to pad centre, at least
};

// Throws naming the cell when a length is not a whole number of grid steps
Spacing spacing(const Template& tmpl, const std::string& cell);

struct Model {
    std::string cell;
    Spacing rule;
    std::vector<Finger> fingers;
    std::vector<std::string> nets;
    std::vector<int> gate, source, drain;  // net index per finger
    std::vector<bool> bare;                // per net, a diffusion shared on it is left without contact
};

Model build_model(const Template& tmpl, const Subckt& netlist);

// PLACEMENT
// An unflipped finger has its source on the left. A column leaves nmos or pmos at -1 when empty.
struct Column {
    int nmos = -1, pmos = -1;
    bool flip_nmos = false, flip_pmos = false;
};

using Placement = std::vector<Column>;

struct Positions {
    std::vector<Coord> gates, pads;
    Coord width = 0;
};

// Empty when every finger sits in exactly one column and every column is well formed
std::string placement_fault(const Model& model, const Placement& placement);

// Least positions and width of one placement, nothing when the placement is not well formed
std::optional<Positions> place(const Model& model, const Placement& placement);

// Pads for given gate centres under the pad rules alone, nothing when no pads fit
std::optional<std::vector<Coord>> fit_pads(const Spacing& rule, const std::vector<Coord>& gates);

// Least pads and width for given gate centres under every rule, nothing when they break one or leave
// the manufacturing grid
std::optional<Positions> fit(const Model& model, const Placement& placement, const std::vector<Coord>& gates);

// Every rule checked between every pair of columns, one line per broken rule
std::vector<std::string> violations(const Model& model, const Placement& placement, const Positions& positions);

// SEARCH
struct Candidate {
    Placement placement;
    Coord width = 0;
};

// The narrower of two candidates, the first one on a tie
const Candidate& narrower(const Candidate& first, const Candidate& second);

struct Search {
    Candidate best;
    int sites = 0;
    long long orders = 0;  // full column orders reached
};

Search enumerate_placements(const Model& model);

struct CellRun {
    std::string name;
    Search search;
    double seconds = 0;
};

// Reads DIR/NAME.cdl and DIR/NAME.cell.toml, NAME being the last part of DIR
CellRun enumerate_cell(const std::string& template_path, const std::string& cell_dir);

std::string result_line(const CellRun& run);

}  // namespace pix
