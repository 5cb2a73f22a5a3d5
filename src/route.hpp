#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "geom.hpp"
#include "tmpl.hpp"

namespace pix {

class RouteError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A place on the tracks where wires may end or turn, and how far a wire's end reaches past it
struct Station {
    Coord x = 0;
    Coord cap = 0;
};

struct RouteProblem {
    std::string cell;
    Coord width = 0;
    std::vector<Shape> fixed;          // Metal1 already drawn (straps, gate contact covers, rails)
    std::vector<Shape> soft;           // supply Metal1 that may be cut back, at a price
    std::vector<Station> stations;     // besides the Metal2 tracks
    std::vector<std::string> signals;  // signal pins, which need access points
    std::vector<std::string> supplies; // nets the router leaves alone
};

struct RouteResult {
    std::vector<Shape> shapes;  // Metal1, Via1 and Metal2 added by the router
    int rounds = 0;             // negotiation rounds of the phase that finished
    bool metal2 = false;        // Metal1 alone could not finish
};

// Joins every net's pieces of fixed Metal1 on the track grid and brings each signal pin to the template's
// least access count, moving other nets where growth alone cannot. A net left unjoined or a pin left short
// is a RouteError that names the cell and the net.
RouteResult route(const Template& tmpl, const RouteProblem& problem);

// Metal1 and Metal2 spacing of a drawn cell: M1.b and M2.b between nets, and within a net between edges of
// its merged metal that face each other across an unfilled space, diagonally or side by side. Throws a
// RouteError naming the cell and the net.
void check_spacing(const Template& tmpl, const std::string& cell, const std::vector<Shape>& shapes);

// Whether a routing step that changes the access counts of every signal pin from `before` to `after` is
// kept: `pin` gains, and no other pin falls below what it had or, where it had more, below `least`. A pin
// missing from either count is an std::invalid_argument.
bool access_step_kept(const std::map<std::string, int>& before, const std::map<std::string, int>& after,
                      const std::string& pin, int least);

// Access counts of one routed placement, compared by the worst signal pin, then by the Metal2 shapes, then
// the total and then the wiring the router added
struct AccessScore {
    int worst = 0;
    int total = 0;
    int metal2 = 0;        // Metal2 shapes
    long long wiring = 0;  // area of the router's Metal1 and Metal2 shapes, nm2
};

bool better(const AccessScore& a, const AccessScore& b);

// The first of the best scores
size_t keep_best(const std::vector<AccessScore>& scores);

}  // namespace pix
