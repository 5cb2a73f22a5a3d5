#pragma once

#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "cdl.hpp"
#include "geom.hpp"
#include "tmpl.hpp"

namespace pix {

class PlaceError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A device that cannot be folded, with "FILE:LINE: " of its CDL statement in front
class DeviceError : public PlaceError {
public:
    using PlaceError::PlaceError;
};

struct Finger {
    std::string device;
    int fold = 0;  // finger number within its device
    bool pmos = false;
    std::string gate, source, drain;
    Coord width = 0;
};

struct PlacementProblem {
    std::string cell;
    std::vector<Finger> fingers;
    std::set<std::string> ports;

    // A shared diffusion of this net carries no contact
    bool uncontacted(const std::string& net) const;
};

// Least centre-to-centre distances and clearances of the model, in nm
struct Pitches {
    Coord edge;                // gate centre to the cell side
    Coord contacted;           // over a contacted shared diffusion
    Coord same_gate;           // gates of one net, no contact between
    Coord different_gate;      // gates of different nets
    Coord diffusion_break;
    Coord pad_offset;          // pad centre from its own gate centre, at most
    Coord pad_to_line;         // pad centre to any other gate centre, at least
    Coord pad_to_pad;
    Coord pad_edge;            // pad centre to the cell side
};

// Throws PlaceError when one of them is not a whole number of nm. The model itself works in grid steps
// and refuses, naming the cell, a pitch or clearance that is not a whole number of them.
Pitches pitches(const Template& tmpl);

// Folds every device wider than its row's finger limit into equal fingers
PlacementProblem build_problem(const Template& tmpl, const Subckt& schematic);

// Positions are in nm, and every one that the placer returns lies on the manufacturing grid
struct Placement {
    int sites = 0;
    std::vector<int> column;  // per finger
    std::vector<bool> flip;   // per finger, true puts the drain on the left
    std::vector<Coord> gate_x, pad_x;  // per column, centres

    int columns() const { return static_cast<int>(gate_x.size()); }
};

struct Solve {
    int sites = 0;
    long long rlimit = 0;  // z3 resource count used
};

class Placer {
public:
    Placer(const Template& tmpl, const PlacementProblem& problem);
    ~Placer();
    Placer(const Placer&) = delete;
    Placer& operator=(const Placer&) = delete;

    // The proven least width in sites, every narrower width refuted
    Solve minimum();

    // Placements of exactly `sites`, up to `count`, each packed to the left and differing from the
    // others in a column or a flip. At a width past the least (`wider`), the least distance between
    // neighbouring columns is first made as large as it can be, and the placements that keep every series
    // net in one shared diffusion come first.
    std::vector<Placement> placements(int sites, int count, bool wider = false);

    // Whether the model takes these columns, flips and gate positions at this width, with the pads free.
    // A gate position off the manufacturing grid is not taken, so the answer is false. A placement that
    // leaves a finger without a column or a flip is malformed and throws PlaceError.
    bool admits(const Placement& placement);

    long long rlimit_used() const { return rlimit_used_; }

private:
    struct Model;
    Template tmpl_;
    PlacementProblem problem_;
    long long rlimit_used_ = 0;
};

}  // namespace pix
