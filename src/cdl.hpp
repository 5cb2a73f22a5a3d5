#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace pix {

// Thrown for every input fault, with "FILE:LINE: message" as its text
class CdlError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Mosfet {
    std::string name;    // instance name as written (MN0)
    std::string drain, gate, source, bulk;
    std::string model;   // sg13_lv_nmos or sg13_lv_pmos
    double w = 0;        // total width in um
    double l = 0;        // length in um
    int ng = 1;          // fingers
    int line = 0;        // first line of the statement
    bool is_pmos() const;
    double finger_width() const { return w / ng; }
};

struct PortInfo {
    std::string name;
    char direction = 'B';  // I, O or B, from *.PININFO (B where not given)
};

struct Subckt {
    std::string name;
    std::string file;
    std::vector<PortInfo> ports;
    std::vector<Mosfet> devices;
};

struct CdlLimits {
    std::string nmos_model;
    std::string pmos_model;
    double gate_length = 0;  // um, the only L allowed
};

// Reads one .SUBCKT from a CDL file and checks it against the limits
Subckt read_cdl(const std::string& path, const CdlLimits& limits);

// The same from text, with `name` standing for the file in messages
Subckt parse_cdl(const std::string& text, const std::string& name, const CdlLimits& limits);

// Throws at the first device whose gate net is neither a port nor the source or drain of a device
void check_gates_driven(const Subckt& subckt);

}  // namespace pix
