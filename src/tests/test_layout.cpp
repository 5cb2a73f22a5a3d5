#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>

#include "access.hpp"
#include "cdl.hpp"
#include "cellsrc.hpp"
#include "layout.hpp"
#include "tmpl.hpp"

namespace fs = std::filesystem;
using namespace pix;

namespace {

const std::string root = PIX_SOURCE_DIR;

Template tmpl() { return load_template(root + "/tech/template.toml"); }

CdlLimits limits(const Template& t) {
    return {t.nmos_model, t.pmos_model, to_um(t.gate_length)};
}

Subckt schematic(const Template& t, const std::string& cell) {
    return read_cdl(root + "/cells/" + cell + "/" + cell + ".cdl", limits(t));
}

CellSource source(const std::string& cell) {
    return load_cell_source(root + "/cells/" + cell + "/" + cell + ".cell.toml");
}

std::string scratch_file(const std::string& name, const std::string& text) {
    const fs::path dir = fs::temp_directory_path() / ("pixtests_" + std::to_string(::getpid()));
    fs::create_directories(dir);
    const fs::path path = dir / name;
    std::ofstream(path) << text;
    return path.string();
}

std::string template_with(const std::string& from, const std::string& to) {
    std::ifstream in(root + "/tech/template.toml");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    const size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    text.replace(at, from.size(), to);
    return scratch_file("template.toml", text);
}

const Pin& pin(const CellLayout& cell, const std::string& name) {
    for (const Pin& p : cell.pins)
        if (p.name == name) return p;
    throw std::runtime_error("no pin " + name);
}

}  // namespace

// GEOMETRY
TEST(Geometry, GapIsSymmetricAndEuclidean) {
    const Rect a{0, 0, 100, 100}, b{130, 140, 200, 200};
    EXPECT_DOUBLE_EQ(gap(a, b), 50.0);
    EXPECT_DOUBLE_EQ(gap(b, a), 50.0);
    EXPECT_DOUBLE_EQ(gap(a, Rect{50, 50, 60, 60}), 0.0);
}

TEST(Geometry, CoveredNeedsTheWholeUnion) {
    const Rect inner{0, 0, 100, 100};
    const Rect left{-10, -10, 50, 110}, right{50, -10, 110, 110}, short_right{50, -10, 110, 99};
    EXPECT_TRUE(covered(inner, {left, right}));
    EXPECT_TRUE(covered(inner, {right, left}));
    EXPECT_FALSE(covered(inner, {left, short_right}));
    EXPECT_FALSE(covered(inner, {short_right, left}));
    EXPECT_FALSE(covered(inner, {}));
}

// TEMPLATE
TEST(Template, ReadsTheNumbersInNanometres) {
    const Template t = tmpl();
    EXPECT_EQ(t.height, 2940);
    EXPECT_EQ(t.site_width, 480);
    EXPECT_EQ(t.rail_width, 260);
    EXPECT_EQ(t.nmos_finger_max(), 720);
    EXPECT_EQ(t.pmos_finger_max(), 1060);
    ASSERT_EQ(t.metal1_tracks.size(), 6u);
    EXPECT_EQ(t.metal1_tracks.front(), 420);
    EXPECT_EQ(t.metal1_tracks.back(), 2520);
    EXPECT_EQ(t.metal2_track(2), 1200);
    EXPECT_EQ(t.layers.at("prBoundary").layer, 189);
    EXPECT_EQ(t.layers.at("prBoundary").datatype, 4);
}

TEST(Template, RejectsOffGridGarbledAndMissing) {
    EXPECT_THROW(load_template(template_with("width = 0.26", "width = 0.262")), std::runtime_error);
    EXPECT_NO_THROW(load_template(template_with("width = 0.26", "width = 0.265")));
    EXPECT_THROW(load_template(template_with("width = 0.26", "width = \"wide\"")), std::runtime_error);
    EXPECT_THROW(load_template(template_with("[rails]\nwidth = 0.26", "[rails]")), std::runtime_error);
    EXPECT_THROW(load_template(template_with("[layers]", "[layers\n")), std::runtime_error);
    EXPECT_THROW(load_template(root + "/tech/no_such_template.toml"), std::runtime_error);
}

// CELL SOURCE
TEST(CellSource, RejectsUnknownKeysAndBadPins) {
    EXPECT_THROW(load_cell_source(scratch_file("a.cell.toml",
                                               "[cell]\nname='X'\nkind='logic'\nsites=3\ncolour='red'\n[pins]\n")),
                 std::runtime_error);
    EXPECT_THROW(load_cell_source(scratch_file("b.cell.toml", "[cell]\nname='X'\nkind='logic'\nsites=3\n[pins]\nA='in'\n")),
                 std::runtime_error);
    EXPECT_THROW(load_cell_source(scratch_file("c.cell.toml", "[cell]\nname='X'\nkind='tap'\n[pins]\n")),
                 std::runtime_error);
    EXPECT_EQ(load_cell_source(scratch_file("c2.cell.toml", "[cell]\nname='X'\nkind='logic'\n[pins]\n")).sites, 0);
    EXPECT_THROW(load_cell_source(scratch_file("d.cell.toml", "[cell]\nname='X'\nkind='analog'\nsites=3\n[pins]\n")),
                 std::runtime_error);
    EXPECT_THROW(load_cell_source(root + "/cells/NO_SUCH/NO_SUCH.cell.toml"), std::runtime_error);
}

TEST(CellSource, FunctionMustNameAnOutput) {
    const std::string head = "[cell]\nname='X'\nkind='logic'\nsites=3\n[pins]\nA='input'\nY='output'\n";
    EXPECT_NO_THROW(load_cell_source(scratch_file("f1.cell.toml", head + "[function]\nY='!A'\n")));
    EXPECT_THROW(load_cell_source(scratch_file("f2.cell.toml", head + "[function]\nA='!Y'\n")), std::runtime_error);
    EXPECT_THROW(load_cell_source(scratch_file("f3.cell.toml", head + "[function]\nZ='!A'\n")), std::runtime_error);
    EXPECT_THROW(load_cell_source(scratch_file("f4.cell.toml", head + "[function]\nY=''\n")), std::runtime_error);
    EXPECT_THROW(load_cell_source(scratch_file("f5.cell.toml", head + "[function]\nY=1\n")), std::runtime_error);
}

std::string source_error(const std::string& path) {
    try {
        load_cell_source(path);
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no error";
}

// Pin names are matched with case, as the characteriser matches them
TEST(CellSource, FunctionReadsOnlyPinsOfTheCell) {
    const std::string head = "[cell]\nname='X'\nkind='logic'\n[pins]\nA='input'\nB_2='input'\nA1='input'\nY='output'\n"
                             "[function]\n";
    for (const std::string function : {"!(A&B_2)", "A B_2 A1", "A'+B_2^A1", "(A*1)|0", "1A", "!(A&B_2&A1)"})
        EXPECT_EQ(source_error(scratch_file("g1.cell.toml", head + "Y=\"" + function + "\"\n")), "no error")
            << function;
    for (const auto& [function, pin] : std::vector<std::pair<std::string, std::string>>{
             {"!(A&C)", "C"}, {"!(A&a)", "a"}, {"A&B_3", "B_3"}, {"A2|A", "A2"}, {"A&_", "_"}, {"VDD&A", "VDD"}}) {
        const std::string path = scratch_file("g2.cell.toml", head + "Y=\"" + function + "\"\n");
        EXPECT_EQ(source_error(path), path + ":10: function.Y reads " + pin + ", which is not a pin of X") << function;
    }
}

TEST(CellSource, EveryCellOfTheLibraryLoads) {
    int cells = 0;
    for (const auto& entry : fs::directory_iterator(root + "/cells")) {
        const std::string name = entry.path().filename().string();
        EXPECT_EQ(source_error((entry.path() / (name + ".cell.toml")).string()), "no error") << name;
        ++cells;
    }
    EXPECT_GE(cells, 3);
}

TEST(CellSource, SyntaxErrorGivesLineAndColumn) {
    const std::string head = "[cell]\nname='X'\nkind='logic'\n[pins]\nA='input'\nY='output'\n[function]\n";
    const std::string path = scratch_file("s1.cell.toml", head + "Y = !A\n");
    const std::string message = source_error(path);
    EXPECT_EQ(message.rfind(path + ":8:5: ", 0), 0u) << message;
    EXPECT_EQ(source_error(scratch_file("s2.cell.toml", head + "Y = '!A'\n")), "no error");
}

// INV_X1
TEST(Layout, InverterIsThreeSitesWithAccessOnEveryPin) {
    const Template t = tmpl();
    const CellLayout cell = build_layout(t, schematic(t, "INV_X1"), source("INV_X1"));
    EXPECT_EQ(cell.width, 1440);
    EXPECT_EQ(cell.height, 2940);
    EXPECT_EQ(cell.lef_class, "CORE");
    ASSERT_EQ(cell.pins.size(), 4u);
    EXPECT_EQ(cell.pins[0].name, "A");

    // A lands on tracks 1 and 2 of the contact row, Y on track 0 of rows 2 to 5
    const Pin& a = pin(cell, "A");
    ASSERT_EQ(a.access.size(), 2u);
    EXPECT_EQ(a.access[0].x, 720);
    EXPECT_EQ(a.access[1].x, 1200);
    EXPECT_EQ(a.access[0].y, 1260);
    const Pin& y = pin(cell, "Y");
    ASSERT_EQ(y.access.size(), 4u);
    for (const AccessPoint& p : y.access) EXPECT_EQ(p.x, 240);
    EXPECT_EQ(y.access.front().y, 840);
    EXPECT_EQ(y.access.back().y, 2100);
}

TEST(Layout, SameInputGivesSameShapes) {
    const Template t = tmpl();
    const CellLayout one = build_layout(t, schematic(t, "INV_X1"), source("INV_X1"));
    const CellLayout two = build_layout(t, schematic(t, "INV_X1"), source("INV_X1"));
    ASSERT_EQ(one.shapes.size(), two.shapes.size());
    for (size_t i = 0; i < one.shapes.size(); ++i) {
        EXPECT_EQ(one.shapes[i].layer, two.shapes[i].layer);
        EXPECT_TRUE(one.shapes[i].box == two.shapes[i].box);
    }
}

TEST(Layout, TooFewAccessPointsNameTheCellAndPin) {
    const Template t = load_template(template_with("min_points = 2", "min_points = 30"));
    try {
        build_layout(t, schematic(t, "INV_X1"), source("INV_X1"));
        FAIL() << "a pin short of access points was accepted";
    } catch (const LayoutError& error) {
        const std::string what = error.what();
        EXPECT_NE(what.find("no placement of 3 to " + std::to_string(3 + t.placer.extra_sites) + " sites routes"),
                  std::string::npos)
            << what;
        EXPECT_NE(what.find("INV_X1: pin A has "), std::string::npos) << what;
        EXPECT_NE(what.find(" access points, fewer than 30"), std::string::npos) << what;
    }
}

TEST(Layout, SourceFaultsFail) {
    const Template t = tmpl();
    CellSource narrow = source("INV_X1");
    narrow.sites = 2;
    EXPECT_THROW(build_layout(t, schematic(t, "INV_X1"), narrow), LayoutError);

    // Fixed routing is gone from the cell sources
    std::ifstream in(root + "/cells/INV_X1/INV_X1.cell.toml");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    text += "\n[[bar]]\nnet = \"A\"\ntrack = 3\nfrom = 1\nto = 2\n";
    EXPECT_THROW(load_cell_source(scratch_file("INV_X1.cell.toml", text)), std::runtime_error);
}

// A fold off the grid is a fault of the schematic, so the CDL file is named and not the cell source
TEST(Layout, OffGridFoldNamesTheNetlist) {
    const Template t = tmpl();
    const std::string dir = root + "/tests/cases/placement/OFFGRID_X1/OFFGRID_X1";
    try {
        build_layout(t, read_cdl(dir + ".cdl", limits(t)), load_cell_source(dir + ".cell.toml"));
        FAIL() << "a fold off the grid was accepted";
    } catch (const LayoutError& error) {
        EXPECT_EQ(std::string(error.what()),
                  dir + ".cdl:5: MN0 w=0.725u folds into 2 fingers of 362.5 nm, off the 5 nm manufacturing grid");
    }
}

// NAND2_X1
TEST(Layout, NandIsFourSitesWithTwoPointsOnEveryPin) {
    const Template t = tmpl();
    GenerationReport report;
    const CellLayout cell = build_layout(t, schematic(t, "NAND2_X1"), source("NAND2_X1"), &report);
    EXPECT_EQ(cell.width, 1920);
    EXPECT_EQ(report.minimum_sites, 4);
    EXPECT_EQ(report.sites, 4);
    for (const Pin& p : cell.pins) {
        if (p.use != "SIGNAL") continue;
        EXPECT_GE(p.access.size(), 2u) << p.name;
    }

    // The series node is one uncontacted diffusion, so one Activ piece per finger and no break
    int activ = 0;
    for (const Shape& s : cell.shapes) activ += s.layer == "Activ";
    EXPECT_EQ(activ, 4);
}

// TAP
TEST(Layout, TapHasTiesAndNoSignalPins) {
    const Template t = tmpl();
    const CellLayout cell = build_layout(t, schematic(t, "TAP"), source("TAP"));
    EXPECT_EQ(cell.width, 960);
    EXPECT_EQ(cell.lef_class, "CORE WELLTAP");
    int activ = 0, psd = 0;
    for (const Shape& s : cell.shapes) {
        activ += s.layer == "Activ";
        psd += s.layer == "pSD";
        if (s.layer == "Activ") {
            EXPECT_GE(s.box.x0, t.edge_activ);
            EXPECT_LE(s.box.x1, cell.width - t.edge_activ);
        }
    }
    EXPECT_EQ(activ, 2);
    EXPECT_EQ(psd, 1);
    for (const Pin& p : cell.pins) EXPECT_NE(p.use, "SIGNAL");
}

// ACCESS POINTS
TEST(Access, ForeignMetalJustInsideM1bRemovesThePoint) {
    const Template t = tmpl();
    auto count = [&](Coord right_x0, Coord top_y0) {
        CellLayout cell;
        cell.width = 1440;
        cell.height = 2940;
        cell.shapes.push_back({"Metal1", {625, 1165, 815, 1355}, "A"});
        cell.shapes.push_back({"Metal1", {right_x0, 1000, right_x0 + 200, 1500}, "B"});
        cell.shapes.push_back({"Metal1", {500, top_y0, 900, top_y0 + 200}, "B"});
        return access_points(cell, t, "A").size();
    };
    // enclosure ends at x 865 (along x) and y 1405 (along y)
    EXPECT_EQ(count(865 + 180, 1405 + 180), 1u);
    EXPECT_EQ(count(865 + 179, 1405 + 180), 1u);
    EXPECT_EQ(count(865 + 180, 1405 + 179), 1u);
    EXPECT_EQ(count(865 + 179, 1405 + 179), 0u);
}

TEST(Access, ForeignMetal2WithinM2bRemovesThePoint) {
    const Template t = tmpl();
    auto count = [&](Coord x0) {
        CellLayout cell;
        cell.width = 1440;
        cell.height = 2940;
        cell.shapes.push_back({"Metal1", {575, 1155, 865, 1365}, "A"});
        cell.shapes.push_back({"Metal2", {x0, 0, x0 + 200, 2940}, "B"});
        return access_points(cell, t, "A").size();
    };
    // the narrower Metal2 enclosure ends at x 820
    EXPECT_EQ(count(820 + 210), 1u);
    EXPECT_EQ(count(820 + 209), 0u);
}

TEST(Layout, FingerWidthOffTheGridFails) {
    const Template t = tmpl();
    Subckt sch = schematic(t, "INV_X1");
    sch.devices[0].w = 0.712;
    EXPECT_THROW(build_layout(t, sch, source("INV_X1")), LayoutError);
    sch.devices[0].w = 0.715;
    EXPECT_NO_THROW(build_layout(t, sch, source("INV_X1")));
}

// OFF THE GRID
TEST(Layout, ShapeOffTheGridIsRefused) {
    CellLayout cell;
    cell.name = "GRID_X1";
    cell.shapes.push_back({"GatPoly", {420, 1110, 720, 1410}, "A"});
    EXPECT_NO_THROW(on_grid(cell, 5));

    for (Coord off : {1, 4}) {
        CellLayout bad = cell;
        bad.shapes.push_back({"Cont", {569 + off - 1, 1180, 729, 1340}, "A"});
        try {
            on_grid(bad, 5);
            FAIL() << "a box " << off << " nm off the grid was accepted";
        } catch (const LayoutError& error) {
            const std::string what = error.what();
            EXPECT_NE(what.find("GRID_X1: Cont box ("), std::string::npos) << what;
            EXPECT_NE(what.find("off the 5 nm grid"), std::string::npos) << what;
        }
    }
    CellLayout label = cell;
    label.labels.push_back({"Metal1.text", "A", 571, 1260});
    EXPECT_THROW(on_grid(label, 5), LayoutError);
}

// SUPPLY STRAPS
// INV_X4 routes its output along track 2 over both VSS straps, which keep their bottom contacts
TEST(Layout, VssStrapCrossedIsCutBack) {
    const Template t = tmpl();
    const std::string dir = root + "/tests/cases/routing/INV_X4/INV_X4";
    const CellLayout cell =
        build_layout(t, read_cdl(dir + ".cdl", limits(t)), load_cell_source(dir + ".cell.toml"));
    int cut = 0;
    for (const Shape& strap : cell.shapes) {
        if (strap.layer != "Metal1" || strap.net != "VSS" || strap.box.y0 != 0 || strap.box.x1 == cell.width) continue;
        bool crossed = false;
        for (const Shape& other : cell.shapes)
            if (other.layer == "Metal1" && other.net != "VSS" && other.box.y0 > strap.box.y1 &&
                other.box.x0 < strap.box.x1 && strap.box.x0 < other.box.x1 &&
                other.box.y0 - strap.box.y1 >= t.rules.m1_b && other.box.y0 < t.metal1_tracks[1])
                crossed = true;
        if (!crossed) continue;
        ++cut;
        int contacts = 0;
        for (const Shape& c : cell.shapes)
            if (c.layer == "Cont" && strap.box.contains(c.box)) ++contacts;
        EXPECT_EQ(contacts, 1) << "VSS strap at x " << strap.box.x0;
    }
    EXPECT_GT(cut, 0);
}

// SIGNAL STRAPS
TEST(Layout, StrapBetweenTracksReachesTheNearest) {
    const std::vector<Coord> tracks{420, 840, 1260, 1680, 2100, 2520};

    // One contact of a 0.60 NMOS lies between tracks 1 and 2, nearer track 1
    Rect strap{175, 450, 335, 710};
    reach_track(strap, tracks, 105);
    EXPECT_EQ(strap.y0, 315);
    EXPECT_EQ(strap.y1, 710);

    // Nearer track 2 it reaches up
    Rect upper{175, 640, 335, 735};
    reach_track(upper, tracks, 105);
    EXPECT_EQ(upper.y0, 640);
    EXPECT_EQ(upper.y1, 945);

    // One nanometre past a track's centre, and on it
    Rect past{175, 421, 335, 700};
    reach_track(past, tracks, 105);
    EXPECT_EQ(past.y0, 315);
    Rect on{175, 420, 335, 700};
    reach_track(on, tracks, 105);
    EXPECT_EQ(on.y0, 420);
}

TEST(Layout, ThroughRowStrapKeepsClearOfPads) {
    // A strap through the contact row, and a gate contact cover of another net beside it on the row
    const Rect strap{1000, 340, 1160, 2600};
    const std::vector<std::pair<Rect, std::string>> contacts{{{1420, 1180, 1580, 1340}, "A"}};
    auto cover_at = [](Coord gap) { return std::vector<Rect>{{1160 + gap, 1180, 1160 + gap + 260, 1340}}; };
    EXPECT_FALSE(crowds_a_pad(strap, "Y", contacts, cover_at(180), 180));
    EXPECT_TRUE(crowds_a_pad(strap, "Y", contacts, cover_at(175), 180));

    // A cover of the strap's own net never crowds it
    const std::vector<std::pair<Rect, std::string>> own{{{1420, 1180, 1580, 1340}, "Y"}};
    EXPECT_FALSE(crowds_a_pad(strap, "Y", own, cover_at(0), 180));
}

// PAD POSITIONS
// The hit latch core routes at its least width only when its pads may sit beside signal straps that the
// routing cuts back, so it takes the second drawing of its placements
TEST(Layout, HitLatchRoutesAtItsLeastWidth) {
    const Template t = tmpl();
    const std::string dir = root + "/tests/cases/routing/HITLATCH_X1/HITLATCH_X1";
    GenerationReport report;
    const CellLayout cell =
        build_layout(t, read_cdl(dir + ".cdl", limits(t)), load_cell_source(dir + ".cell.toml"), &report);
    EXPECT_EQ(report.minimum_sites, 9);
    EXPECT_EQ(report.sites, 9);
    for (const Pin& p : cell.pins) {
        if (p.use == "SIGNAL") {
            EXPECT_GE(p.access.size(), 2u) << p.name;
        }
    }
}
