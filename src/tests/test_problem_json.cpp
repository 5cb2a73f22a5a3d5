#include <gtest/gtest.h>

#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <utility>

#include <nlohmann/json.hpp>

#include "cdl.hpp"
#include "place.hpp"
#include "problem_json.hpp"
#include "tmpl.hpp"

using namespace pix;

namespace {

const std::string root = PIX_SOURCE_DIR;

Template tmpl() { return load_template(root + "/tech/template.toml"); }

PlacementProblem problem_of(const Template& t, const std::string& cell_dir) {
    const std::string name = cell_dir.substr(cell_dir.rfind('/') + 1);
    const Subckt schematic =
        read_cdl(root + "/" + cell_dir + "/" + name + ".cdl", {t.nmos_model, t.pmos_model, to_um(t.gate_length)});
    return build_problem(t, schematic);
}

std::string read_text(const std::string& path) {
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

}  // namespace

TEST(ProblemJson, FoldedFingersAreWritten) {
    const Template t = tmpl();
    const auto json = nlohmann::json::parse(problem_json(t, problem_of(t, "tests/cases/placement/FOLD_X1")));
    EXPECT_EQ(json["cell"], "FOLD_X1");
    EXPECT_EQ(json["grid"], 5);
    EXPECT_EQ(json["cpsat_time"], t.placer.cpsat_time);

    const auto& fingers = json["fingers"];
    ASSERT_EQ(fingers.size(), 3u);
    int folds = 0;
    for (const auto& finger : fingers) {
        EXPECT_EQ(finger["type"], "nmos");
        EXPECT_EQ(finger["source"], "VSS");
        EXPECT_EQ(finger["drain"], "Y");
        if (finger["device"] == "MN0") {
            EXPECT_EQ(finger["gate"], "A");
            EXPECT_EQ(finger["width"], 365);
            EXPECT_EQ(finger["fold"], folds++);
        } else {
            EXPECT_EQ(finger["device"], "MN1");
            EXPECT_EQ(finger["width"], 720);
        }
    }
    EXPECT_EQ(folds, 2);

    const auto& rules = json["rules"];
    EXPECT_EQ(rules["site_width"], 480);
    EXPECT_EQ(rules["gate_length"], 130);
    EXPECT_EQ(rules["pad"], 300);
    EXPECT_EQ(rules["pad_offset_max"], 215);
    EXPECT_EQ(rules["edge_activ"], 105);
    EXPECT_EQ(rules["edge_gatpoly"], 90);

    // Three columns at the diffusion break of 1020 and the two edges of 510
    EXPECT_EQ(json["max_sites"], 7);
}

TEST(ProblemJson, NetsCarryPortsAndGates) {
    const Template t = tmpl();
    const auto json = nlohmann::json::parse(problem_json(t, problem_of(t, "cells/NAND2_X1")));
    std::map<std::string, std::pair<bool, bool>> nets;
    for (const auto& net : json["nets"])
        nets[net["name"].get<std::string>()] = {net["port"].get<bool>(), net["gate"].get<bool>()};
    EXPECT_EQ(nets.size(), 6u);
    EXPECT_EQ(nets["n1"], std::make_pair(false, false));
    EXPECT_EQ(nets["A"], std::make_pair(true, true));
    EXPECT_EQ(nets["Y"], std::make_pair(true, false));
}

// The CP-SAT tests read these files, so they must stay what pixgen writes today.
TEST(ProblemJson, CommittedProblemsAreCurrent) {
    const Template t = tmpl();
    for (const std::string cell :
         {"cells/INV_X1", "cells/NAND2_X1", "tests/cases/placement/MUX2_X1", "tests/cases/placement/STACK8"}) {
        const std::string name = cell.substr(cell.rfind('/') + 1);
        const std::string path = root + "/tests/cases/cpsat/" + name + ".json";
        EXPECT_EQ(problem_json(t, problem_of(t, cell)), read_text(path))
            << path << " is stale, write it again with pixgen --dump-problem";
    }
}

TEST(ProblemJson, UnwritablePathFails) {
    const Template t = tmpl();
    const PlacementProblem problem = problem_of(t, "cells/INV_X1");
    try {
        write_problem(t, problem, root + "/no/such/folder/INV_X1.json");
        FAIL() << "a problem file was written into a missing folder";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("problem: cannot write"), std::string::npos);
    }
}
