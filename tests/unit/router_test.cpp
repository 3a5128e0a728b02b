#include "router/router.hpp"
#include "rules/rules.hpp"

#include <gtest/gtest.h>

#include <tuple>

using namespace cisla;

namespace {

const RuleTable& rules() {
    static const RuleTable table = RuleTable::load(std::string(CISLA_SOURCE_DIR) + "/rules/sg13g2.rules");
    return table;
}

Rect square(double x, double y) {
    return make_rect(to_dbu(x - 0.13), to_dbu(y - 0.13), to_dbu(x + 0.13), to_dbu(y + 0.13));
}

// A wall across the middle of a 6 um cell: full height on Metal2, and on Metal1 open only between window_low
// and window_high, so that every net from left to right passes the window on Metal1
Router walled(double window_low, double window_high) {
    Router router("probe", RouterRules::from_rules(rules()), to_dbu(6.0), to_dbu(5.04));
    router.add_fixed(upper_metal, "wall", make_rect(to_dbu(2.8), 0, to_dbu(3.2), to_dbu(5.04)));
    router.add_fixed(lower_metal, "wall", make_rect(to_dbu(2.8), 0, to_dbu(3.2), to_dbu(window_low)));
    router.add_fixed(lower_metal, "wall", make_rect(to_dbu(2.8), to_dbu(window_high), to_dbu(3.2), to_dbu(5.04)));
    std::vector<Coord> xs, ys;
    for (double x = 0.5; x < 5.9; x += 0.5) xs.push_back(to_dbu(x));
    for (double y = 1.0; y < 4.1; y += 0.5) ys.push_back(to_dbu(y));
    router.set_grid(xs, ys, xs);
    return router;
}

void add_crossing_net(Router& router, const std::string& name, double y) {
    router.add_fixed(lower_metal, name, square(1.0, y));
    router.add_fixed(lower_metal, name, square(5.0, y));
    router.add_net({name, {RouteTerminal{{square(1.0, y)}, std::nullopt, std::nullopt},
                           RouteTerminal{{square(5.0, y)}, std::nullopt, std::nullopt}}});
}

std::vector<std::tuple<int, std::string, Coord, Coord, Coord, Coord>> flattened(const Router& router) {
    std::vector<std::tuple<int, std::string, Coord, Coord, Coord, Coord>> shapes;
    for (const auto& s : router.routed()) {
        shapes.emplace_back(s.layer, s.net, boost::polygon::xl(s.rect), boost::polygon::yl(s.rect), boost::polygon::xh(s.rect),
                            boost::polygon::yh(s.rect));
    }
    return shapes;
}

// The first routed net whose error the router throws, or "routed"
std::string outcome(Router& router) {
    try {
        router.route(30);
    } catch (const RouteError& e) {
        return e.net;
    }
    return "routed";
}

}  // namespace

// TRACKS THROUGH A WINDOW

TEST(Router, TwoNetsPassAWindowOfTwoTracks) {
    Router router = walled(1.65, 2.85);
    add_crossing_net(router, "A", 2.0);
    add_crossing_net(router, "B", 2.5);
    EXPECT_EQ(outcome(router), "routed");
}

TEST(Router, TwoNetsFailAWindowOneTrackShort) {
    Router router = walled(1.65, 2.35);
    add_crossing_net(router, "A", 2.0);
    add_crossing_net(router, "B", 2.5);
    const std::string failed = outcome(router);
    EXPECT_TRUE(failed == "A" || failed == "B") << failed;
}

TEST(Router, OneNetPassesAWindowOfOneTrack) {
    Router router = walled(1.65, 2.35);
    add_crossing_net(router, "A", 2.0);
    EXPECT_EQ(outcome(router), "routed");
}

// DETERMINISM AND FAILURE

TEST(Router, SameInputRoutesIdenticallyTwice) {
    Router first = walled(1.65, 2.85);
    Router second = walled(1.65, 2.85);
    for (Router* router : {&first, &second}) {
        add_crossing_net(*router, "A", 2.0);
        add_crossing_net(*router, "B", 2.5);
        router->route(30);
    }
    EXPECT_FALSE(first.routed().empty());
    EXPECT_EQ(flattened(first), flattened(second));
}

TEST(Router, NetBehindAClosedWallIsNamed) {
    Router router = walled(1.65, 1.66);
    add_crossing_net(router, "A", 2.0);
    try {
        router.route(30);
        FAIL() << "routed through a closed wall";
    } catch (const RouteError& e) {
        EXPECT_EQ(e.net, "A");
        EXPECT_NE(std::string(e.what()).find("cell probe: net 'A'"), std::string::npos) << e.what();
    }
}

TEST(Router, TerminalOffTheGridIsNamed) {
    Router router = walled(1.65, 2.85);
    router.add_net({"C", {RouteTerminal{{square(1.2, 2.2)}, std::nullopt, std::nullopt},
                          RouteTerminal{{square(5.0, 2.0)}, std::nullopt, std::nullopt}}});
    EXPECT_EQ(outcome(router), "C");
}

// LANDINGS FOR THE LEVEL ABOVE

TEST(Router, ColumnGetsALandingUnderIt) {
    Router router = walled(1.65, 2.85);
    router.add_fixed(lower_metal, "A", square(1.0, 2.0));
    router.add_net({"A", {RouteTerminal{{square(1.0, 2.0)}, std::nullopt, std::nullopt}, RouteTerminal{{}, to_dbu(2.0), std::nullopt}}});
    ASSERT_EQ(outcome(router), "routed");
    bool landed = false;
    for (const auto& s : router.routed()) {
        landed = landed || (s.layer == lower_metal && boost::polygon::xl(s.rect) <= to_dbu(2.0) - 145 && boost::polygon::xh(s.rect) >= to_dbu(2.0) + 145);
    }
    EXPECT_TRUE(landed);
}

TEST(Router, RowGetsAnUpperLandingOnIt) {
    Router router = walled(1.65, 2.85);
    router.add_fixed(lower_metal, "A", square(1.0, 2.0));
    router.add_net({"A", {RouteTerminal{{square(1.0, 2.0)}, std::nullopt, std::nullopt}, RouteTerminal{{}, std::nullopt, to_dbu(3.5)}}});
    ASSERT_EQ(outcome(router), "routed");
    bool landed = false;
    for (const auto& s : router.routed()) {
        landed = landed || (s.layer == upper_metal && boost::polygon::yl(s.rect) <= to_dbu(3.5) - 100 && boost::polygon::yh(s.rect) >= to_dbu(3.5) + 100);
    }
    EXPECT_TRUE(landed);
}
