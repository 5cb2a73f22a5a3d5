#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <set>

#include "access.hpp"
#include "route.hpp"
#include "tmpl.hpp"

using namespace pix;

namespace {

const std::string root = PIX_SOURCE_DIR;

Template tmpl() { return load_template(root + "/tech/template.toml"); }

// Five sites with both rails, Metal2 tracks at 240, 720, 1200, 1680 and 2160
RouteProblem frame(const std::string& cell = "ROUTE_X1") {
    RouteProblem problem;
    problem.cell = cell;
    problem.width = 2400;
    problem.fixed.push_back({"Metal1", {0, -130, 2400, 130}, "VSS"});
    problem.fixed.push_back({"Metal1", {0, 2810, 2400, 3070}, "VDD"});
    problem.supplies = {"VSS", "VDD"};
    return problem;
}

// A contact-sized landing of `net` on a Metal1 track, with its station
void landing(RouteProblem& problem, const std::string& net, Coord x, Coord y) {
    problem.fixed.push_back({"Metal1", {x - 80, y - 80, x + 80, y + 80}, net});
    problem.stations.push_back({x, 80});
}

std::vector<Shape> on(const RouteResult& result, const std::string& layer, const std::string& net) {
    std::vector<Shape> found;
    for (const Shape& s : result.shapes)
        if (s.layer == layer && s.net == net) found.push_back(s);
    return found;
}

}  // namespace

// JOINING
TEST(Route, TwoPinNetStaysOnItsTrack) {
    const Template t = tmpl();
    RouteProblem problem = frame();
    landing(problem, "N", 500, 840);
    landing(problem, "N", 1900, 840);
    const RouteResult result = route(t, problem);
    EXPECT_FALSE(result.metal2);
    EXPECT_EQ(result.rounds, 1);
    ASSERT_FALSE(on(result, "Metal1", "N").empty());
    EXPECT_TRUE(on(result, "Metal2", "N").empty());
    Coord left = 2400, right = 0;
    for (const Shape& s : on(result, "Metal1", "N")) {
        EXPECT_EQ(s.box.y0, 840 - 105);
        EXPECT_EQ(s.box.y1, 840 + 105);
        left = std::min(left, s.box.x0);
        right = std::max(right, s.box.x1);
    }
    EXPECT_LE(left, 500);
    EXPECT_GE(right, 1900);
}

// The wall covers tracks 2 to 5, so the vias land on tracks 1 and 6, where a Via1 keeps its Metal1 end
// caps along x (DR7)
TEST(Route, NetAcrossAMetal1WallTakesMetal2) {
    const Template t = tmpl();
    RouteProblem problem = frame();
    problem.fixed.push_back({"Metal1", {90, 735, 2310, 2205}, "W"});
    landing(problem, "N", 720, 420);
    landing(problem, "N", 720, 2520);
    const RouteResult result = route(t, problem);
    EXPECT_TRUE(result.metal2);
    ASSERT_FALSE(on(result, "Metal2", "N").empty());
    for (const Shape& s : on(result, "Metal2", "N")) {
        EXPECT_GE(s.box.x0, 720 - 100);
        EXPECT_LE(s.box.x1, 720 + 100);
    }
    const std::vector<Shape> vias = on(result, "Via1", "N");
    ASSERT_EQ(vias.size(), 2u);
    for (const Shape& via : vias) {
        const Coord y = (via.box.y0 + via.box.y1) / 2;
        EXPECT_TRUE(y == 420 || y == 2520) << y;
        bool along_x = false;
        for (const Shape& m : on(result, "Metal1", "N"))
            along_x = along_x || (m.box.x0 <= 720 - 145 && m.box.x1 >= 720 + 145 && m.box.y0 == y - 105 && m.box.y1 == y + 105);
        EXPECT_TRUE(along_x) << y;
    }
    for (const Shape& m : on(result, "Metal1", "N")) {
        EXPECT_GE(m.box.y0, 130 + 180);
        EXPECT_LE(m.box.y1, 2810 - 180);
    }
}

TEST(Route, NetBehindAFullHeightWallIsAnErrorNamingCellAndNet) {
    const Template t = tmpl();
    RouteProblem problem = frame("WALLED_X1");
    problem.fixed.push_back({"Metal1", {1100, 200, 1300, 2740}, "W"});
    landing(problem, "N", 500, 840);
    landing(problem, "N", 1900, 840);
    try {
        route(t, problem);
        FAIL() << "a net across a full-height wall was routed";
    } catch (const RouteError& error) {
        EXPECT_EQ(std::string(error.what()), "WALLED_X1: net N cannot be joined on the track grid") << error.what();
    }
}

TEST(Route, SameProblemGivesSameShapes) {
    const Template t = tmpl();
    RouteProblem problem = frame();
    landing(problem, "N", 500, 840);
    landing(problem, "N", 1900, 1680);
    landing(problem, "M", 1000, 840);
    landing(problem, "M", 1000, 2100);
    const RouteResult one = route(t, problem), two = route(t, problem);
    ASSERT_EQ(one.shapes.size(), two.shapes.size());
    for (size_t i = 0; i < one.shapes.size(); ++i) {
        EXPECT_EQ(one.shapes[i].layer, two.shapes[i].layer);
        EXPECT_EQ(one.shapes[i].net, two.shapes[i].net);
        EXPECT_TRUE(one.shapes[i].box == two.shapes[i].box);
    }
}

// SUPPLY STRAPS
TEST(Route, CrossingASupplyStrapIsLeftToTheStrap) {
    const Template t = tmpl();
    RouteProblem problem = frame();
    problem.fixed.push_back({"Metal1", {1120, 2390, 1280, 2940}, "VDD"});
    problem.soft.push_back({"Metal1", {1120, 1630, 1280, 2940}, "VDD"});
    problem.stations.push_back({1200, 80});
    landing(problem, "N", 500, 1680);
    landing(problem, "N", 1900, 1680);
    const RouteResult result = route(t, problem);
    EXPECT_FALSE(result.metal2);
    bool crosses = false;
    for (const Shape& s : on(result, "Metal1", "N")) crosses = crosses || (s.box.x0 < 1120 && s.box.x1 > 1280);
    EXPECT_TRUE(crosses);
}

TEST(Route, SupplyStrapCoreIsNeverCrossed) {
    const Template t = tmpl();
    RouteProblem problem = frame("CORE_X1");
    problem.fixed.push_back({"Metal1", {1120, 200, 1280, 2940}, "VDD"});
    landing(problem, "N", 500, 1680);
    landing(problem, "N", 1900, 1680);
    EXPECT_THROW(route(t, problem), RouteError);
}

// ACCESS
TEST(Route, LonePinGrowsToTwoAccessPoints) {
    const Template t = tmpl();
    RouteProblem problem = frame();
    problem.fixed.push_back({"Metal1", {870, 1180, 1130, 1340}, "A"});
    problem.stations.push_back({1000, 130});
    problem.signals = {"A"};
    const RouteResult result = route(t, problem);
    CellLayout cell;
    cell.width = problem.width;
    cell.shapes = problem.fixed;
    cell.shapes.insert(cell.shapes.end(), result.shapes.begin(), result.shapes.end());
    EXPECT_EQ(access_points(cell, t, "A").size(), 2u);
}

TEST(Route, PinShutInIsAnErrorNamingCellAndPin) {
    const Template t = tmpl();
    RouteProblem problem = frame("SHUT_X1");
    problem.fixed.push_back({"Metal1", {870, 1180, 1130, 1340}, "A"});
    problem.stations.push_back({1000, 130});
    problem.fixed.push_back({"Metal1", {500, 200, 660, 2740}, "W1"});
    problem.fixed.push_back({"Metal1", {1340, 200, 1500, 2740}, "W2"});
    problem.signals = {"A"};
    try {
        route(t, problem);
        FAIL() << "a pin without room for access points was accepted";
    } catch (const RouteError& error) {
        EXPECT_EQ(std::string(error.what()), "SHUT_X1: pin A has 0 access points, fewer than 2") << error.what();
    }
}

TEST(Route, PinWithoutMetalIsAnError) {
    const Template t = tmpl();
    RouteProblem problem = frame();
    problem.signals = {"A"};
    EXPECT_THROW(route(t, problem), RouteError);
}

// KEEPING THE BEST PLACEMENT
TEST(KeepBest, WorstPinDecidesFirst) {
    const AccessScore low{2, 9, 0, 0}, high{3, 6, 0, 0};
    EXPECT_EQ(keep_best({low, high}), 1u);
    EXPECT_EQ(keep_best({high, low}), 0u);
}

TEST(KeepBest, TotalDecidesOnEqualWorstPinsAndMetal2) {
    const AccessScore fewer{2, 5, 0, 0}, more{2, 7, 0, 0};
    EXPECT_EQ(keep_best({fewer, more}), 1u);
    EXPECT_EQ(keep_best({more, fewer}), 0u);
}

TEST(KeepBest, LessMetal2ThenLessWiringDecideOnEqualCounts) {
    const AccessScore metal2{2, 6, 3, 100}, plain{2, 6, 0, 900};
    EXPECT_EQ(keep_best({metal2, plain}), 1u);
    EXPECT_EQ(keep_best({plain, metal2}), 0u);

    // Metal2 comes before the total, because Metal1 alone is preferred wherever it routes
    const AccessScore wide{2, 8, 1, 100}, narrow{2, 6, 0, 900};
    EXPECT_EQ(keep_best({wide, narrow}), 1u);
    EXPECT_EQ(keep_best({narrow, wide}), 0u);
    const AccessScore longer{2, 6, 0, 900}, shorter{2, 6, 0, 100};
    EXPECT_EQ(keep_best({longer, shorter}), 1u);
    EXPECT_EQ(keep_best({shorter, longer}), 0u);
}

TEST(KeepBest, FirstOfEqualsAndNoneIsAnError) {
    const AccessScore a{2, 6, 0, 100};
    EXPECT_EQ(keep_best({a, a, a}), 0u);
    EXPECT_THROW(keep_best({}), std::invalid_argument);
}

// LIMITS OF THE GRID
TEST(Route, ForeignMetalAtM1bIsPassedAndJustInsideIsAvoided) {
    const Template t = tmpl();
    auto tracks = [&](Coord bottom) {
        RouteProblem problem = frame();
        problem.fixed.push_back({"Metal1", {700, bottom, 1700, bottom + 200}, "F"});
        landing(problem, "N", 500, 840);
        landing(problem, "N", 1900, 840);
        std::set<Coord> used;
        for (const Shape& s : on(route(t, problem), "Metal1", "N")) used.insert(s.box.y0);
        return used;
    };
    // the wire on track 2 reaches up to 945
    EXPECT_EQ(tracks(945 + 180), std::set<Coord>({840 - 105}));
    const std::set<Coord> detour = tracks(945 + 175);
    EXPECT_TRUE(detour.count(420 - 105)) << "the wire stays on track 2";
}

TEST(Route, SideKeepOutHoldsAtTheLimit) {
    const Template t = tmpl();
    auto join = [&](Coord x) {
        RouteProblem problem = frame("SIDE_X1");
        problem.fixed.push_back({"Metal1", {x - 60, 780, x + 60, 900}, "N"});
        problem.stations.push_back({x, 60});
        landing(problem, "N", 1900, 840);
        return route(t, problem);
    };
    // the node of that station reaches 60 past it
    EXPECT_NO_THROW(join(90 + 60));
    EXPECT_THROW(join(85 + 60), RouteError);
}

// ACCESS DURING ROUTING
namespace {

// Pin A sits in a cup of net W open only upwards, on the Metal2 track at 1200. Net N runs along track 4
// over the cup, so A reaches a second crossing only when N moves up a track.
RouteProblem cup(bool fixed_n) {
    RouteProblem problem = frame("CUP_X1");
    problem.fixed.push_back({"Metal1", {1055, 1155, 1345, 1365}, "A"});
    problem.fixed.push_back({"Metal1", {700, 310, 860, 1390}, "W"});
    problem.fixed.push_back({"Metal1", {1540, 310, 1700, 1390}, "W"});
    problem.fixed.push_back({"Metal1", {700, 310, 1700, 975}, "W"});
    if (fixed_n) {
        problem.fixed.push_back({"Metal1", {240 - 145, 1575, 2160 + 145, 1785}, "N"});
    } else {
        problem.fixed.push_back({"Metal1", {240 - 145, 1575, 240 + 145, 1785}, "N"});
        problem.fixed.push_back({"Metal1", {2160 - 145, 1575, 2160 + 145, 1785}, "N"});
    }
    problem.signals = {"A", "N"};
    return problem;
}

size_t access_of(const Template& t, const RouteProblem& problem, const RouteResult& result, const std::string& net) {
    CellLayout cell;
    cell.width = problem.width;
    cell.shapes = problem.fixed;
    cell.shapes.insert(cell.shapes.end(), result.shapes.begin(), result.shapes.end());
    return access_points(cell, t, net).size();
}

}  // namespace

TEST(RouteAccess, PinReachesItsCountByMovingAnotherNet) {
    const Template t = tmpl();
    const RouteProblem problem = cup(false);
    const RouteResult result = route(t, problem);
    EXPECT_EQ(access_of(t, problem, result, "A"), 2u);
    EXPECT_GE(access_of(t, problem, result, "N"), 2u);
    for (const Shape& s : on(result, "Metal1", "N"))
        EXPECT_FALSE(s.box.x0 < 1200 && s.box.x1 > 1200 && s.box.y0 == 1575) << "net N still runs over the cup";
}

TEST(RouteAccess, OneRerouteIsEnoughForTheCup) {
    Template t = tmpl();
    t.router.access_reroutes = 1;
    const RouteProblem problem = cup(false);
    EXPECT_EQ(access_of(t, problem, route(t, problem), "A"), 2u);
}

TEST(RouteAccess, PinBehindFixedMetalOfAnotherNetIsAnError) {
    const Template t = tmpl();
    try {
        route(t, cup(true));
        FAIL() << "a pin shut in by fixed metal was routed";
    } catch (const RouteError& error) {
        EXPECT_EQ(std::string(error.what()), "CUP_X1: pin A has 1 access points, fewer than 2") << error.what();
    }
}

TEST(RouteAccess, StepNeedsAGainAndKeepsOtherPinsAtTheirCountOrTheLeast) {
    EXPECT_TRUE(access_step_kept({{"A", 1}, {"B", 4}}, {{"A", 2}, {"B", 2}}, "A", 2));
    EXPECT_FALSE(access_step_kept({{"A", 1}, {"B", 4}}, {{"A", 2}, {"B", 1}}, "A", 2));
    EXPECT_FALSE(access_step_kept({{"A", 1}, {"B", 4}}, {{"A", 1}, {"B", 4}}, "A", 2));
    EXPECT_FALSE(access_step_kept({{"A", 1}, {"B", 4}}, {{"A", 0}, {"B", 4}}, "A", 2));
    EXPECT_TRUE(access_step_kept({{"A", 0}, {"B", 1}}, {{"A", 1}, {"B", 1}}, "A", 2));
    EXPECT_FALSE(access_step_kept({{"A", 0}, {"B", 1}}, {{"A", 2}, {"B", 0}}, "A", 2));
}

// One other pin falls below the least count and one does not, in both orders of their names
TEST(RouteAccess, AnyOtherPinBelowTheLeastRefusesTheStep) {
    EXPECT_FALSE(access_step_kept({{"A", 1}, {"B", 3}, {"C", 3}}, {{"A", 2}, {"B", 1}, {"C", 3}}, "A", 2));
    EXPECT_FALSE(access_step_kept({{"A", 1}, {"B", 3}, {"C", 3}}, {{"A", 2}, {"B", 3}, {"C", 1}}, "A", 2));
    EXPECT_TRUE(access_step_kept({{"A", 1}, {"B", 3}, {"C", 3}}, {{"A", 2}, {"B", 2}, {"C", 3}}, "A", 2));
    EXPECT_TRUE(access_step_kept({{"A", 1}, {"B", 3}, {"C", 3}}, {{"A", 2}, {"B", 3}, {"C", 2}}, "A", 2));
}

TEST(RouteAccess, CountsThatNameOtherPinsAreAnError) {
    EXPECT_THROW(access_step_kept({{"A", 1}, {"B", 3}}, {{"A", 2}}, "A", 2), std::invalid_argument);
    EXPECT_THROW(access_step_kept({{"A", 1}, {"B", 3}}, {{"A", 2}, {"C", 3}}, "A", 2), std::invalid_argument);
    EXPECT_THROW(access_step_kept({{"B", 3}}, {{"B", 3}}, "A", 2), std::invalid_argument);
}

// BENDS
namespace {

// Turns of a net's routed Metal1: a wire across the tracks is taller than a track wire, and the turns are
// counted from the number of separate runs along and across
int turns(const RouteResult& result, const std::string& net) {
    std::set<Coord> tracks, columns;
    for (const Shape& s : on(result, "Metal1", net)) {
        if (s.box.height() > 210) columns.insert((s.box.x0 + s.box.x1) / 2);
        else if (s.box.width() > 290) tracks.insert((s.box.y0 + s.box.y1) / 2);
    }
    return static_cast<int>(tracks.size() + columns.size()) - 1;
}

// A landing of net W on track 3 sits between N's landings, so N either climbs to track 4 at once or runs
// along track 3 first and climbs before W, one turn more for the same length
RouteProblem diagonal(bool mirrored, bool reversed) {
    RouteProblem problem = frame(mirrored ? "MIRROR_X1" : "BEND_X1");
    auto x = [&](Coord at) { return mirrored ? problem.width - at : at; };
    landing(problem, "N", x(480), 1260);
    landing(problem, "N", x(1920), 1680);
    if (reversed) std::reverse(problem.fixed.begin() + 2, problem.fixed.end());
    landing(problem, "W", x(1420), 1260);
    return problem;
}

}  // namespace

// Mirroring the cell and listing the landings the other way round change the order in which the search
// meets the paths.
TEST(Bends, EqualPathsTakeTheOneWithFewestTurns) {
    const Template t = tmpl();
    for (bool mirrored : {false, true})
        for (bool reversed : {false, true}) {
            const RouteResult result = route(t, diagonal(mirrored, reversed));
            EXPECT_EQ(turns(result, "N"), 1) << "mirrored " << mirrored << ", reversed " << reversed;
        }
}

// The track wire climbs from the strap at its contact column, 15 nm left of the Metal2 track that the
// strap's landing is centred on. The space between the wire and the landing's top corner is 90 nm wide,
// and the strap column beside it makes up M1.a.
TEST(Bridge, NarrowGapBesideTheNetsOwnMetalIsFilled) {
    const Template t = tmpl();
    RouteProblem problem = frame("FILL_X1");
    problem.fixed.push_back({"Metal1", {135, 400, 345, 660}, "N"});
    problem.stations.push_back({255, 80});
    landing(problem, "N", 800, 840);
    const RouteResult result = route(t, problem);
    bool filled = false;
    for (const Shape& s : on(result, "Metal1", "N")) filled = filled || s.box == Rect{255, 660, 345, 735};
    EXPECT_TRUE(filled);
}

// NOTCHES WITHIN A NET
namespace {

// Strap and track wire of net N, joined through a ring below them, with the wire's lower left corner dx
// right of and dy above the strap's upper right corner
std::vector<Shape> ring(Coord dx, Coord dy, const std::string& layer = "Metal1") {
    return {{layer, {0, 0, 160, 500}, "N"},
            {layer, {160 + dx, 500 + dy, 1000, 710 + dy}, "N"},
            {layer, {840, 0, 1000, 710 + dy}, "N"},
            {layer, {0, 0, 1000, 160}, "N"}};
}

bool refused(const Template& t, std::vector<Shape> shapes) {
    bool forward = false, backward = false;
    try {
        check_spacing(t, "NOTCH_X1", shapes);
    } catch (const RouteError&) {
        forward = true;
    }
    std::reverse(shapes.begin(), shapes.end());
    try {
        check_spacing(t, "NOTCH_X1", shapes);
    } catch (const RouteError&) {
        backward = true;
    }
    EXPECT_EQ(forward, backward) << "the verdict depends on the order of the shapes";
    return forward;
}

}  // namespace

TEST(Notch, DiagonalNotchWithinANetIsRefused) {
    const Template t = tmpl();
    EXPECT_TRUE(refused(t, ring(45, 70)));  // 83 nm
    try {
        check_spacing(t, "NOTCH_X1", ring(45, 70));
        FAIL() << "a notch of 83 nm was accepted";
    } catch (const RouteError& error) {
        EXPECT_EQ(std::string(error.what()),
                  "NOTCH_X1: Metal1 of net N leaves a notch closer than the layer's space rule at (160, 500)");
    }
}

TEST(Notch, FilledCornerIsAccepted) {
    const Template t = tmpl();
    std::vector<Shape> shapes = ring(45, 70);
    shapes.push_back({"Metal1", {100, 400, 300, 700}, "N"});
    EXPECT_FALSE(refused(t, shapes));
}

// 108 and 144 nm make exactly 180 nm, which is off the 5 nm grid but exact in database units
TEST(Notch, DiagonalAtM1bIsAcceptedAndOneStepCloserIsRefused) {
    const Template t = tmpl();
    EXPECT_FALSE(refused(t, ring(108, 144)));
    EXPECT_TRUE(refused(t, ring(103, 144)));
    EXPECT_TRUE(refused(t, ring(108, 139)));
}

// Corners that meet in line leave a space of no width between them, which no fill can take
TEST(Notch, CornersInLineAreRefusedUpToM1b) {
    const Template t = tmpl();
    EXPECT_TRUE(refused(t, ring(0, 83)));
    EXPECT_TRUE(refused(t, ring(0, 175)));
    EXPECT_FALSE(refused(t, ring(0, 180)));
    EXPECT_TRUE(refused(t, ring(175, 0)));
    EXPECT_FALSE(refused(t, ring(180, 0)));
}

TEST(Notch, SideBySideWithinANetIsRefusedUpToM1b) {
    const Template t = tmpl();
    EXPECT_TRUE(refused(t, ring(-100, 175)));
    EXPECT_FALSE(refused(t, ring(-100, 180)));
}

TEST(Notch, Metal2KeepsM2b) {
    const Template t = tmpl();
    EXPECT_TRUE(refused(t, ring(0, 205, "Metal2")));
    EXPECT_FALSE(refused(t, ring(0, 210, "Metal2")));
}

TEST(Notch, InsideCornerAndTouchingPiecesAreNoNotch) {
    const Template t = tmpl();
    EXPECT_FALSE(refused(t, {{"Metal1", {0, 0, 160, 1000}, "N"}, {"Metal1", {0, 0, 1000, 160}, "N"}}));
    EXPECT_FALSE(refused(t, {{"Metal1", {0, 0, 500, 210}, "N"}, {"Metal1", {500, 0, 1000, 210}, "N"}}));
}

TEST(Notch, EmptyShapeIsAnError) {
    const Template t = tmpl();
    EXPECT_TRUE(refused(t, {{"Metal1", {0, 0, 160, 1000}, "N"}, {"Metal1", {500, 0, 400, 210}, "N"}}));
}

// ROUTER KEYS
namespace {

std::string router_template(const std::string& from, const std::string& to) {
    std::ifstream in(root + "/tech/template.toml");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    const size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) text.replace(at, from.size(), to);
    const std::filesystem::path dir =
        std::filesystem::temp_directory_path() / ("pixtests_route_" + std::to_string(::getpid()));
    std::filesystem::create_directories(dir);
    const std::filesystem::path path = dir / "template.toml";
    std::ofstream(path) << text;
    return path.string();
}

}  // namespace

TEST(RouterKeys, BendCostAndReroutesMustBePositiveWholeNumbers) {
    const Template t = tmpl();
    const std::string bend = "bend_cost = " + std::to_string(t.router.bend_cost);
    const std::string reroutes = "access_reroutes = " + std::to_string(t.router.access_reroutes);
    EXPECT_EQ(load_template(router_template(bend, "bend_cost = 1")).router.bend_cost, 1);
    EXPECT_THROW(load_template(router_template(bend, "bend_cost = 0")), std::runtime_error);
    EXPECT_THROW(load_template(router_template(bend, "bend_cost = 0.5")), std::runtime_error);
    EXPECT_THROW(load_template(router_template(bend, "")), std::runtime_error);
    EXPECT_EQ(load_template(router_template(reroutes, "access_reroutes = 1")).router.access_reroutes, 1);
    EXPECT_THROW(load_template(router_template(reroutes, "access_reroutes = 0")), std::runtime_error);
    EXPECT_THROW(load_template(router_template(reroutes, "access_reroutes = \"many\"")), std::runtime_error);
    EXPECT_THROW(load_template(router_template(reroutes, "")), std::runtime_error);
}
