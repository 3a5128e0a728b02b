#include "tiler/tiler.hpp"

#include "symbolic/line_reader.hpp"

#include <algorithm>
#include <set>

namespace cisla {

namespace gtl = boost::polygon;

// SOURCE
ArraySource parse_array(const std::string& text, const std::string& file) {
    ArraySource array;
    array.file = file;
    std::set<std::string> instances, line_nets, pin_names;
    int last = 0;
    read_lines(text, [&](int number, std::vector<std::string> words) {
        last = number;
        LineReader reader(file, number, std::move(words));
        const std::string keyword = reader.word("statement");

        if (keyword == "cell") {
            if (!array.name.empty()) reader.fail("second 'cell' statement");
            array.name = reader.name("cell name");
            array.name_line = number;
        } else if (keyword == "leaf") {
            LeafSource leaf;
            leaf.line = number;
            leaf.instance = reader.name("instance name");
            if (!instances.insert(leaf.instance).second) reader.fail("leaf '" + leaf.instance + "' placed twice");
            leaf.cell = reader.name("leaf cell");
            reader.expect(":");
            while (!reader.done()) {
                const std::string binding = reader.word("port=net");
                const auto equals = binding.find('=');
                const std::string port = binding.substr(0, equals);
                const std::string net = equals == std::string::npos ? "" : binding.substr(equals + 1);
                if (!is_name(port) || !is_name(net)) reader.fail("'" + binding + "' is not port=net");
                if (!leaf.nets.emplace(port, net).second) reader.fail("port '" + port + "' bound twice");
            }
            if (leaf.nets.empty()) reader.fail("a leaf binds one port or more");
            array.leaves.push_back(leaf);
        } else if (keyword == "line") {
            LineSource line;
            line.line = number;
            line.net = reader.name("net name");
            if (!line_nets.insert(line.net).second) reader.fail("net '" + line.net + "' has a line already");
            line.track = reader.whole("track");
            array.lines.push_back(line);
        } else if (keyword == "pin") {
            array.pins.push_back(read_pin(reader, pin_names));
        } else {
            reader.fail("unknown statement '" + keyword + "'");
        }
        reader.finish();
    });

    if (array.name.empty()) throw SourceError(file, last, "no 'cell' statement");
    if (array.leaves.empty()) throw SourceError(file, array.name_line, "no 'leaf' statement");
    return array;
}

ArraySource load_array(const std::string& path) {
    return parse_array(read_source(path, "array description"), path);
}

// TILING
namespace {

bool is_pin_layer(const std::string& layer) {
    return layer.size() > 4 && layer.compare(layer.size() - 4, 4, ".pin") == 0;
}

Rect moved(const Rect& r, Coord dx) {
    return make_rect(gtl::xl(r) + dx, gtl::yl(r), gtl::xh(r) + dx, gtl::yh(r));
}

class Tiler {
public:
    Tiler(const ArraySource& source, const std::map<std::string, Cell>& leaves, const RuleTable& rules, const Template& tmpl)
        : src_(source), leaves_(leaves), rules_(rules), t_(tmpl) {}

    Cell run() {
        cell_.name = src_.name;
        cell_.row = false;
        // Rows flip about x in the macro. A mirror in y would move every column to another bit.
        cell_.symmetry = "X";
        cell_.height = t_.height;
        for (const auto& pin : src_.pins) directions_[pin.net] = pin.direction;

        for (const auto& leaf : src_.leaves) place(leaf);
        check_nets();
        draw_lines();
        draw_pins();
        cell_.shapes.add(layer::boundary, make_rect(0, 0, cell_.width, cell_.height));
        return std::move(cell_);
    }

private:
    [[noreturn]] void fail(int line, const std::string& message) const {
        throw SourceError(src_.file, line, message);
    }

    Coord rule(const std::string& name, int line) const {
        return rule_at(rules_, name, src_.file, line);
    }

    bool is_port(const std::string& net) const {
        return directions_.count(net) || net == "VDD" || net == "VSS";
    }

    // LEAVES
    void place(const LeafSource& leaf) {
        auto found = leaves_.find(leaf.cell);
        if (found == leaves_.end()) fail(leaf.line, "no leaf cell '" + leaf.cell + "'");
        const Cell& cell = found->second;
        if (cell.height != t_.height) fail(leaf.line, "leaf '" + leaf.cell + "' is not of the template's height");
        const Coord dx = cell_.width;

        std::set<std::string> ports;
        for (const auto& pin : cell.pins) ports.insert(pin.name);
        for (const auto& [port, net] : leaf.nets) {
            if (!ports.count(port)) fail(leaf.line, "leaf cell '" + leaf.cell + "' has no port '" + port + "'");
        }
        for (const auto& port : ports) {
            if (!leaf.nets.count(port)) fail(leaf.line, "port '" + port + "' of leaf '" + leaf.instance + "' is bound to no net");
        }

        // Drawn shapes, pins and boundaries aside
        for (const auto& name : cell.shapes.layers()) {
            if (name == layer::boundary || is_pin_layer(name)) continue;
            std::vector<Rect> rects;
            cell.shapes.on(name).get_rectangles(rects);
            for (const auto& r : rects) cell_.shapes.add(name, moved(r, dx));
        }

        // Vias of the level above on the leaf's landings
        std::set<std::string> reached;
        for (const auto& landing : cell.landings) {
            const std::string& net = leaf.nets.at(landing.net);
            const Rect cut = moved(landing.cut, dx);
            cell_.shapes.add(landing.layer, cut);
            reached.insert(landing.net);
            if (landing.layer == layer::via1) {
                if (!column_leaves_.emplace(net, leaf.line).second) fail(leaf.line, "column net '" + net + "' is reached in two leaves");
                const Coord x = (gtl::xl(cut) + gtl::xh(cut)) / 2;
                const Coord half = rule("Mn_a", leaf.line) / 2;
                const Rect column = make_rect(x - half, 0, x + half, t_.height);
                cell_.shapes.add(layer::metal2, column);
                if (is_port(net)) {
                    pin_shapes_[{net, "Metal2"}].push_back(column);
                    cell_.labels.push_back({layer::metal2_text, x, t_.height / 2, net});
                }
            } else {
                landed_lines_.insert(net);
                line_landings_[net].push_back({leaf.line, (gtl::yl(cut) + gtl::yh(cut)) / 2});
            }
        }

        // A signal that the row reaches through a landing has its pin on the column or line there, not on the
        // leaf's own metal. The rails keep theirs.
        const auto pinned_above = [&](const std::string& port) { return reached.count(port) && directions_.count(leaf.nets.at(port)); };
        for (const auto& pin : cell.pins) {
            const std::string& net = leaf.nets.at(pin.name);
            if (pinned_above(pin.name) || !is_port(net)) continue;
            auto& shapes = pin_shapes_[{net, pin.layer}];
            for (const auto& r : pin.shapes) shapes.push_back(moved(r, dx));
        }
        for (const auto& label : cell.labels) {
            const auto bound = leaf.nets.find(label.text);
            if (bound == leaf.nets.end() || pinned_above(label.text) || !is_port(bound->second)) continue;
            cell_.labels.push_back({label.layer, label.x + dx, label.y, bound->second});
        }
        for (const auto& [port, net] : leaf.nets) net_leaves_[net].push_back(leaf.line);
        cell_.width += cell.width;
    }

    // A net of one leaf alone would float, unless it is a pin or a supply
    void check_nets() const {
        for (const auto& [net, lines] : net_leaves_) {
            if (lines.size() == 1 && !is_port(net)) fail(lines.front(), "net '" + net + "' reaches no other leaf and no pin");
        }
    }

    // ROW LINES
    void draw_lines() {
        const int line0 = src_.name_line;
        const Coord width = rule("Mn_a", line0);
        const Coord margin = rule("Mn_b", line0) / 2;
        std::set<std::string> drawn;
        std::set<int> tracks;
        for (const auto& line : src_.lines) {
            if (!landed_lines_.count(line.net)) fail(line.line, "no leaf lands on the line of net '" + line.net + "'");
            if (!tracks.insert(line.track).second) fail(line.line, "track " + std::to_string(line.track) + " holds a line already");
            const Coord y = line.track * t_.track_pitch;
            if (y - width / 2 < margin || y + width / 2 > t_.height - margin) fail(line.line, "track " + std::to_string(line.track) + " lies outside the row");
            for (const auto& [leaf_line, landing_y] : line_landings_.at(line.net)) {
                if (landing_y != y) fail(leaf_line, "the leaf lands net '" + line.net + "' off its line at track " + std::to_string(line.track));
            }
            const Rect r = make_rect(margin, y - width / 2, cell_.width - margin, y + width / 2);
            cell_.shapes.add(layer::metal3, r);
            drawn.insert(line.net);
            if (directions_.count(line.net)) {
                pin_shapes_[{line.net, "Metal3"}].push_back(r);
                cell_.labels.push_back({layer::metal3_text, cell_.width / 2, y, line.net});
            }
        }
        for (const auto& net : landed_lines_) {
            if (!drawn.count(net)) fail(line_landings_.at(net).front().first, "net '" + net + "' lands on no line of the array");
        }
    }

    // PINS
    // In the order of the source, then the rails
    void draw_pins() {
        std::vector<std::pair<std::string, std::string>> order;
        for (const auto& pin : src_.pins) order.emplace_back(pin.net, pin.direction == "input" ? "INPUT" : pin.direction == "output" ? "OUTPUT" : "INOUT");
        order.emplace_back("VDD", "INOUT");
        order.emplace_back("VSS", "INOUT");
        for (const auto& [net, direction] : order) {
            bool any = false;
            for (const auto& [key, rects] : pin_shapes_) {
                if (key.first != net) continue;
                Region merged;
                for (const auto& r : rects) merged.insert(r);
                std::vector<Rect> pieces;
                merged.get_rectangles(pieces);
                const std::string use = net == "VDD" ? "POWER" : net == "VSS" ? "GROUND" : "SIGNAL";
                cell_.pins.push_back({net, direction, use, key.second, pieces});
                cell_.shapes.add(key.second + ".pin", merged);
                any = true;
            }
            if (!any) fail(src_.name_line, "pin '" + net + "' reaches no leaf metal");
        }
    }

    const ArraySource& src_;
    const std::map<std::string, Cell>& leaves_;
    const RuleTable& rules_;
    const Template& t_;
    Cell cell_;
    std::map<std::string, std::string> directions_;
    std::map<std::pair<std::string, std::string>, std::vector<Rect>> pin_shapes_;
    std::set<std::string> landed_lines_;
    std::map<std::string, std::vector<std::pair<int, Coord>>> line_landings_;
    std::map<std::string, int> column_leaves_;
    std::map<std::string, std::vector<int>> net_leaves_;
};

}  // namespace

Cell tile_array(const ArraySource& source, const std::map<std::string, Cell>& leaves, const RuleTable& rules, const Template& tmpl) {
    return Tiler(source, leaves, rules, tmpl).run();
}

}  // namespace cisla
