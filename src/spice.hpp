#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace pix {

// A SPICE statement with its '+' continuation lines joined
struct Statement {
    int line = 0;  // first line
    std::vector<std::string> tokens;
};

// Thrown by join_statements with the line it stopped at; each reader adds its file name
class SpiceLineError : public std::runtime_error {
public:
    SpiceLineError(int line, const std::string& message) : std::runtime_error(message), line(line) {}
    int line;
};

struct StatementRules {
    bool keep_pininfo = false;     // *.PININFO stays as a statement
    bool inline_comments = false;  // '$' at the start of a field opens a comment
};

std::string lower_case(std::string text);
std::string upper_case(std::string text);

std::vector<std::string> split_words(const std::string& text);

bool is_pininfo(const std::string& text);

// Statements of a netlist text, skipping comment and blank lines; last_line is the line count
std::vector<Statement> join_statements(const std::string& text, const StatementRules& rules, int& last_line);

// A SPICE number with an optional scale suffix (0.13u, 130n, 1.3e-7, 2meg) in units of 10^unit_exponent, or NaN.
// A suffix of a scale above 10^max_scale is garbled. The suffix is folded into the exponent before one
// from_chars call, so 740.00n read in um comes out as the double nearest 0.74 and not 740 * 0.001.
double spice_number(const std::string& text, int unit_exponent = 0, int max_scale = 12);

}  // namespace pix
