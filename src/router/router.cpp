#include "router/router.hpp"

#include <algorithm>
#include <deque>
#include <iomanip>
#include <sstream>
#include <limits>
#include <queue>
#include <set>
#include <tuple>
#include <unordered_map>

namespace cisla {

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

RouteError::RouteError(const std::string& cell, const std::string& net_name, const std::string& reason)
    : std::runtime_error("cell " + cell + ": net '" + net_name + "' " + reason), net(net_name) {}

RouterRules RouterRules::from_rules(const RuleTable& rules) {
    const auto area = [&](const std::string& name) { return rules.um(name) * dbu_per_um * dbu_per_um; };
    RouterRules r;
    r.lower = {"Metal1.drawing", rules.dbu("M1_a"), rules.dbu("M1_b"), rules.dbu("M1_e"), rules.dbu("M1_e_w"), area("M1_d"),
               rules.dbu("V1_c"), rules.dbu("V1_c1")};
    r.upper = {"Metal2.drawing", rules.dbu("Mn_a"), rules.dbu("Mn_b"), rules.dbu("Mn_e"), rules.dbu("Mn_e_w"), area("Mn_d"),
               rules.dbu("Mn_c"), rules.dbu("Vn_c1")};
    r.cut_layer = "Via1.drawing";
    r.cut = rules.dbu("V1_a");
    r.cut_space = rules.dbu("V1_b");
    r.upper_cut = rules.dbu("Vn_a");
    r.upper_cut_enclosure = rules.dbu("Vn_c");
    r.upper_cut_end = rules.dbu("Vn_c1");
    return r;
}

namespace {

// Costs in dbu: a wire against its layer's direction, vertical on the lower metal and horizontal on the upper,
// costs three times its length, and a via as much as half a micron
constexpr long long via_cost = 500;

// Fixed shapes are kept in columns of this width; a query looks this far beyond its own extent, more than any
// spacing
constexpr Coord bin_width = 1000;
constexpr Coord bin_reach = 1000;

// A search looks this far beyond the columns of its sources and targets
constexpr Coord search_margin = 3000;
constexpr long long against_cost = 3;

// A column off the grid is reached from grid nodes this close, by a short bridge to the landing under it
constexpr Coord column_reach = 130;
constexpr int retries = 16;
// Crossing another net's metal first costs as much as a micron of wire, half as much again each pass, and at
// most twenty microns, so that the history of crowded nodes can still steer a net out of a deadlock
constexpr long long contested_cost = 2000;
constexpr long long first_crossing_cost = 1000;
constexpr long long most_crossing_cost = 20000;

// Chebyshev gap, zero when the rectangles touch or overlap; it never exceeds the true distance
Coord gap(const Rect& a, const Rect& b) {
    const Coord dx = std::max({Coord(0), gtl::xl(b) - gtl::xh(a), gtl::xl(a) - gtl::xh(b)});
    const Coord dy = std::max({Coord(0), gtl::yl(b) - gtl::yh(a), gtl::yl(a) - gtl::yh(b)});
    return std::max(dx, dy);
}

bool touches(const Rect& a, const Rect& b) {
    return gtl::xl(a) <= gtl::xh(b) && gtl::xl(b) <= gtl::xh(a) && gtl::yl(a) <= gtl::yh(b) && gtl::yl(b) <= gtl::yh(a);
}

Rect centred(Coord x, Coord y, Coord half_x, Coord half_y) {
    return make_rect(x - half_x, y - half_y, x + half_x, y + half_y);
}

}  // namespace

Router::Router(std::string cell, RouterRules rules, Coord width, Coord height)
    : cell_(std::move(cell)), rules_(std::move(rules)), width_(width), height_(height) {}

void Router::add_fixed(RouteLayer layer, const std::string& net, const Rect& rect) {
    fixed_.push_back({layer, net, rect});
}

void Router::set_grid(std::vector<Coord> xs, std::vector<Coord> ys, std::vector<Coord> upper_xs) {
    xs.insert(xs.end(), upper_xs.begin(), upper_xs.end());
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    xs_ = std::move(xs);
    ys_ = std::move(ys);
    upper_column_.assign(xs_.size(), false);
    for (size_t k = 0; k < xs_.size(); ++k) {
        upper_column_[k] = std::find(upper_xs.begin(), upper_xs.end(), xs_[k]) != upper_xs.end();
    }
}

// The neighbour along x on a layer: the next column, or on the upper metal the next column it may use
int Router::next_column(int layer, int x, int step) const {
    for (int k = x + step; k >= 0 && k < static_cast<int>(xs_.size()); k += step) {
        if (layer == lower_metal || upper_column_[k]) return k;
    }
    return -1;
}

void Router::add_net(RouteNet net) { nets_.push_back(std::move(net)); }

Router::Node Router::node(int id) const {
    const int columns = static_cast<int>(xs_.size());
    const int rows = static_cast<int>(ys_.size());
    return {id / (columns * rows), id % columns, (id / columns) % rows};
}

// SPACING
Coord Router::gap_needed(const WireRules& rules, const Rect& a, const Rect& b) const {
    const auto wide = [&](const Rect& r) { return std::min(width_of(r), height_of(r)) > rules.wide_width; };
    return wide(a) || wide(b) ? rules.wide_space : rules.space;
}

// Metal keeps half its spacing from every side of the cell, so that any neighbour in any flip is clear
bool Router::inside(RouteLayer layer, const Rect& r) const {
    if (layer == via_cut) return true;
    const Coord margin = (layer == lower_metal ? rules_.lower.space : rules_.upper.space) / 2;
    if (gtl::xl(r) < margin || gtl::xh(r) > width_ - margin) return false;
    if (layer == upper_metal && (gtl::yl(r) < margin || gtl::yh(r) > height_ - margin)) return false;
    return true;
}

// Metal of the same net never blocks: a gap that the path leaves in its own net is filled afterwards. Fixed
// metal of another net blocks outright, and each routed shape of another net in the way counts once.
int Router::conflicts(RouteLayer layer, const Rect& r, const std::string& net) const {
    if (!inside(layer, r)) return -1;
    const auto near = [&](const PlacedShape& shape) {
        if (layer == via_cut) return gap(r, shape.rect) < rules_.cut_space;
        if (shape.net == net) return false;
        const WireRules& wire = layer == lower_metal ? rules_.lower : rules_.upper;
        return gap(r, shape.rect) < gap_needed(wire, r, shape.rect);
    };

    // Fixed shapes by columns of the bin width, so that a step looks only at those nearby
    const int first = std::max(0, static_cast<int>((gtl::xl(r) - bin_reach) / bin_width));
    const int last = std::min(static_cast<int>(fixed_bins_.size()) - 1, static_cast<int>((gtl::xh(r) + bin_reach) / bin_width));
    for (int bin = first; bin <= last; ++bin) {
        for (size_t k : fixed_bins_[bin]) {
            const PlacedShape& shape = fixed_[k];
            if (shape.layer == layer && near(shape)) return -1;
        }
    }

    int found = 0;
    for (const auto& shape : routed_) {
        if (shape.layer != layer || !near(shape)) continue;
        if (shape.net == net || walls_) return -1;
        ++found;
    }
    return found;
}

void Router::bin_fixed() {
    fixed_bins_.assign(static_cast<size_t>(width_ / bin_width) + 1, {});
    for (size_t k = 0; k < fixed_.size(); ++k) {
        const int first = std::max(0, static_cast<int>(gtl::xl(fixed_[k].rect) / bin_width));
        const int last = std::min(static_cast<int>(fixed_bins_.size()) - 1, static_cast<int>(gtl::xh(fixed_[k].rect) / bin_width));
        for (int bin = first; bin <= last; ++bin) fixed_bins_[bin].push_back(k);
    }
}

bool Router::clear(RouteLayer layer, const Rect& r, const std::string& net) const {
    return conflicts(layer, r, net) == 0;
}

// SHAPES OF A PATH
Rect Router::segment(const Node& a, const Node& b) const {
    const Coord half = (a.layer == lower_metal ? rules_.lower.width : rules_.upper.width) / 2;
    const Coord x1 = std::min(xs_[a.x], xs_[b.x]), x2 = std::max(xs_[a.x], xs_[b.x]);
    const Coord y1 = std::min(ys_[a.y], ys_[b.y]), y2 = std::max(ys_[a.y], ys_[b.y]);
    return make_rect(x1 - half, y1 - half, x2 + half, y2 + half);
}

// A via landing takes its end enclosure along the wire on its layer, so that it stands out of no wire side
Rect Router::landing(RouteLayer layer, const Node& at, bool long_in_x) const {
    const WireRules& wire = layer == lower_metal ? rules_.lower : rules_.upper;
    const Coord half = rules_.cut / 2;
    const Coord across = std::max(half + wire.enclosure, wire.width / 2);
    const Coord along = std::max(half + wire.end_enclosure, across);
    const Coord x = xs_[at.x], y = ys_[at.y];
    return long_in_x ? centred(x, y, along, across) : centred(x, y, across, along);
}

Rect Router::row_landing(const Node& at, bool long_in_x) const {
    const Coord half = rules_.upper_cut / 2;
    const Coord across = std::max(half + rules_.upper_cut_enclosure, rules_.upper.width / 2);
    const Coord along = std::max(half + rules_.upper_cut_end, across);
    const Coord x = xs_[at.x], y = ys_[at.y];
    return long_in_x ? centred(x, y, along, across) : centred(x, y, across, along);
}

Rect Router::column_landing(const Node& at, Coord column) const {
    const Rect under = landing(lower_metal, Node{lower_metal, at.x, at.y}, true);
    const Coord half = width_of(under) / 2;
    return make_rect(std::min(xs_[at.x] - rules_.lower.width / 2, column - half), gtl::yl(under),
                     std::max(xs_[at.x] + rules_.lower.width / 2, column + half), gtl::yh(under));
}

Rect Router::cut_at(const Node& at) const {
    return centred(xs_[at.x], ys_[at.y], rules_.cut / 2, rules_.cut / 2);
}

// The orientation of a landing that is clear, x first, if any
std::optional<bool> Router::free_landing(RouteLayer layer, const Node& at, const std::string& net) const {
    std::optional<bool> best;
    int fewest = std::numeric_limits<int>::max();
    for (bool long_in_x : {true, false}) {
        const int count = conflicts(layer, landing(layer, at, long_in_x), net);
        if (count >= 0 && count < fewest) {
            fewest = count;
            best = long_in_x;
        }
    }
    return best;
}

Coord Router::column_of(const RouteNet& net, int id) const {
    const Node n = node(id);
    for (const auto& terminal : net.terminals) {
        if (terminal.column && std::abs(xs_[n.x] - *terminal.column) <= column_reach) return *terminal.column;
    }
    return xs_[n.x];
}

std::vector<int> Router::terminal_nodes(const RouteTerminal& terminal) const {
    std::vector<int> found;
    for (int y = 0; y < static_cast<int>(ys_.size()); ++y) {
        for (int x = 0; x < static_cast<int>(xs_.size()); ++x) {
            if (terminal.row && ys_[y] == *terminal.row && upper_column_[x]) found.push_back(index(upper_metal, x, y));
            bool on = terminal.column && std::abs(xs_[x] - *terminal.column) <= column_reach;
            for (const Rect& piece : terminal.pieces) {
                on = on || gtl::contains(piece, gtl::point_data<Coord>(xs_[x], ys_[y]));
            }
            if (on) found.push_back(index(lower_metal, x, y));
        }
    }
    return found;
}

std::vector<PlacedShape> Router::path_shapes(const std::vector<Step>& path, const std::string& net) const {
    std::vector<PlacedShape> shapes;
    for (size_t k = 1; k < path.size(); ++k) {
        const Node a = node(path[k].from), b = node(path[k].node);
        if (path[k].via) {
            // Each landing lies along the wire that leaves it on its own layer
            const auto axis = [&](size_t step) -> std::optional<bool> {
                if (step < 1 || step >= path.size() || path[step].via) return std::nullopt;
                return node(path[step].from).y == node(path[step].node).y;
            };
            const auto along_a = axis(k - 1);
            const auto along_b = axis(k + 1);
            const RouteLayer layer_a = static_cast<RouteLayer>(a.layer), layer_b = static_cast<RouteLayer>(b.layer);
            shapes.push_back({via_cut, net, cut_at(a)});
            shapes.push_back({layer_a, net, landing(layer_a, a, along_a ? *along_a : free_landing(layer_a, a, net).value_or(true))});
            shapes.push_back({layer_b, net, landing(layer_b, b, along_b ? *along_b : free_landing(layer_b, b, net).value_or(true))});
        } else {
            shapes.push_back({static_cast<RouteLayer>(a.layer), net, segment(a, b)});
        }
    }

    // Collinear steps merge into one run, so that a notch shows between runs that do not touch
    std::vector<PlacedShape> runs;
    for (const auto& shape : shapes) {
        if (!runs.empty() && shape.layer != via_cut && runs.back().layer == shape.layer) {
            Rect& last = runs.back().rect;
            const bool same_row = gtl::yl(last) == gtl::yl(shape.rect) && gtl::yh(last) == gtl::yh(shape.rect);
            const bool same_column = gtl::xl(last) == gtl::xl(shape.rect) && gtl::xh(last) == gtl::xh(shape.rect);
            if ((same_row || same_column) && touches(last, shape.rect)) {
                gtl::encompass(last, shape.rect);
                continue;
            }
        }
        runs.push_back(shape);
    }
    return runs;
}

// Metal that fills each gap narrower than the spacing that the new shapes open in their net's metal. Closing
// the metal with a square of the spacing fills exactly such gaps, whether they part two pieces or cut a notch
// into one. Where a fill would crowd fixed metal of another net, the path node nearest it is returned instead.
std::vector<PlacedShape> Router::fills(const std::vector<PlacedShape>& added, const std::vector<Step>& path, const std::string& net,
                                       std::optional<int>& refused) const {
    std::vector<PlacedShape> found;
    for (RouteLayer layer : {lower_metal, upper_metal}) {
        // One nanometre short of half the spacing, so that a gap of exactly the spacing stays open
        const Coord half = (layer == lower_metal ? rules_.lower.space : rules_.upper.space) / 2 - 1;
        Region before, after;
        for (const auto* list : {&fixed_, &routed_}) {
            for (const auto& shape : *list) {
                if (shape.net == net && shape.layer == layer) before.insert(shape.rect);
            }
        }
        after = before;
        for (const auto& shape : added) {
            if (shape.layer == layer) after.insert(shape.rect);
        }
        const auto gaps = [&](const Region& metal) {
            Region closed = metal;
            closed.bloat(half, half, half, half);
            closed.shrink(half, half, half, half);
            closed -= metal;
            return closed;
        };
        Region opened = gaps(after);
        opened -= gaps(before);
        std::vector<Rect> rects;
        opened.get_rectangles(rects);
        for (const Rect& r : rects) {
            if (conflicts(layer, r, net) >= 0) {
                found.push_back({layer, net, r});
                continue;
            }
            int best = -1;
            Coord nearest = std::numeric_limits<Coord>::max();
            for (size_t k = 1; k + 1 < path.size(); ++k) {
                const Node n = node(path[k].node);
                const Coord distance = gap(make_rect(xs_[n.x], ys_[n.y], xs_[n.x], ys_[n.y]), r);
                if (distance < nearest) {
                    nearest = distance;
                    best = path[k].node;
                }
            }
            refused = best >= 0 ? best : path.back().node;
            return {};
        }
    }
    return found;
}

// SEARCH
// A search state is a node, the direction it was entered in (0 for a start or a via), whether the straight run
// into it began at a via, and that run's length in steps of 5 nm up to the longest jog. A wire turns only after
// a run of its width and spacing, and after a via or before one only after a run that also clears the landing:
// a shorter jog leaves a notch beside the wires. Keeping the run in the state keeps a longer but dearer way in
// from being lost to a cheaper one that may not turn.
// Targets are 1 for a plain node, 2 where a via from above lands on the lower metal, 3 on the upper metal.
std::optional<std::vector<Router::Step>> Router::search(const RouteNet& net, const std::vector<int>& sources,
                                                        const std::vector<char>& target, const std::vector<bool>& blocked) const {
    constexpr int directions = 5;
    constexpr Coord run_step = 5;
    const auto jogs = [&](const WireRules& wire) {
        return std::pair{wire.width + wire.space, wire.width / 2 + wire.space + rules_.cut / 2 + wire.end_enclosure};
    };
    const Coord longest = std::max(jogs(rules_.lower).second, jogs(rules_.upper).second);
    const int runs = static_cast<int>(longest / run_step) + 1;
    const int nodes = static_cast<int>(2 * xs_.size() * ys_.size());
    const int states = nodes * directions * 2 * runs;
    const auto key = [&](int id, int direction, bool from_via, Coord run) {
        return ((id * directions + direction) * 2 + (from_via ? 1 : 0)) * runs + static_cast<int>(std::min(run, longest) / run_step);
    };
    const auto node_of = [&](int state) { return state / (runs * 2 * directions); };
    const auto direction_of = [&](int state) { return state / (runs * 2) % directions; };
    const auto via_of = [&](int state) { return state / runs % 2 == 1; };
    const auto run_of = [&](int state) { return static_cast<Coord>(state % runs) * run_step; };

    (void)states;
    // Only the states a search reaches are kept
    struct Visit {
        long long cost = std::numeric_limits<long long>::max();
        int parent = -1;
        bool via = false;
    };
    std::unordered_map<int, Visit> visits;
    const auto cost_of = [&](int state) {
        const auto it = visits.find(state);
        return it == visits.end() ? std::numeric_limits<long long>::max() : it->second.cost;
    };
    const auto parent_of = [&](int state) {
        const auto it = visits.find(state);
        return it == visits.end() ? -1 : it->second.parent;
    };
    const auto via_into = [&](int state) {
        const auto it = visits.find(state);
        return it != visits.end() && it->second.via;
    };
    std::vector<Coord> target_x, target_y;
    for (int id = 0; id < nodes; ++id) {
        if (!target[id]) continue;
        target_x.push_back(xs_[node(id).x]);
        target_y.push_back(ys_[node(id).y]);
    }

    // The search keeps to the columns within a margin of its sources and targets
    Coord left = std::numeric_limits<Coord>::max(), right = std::numeric_limits<Coord>::min();
    for (Coord x : target_x) {
        left = std::min(left, x);
        right = std::max(right, x);
    }
    for (int id : sources) {
        left = std::min(left, xs_[node(id).x]);
        right = std::max(right, xs_[node(id).x]);
    }
    left -= search_margin;
    right += search_margin;

    const auto estimate = [&](int id) {
        const Node n = node(id);
        long long best = std::numeric_limits<long long>::max();
        for (size_t k = 0; k < target_x.size(); ++k) {
            best = std::min<long long>(best, std::abs(xs_[n.x] - target_x[k]) + std::abs(ys_[n.y] - target_y[k]));
        }
        return best + (n.layer == upper_metal ? via_cost : 0);
    };

    using Entry = std::tuple<long long, long long, int>;
    std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> open;
    for (int id : sources) {
        const int state = key(id, 0, false, 0);
        if (blocked[id] || cost_of(state) == 0) continue;
        visits[state] = Visit{0, -1, false};
        open.emplace(estimate(id), 0, state);
    }

    const int dx[] = {1, -1, 0, 0};
    const int dy[] = {0, 0, 1, -1};
    const int opposite[] = {0, 2, 1, 4, 3};
    int finish = -1;
    long long finish_cost = 0;
    while (!open.empty()) {
        const auto [priority, spent, state] = open.top();
        open.pop();
        if (spent != cost_of(state)) continue;
        const int id = node_of(state);
        const int entered = direction_of(state);
        const bool from_via = via_of(state);
        const Coord run = run_of(state);
        const Node here = node(id);

        // A column or row terminal is reached only where the via landing of the level above is legal, and that
        // landing pays for the metal of other nets it crowds like any step; the search ends once no open state
        // can beat the best reached
        if (finish >= 0 && priority >= finish_cost) break;
        if (target[id]) {
            int crowded = 0;
            if (target[id] == 2) crowded = conflicts(lower_metal, column_landing(here, column_of(net, id)), net.name);
            if (target[id] == 3) {
                const int along_y = conflicts(upper_metal, row_landing(here, false), net.name);
                const int along_x = conflicts(upper_metal, row_landing(here, true), net.name);
                crowded = along_y < 0 ? along_x : along_x < 0 ? along_y : std::min(along_x, along_y);
            }
            if (crowded >= 0 && (finish < 0 || spent + present_ * crowded < finish_cost)) {
                finish = state;
                finish_cost = spent + present_ * crowded;
            }
            if (crowded == 0) break;
        }

        const auto relax = [&](int next, long long step, bool via) {
            const int next_id = node_of(next);
            if (blocked[next_id] || xs_[node(next_id).x] < left || xs_[node(next_id).x] > right) return;
            const long long total = spent + step;
            if (total < cost_of(next)) {
                visits[next] = Visit{total, state, via};
                open.emplace(total + estimate(node_of(next)), total, next);
            }
        };

        // A run from the start of the path counts as one from a turn, since the start may sit on a crossing wire
        const RouteLayer layer = static_cast<RouteLayer>(here.layer);
        const auto [turn_jog, via_jog] = jogs(layer == lower_metal ? rules_.lower : rules_.upper);

        // Along the layer
        for (int k = 0; k < 4; ++k) {
            const int direction = k + 1;
            const bool straight = entered == 0 || direction == entered;
            if (!straight) {
                if (direction == opposite[entered]) continue;
                if (run < (from_via ? via_jog : turn_jog)) continue;
            }
            const int x = dx[k] ? next_column(here.layer, here.x, dx[k]) : here.x;
            const int y = here.y + dy[k];
            if (x < 0 || y < 0 || y >= static_cast<int>(ys_.size())) continue;
            const Node there{here.layer, x, y};
            const int crossed = conflicts(layer, segment(here, there), net.name);
            if (crossed < 0) continue;
            const int landed = via_into(state) ? conflicts(layer, landing(layer, here, dy[k] == 0), net.name) : 0;
            if (landed < 0) continue;
            const Coord length = std::abs(xs_[x] - xs_[here.x]) + std::abs(ys_[y] - ys_[here.y]);
            const bool preferred = (layer == lower_metal) == (dy[k] == 0);
            const int next_id = index(here.layer, x, y);
            const int next = straight ? key(next_id, direction, from_via, run + length) : key(next_id, direction, false, length);
            relax(next, (preferred ? length : against_cost * length) + history_[next_id] + present_ * (crossed + landed), false);
        }

        // Through the via, its landing on this layer along the wire that came in
        if (via_into(state)) continue;
        if (entered != 0 && !from_via && run < via_jog) continue;
        if (!upper_column_[here.x]) continue;
        const Node other{1 - here.layer, here.x, here.y};
        const RouteLayer other_layer = static_cast<RouteLayer>(other.layer);
        const auto leaving_in_x = entered == 0 ? free_landing(layer, here, net.name) : std::optional<bool>(entered <= 2);
        const auto entering_in_x = free_landing(other_layer, other, net.name);
        if (leaving_in_x && entering_in_x) {
            const int left = conflicts(layer, landing(layer, here, *leaving_in_x), net.name);
            const int cut = conflicts(via_cut, cut_at(here), net.name);
            const int entered_count = conflicts(other_layer, landing(other_layer, other, *entering_in_x), net.name);
            if (left >= 0 && cut >= 0 && entered_count >= 0) {
                const int next_id = index(other.layer, other.x, other.y);
                relax(key(next_id, 0, true, 0), via_cost + history_[next_id] + present_ * (left + cut + entered_count), true);
            }
        }
    }
    if (finish < 0) return std::nullopt;
    std::vector<Step> path;
    for (int at = finish; at >= 0; at = parent_of(at)) {
        path.push_back({node_of(at), parent_of(at) < 0 ? -1 : node_of(parent_of(at)), via_into(at)});
    }
    std::reverse(path.begin(), path.end());
    return path;
}

bool Router::route_net(const RouteNet& net, int job) {
    const int count = static_cast<int>(2 * xs_.size() * ys_.size());
    std::vector<std::vector<int>> terminals;
    for (const auto& terminal : net.terminals) {
        terminals.push_back(terminal_nodes(terminal));
        if (terminals.back().empty()) throw RouteError(cell_, net.name, "has a terminal on no grid node");
    }

    std::vector<bool> connected(terminals.size(), false);
    connected[0] = true;
    std::vector<int> sources = terminals[0];
    std::vector<bool> blocked(count, false);

    for (size_t joined = 1; joined < terminals.size(); ++joined) {
        std::vector<char> target(count, 0);
        for (size_t t = 0; t < terminals.size(); ++t) {
            if (connected[t]) continue;
            const char kind = net.terminals[t].column ? 2 : net.terminals[t].row ? 3 : 1;
            for (int id : terminals[t]) target[id] = std::max(target[id], kind);
        }

        std::optional<std::vector<Step>> path;
        std::vector<PlacedShape> added;
        size_t reached = 0;
        for (int attempt = 0;; ++attempt) {
            path = search(net, sources, target, blocked);
            if (!path) return false;
            added = path_shapes(*path, net.name);

            // The terminal reached, and the landing that a column or row needs there
            const int end = path->back().node;
            for (size_t t = 0; t < terminals.size(); ++t) {
                if (!connected[t] && std::find(terminals[t].begin(), terminals[t].end(), end) != terminals[t].end()) {
                    reached = t;
                    break;
                }
            }
            const Node at = node(end);
            const bool vertical = path->size() > 1 && !path->back().via && node(path->back().from).x == at.x;
            if (net.terminals[reached].column) {
                const Coord column = *net.terminals[reached].column;
                added.push_back({lower_metal, net.name, column_landing(at, column)});
                added.push_back({column_cut, net.name, centred(column, ys_[at.y], rules_.cut / 2, rules_.cut / 2)});
            }
            if (net.terminals[reached].row) {
                const bool long_in_x = clear(upper_metal, row_landing(at, !vertical), net.name) ? !vertical : vertical;
                added.push_back({upper_metal, net.name, row_landing(at, long_in_x)});
                added.push_back({row_cut, net.name, centred(xs_[at.x], ys_[at.y], rules_.upper_cut / 2, rules_.upper_cut / 2)});
            }

            std::optional<int> refused;
            const auto filled = fills(added, *path, net.name, refused);
            if (!refused) {
                added.insert(added.end(), filled.begin(), filled.end());
                break;
            }
            if (attempt == retries) return false;
            blocked[*refused] = true;
        }

        // A piece is one metal shape, so all its nodes join the tree; a column or row joins at its landing only
        connected[reached] = true;
        if (net.terminals[reached].column || net.terminals[reached].row) {
            sources.push_back(path->back().node);
        } else {
            sources.insert(sources.end(), terminals[reached].begin(), terminals[reached].end());
        }
        for (const auto& step : *path) sources.push_back(step.node);
        for (auto& shape : added) shape.job = job;
        routed_.insert(routed_.end(), added.begin(), added.end());
    }
    return true;
}

// LEAST AREA
// An island of routed metal under the layer's least area grows one of its routed shapes, the longest first,
// along either axis in steps of 10 nm, at both ends or at one
void Router::meet_least_areas() {
    constexpr Coord step = 10;
    constexpr int steps = 100;
    for (const auto& net : nets_) {
        for (RouteLayer layer : {lower_metal, upper_metal}) {
            const WireRules& wire = layer == lower_metal ? rules_.lower : rules_.upper;
            Region all;
            for (const auto* list : {&fixed_, &routed_}) {
                for (const auto& shape : *list) {
                    if (shape.net == net.name && shape.layer == layer) all.insert(shape.rect);
                }
            }
            std::vector<gtl::polygon_90_with_holes_data<Coord>> islands;
            all.get(islands);
            for (const auto& island : islands) {
                Region shape;
                shape.insert(island);
                if (static_cast<double>(gtl::area(shape)) >= wire.least_area) continue;

                std::vector<PlacedShape*> candidates;
                for (auto& placed : routed_) {
                    Region overlap = shape;
                    overlap &= placed.rect;
                    if (placed.net == net.name && placed.layer == layer && !overlap.empty()) candidates.push_back(&placed);
                }
                std::stable_sort(candidates.begin(), candidates.end(), [](const PlacedShape* a, const PlacedShape* b) {
                    return std::max(width_of(a->rect), height_of(a->rect)) > std::max(width_of(b->rect), height_of(b->rect));
                });
                if (candidates.empty()) throw RouteError(cell_, net.name, "has a drawn island under the least area of " + wire.layer);

                bool done = false;
                for (PlacedShape* candidate : candidates) {
                    const Rect start = candidate->rect;
                    const bool long_in_x = width_of(start) > height_of(start);
                    for (bool along_x : {long_in_x, !long_in_x}) {
                        for (int ends = 0; ends < 3 && !done; ++ends) {
                            for (int k = 1; k <= steps; ++k) {
                                const Coord low = ends == 2 ? 0 : k * step;
                                const Coord high = ends == 1 ? 0 : k * step;
                                const Rect grown = along_x ? make_rect(gtl::xl(start) - low, gtl::yl(start), gtl::xh(start) + high, gtl::yh(start))
                                                           : make_rect(gtl::xl(start), gtl::yl(start) - low, gtl::xh(start), gtl::yh(start) + high);
                                if (!clear(layer, grown, net.name)) break;
                                Region larger = shape;
                                larger.insert(grown);
                                if (static_cast<double>(gtl::area(larger)) >= wire.least_area) {
                                    candidate->rect = grown;
                                    done = true;
                                    break;
                                }
                            }
                        }
                        if (done) break;
                    }
                    if (done) break;
                }
                if (!done) throw RouteError(cell_, net.name, "cannot grow an island to the least area of " + wire.layer);
            }
        }
    }
}

// Negotiated congestion: the first pass routes every net, and each later pass rips up each net that crossed
// another and routes it again against the metal of all the others, letting it cross another net's metal at a
// price that grows each pass, and makes the grid nodes at each crossing dearer for good, until no net crosses
// another or the passes run out
void Router::route(int passes) {
    if (xs_.empty() || ys_.empty()) throw RouteError(cell_, nets_.empty() ? "" : nets_.front().name, "has no grid to route on");
    history_.assign(2 * xs_.size() * ys_.size(), 0);
    bin_fixed();
    present_ = first_crossing_cost;
    std::vector<size_t> order(nets_.size());
    for (size_t k = 0; k < order.size(); ++k) order[k] = k;
    routed_.clear();
    std::string crossed, where;
    std::set<std::string> crossing;

    for (int pass = 0; pass < passes; ++pass) {
        for (size_t k : order) {
            const int job = static_cast<int>(k);
            if (pass > 0 && !crossing.count(nets_[k].name)) continue;
            std::vector<PlacedShape> kept;
            for (const auto& shape : routed_) {
                if (shape.job != job) kept.push_back(shape);
            }
            routed_ = std::move(kept);
            if (!route_net(nets_[k], job)) throw RouteError(cell_, nets_[k].name, "cannot be routed");
        }

        const auto pairs = crowded_pairs();
        if (pairs.empty() || repair()) {
            meet_least_areas();
            return;
        }
        crossing.clear();
        for (const auto& [a, b] : pairs) {
            press(routed_[a], routed_[b]);
            crossing.insert(routed_[a].net);
            crossing.insert(routed_[b].net);
        }
        const PlacedShape& one = routed_[pairs.front().first];
        const PlacedShape& two = routed_[pairs.front().second];
        crossed = one.net;
        const Coord x = (std::max(gtl::xl(one.rect), gtl::xl(two.rect)) + std::min(gtl::xh(one.rect), gtl::xh(two.rect))) / 2;
        const Coord y = (std::max(gtl::yl(one.rect), gtl::yl(two.rect)) + std::min(gtl::yh(one.rect), gtl::yh(two.rect))) / 2;
        std::ostringstream place;
        place << std::fixed << std::setprecision(3) << "'" << two.net << "' near (" << to_um(x) << ", " << to_um(y) << ") um on "
              << (one.layer == via_cut ? rules_.cut_layer : one.layer == lower_metal ? rules_.lower.layer : rules_.upper.layer);
        where = place.str();

        // Crossing nets go first in the next pass, each group in its given order
        std::stable_partition(order.begin(), order.end(), [&](size_t k) { return crossing.count(nets_[k].name) > 0; });
        present_ = std::min(present_ * 3 / 2, most_crossing_cost);
    }
    throw RouteError(cell_, crossed, "still crowds net " + where + " after " + std::to_string(passes) + " passes");
}

Coord Router::needed_gap(const PlacedShape& one, const PlacedShape& two) const {
    if (one.layer == via_cut) return rules_.cut_space;
    return gap_needed(one.layer == lower_metal ? rules_.lower : rules_.upper, one.rect, two.rect);
}

// Routed shapes of different nets that crowd each other, by their places in the routed list
std::vector<std::pair<size_t, size_t>> Router::crowded_pairs() const {
    std::vector<std::pair<size_t, size_t>> found;
    for (size_t a = 0; a < routed_.size(); ++a) {
        for (size_t b = a + 1; b < routed_.size(); ++b) {
            const PlacedShape& one = routed_[a];
            const PlacedShape& two = routed_[b];
            if (one.layer == two.layer && one.layer != column_cut && one.layer != row_cut && one.net != two.net &&
                gap(one.rect, two.rect) < needed_gap(one, two)) {
                found.emplace_back(a, b);
            }
        }
    }
    return found;
}

// Two crossing nets are ripped up together and routed again, in either order, with every other net's metal
// as a wall. The repair holds only if then no net crosses another.
bool Router::repair() {
    const std::vector<PlacedShape> before = routed_;
    std::set<std::pair<int, int>> jobs;
    for (const auto& [a, b] : crowded_pairs()) jobs.emplace(std::min(routed_[a].job, routed_[b].job), std::max(routed_[a].job, routed_[b].job));

    walls_ = true;
    for (const auto& [a, b] : jobs) {
        std::vector<PlacedShape> others, pair;
        for (const auto& shape : routed_) (shape.job == a || shape.job == b ? pair : others).push_back(shape);
        bool done = false;
        for (const auto& [first, second] : {std::pair{a, b}, std::pair{b, a}}) {
            routed_ = others;
            if (route_net(nets_[first], first) && route_net(nets_[second], second)) {
                done = true;
                break;
            }
        }
        if (!done) {
            routed_ = others;
            routed_.insert(routed_.end(), pair.begin(), pair.end());
        }
    }
    walls_ = false;

    if (crowded_pairs().empty()) return true;
    routed_ = before;
    return false;
}

// Grid nodes where two shapes crowd each other cost more in later searches, on the layer of the shapes and,
// for cuts, on both metals, so that nets spread out
void Router::press(const PlacedShape& one, const PlacedShape& two) {
    const Coord needed = needed_gap(one, two);
    Rect crowded = one.rect;
    gtl::bloat(crowded, needed);
    Rect other = two.rect;
    gtl::bloat(other, needed);
    if (!gtl::intersect(crowded, other)) return;
    for (int y = 0; y < static_cast<int>(ys_.size()); ++y) {
        for (int x = 0; x < static_cast<int>(xs_.size()); ++x) {
            if (!gtl::contains(crowded, gtl::point_data<Coord>(xs_[x], ys_[y]))) continue;
            if (one.layer != upper_metal) history_[index(lower_metal, x, y)] += contested_cost;
            if (one.layer != lower_metal) history_[index(upper_metal, x, y)] += contested_cost;
        }
    }
}

}  // namespace cisla
