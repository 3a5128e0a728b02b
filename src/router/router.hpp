#pragma once

#include "geometry/geometry.hpp"
#include "rules/rules.hpp"

#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace cisla {

struct RouteError : std::runtime_error {
    RouteError(const std::string& cell, const std::string& net, const std::string& reason);
    std::string net;
};

// Width, spacing and via enclosure of one routing layer, in dbu
struct WireRules {
    std::string layer;             // drawing layer, such as "Metal1.drawing"
    Coord width = 0;               // least width, which every routed wire takes
    Coord space = 0;
    Coord wide_space = 0;          // against metal wider than wide_width
    Coord wide_width = 0;
    double least_area = 0;         // dbu squared
    Coord enclosure = 0;           // around a via on every side
    Coord end_enclosure = 0;       // around a via on two opposite sides
};

struct RouterRules {
    WireRules lower;               // Metal1
    WireRules upper;               // Metal2
    std::string cut_layer;         // Via1
    Coord cut = 0;
    Coord cut_space = 0;
    Coord upper_cut = 0;           // Via2, which only the level above draws
    Coord upper_cut_enclosure = 0;
    Coord upper_cut_end = 0;

    static RouterRules from_rules(const RuleTable& rules);
};

// The layers that the router places shapes on. A landing cut marks where the level above draws its via, Via1
// under a column or Via2 on a row, and no search or spacing check looks at it.
enum RouteLayer { lower_metal = 0, upper_metal = 1, via_cut = 2, column_cut = 3, row_cut = 4 };

// A net to wire. Each terminal is a set of drawn lower-metal pieces of the net, or a place that a wire of the
// level above reaches down to: a column, where the lower metal carries a via landing, or a row, where the
// upper metal carries the landing of a via from the metal above it
struct RouteTerminal {
    std::vector<Rect> pieces;
    std::optional<Coord> column;
    std::optional<Coord> row;
};

struct RouteNet {
    std::string name;
    std::vector<RouteTerminal> terminals;
};

struct PlacedShape {
    RouteLayer layer;
    std::string net;
    Rect rect;
    int job = -1;                  // which routed net of the router placed it
};

class Router {
public:
    Router(std::string cell, RouterRules rules, Coord width, Coord height);

    void add_fixed(RouteLayer layer, const std::string& net, const Rect& rect);
    // Lower metal may use every column, upper metal only those of upper_xs
    void set_grid(std::vector<Coord> xs, std::vector<Coord> ys, std::vector<Coord> upper_xs);
    void add_net(RouteNet net);

    // Routes every net, at most passes times over. Throws RouteError naming a net that cannot be routed.
    void route(int passes);

    const std::vector<PlacedShape>& routed() const { return routed_; }

private:
    struct Node {
        int layer;
        int x;
        int y;
    };
    struct Step {
        int node;
        int from;
        bool via;
    };
    struct Search;

    int index(int layer, int x, int y) const { return (layer * static_cast<int>(ys_.size()) + y) * static_cast<int>(xs_.size()) + x; }
    Node node(int id) const;
    int next_column(int layer, int x, int step) const;
    Coord gap_needed(const WireRules& rules, const Rect& a, const Rect& b) const;
    bool inside(RouteLayer layer, const Rect& r) const;
    int conflicts(RouteLayer layer, const Rect& r, const std::string& net) const;
    bool clear(RouteLayer layer, const Rect& r, const std::string& net) const;
    Rect segment(const Node& a, const Node& b) const;
    Rect landing(RouteLayer layer, const Node& at, bool long_in_x) const;
    Rect row_landing(const Node& at, bool long_in_x) const;
    Rect column_landing(const Node& at, Coord column) const;
    Coord column_of(const RouteNet& net, int id) const;
    Rect cut_at(const Node& at) const;
    std::optional<bool> free_landing(RouteLayer layer, const Node& at, const std::string& net) const;
    std::vector<int> terminal_nodes(const RouteTerminal& terminal) const;
    bool route_net(const RouteNet& net, int job);
    std::optional<std::vector<Step>> search(const RouteNet& net, const std::vector<int>& sources, const std::vector<char>& target,
                                            const std::vector<bool>& blocked) const;
    std::vector<PlacedShape> path_shapes(const std::vector<Step>& path, const std::string& net) const;
    std::vector<PlacedShape> fills(const std::vector<PlacedShape>& added, const std::vector<Step>& path, const std::string& net,
                                   std::optional<int>& refused) const;
    void meet_least_areas();
    void bin_fixed();
    bool repair();
    Coord needed_gap(const PlacedShape& one, const PlacedShape& two) const;
    std::vector<std::pair<size_t, size_t>> crowded_pairs() const;
    void press(const PlacedShape& one, const PlacedShape& two);

    std::string cell_;
    RouterRules rules_;
    Coord width_;
    Coord height_;
    std::vector<Coord> xs_, ys_;
    std::vector<bool> upper_column_;
    std::vector<RouteNet> nets_;
    std::vector<PlacedShape> fixed_;
    std::vector<std::vector<size_t>> fixed_bins_;
    std::vector<PlacedShape> routed_;
    std::vector<long long> history_;
    long long present_ = 0;
    bool walls_ = false;
};

}  // namespace cisla
