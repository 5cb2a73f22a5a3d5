#pragma once

#include <string>

#include "place.hpp"
#include "tmpl.hpp"

namespace pix {

// Placement problem in JSON for the CP-SAT peer solver, every length in nm
std::string problem_json(const Template& tmpl, const PlacementProblem& problem);
void write_problem(const Template& tmpl, const PlacementProblem& problem, const std::string& path);

}  // namespace pix
