#include <filesystem>
#include <functional>
#include <string>

#include <unistd.h>

#include <gtest/gtest.h>

#include "enumerate.hpp"

namespace fs = std::filesystem;
using namespace pix;

namespace {

const std::string root = PIX_SOURCE_DIR;
const std::string template_path = root + "/tech/template.toml";

const Template& tmpl() {
    static const Template loaded = load_template(template_path);
    return loaded;
}

CdlLimits limits() {
    CdlLimits result;
    result.nmos_model = tmpl().nmos_model;
    result.pmos_model = tmpl().pmos_model;
    result.gate_length = to_um(tmpl().gate_length);
    return result;
}

Subckt netlist(const std::string& ports, const std::string& devices) {
    return parse_cdl(".SUBCKT CASE " + ports + "\n" + devices + ".ENDS\n", "case.cdl", limits());
}

Model model(const std::string& ports, const std::string& devices) { return build_model(tmpl(), netlist(ports, devices)); }

Model model_of(const std::string& cdl) { return build_model(tmpl(), read_cdl(root + "/" + cdl, limits())); }

CellRun run(const std::string& dir) { return enumerate_cell(template_path, root + "/" + dir); }

std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no error";
}

// Least width over every pairing, order and flip, tried one by one
Coord brute_force(const Model& m) {
    const int count = static_cast<int>(m.fingers.size());
    Coord best = -1;
    Placement columns;
    std::vector<bool> used(count, false);
    std::function<void(int)> order = [&](int placed) {
        if (placed == count) {
            for (int mask = 0; mask < 1 << count; ++mask) {
                Placement trial = columns;
                for (Column& column : trial) {
                    if (column.nmos >= 0) column.flip_nmos = mask >> column.nmos & 1;
                    if (column.pmos >= 0) column.flip_pmos = mask >> column.pmos & 1;
                }
                const Coord width = place(m, trial)->width;
                if (best < 0 || width < best) best = width;
            }
            return;
        }
        for (int n = -1; n < count; ++n) {
            if (n >= 0 && (used[n] || m.fingers[n].pmos)) continue;
            for (int p = -1; p < count; ++p) {
                if ((n < 0 && p < 0) || (p >= 0 && (used[p] || !m.fingers[p].pmos))) continue;
                if (n >= 0 && p >= 0 && m.gate[n] != m.gate[p]) continue;
                columns.push_back({n, p});
                for (int f : {n, p})
                    if (f >= 0) used[f] = true;
                order(placed + (n >= 0) + (p >= 0));
                for (int f : {n, p})
                    if (f >= 0) used[f] = false;
                columns.pop_back();
            }
        }
    };
    order(0);
    return best;
}

void expect_sound(const Model& m, const Search& search) {
    const auto positions = place(m, search.best.placement);
    ASSERT_TRUE(positions);
    EXPECT_EQ(positions->width, search.best.width);
    EXPECT_TRUE(violations(m, search.best.placement, *positions).empty());
}

const std::string three_gates =
    "MN0 Y A n1 VSS sg13_lv_nmos w=0.5u l=0.13u\n"
    "MN1 n1 B n2 VSS sg13_lv_nmos w=0.5u l=0.13u\n"
    "MN2 n2 C VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n";

const std::string series_pair =
    "MN0 Y A n1 VSS sg13_lv_nmos w=0.5u l=0.13u\n"
    "MN1 n1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n";

const std::string aoi21 =
    "MN0 Y A1 n1 VSS sg13_lv_nmos w=0.72u l=0.13u\n"
    "MN1 n1 A2 VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"
    "MN2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
    "MP0 p1 A1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u\n"
    "MP1 p1 A2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u\n"
    "MP2 Y B p1 VDD sg13_lv_pmos w=1.0u l=0.13u\n";

const std::string folded_pair =
    "MN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
    "MN1 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
    "MP0 Y A VDD VDD sg13_lv_pmos w=2.0u l=0.13u\n"
    "MP1 x B VDD VDD sg13_lv_pmos w=0.8u l=0.13u\n";

}  // namespace

// FOLDING
TEST(EnumFold, JustPastLimitFoldsInTwo) {
    const auto fingers = fold_devices(tmpl(), netlist("A Y VSS", "MN0 Y A VSS VSS sg13_lv_nmos w=0.73u l=0.13u\n"));
    ASSERT_EQ(fingers.size(), 2u);
    EXPECT_EQ(fingers[0].width, 365);
    EXPECT_EQ(fingers[1].width, 365);
}

TEST(EnumFold, AtLimitStaysWhole) {
    const auto fingers = fold_devices(tmpl(), netlist("A Y VSS", "MN0 Y A VSS VSS sg13_lv_nmos w=0.72u l=0.13u\n"));
    ASSERT_EQ(fingers.size(), 1u);
    EXPECT_EQ(fingers[0].width, 720);
}

// 5.76 um is exactly eight NMOS fingers of 0.72, and 5.805 um needs nine of 0.645
TEST(EnumFold, ExactlyMaxFingers) {
    ASSERT_EQ(tmpl().placer.max_fingers, 8);
    const auto nmos = fold_devices(tmpl(), netlist("A Y VSS", "MN0 Y A VSS VSS sg13_lv_nmos w=5.76u l=0.13u\n"));
    ASSERT_EQ(nmos.size(), 8u);
    EXPECT_EQ(nmos[7].width, 720);
    const auto pmos = fold_devices(tmpl(), netlist("A Y VDD", "MP0 Y A VDD VDD sg13_lv_pmos w=8.48u l=0.13u\n"));
    ASSERT_EQ(pmos.size(), 8u);
    EXPECT_EQ(pmos[0].width, 1060);
    const auto by_count =
        fold_devices(tmpl(), netlist("A Y VSS", "MN0 Y A VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=8\n"));
    EXPECT_EQ(by_count.size(), 8u);
}

TEST(EnumFold, OneFingerPastMaxFails) {
    for (const std::string device : {"MN0 Y A VSS VSS sg13_lv_nmos w=5.805u l=0.13u\n",
                                     "MN0 Y A VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=9\n"}) {
        const std::string message = error_of([&] { fold_devices(tmpl(), netlist("A Y VSS", device)); });
        EXPECT_NE(message.find("MN0"), std::string::npos) << message;
        EXPECT_NE(message.find("max_fingers"), std::string::npos) << message;
    }
}

TEST(EnumFold, OffGridFoldNamesDevice) {
    const std::string message = error_of([] { run("tests/cases/placement/OFFGRID_X1"); });
    EXPECT_NE(message.find("MN0"), std::string::npos) << message;
    EXPECT_NE(message.find("grid"), std::string::npos) << message;
}

TEST(EnumFold, PastFingerCapFails) {
    const std::string message =
        error_of([] { fold_devices(tmpl(), netlist("A Y VSS", "MN7 Y A VSS VSS sg13_lv_nmos w=5.77u l=0.13u\n")); });
    EXPECT_NE(message.find("MN7"), std::string::npos) << message;
    EXPECT_NE(message.find("max_fingers"), std::string::npos) << message;
}

// CELL INPUTS
TEST(EnumCell, MissingNetlistFails) {
    const fs::path dir = fs::temp_directory_path() / ("enumtests_" + std::to_string(::getpid())) / "NMOS_X1";
    fs::create_directories(dir);
    fs::copy_file(root + "/tests/cases/placement/NMOS_X1/NMOS_X1.cell.toml", dir / "NMOS_X1.cell.toml",
                  fs::copy_options::overwrite_existing);
    const std::string message = error_of([&] { enumerate_cell(template_path, dir.string()); });
    fs::remove_all(dir.parent_path());
    EXPECT_NE(message.find("NMOS_X1.cdl"), std::string::npos) << message;
}

TEST(EnumCell, GarbledNetlistFails) {
    const std::string message = error_of([] { run("tests/cases/placement/GARBLED_X1"); });
    EXPECT_NE(message.find("not a number"), std::string::npos) << message;
}

TEST(EnumCell, NoDevicesFails) {
    const std::string message = error_of([] { run("tests/cases/placement/EMPTY_X1"); });
    EXPECT_NE(message.find("no devices"), std::string::npos) << message;
}

// WIDTHS
TEST(EnumCell, OneNmos) {
    const CellRun result = run("tests/cases/placement/NMOS_X1");
    EXPECT_EQ(result.search.best.width, 1020);
    EXPECT_EQ(result.search.sites, 3);
}

TEST(EnumCell, FoldedCell) {
    const CellRun result = run("tests/cases/placement/FOLD_X1");
    EXPECT_EQ(result.search.best.width, 2040);
    EXPECT_EQ(result.search.sites, 5);
}

TEST(EnumCell, Inverter) {
    const CellRun result = run("cells/INV_X1");
    EXPECT_EQ(result.search.sites, 3);
    EXPECT_EQ(result_line(result).rfind("INV_X1: minimum 3 sites (1020 nm), ", 0), 0u) << result_line(result);
}

TEST(EnumCell, Nand2) {
    const CellRun result = run("cells/NAND2_X1");
    EXPECT_EQ(result.search.sites, 4);
    EXPECT_EQ(result.search.best.width, 1530);
    expect_sound(model_of("cells/NAND2_X1/NAND2_X1.cdl"), result.search);
}

TEST(EnumCell, Mux2) {
    const CellRun result = run("tests/cases/placement/MUX2_X1");
    EXPECT_EQ(result.search.sites, 9);
    EXPECT_EQ(result.search.best.width, 4080);
    expect_sound(model_of("tests/cases/placement/MUX2_X1/MUX2_X1.cdl"), result.search);
}

TEST(EnumCell, FlatOptimum) {
    const CellRun result = run("tests/cases/placement/FLAT_X1");
    EXPECT_EQ(result.search.sites, 4);
    expect_sound(model_of("tests/cases/placement/FLAT_X1/FLAT_X1.cdl"), result.search);
}

// Eight gates of one net over uncontacted nodes, so the pad-to-pad rule sets the width
TEST(EnumCell, Stack8) {
    const CellRun result = run("tests/cases/placement/STACK8");
    EXPECT_EQ(result.search.sites, 9);
    EXPECT_EQ(result.search.best.width, 4210);
    expect_sound(model_of("tests/cases/placement/STACK8/STACK8.cdl"), result.search);
}

// GRID
// 215 and 220 are whole grid steps, 216 is not, and a gate length of 135 puts the gate-to-edge
// clearance on a half nm.
TEST(EnumGrid, LengthOffTheGridNamesTheCell) {
    const Subckt inverter = netlist("A Y VDD VSS", "MN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                                                   "MP0 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u\n");
    for (Coord offset : {215, 220}) {
        Template t = tmpl();
        t.pad_offset_max = offset;
        EXPECT_EQ(enumerate_placements(build_model(t, inverter)).sites, 3) << offset;
    }

    Template t = tmpl();
    t.pad_offset_max = 216;
    std::string message = error_of([&] { build_model(t, inverter); });
    EXPECT_NE(message.find("CASE: pad offset of 216 nm is not a whole number of 5 nm grid steps"), std::string::npos)
        << message;

    t = tmpl();
    t.grid = 10;
    message = error_of([&] { build_model(t, inverter); });
    EXPECT_NE(message.find("CASE: pad offset of 215 nm"), std::string::npos) << message;

    t = tmpl();
    t.gate_length = 135;
    message = error_of([&] { build_model(t, inverter); });
    EXPECT_NE(message.find("CASE: gate to cell edge of 512.5 nm"), std::string::npos) << message;
}

TEST(EnumGrid, GateOffTheGridIsRefused) {
    const Model m = model("A Y VSS", series_pair);
    const Placement placement{{0, -1, true}, {1, -1, true}};
    EXPECT_TRUE(fit(m, placement, {510, 820}));
    EXPECT_TRUE(fit(m, placement, {510, 825}));
    EXPECT_FALSE(fit(m, placement, {510, 821}));
    EXPECT_FALSE(fit(m, placement, {511, 825}));
}

// SEARCH
TEST(EnumSearch, NarrowerKeptInEitherOrder) {
    const Candidate wide{{{0, -1}, {1, -1}}, 2040};
    const Candidate narrow{{{1, -1}, {0, -1}}, 1530};
    EXPECT_EQ(narrower(wide, narrow).width, 1530);
    EXPECT_EQ(narrower(narrow, wide).width, 1530);
}

TEST(EnumSearch, MatchesBruteForce) {
    for (const auto& [ports, devices] : {std::pair<std::string, std::string>{"A1 A2 B Y VDD VSS", aoi21},
                                         {"A B Y VDD VSS", folded_pair},
                                         {"A B C Y VSS", three_gates},
                                         {"A Y VSS", series_pair}}) {
        const Model m = model(ports, devices);
        const Search search = enumerate_placements(m);
        EXPECT_EQ(search.best.width, brute_force(m)) << devices;
        expect_sound(m, search);
    }
}

// Every gate of a least placement is tight, so one grid step to the left breaks a rule
TEST(EnumPlace, PositionsAreLeast) {
    const Model m = model("A1 A2 B Y VDD VSS", aoi21);
    const Placement placement{{0, 3, true, false}, {2, -1}, {1, 4, false, true}, {-1, 5}};
    const auto positions = place(m, placement);
    ASSERT_TRUE(positions);
    EXPECT_TRUE(violations(m, placement, *positions).empty());
    ASSERT_TRUE(fit(m, placement, positions->gates));
    EXPECT_EQ(fit(m, placement, positions->gates)->width, positions->width);
    for (std::size_t k = 0; k < placement.size(); ++k) {
        auto gates = positions->gates;
        gates[k] -= m.rule.grid;
        EXPECT_FALSE(fit(m, placement, gates)) << "column " << k;
    }
}

// PAD RULES
// Only the pad rules give 790, because the pitch table keeps 480 between gates of different nets.
TEST(EnumPads, ThreeContactedGates) {
    const Model m = model("A B C Y VSS", three_gates);
    EXPECT_TRUE(fit_pads(m.rule, {510, 905, 1300}));
    EXPECT_TRUE(fit_pads(m.rule, {510, 1020, 1300}));
    EXPECT_FALSE(fit_pads(m.rule, {510, 905, 1295}));
    EXPECT_FALSE(fit_pads(m.rule, {510, 1015, 1295}));

    const Placement placement{{0, -1, true}, {1, -1, true}, {2, -1, true}};
    EXPECT_FALSE(fit(m, placement, {510, 905, 1300}));
    EXPECT_EQ(place(m, placement)->gates, (std::vector<Coord>{510, 990, 1470}));
}

TEST(EnumPads, SharedUncontactedDiffusion) {
    const Model m = model("A Y VSS", series_pair);
    const Placement placement{{0, -1, true}, {1, -1, true}};
    EXPECT_TRUE(fit(m, placement, {510, 820}));
    EXPECT_FALSE(fit(m, placement, {510, 815}));
    EXPECT_EQ(place(m, placement)->gates[1], 820);
}
