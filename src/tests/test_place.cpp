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

std::string error_of(const Template& t, const PlacementProblem& problem) {
    try {
        Placer(t, problem).minimum();
    } catch (const PlaceError& error) {
        return error.what();
    }
    return "no error";
}

Placement inverter_at(Coord gate_x) {
    Placement p;
    p.sites = 3;
    p.column = {0, 0};
    p.flip = {false, false};
    p.gate_x = {gate_x};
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

// Every pitch must be a whole number of grid steps. 215 and 220 are, 216 is not, and a gate length of
// 135 puts the gate-to-edge clearance on a half nm.
TEST(Place, PitchOffTheGridNamesTheCell) {
    const Template base = tmpl();
    const PlacementProblem inv = build_problem(base, read(base, "cells/INV_X1/INV_X1.cdl"));
    for (Coord offset : {215, 220}) {
        Template t = base;
        t.pad_offset_max = offset;
        EXPECT_EQ(Placer(t, inv).minimum().sites, 3) << offset;
    }

    Template t = base;
    t.pad_offset_max = 216;
    std::string message = error_of(t, inv);
    EXPECT_NE(message.find("INV_X1: pad offset of 216 nm is not a whole number of 5 nm grid steps"), std::string::npos)
        << message;

    t = base;
    t.grid = 10;
    message = error_of(t, inv);
    EXPECT_NE(message.find("INV_X1: pad offset of 215 nm"), std::string::npos) << message;

    t = base;
    t.gate_length = 135;
    message = error_of(t, inv);
    EXPECT_NE(message.find("INV_X1: gate to cell edge of 512.5 nm"), std::string::npos) << message;
    EXPECT_THROW(pitches(t), PlaceError);

    t = base;
    t.site_width = 482;
    message = error_of(t, inv);
    EXPECT_NE(message.find("INV_X1: the site width of 482 nm"), std::string::npos) << message;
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
        EXPECT_EQ(std::string(error.what()),
                  "one.cdl:3: MN0 w=0.725u folds into 2 fingers of 362.5 nm, off the 5 nm manufacturing grid");
    }
    EXPECT_THROW(build_problem(t, text_cell(t, "MN0 Y A VSS VSS sg13_lv_nmos w=1e300 l=0.13u\n")), PlaceError);
    EXPECT_THROW(build_problem(t, text_cell(t, "MN0 Y A VSS VSS sg13_lv_nmos w=5.77u l=0.13u\n")), PlaceError);
    try {
        build_problem(t, text_cell(t, "MN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
                                      "MN1 Y A VSS VSS sg13_lv_nmos w=5.77u l=0.13u\n"));
        FAIL() << "a device wider than eight fingers was accepted";
    } catch (const DeviceError& error) {
        EXPECT_EQ(std::string(error.what()), "one.cdl:4: MN1 w=5.77u is wider than 8 fingers of 720 nm");
    }
    try {
        build_problem(t, text_cell(t, "MN0 Y A VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=9\n"));
        FAIL() << "nine fingers were accepted";
    } catch (const DeviceError& error) {
        EXPECT_EQ(std::string(error.what()), "one.cdl:3: MN0 w=0.9u ng=9 needs more than 8 fingers");
    }

    // 0.73 um folds into two fingers of 365 nm, on the grid
    EXPECT_NO_THROW(build_problem(t, text_cell(t, "MN0 Y A VSS VSS sg13_lv_nmos w=0.73u l=0.13u\n")));
}

// 5.76 um is exactly eight NMOS fingers of 0.72 and 8.48 um eight PMOS fingers of 1.06. 5.805 um needs nine of
// 0.645, and ng=9 asks for nine.
TEST(Place, FoldIntoExactlyMaxFingers) {
    const Template t = tmpl();
    ASSERT_EQ(t.placer.max_fingers, 8);
    ASSERT_EQ(t.nmos_finger_max(), 720);
    ASSERT_EQ(t.pmos_finger_max(), 1060);

    const PlacementProblem nmos = build_problem(t, text_cell(t, "MN0 Y A VSS VSS sg13_lv_nmos w=5.76u l=0.13u\n"));
    ASSERT_EQ(nmos.fingers.size(), 8u);
    EXPECT_EQ(nmos.fingers[7].width, 720);
    EXPECT_EQ(nmos.fingers[7].fold, 7);

    const PlacementProblem pmos = build_problem(t, text_cell(t, "MP0 Y A VDD VDD sg13_lv_pmos w=8.48u l=0.13u\n"));
    ASSERT_EQ(pmos.fingers.size(), 8u);
    EXPECT_EQ(pmos.fingers[0].width, 1060);

    const PlacementProblem by_count =
        build_problem(t, text_cell(t, "MN0 Y A VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=8\n"));
    ASSERT_EQ(by_count.fingers.size(), 8u);
    EXPECT_EQ(by_count.fingers[0].width, 100);
}

TEST(Place, FoldPastMaxFingersFails) {
    const Template t = tmpl();
    for (const std::string device : {"MN0 Y A VSS VSS sg13_lv_nmos w=5.805u l=0.13u\n",
                                     "MN0 Y A VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=9\n",
                                     "MP0 Y A VDD VDD sg13_lv_pmos w=8.49u l=0.13u\n"}) {
        try {
            build_problem(t, text_cell(t, device));
            ADD_FAILURE() << "a fold into nine fingers was accepted: " << device;
        } catch (const PlaceError& error) {
            const std::string message = error.what();
            EXPECT_NE(message.find(device.substr(0, 3)), std::string::npos) << message;
            EXPECT_NE(message.find(" 8 fingers"), std::string::npos) << message;
        }
    }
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

// GRID
// INV_X1 at 3 sites takes its gate from 510 to 930 nm. 505 is one grid step past the edge, and 511 and
// 514 lie inside the rules but off the grid.
TEST(Place, GateOffTheGridIsRefused) {
    const Template t = tmpl();
    Placer placer(t, build_problem(t, read(t, "cells/INV_X1/INV_X1.cdl")));
    EXPECT_TRUE(placer.admits(inverter_at(510)));
    EXPECT_TRUE(placer.admits(inverter_at(515)));
    EXPECT_TRUE(placer.admits(inverter_at(930)));
    EXPECT_FALSE(placer.admits(inverter_at(505)));
    EXPECT_FALSE(placer.admits(inverter_at(935)));
    EXPECT_FALSE(placer.admits(inverter_at(511)));
    EXPECT_FALSE(placer.admits(inverter_at(514)));
    EXPECT_FALSE(placer.admits(inverter_at(929)));
}

TEST(Place, MalformedPlacementToTestFails) {
    const Template t = tmpl();
    Placer placer(t, build_problem(t, read(t, "cells/INV_X1/INV_X1.cdl")));
    Placement short_of_flips = inverter_at(510);
    short_of_flips.flip = {false};
    EXPECT_THROW(placer.admits(short_of_flips), PlaceError);
    Placement extra_columns = inverter_at(510);
    extra_columns.gate_x = {510, 990, 1470};
    EXPECT_THROW(placer.admits(extra_columns), PlaceError);
}

// The optimiser's objective is flat where two pads are held apart by the pad-to-pad rule. FLAT_X1 has
// such a face at 4 sites, where positions in nm gave a pad at 906.
TEST(Place, FlatOptimumStaysOnTheGrid) {
    const Template t = tmpl();
    Placer placer(t, build_problem(t, read(t, "tests/cases/placement/FLAT_X1/FLAT_X1.cdl")));
    ASSERT_EQ(placer.minimum().sites, 4);
    const std::vector<Placement> found = placer.placements(4, t.placer.candidates);
    ASSERT_GT(found.size(), 1u);
    for (std::size_t k = 0; k < found.size(); ++k) {
        for (int c = 0; c < found[k].columns(); ++c) {
            EXPECT_EQ(found[k].gate_x[c] % t.grid, 0) << "placement " << k << " column " << c;
            EXPECT_EQ(found[k].pad_x[c] % t.grid, 0) << "placement " << k << " column " << c;
        }
        EXPECT_TRUE(placer.admits(found[k])) << "placement " << k;
    }
}

// In grid steps the optimiser's default expansion of small integer ranges made the 32 packings of INV_X1
// cost 54,104,330 of z3's count, against 150,969 without it.
TEST(Place, PackingCountStaysSmall) {
    const Template t = tmpl();
    Placer placer(t, build_problem(t, read(t, "cells/INV_X1/INV_X1.cdl")));
    EXPECT_EQ(placer.placements(3, t.placer.candidates).size(), 12u);
    EXPECT_LT(placer.rlimit_used(), 1000000);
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

// The drawing slides each pad itself, so placements differ in their columns or flips
TEST(Place, PlacementsDifferInChoiceAndFitTheWidth) {
    const Template t = tmpl();
    const PlacementProblem nand = build_problem(t, read(t, "cells/NAND2_X1/NAND2_X1.cdl"));
    Placer placer(t, nand);
    const std::vector<Placement> found = placer.placements(4, 64);
    ASSERT_GT(found.size(), 1u);
    for (size_t i = 0; i < found.size(); ++i) {
        EXPECT_TRUE(placer.admits(found[i]));
        for (size_t j = 0; j < i; ++j)
            EXPECT_FALSE(found[i].column == found[j].column && found[i].flip == found[j].flip) << i + 1 << " " << j + 1;
    }
    EXPECT_TRUE(placer.placements(3, 64).empty());
}

TEST(Place, PadsGoAsFarFromTheirGateAsTheyCan) {
    const Template t = tmpl();
    Placer placer(t, build_problem(t, read(t, "cells/INV_X1/INV_X1.cdl")));
    int single = 0;
    for (const Placement& p : placer.placements(3, 64)) {
        if (p.columns() != 1) continue;
        ++single;
        EXPECT_EQ(p.gate_x[0], 510);
        EXPECT_TRUE(p.pad_x[0] == 510 - 215 || p.pad_x[0] == 510 + 215) << p.pad_x[0];
    }
    EXPECT_GT(single, 0);
}

// Column orders come first, none the mirror of another, and then the flips of those orders and their mirrors
TEST(Place, OrdersComeBeforeFlips) {
    const Template t = tmpl();
    const PlacementProblem problem = build_problem(t, read(t, "cells/NAND2_X1/NAND2_X1.cdl"));
    Placer placer(t, problem);
    const std::vector<Placement> found = placer.placements(4, 64);
    ASSERT_GE(found.size(), 2u);
    auto mirror = [](const Placement& p) {
        std::vector<int> columns = p.column;
        for (int& c : columns) c = p.columns() - 1 - c;
        return columns;
    };
    size_t orders = 0;
    while (orders < found.size()) {
        bool fresh = true;
        for (size_t k = 0; k < orders; ++k)
            if (found[k].column == found[orders].column || mirror(found[k]) == found[orders].column) fresh = false;
        if (!fresh) break;
        ++orders;
    }
    for (size_t k = orders; k < found.size(); ++k) {
        bool known = false;
        for (size_t j = 0; j < orders; ++j)
            known = known || found[j].column == found[k].column || mirror(found[j]) == found[k].column;
        EXPECT_TRUE(known) << "placement " << k + 1 << " brings a new order after the flips began";
        for (size_t j = 0; j < k; ++j)
            EXPECT_FALSE(found[j].column == found[k].column && found[j].flip == found[k].flip) << k + 1;
    }
    EXPECT_GE(orders, 1u);
}

// WIDER THAN THE LEAST
// A series net is kept when its two fingers are row neighbours in neighbouring columns and face each other
// on that net, as the drawing shares one uncontacted diffusion between them. Written here apart from the model.
bool series_kept(const PlacementProblem& problem, const Placement& p) {
    const std::vector<Finger>& f = problem.fingers;
    auto right = [&](size_t k) { return p.flip[k] ? f[k].source : f[k].drain; };
    auto left = [&](size_t k) { return p.flip[k] ? f[k].drain : f[k].source; };
    for (size_t a = 0; a < f.size(); ++a)
        for (const std::string& net : {f[a].source, f[a].drain}) {
            if (!problem.uncontacted(net)) continue;
            bool kept = false;
            for (size_t b = 0; b < f.size(); ++b)
                if (b != a && f[b].pmos == f[a].pmos && p.column[b] == p.column[a] + 1 && right(a) == net &&
                    left(b) == net)
                    kept = true;
            for (size_t b = 0; b < f.size(); ++b)
                if (b != a && f[b].pmos == f[a].pmos && p.column[a] == p.column[b] + 1 && right(b) == net &&
                    left(a) == net)
                    kept = true;
            if (!kept) return false;
        }
    return true;
}

// Past the least width, NAND2_X1's placements that keep n1 in one diffusion all come before those that
// break it. At 6 sites both kinds fit (a break needs 1.02 um between the two NMOS gates); at 5 sites z3
// returned only placements that keep n1 (48, in a local run).
TEST(Place, WiderPlacementsKeepSeriesNetsFirst) {
    const Template t = tmpl();
    const PlacementProblem nand = build_problem(t, read(t, "cells/NAND2_X1/NAND2_X1.cdl"));
    Placer placer(t, nand);
    const std::vector<Placement> found = placer.placements(6, 256, true);
    size_t kept = 0;
    while (kept < found.size() && series_kept(nand, found[kept])) ++kept;
    EXPECT_GT(kept, 0u);
    EXPECT_LT(kept, found.size());
    for (size_t k = kept; k < found.size(); ++k) {
        EXPECT_FALSE(series_kept(nand, found[k])) << "placement " << k + 1;
        EXPECT_TRUE(placer.admits(found[k])) << "placement " << k + 1;
        for (size_t j = 0; j < k; ++j)
            EXPECT_FALSE(found[j].column == found[k].column && found[j].flip == found[k].flip) << k + 1;
    }
}

// At 6 sites (2.88 um) the two gate columns of NAND2_X1 spread to the edge rule on both sides, 2.88 - 2 x
// 0.51 = 1.86 um apart. One grid step further is past the edge rule. At the least width nothing is spread.
TEST(Place, WiderPlacementsSpreadTheColumns) {
    const Template t = tmpl();
    const PlacementProblem nand = build_problem(t, read(t, "cells/NAND2_X1/NAND2_X1.cdl"));
    Placer placer(t, nand);
    const Coord width = 6 * t.site_width, edge = pitches(t).edge;
    int pairs = 0;
    for (const Placement& p : placer.placements(6, 64, true)) {
        if (p.columns() != 2) continue;
        ++pairs;
        EXPECT_EQ(p.gate_x[0], edge);
        EXPECT_EQ(p.gate_x[1] - p.gate_x[0], width - 2 * edge);
        EXPECT_TRUE(placer.admits(p));
        Placement past = p;
        past.gate_x[1] += t.grid;
        EXPECT_FALSE(placer.admits(past));
    }
    EXPECT_GT(pairs, 0);
    for (const Placement& p : placer.placements(6, 64, false)) {
        if (p.columns() == 2) {
            EXPECT_LE(p.gate_x[1] - p.gate_x[0], pitches(t).diffusion_break);
        }
    }
}
