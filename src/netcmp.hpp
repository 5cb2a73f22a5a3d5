#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "spice.hpp"

namespace pix {

// Thrown for every input fault, with "FILE:LINE: message" as its text
class NetlistError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct FlatDevice {
    std::string name;    // hierarchical name as written (X1/MN0)
    std::string model;   // as written
    int drain = 0, gate = 0, source = 0, bulk = 0;  // indices into FlatCircuit::nets
    double w = 0;        // m, multiplier applied
    double l = 0;        // m
    int fingers = 1;     // parallel devices merged into this one
};

struct FlatCircuit {
    std::string name;               // top circuit as written
    std::string file;
    std::vector<std::string> nets;  // as written, internal nets as INSTANCE/NET
    int ports = 0;                  // the first nets, in .SUBCKT order
    std::vector<FlatDevice> devices;
};

// Reads a SPICE or CDL netlist and flattens its top circuit. An empty top picks the only
// circuit that no other instantiates.
FlatCircuit read_netlist(const std::string& path, const std::string& top = "");

// The same from text, with `file` standing for the file in messages
FlatCircuit parse_netlist(const std::string& text, const std::string& file, const std::string& top = "");

// |a - b| <= tolerance * (|a| + |b|) / 2
bool within_tolerance(double a, double b, double tolerance);

// Devices of one model on the same gate, bulk and source-drain pair, with L within the
// tolerance, become one device with the summed W
FlatCircuit merge_parallel(const FlatCircuit& circuit, double tolerance);

struct CompareOptions {
    double tolerance = 1e-6;       // relative, for W and L
    long long max_guesses = 100000;
};

enum class Verdict { match, mismatch, undecided };

struct Comparison {
    Verdict verdict = Verdict::mismatch;
    int nets = 0;                       // after merging and dropping unused nets
    int devices = 0;
    long long guesses = 0;
    std::vector<std::string> findings;  // report lines for a mismatch
};

Comparison compare_circuits(const FlatCircuit& a, const FlatCircuit& b, const CompareOptions& options = {});

}  // namespace pix
