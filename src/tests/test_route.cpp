#include <gtest/gtest.h>

#include <algorithm>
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

TEST(KeepBest, TotalDecidesOnEqualWorstPins) {
    const AccessScore fewer{2, 5, 0, 0}, more{2, 7, 0, 0};
    EXPECT_EQ(keep_best({fewer, more}), 1u);
    EXPECT_EQ(keep_best({more, fewer}), 0u);
}

TEST(KeepBest, LessMetal2ThenLessWiringDecideOnEqualCounts) {
    const AccessScore metal2{2, 6, 3, 100}, plain{2, 6, 0, 900};
    EXPECT_EQ(keep_best({metal2, plain}), 1u);
    EXPECT_EQ(keep_best({plain, metal2}), 0u);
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
