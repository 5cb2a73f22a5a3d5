#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "cdl.hpp"
#include "place.hpp"
#include "tmpl.hpp"

namespace fs = std::filesystem;
using namespace pix;

namespace {

const std::string root = PIX_SOURCE_DIR;

Template tmpl() { return load_template(root + "/tech/template.toml"); }

Subckt read(const Template& t, const std::string& path) {
    return read_cdl(root + "/" + path, {t.nmos_model, t.pmos_model, to_um(t.gate_length)});
}

Subckt text_cell(const Template& t, const std::string& devices) {
    const std::string text = ".SUBCKT ONE Y A VSS VDD\n*.PININFO A:I Y:O VSS:B VDD:B\n" + devices + ".ENDS\n";
    return parse_cdl(text, "one.cdl", {t.nmos_model, t.pmos_model, to_um(t.gate_length)});
}

// Three NMOS in series with the gate nets given, each finger unflipped in columns 0, 1 and 2
Placement stack(const Template& t, int sites, Coord first_gap, Coord second_gap) {
    Placement p;
    p.sites = sites;
    p.column = {0, 1, 2};
    p.flip = {true, true, true};
    const Coord x = pitches(t).edge;
    p.gate_x = {x, x + first_gap, x + first_gap + second_gap};
    return p;
}

Subckt stack_with_gates(const Template& t, const std::string& g1, const std::string& g2, const std::string& g3) {
    Subckt sch = read(t, "tests/cases/placement/STACK3/STACK3.cdl");
    sch.devices[0].gate = g1;
    sch.devices[1].gate = g2;
    sch.devices[2].gate = g3;
    return sch;
}

}  // namespace

// PITCHES
TEST(Place, PitchesFromTheTemplate) {
    const Pitches p = pitches(tmpl());
    EXPECT_EQ(p.edge, 510);
    EXPECT_EQ(p.contacted, 510);
    EXPECT_EQ(p.same_gate, 310);
    EXPECT_EQ(p.different_gate, 480);
    EXPECT_EQ(p.diffusion_break, 1020);
    EXPECT_EQ(p.pad_to_line, 395);
    EXPECT_EQ(p.pad_to_pad, 480);
    EXPECT_EQ(p.pad_edge, 240);
}

// FOLDING
TEST(Place, WideDeviceIsFolded) {
    const Template t = tmpl();
    const PlacementProblem at_limit = build_problem(t, text_cell(t, "MN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"));
    EXPECT_EQ(at_limit.fingers.size(), 1u);
    const PlacementProblem past = build_problem(t, text_cell(t, "MN0 Y A VSS VSS sg13_lv_nmos w=0.73u l=0.13u\n"));
    ASSERT_EQ(past.fingers.size(), 2u);
    EXPECT_EQ(past.fingers[0].width, 365);
    EXPECT_EQ(past.fingers[1].fold, 1);
}

TEST(Place, FoldOffTheGridOrTooWideFails) {
    const Template t = tmpl();
    try {
        build_problem(t, text_cell(t, "MN0 Y A VSS VSS sg13_lv_nmos w=0.725u l=0.13u\n"));
        FAIL() << "a fold off the grid was accepted";
    } catch (const PlaceError& error) {
        EXPECT_NE(std::string(error.what()).find("MN0"), std::string::npos);
    }
    EXPECT_THROW(build_problem(t, text_cell(t, "MN0 Y A VSS VSS sg13_lv_nmos w=1e300 l=0.13u\n")), PlaceError);
    EXPECT_THROW(build_problem(t, text_cell(t, "MN0 Y A VSS VSS sg13_lv_nmos w=5.77u l=0.13u\n")), PlaceError);
}

TEST(Place, SeriesNodeIsUncontacted) {
    const Template t = tmpl();
    const PlacementProblem problem = build_problem(t, read(t, "cells/NAND2_X1/NAND2_X1.cdl"));
    EXPECT_TRUE(problem.uncontacted("n1"));
    EXPECT_FALSE(problem.uncontacted("Y"));
    EXPECT_FALSE(problem.uncontacted("VSS"));

    // Two diffusion terminals, but m also drives a gate, so it keeps its contact
    const PlacementProblem gated = build_problem(t, text_cell(t, "MN0 m A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                                                                 "MN1 Y A m VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                                                                 "MN2 Y m VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"));
    EXPECT_FALSE(gated.uncontacted("m"));
}

// LEAST WIDTHS
TEST(Place, InverterAndNandWidths) {
    const Template t = tmpl();
    const PlacementProblem inv = build_problem(t, read(t, "cells/INV_X1/INV_X1.cdl"));
    EXPECT_EQ(Placer(t, inv).minimum().sites, 3);
    const PlacementProblem nand = build_problem(t, read(t, "cells/NAND2_X1/NAND2_X1.cdl"));
    EXPECT_EQ(Placer(t, nand).minimum().sites, 4);
}

TEST(Place, ExhaustedCountIsAnError) {
    Template t = tmpl();
    t.placer.rlimit = 1;
    const PlacementProblem nand = build_problem(t, read(t, "cells/NAND2_X1/NAND2_X1.cdl"));
    try {
        Placer(t, nand).minimum();
        FAIL() << "an exhausted count gave a width";
    } catch (const PlaceError& error) {
        EXPECT_NE(std::string(error.what()).find("NAND2_X1"), std::string::npos) << error.what();
    }
}

// GATE PADS
// The middle pad keeps its distance from both outer gate lines, so three gates need 790 across two gaps
// even where the pitch rules sum to 620.
TEST(Place, ThreeGatesOfOneNetNeedTheirPads) {
    const Template t = tmpl();
    const PlacementProblem problem = build_problem(t, stack_with_gates(t, "G1", "G1", "G1"));
    Placer placer(t, problem);
    EXPECT_TRUE(placer.admits(stack(t, 6, 395, 395)));
    EXPECT_FALSE(placer.admits(stack(t, 6, 395, 390)));
    EXPECT_FALSE(placer.admits(stack(t, 6, 390, 395)));
    EXPECT_FALSE(placer.admits(stack(t, 6, 310, 310)));
}

TEST(Place, ThreeContactedGatesAtTheLeastPitch) {
    const Template t = tmpl();
    Placer two_nets(t, build_problem(t, stack_with_gates(t, "G1", "G1", "G3")));
    EXPECT_TRUE(two_nets.admits(stack(t, 6, 310, 480)));
    EXPECT_FALSE(two_nets.admits(stack(t, 6, 310, 475)));
    EXPECT_FALSE(two_nets.admits(stack(t, 6, 305, 485)));

    Placer three_nets(t, build_problem(t, stack_with_gates(t, "G1", "G2", "G3")));
    EXPECT_TRUE(three_nets.admits(stack(t, 6, 480, 480)));
    EXPECT_FALSE(three_nets.admits(stack(t, 6, 480, 475)));
    EXPECT_FALSE(three_nets.admits(stack(t, 6, 395, 395)));
}

// DIFFUSIONS
TEST(Place, ContactedShareAndBreak) {
    const Template t = tmpl();

    // Y between the two fingers is a port, so its shared diffusion is contacted
    const Subckt pair = text_cell(t, "MN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                                     "MN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n");
    Placer placer(t, build_problem(t, pair));
    auto two = [&](bool flip0, bool flip1, Coord gap) {
        Placement p;
        p.sites = 5;
        p.column = {0, 1};
        p.flip = {flip0, flip1};
        p.gate_x = {pitches(t).edge, pitches(t).edge + gap};
        return p;
    };
    EXPECT_TRUE(placer.admits(two(false, true, 510)));
    EXPECT_FALSE(placer.admits(two(false, true, 505)));

    // Unflipped twice, VSS faces Y, so the two need a break
    EXPECT_FALSE(placer.admits(two(false, false, 1015)));
    EXPECT_TRUE(placer.admits(two(false, false, 1020)));
}

TEST(Place, PlacementsDifferInChoiceOrPadSideAndFitTheWidth) {
    const Template t = tmpl();
    const PlacementProblem nand = build_problem(t, read(t, "cells/NAND2_X1/NAND2_X1.cdl"));
    Placer placer(t, nand);
    const std::vector<Placement> found = placer.placements(4, 64);
    ASSERT_GT(found.size(), 1u);
    for (size_t i = 0; i < found.size(); ++i) {
        EXPECT_TRUE(placer.admits(found[i]));
        for (size_t j = 0; j < i; ++j) {
            bool same_sides = true;
            for (int c = 0; c < found[i].columns() && c < found[j].columns(); ++c)
                same_sides = same_sides && (found[i].pad_x[c] >= found[i].gate_x[c]) ==
                                               (found[j].pad_x[c] >= found[j].gate_x[c]);
            EXPECT_FALSE(found[i].column == found[j].column && found[i].flip == found[j].flip && same_sides);
        }
    }
    EXPECT_TRUE(placer.placements(3, 64).empty());
}

TEST(Place, PadsGoAsFarFromTheirGateAsTheyCan) {
    const Template t = tmpl();
    Placer placer(t, build_problem(t, read(t, "cells/INV_X1/INV_X1.cdl")));
    bool left = false, right = false;
    for (const Placement& p : placer.placements(3, 64)) {
        if (p.columns() != 1) continue;
        EXPECT_EQ(p.gate_x[0], 510);
        EXPECT_TRUE(p.pad_x[0] == 510 - 215 || p.pad_x[0] == 510 + 215) << p.pad_x[0];
        left = left || p.pad_x[0] < p.gate_x[0];
        right = right || p.pad_x[0] > p.gate_x[0];
    }
    EXPECT_TRUE(left);
    EXPECT_TRUE(right);
}
