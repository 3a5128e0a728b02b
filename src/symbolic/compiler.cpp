#include "symbolic/symbolic.hpp"

#include "router/router.hpp"
#include "symbolic/line_reader.hpp"

#include <algorithm>
#include <map>
#include <optional>
#include <set>
#include <sstream>

namespace cisla {

namespace {

using namespace boost::polygon::operators;

struct Element {
    std::string net;
    bool gate = false;
    Coord x = 0;                      // centre
    std::optional<Coord> pad_x;       // centre of the poly pad's contact
    Rect contacts;                    // bounding box of the diffusion contacts
};

struct PlacedRow {
    const RowSource* source = nullptr;
    bool pmos = false;
    Coord gate_length = 0;
    Rect activ;
    std::vector<Element> elements;
};

class Compiler {
public:
    Compiler(const CellSource& source, const RuleTable& rules, const Template& tmpl)
        : src_(source), rules_(rules), t_(tmpl) {}

    Cell run() {
        cell_.name = src_.name;
        cell_.row = src_.row;
        cell_.site = src_.row ? "cisla_site" : "";
        draw_template(cell_, src_.sites, t_);
        rail_nets();

        if (src_.ties_line) draw_ties();
        for (const auto& row : src_.rows) place_row(row);
        for (const auto& pad : src_.pads) place_pad(pad);
        for (const auto& strap : src_.straps) draw_strap(strap);
        for (auto& [name, row] : rows_) draw_row(row);
        for (const auto& wire : src_.wires) draw_wire(wire);
        route_nets();
        check_layout();
        draw_pins();

        // Signal pins first, then the rails, as on each schematic's .subckt line
        std::stable_partition(cell_.pins.begin(), cell_.pins.end(), [](const Pin& p) { return p.use == "SIGNAL"; });
        return std::move(cell_);
    }

private:
    [[noreturn]] void fail(int line, const std::string& message) const {
        throw SourceError(src_.file, line, message);
    }

    Coord rule(const std::string& name, int line) const {
        return rule_at(rules_, name, src_.file, line);
    }

    // RAILS
    void rail_nets() {
        net_metal_["VSS"].insert(t_.vss_rail(cell_.width));
        net_metal_["VDD"].insert(t_.vdd_rail(cell_.width));
        net_lines_["VSS"] = 0;
        net_lines_["VDD"] = 0;
    }

    // TAP CONTACT COLUMNS
    void draw_ties() {
        const int line = src_.ties_line;
        if (src_.sites != 1) fail(line, "contact columns are drawn in a one-site cell, whose taps fill each zone");
        if (!src_.rows.empty()) fail(line, "a tie cell holds no devices");
        const Coord contact = rule("Cnt_a", line);
        const Coord pitch = contact + rule("Cnt_b", line);
        const Coord enclosure = rule("Cnt_c", line);
        const Coord end = rule("M1_c1", line);
        const Coord x = t_.site_width / 2;

        Coord top = 0;
        for (Coord y = 0; y + contact / 2 + enclosure <= t_.ptap_middle.high; y += pitch) {
            cell_.shapes.add(layer::cont, make_rect(x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2));
            top = y + contact / 2;
        }
        add_metal("VSS", make_rect(x - contact / 2, 0, x + contact / 2, top + end), line);

        Coord bottom = t_.height;
        for (Coord y = t_.height; y - contact / 2 - enclosure >= t_.ntap_middle.low; y -= pitch) {
            cell_.shapes.add(layer::cont, make_rect(x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2));
            bottom = y - contact / 2;
        }
        add_metal("VDD", make_rect(x - contact / 2, bottom - end, x + contact / 2, t_.height), line);
    }

    // DEVICE ROWS
    void place_row(const RowSource& row) {
        PlacedRow placed;
        placed.source = &row;
        placed.pmos = row.type == "pmos";
        const Coord contact = rule("Cnt_a", row.line);
        const Coord least_length = rule("Gat_a", row.line);
        const Coord gate_length = row.length > 0 ? to_dbu(row.length) : least_length;
        if (gate_length < least_length) fail(row.line, "channel length " + um_text(gate_length) + " under Gat_a (" + um_text(least_length) + ")");
        if (gate_length % 2 != 0) fail(row.line, "channel length is not a whole number of 2 nm");
        placed.gate_length = gate_length;
        const Coord pitch = contact / 2 + rule("Cnt_f", row.line) + gate_length / 2;
        const Coord enclosure = rule("Cnt_c", row.line);
        const Coord width = to_dbu(row.width);
        const Band zone = placed.pmos ? t_.pmos_gate : t_.nmos_gate;

        if (width > zone.high - zone.low) {
            fail(row.line, "channel width " + std::to_string(row.width) + " exceeds the " + row.type +
                               " zone of " + std::to_string(to_um(zone.high - zone.low)) + " um; fold the device");
        }
        if (width < contact + 2 * enclosure) fail(row.line, "channel width under one contact with its enclosure (Cnt_c)");
        if (width < rule("Act_a", row.line)) fail(row.line, "channel width under Act_a");

        Coord x = to_dbu(row.at);
        for (size_t k = 0; k < row.elements.size(); ++k) {
            Element e;
            e.net = row.elements[k];
            e.gate = k % 2 == 1;
            e.x = x;
            placed.elements.push_back(e);
            x += pitch;
        }
        const Coord left = placed.elements.front().x - contact / 2 - enclosure;
        const Coord right = placed.elements.back().x + contact / 2 + enclosure;
        placed.activ = make_rect(left, zone.low, right, zone.low + width);

        if (left < t_.device_inset || right > cell_.width - t_.device_inset) {
            fail(row.line, "row '" + row.name + "' leaves the device zone between the ring bars (Act_b)");
        }
        for (const auto& [name, other] : rows_) {
            if (other.pmos == placed.pmos) {
                Region a, b;
                a.insert(placed.activ);
                b.insert(other.activ);
                if (closer_than(a, b, rule("Act_b", row.line))) {
                    fail(row.line, "row '" + row.name + "' is closer than Act_b to row '" + name + "'");
                }
            }
        }
        for (const auto& e : placed.elements) {
            if (e.net != "~") net_lines_.emplace(e.net, row.line);
        }
        rows_.emplace(row.name, placed);
    }

    Element& element(const std::string& ref, int line, bool want_gate) {
        const auto dot = ref.find('.');
        if (dot == std::string::npos) fail(line, "'" + ref + "' is not row.element");
        auto it = rows_.find(ref.substr(0, dot));
        if (it == rows_.end()) fail(line, "unknown row in '" + ref + "'");
        size_t index = 0;
        try {
            size_t used = 0;
            index = std::stoul(ref.substr(dot + 1), &used);
            if (used != ref.size() - dot - 1) throw std::invalid_argument(ref);
        } catch (const std::exception&) {
            fail(line, "bad element index in '" + ref + "'");
        }
        if (index >= it->second.elements.size()) fail(line, "row '" + it->first + "' has no element " + std::to_string(index));
        Element& e = it->second.elements[index];
        if (want_gate && !e.gate) fail(line, "'" + ref + "' is a diffusion, not a gate");
        return e;
    }

    PlacedRow& row_of(const std::string& ref) { return rows_.at(ref.substr(0, ref.find('.'))); }

    Band pad_band(const PlacedRow& row) const { return row.pmos ? t_.pmos_pad : t_.nmos_pad; }

    void place_pad(const PadSource& pad) {
        Element& e = element(pad.gate, pad.line, true);
        if (e.pad_x) fail(pad.line, "gate '" + pad.gate + "' has a pad already");
        e.pad_x = pad.has_at ? to_dbu(pad.at) : e.x;
        const PlacedRow& row = row_of(pad.gate);
        const Band band = pad_band(row);
        const Coord enclosure = rule("Cnt_d", pad.line);
        const Coord contact = rule("Cnt_a", pad.line);
        const Coord half_gate = row_of(pad.gate).gate_length / 2;
        const Coord x = *e.pad_x;

        // Poly from the gate to the pad along the pad band
        const Rect poly = make_rect(std::min(x - contact / 2 - enclosure, e.x - half_gate), band.low,
                                    std::max(x + contact / 2 + enclosure, e.x + half_gate), band.high);
        add_poly(e.net, poly, pad.line);
        const Coord yc = (band.low + band.high) / 2;
        const Rect cut = make_rect(x - contact / 2, yc - contact / 2, x + contact / 2, yc + contact / 2);
        cell_.shapes.add(layer::cont, cut);

        // The Metal1 end caps point along the band, so the cover ends flush with the contact towards the devices
        const Coord end = rule("M1_c1", pad.line);
        add_metal(e.net, make_rect(x - contact / 2 - end, yc - contact / 2, x + contact / 2 + end, yc + contact / 2), pad.line);

        // Pad clear of every Activ, ring bars included, since poly over a bar would form a gate
        Region pad_poly, pad_cut;
        pad_poly.insert(make_rect(x - contact / 2 - enclosure, band.low, x + contact / 2 + enclosure, band.high));
        pad_cut.insert(cut);
        if (closer_than(pad_poly, all_activ(), rule("Gat_d", pad.line))) fail(pad.line, "pad poly closer than Gat_d to Activ");
        if (closer_than(pad_cut, all_activ(), rule("Cnt_e", pad.line))) fail(pad.line, "pad contact closer than Cnt_e to Activ");
    }

    Region all_activ() const {
        Region activ = cell_.shapes.on(layer::activ);
        for (const auto& [name, row] : rows_) activ.insert(row.activ);
        return activ;
    }

    void add_poly(const std::string& net, const Rect& r, int line) {
        poly_pieces_.push_back({line, net, Region()});
        poly_pieces_.back().region.insert(r);
        net_poly_[net].insert(r);
        cell_.shapes.add(layer::poly, r);
    }

    void draw_strap(const StrapSource& strap) {
        Element& a = element(strap.from, strap.line, true);
        Element& b = element(strap.to, strap.line, true);
        const PlacedRow& row = row_of(strap.from);
        if (&row != &row_of(strap.to)) fail(strap.line, "a strap joins gates of one row");
        if (a.net != b.net) fail(strap.line, "strap joins gates of nets '" + a.net + "' and '" + b.net + "'");
        const Coord half_gate = row.gate_length / 2;
        const Band band = pad_band(row);
        add_poly(a.net, make_rect(std::min(a.x, b.x) - half_gate, band.low, std::max(a.x, b.x) + half_gate, band.high), strap.line);
        strap_groups_.push_back({strap.from, strap.to});
    }

    bool gate_reaches_pad(const std::string& ref) {
        if (element(ref, 0, true).pad_x) return true;
        // Follow straps to a padded gate
        std::set<std::string> seen{ref};
        std::vector<std::string> waiting{ref};
        while (!waiting.empty()) {
            const std::string at = waiting.back();
            waiting.pop_back();
            for (const auto& [from, to] : strap_groups_) {
                for (const auto& [here, there] : {std::pair{from, to}, std::pair{to, from}}) {
                    if (here == at && seen.insert(there).second) {
                        if (element(there, 0, true).pad_x) return true;
                        waiting.push_back(there);
                    }
                }
            }
        }
        return false;
    }

    void draw_row(PlacedRow& row) {
        const RowSource& src = *row.source;
        const Coord contact = rule("Cnt_a", src.line);
        const Coord space = rule("Cnt_b", src.line);
        const Coord enclosure = rule("Cnt_c", src.line);
        const Coord end = rule("M1_c1", src.line);
        const Coord half_gate = row.gate_length / 2;
        const Coord endcap = rule("Gat_c", src.line);
        cell_.shapes.add(layer::activ, row.activ);

        const Coord height = height_of(row.activ);
        const int count = std::max<Coord>(1, (height - 2 * enclosure + space) / (contact + space));
        const Coord span = count * contact + (count - 1) * space;
        const Coord first = low_y(row.activ) + (height - span) / 2;

        for (size_t k = 0; k < row.elements.size(); ++k) {
            Element& e = row.elements[k];
            const std::string ref = src.name + "." + std::to_string(k);
            if (e.gate) {
                if (!gate_reaches_pad(ref)) fail(src.line, "gate '" + ref + "' has no pad and no strap to one");
                const Band band = pad_band(row);
                const Coord low = row.pmos ? band.low : low_y(row.activ) - endcap;
                const Coord high = row.pmos ? high_y(row.activ) + endcap : band.high;
                add_poly(e.net, make_rect(e.x - half_gate, low, e.x + half_gate, high), src.line);
                continue;
            }
            if (e.net == "~") continue;

            // The source or drain runs from the gate before it to the gate after it, or to the end of the Activ
            const Coord left = k > 0 ? row.elements[k - 1].x + half_gate : low_x(row.activ);
            const Coord right = k + 1 < row.elements.size() ? row.elements[k + 1].x - half_gate : high_x(row.activ);
            cell_.diffusions[e.net + (row.pmos ? "/pmos" : "/nmos")].push_back(make_rect(left, low_y(row.activ), right, high_y(row.activ)));
            for (int c = 0; c < count; ++c) {
                const Coord y = first + c * (contact + space);
                cell_.shapes.add(layer::cont, make_rect(e.x - contact / 2, y, e.x + contact / 2, y + contact));
            }
            e.contacts = make_rect(e.x - contact / 2, first, e.x + contact / 2, first + span);
            add_metal(e.net, make_rect(e.x - contact / 2 - end, first, e.x + contact / 2 + end, first + span), src.line);
        }
    }

    static Coord low_x(const Rect& r) { return boost::polygon::xl(r); }
    static Coord high_x(const Rect& r) { return boost::polygon::xh(r); }
    static Coord low_y(const Rect& r) { return boost::polygon::yl(r); }
    static Coord high_y(const Rect& r) { return boost::polygon::yh(r); }

    // WIRES
    std::pair<Coord, Coord> resolve(const PointRef& p, int line) {
        if (p.anchor.empty()) return {to_dbu(p.x), to_dbu(p.y)};
        const Element& e = element(p.anchor, line, false);
        Coord x = e.x;
        Coord y = 0;
        const PlacedRow& row = row_of(p.anchor);
        if (e.gate) {
            if (!e.pad_x) fail(line, "gate '" + p.anchor + "' has no pad to reach");
            x = *e.pad_x;
            const Band band = pad_band(row);
            y = (band.low + band.high) / 2;
        } else {
            y = (boost::polygon::yl(e.contacts) + boost::polygon::yh(e.contacts)) / 2;
        }
        if (p.rail == "vss") y = 0;
        if (p.rail == "vdd") y = t_.height;
        if (p.has_y) y = to_dbu(p.y);
        return {x, y};
    }

    void draw_wire(const WireSource& wire) {
        if (!net_lines_.count(wire.net) && !declared_pin(wire.net)) fail(wire.line, "unknown net '" + wire.net + "'");
        const Coord width = to_dbu(wire.width);
        const Coord least = rule("M1_a", wire.line);
        if (width < least) {
            fail(wire.line, "wire width " + um_text(width) + " under M1_a (" + um_text(least) + ")");
        }
        if (width % 2 != 0) fail(wire.line, "wire width is not a whole number of 2 nm");

        Region drawn;
        std::vector<std::pair<Coord, Coord>> points;
        for (const auto& p : wire.points) {
            auto xy = resolve(p, wire.line);
            if (p.anchor.size()) {
                const Element& e = element(p.anchor, wire.line, false);
                if (e.net != wire.net) fail(wire.line, "wire of net '" + wire.net + "' reaches '" + p.anchor + "' of net '" + e.net + "'");
            }
            points.push_back(xy);
        }
        const Coord half = width / 2;
        for (size_t k = 1; k < points.size(); ++k) {
            const auto [x1, y1] = points[k - 1];
            const auto [x2, y2] = points[k];
            if (x1 != x2 && y1 != y2) fail(wire.line, "wire segment " + std::to_string(k) + " is neither horizontal nor vertical");
            drawn.insert(make_rect(std::min(x1, x2) - half, std::min(y1, y2) - half, std::max(x1, x2) + half, std::max(y1, y2) + half));
        }
        pieces_.push_back({wire.line, wire.net, drawn});
        net_metal_[wire.net].insert(drawn);
        cell_.shapes.add(layer::metal1, drawn);
    }

    // ROUTING
    // Every drawn Metal1 island of a routed net is a terminal, and the router wires them on Metal1 and Metal2
    void route_nets() {
        if (src_.routes.empty()) {
            if (!src_.columns.empty()) fail(src_.columns.front().line, "a column needs its net routed");
            return;
        }
        const int first = src_.routes.front().line;
        RouterRules rules;
        try {
            rules = RouterRules::from_rules(rules_);
        } catch (const RuleError& e) {
            fail(first, e.what());
        }
        Router router(src_.name, rules, cell_.width, cell_.height);

        // Fixed metal and kept columns
        for (const auto& [net, region] : net_metal_) {
            Region merged = region;
            std::vector<Rect> rects;
            merged.get_rectangles(rects);
            for (const Rect& r : rects) router.add_fixed(lower_metal, net, r);
        }
        std::map<std::string, Coord> columns;
        for (const auto& column : src_.columns) {
            const Coord x = t_.site_width / 2 + column.index * t_.site_width;
            if (x >= cell_.width) fail(column.line, "column " + std::to_string(column.index) + " lies outside the cell");
            if (!columns.emplace(column.net, x).second) fail(column.line, "net '" + column.net + "' has a column already");
            const Coord half = rules.upper.width / 2;
            router.add_fixed(upper_metal, "column " + column.net, make_rect(x - half, 0, x + half, cell_.height));
        }

        // Grid
        // Columns are the device columns. Rows are the contact and pad rows, the row lines and those tracks that
        // lie clear of all of them, so that no two rows crowd each other.
        std::vector<Coord> xs, fixed_rows;
        for (const auto& [name, row] : rows_) {
            for (const auto& e : row.elements) {
                xs.push_back(e.x);
                if (e.pad_x) xs.push_back(*e.pad_x);
                if (!e.gate && e.net != "~") fixed_rows.push_back((boost::polygon::yl(e.contacts) + boost::polygon::yh(e.contacts)) / 2);
            }
        }
        fixed_rows.push_back((t_.nmos_pad.low + t_.nmos_pad.high) / 2);
        fixed_rows.push_back((t_.pmos_pad.low + t_.pmos_pad.high) / 2);
        for (const auto& rowline : src_.rowlines) fixed_rows.push_back(rowline.track * t_.track_pitch);
        // Tracks spread evenly over each gap between those rows, a via landing and a wire apart, up to the
        // tracks next to the rails
        std::vector<Coord> ys = fixed_rows;
        fixed_rows.push_back(0);
        fixed_rows.push_back(t_.height);
        std::sort(fixed_rows.begin(), fixed_rows.end());
        fixed_rows.erase(std::unique(fixed_rows.begin(), fixed_rows.end()), fixed_rows.end());
        const Coord pitch = rules.cut / 2 + rules.lower.enclosure + rules.lower.space + rules.lower.width / 2;
        for (size_t k = 1; k < fixed_rows.size(); ++k) {
            const Coord low = std::max(fixed_rows[k - 1], t_.track_pitch - pitch);
            const Coord high = std::min(fixed_rows[k], t_.height - t_.track_pitch + pitch);
            const Coord count = (high - low) / pitch - 1;
            for (Coord n = 1; n <= count; ++n) ys.push_back(on_grid(low + n * (high - low) / (count + 1), first));
        }
        // Upper metal runs only on the diffusion columns, and on columns a least-gate diffusion pitch apart
        // across the gaps between them and the cell sides, so that it never crowds itself from the gate
        // columns in between
        std::set<Coord> diffusion_xs;
        for (const auto& [name, row] : rows_) {
            for (const auto& e : row.elements) {
                if (!e.gate) diffusion_xs.insert(e.x);
            }
        }
        std::vector<Coord> upper_xs;
        if (!diffusion_xs.empty()) {
            const Coord pitch = 2 * (rule("Cnt_a", first) / 2 + rule("Cnt_f", first) + rule("Gat_a", first) / 2);
            Coord previous = *diffusion_xs.begin();
            for (Coord x = previous - pitch; x > 0; x -= pitch) upper_xs.push_back(x);
            for (Coord x : diffusion_xs) {
                for (Coord fill = previous + pitch; fill + pitch <= x; fill += pitch) upper_xs.push_back(fill);
                upper_xs.push_back(x);
                previous = x;
            }
            for (Coord x = previous + pitch; x < cell_.width; x += pitch) upper_xs.push_back(x);
        }
        router.set_grid(xs, ys, upper_xs);

        // Nets and their terminals. The pieces of a net on a row line are joined by that line above, so each
        // piece is wired on its own to a landing on the line.
        std::map<std::string, Coord> rows;
        for (const auto& rowline : src_.rowlines) {
            const Coord y = rowline.track * t_.track_pitch;
            if (y >= t_.height) fail(rowline.line, "track " + std::to_string(rowline.track) + " lies outside the cell");
            if (!rows.emplace(rowline.net, y).second) fail(rowline.line, "net '" + rowline.net + "' has a row line already");
            if (columns.count(rowline.net)) fail(rowline.line, "net '" + rowline.net + "' has a column already");
        }
        std::map<std::string, int> lines;
        for (const auto& route : src_.routes) {
            for (const auto& net : route.nets) {
                lines[net] = route.line;
                std::vector<RouteTerminal> pieces;
                auto it = net_metal_.find(net);
                if (it != net_metal_.end()) {
                    std::vector<boost::polygon::polygon_90_with_holes_data<Coord>> islands;
                    it->second.get(islands);
                    for (const auto& island : islands) {
                        Region piece;
                        piece.insert(island);
                        RouteTerminal terminal;
                        piece.get_rectangles(terminal.pieces);
                        pieces.push_back(terminal);
                    }
                }
                if (rows.count(net)) {
                    if (pieces.empty()) fail(route.line, "net '" + net + "' has no Metal1 to reach its row line from");
                    for (const auto& piece : pieces) router.add_net({net, {piece, RouteTerminal{{}, std::nullopt, rows[net]}}});
                    continue;
                }
                RouteNet wanted{net, pieces};
                if (columns.count(net)) wanted.terminals.push_back({{}, columns[net], std::nullopt});
                if (wanted.terminals.size() < 2) fail(route.line, "net '" + net + "' has fewer than two terminals to route");
                router.add_net(wanted);
            }
        }
        for (const auto& column : src_.columns) {
            if (!lines.count(column.net)) fail(column.line, "a column needs its net routed");
        }
        for (const auto& rowline : src_.rowlines) {
            if (!lines.count(rowline.net)) fail(rowline.line, "a row line needs its net routed");
        }

        try {
            router.route(100);
        } catch (const RouteError& e) {
            fail(lines.count(e.net) ? lines[e.net] : first, e.what());
        }
        for (const auto& shape : router.routed()) {
            if (shape.layer == lower_metal) add_metal(shape.net, shape.rect, lines[shape.net]);
            if (shape.layer == upper_metal) {
                cell_.shapes.add(layer::metal2, shape.rect);
                upper_metal_[shape.net].insert(shape.rect);
            }
            if (shape.layer == via_cut) cell_.shapes.add(layer::via1, shape.rect);
            if (shape.layer == column_cut) cell_.landings.push_back({shape.net, layer::via1, shape.rect});
            if (shape.layer == row_cut) cell_.landings.push_back({shape.net, layer::via2, shape.rect});
        }
    }

    // Nearest point of the manufacturing grid, below on a tie
    Coord on_grid(Coord value, int line) const {
        const Coord grid = rule("grid", line);
        return (value + (grid - 1) / 2) / grid * grid;
    }

    bool declared_pin(const std::string& net) const {
        return std::any_of(src_.pins.begin(), src_.pins.end(), [&](const PinSource& p) { return p.net == net; });
    }

    void add_metal(const std::string& net, const Rect& r, int line) {
        pieces_.push_back({line, net, Region()});
        pieces_.back().region.insert(r);
        net_metal_[net].insert(r);
        cell_.shapes.add(layer::metal1, r);
    }

    // LAYOUT CHECKS
    // Each piece is held against the rules that the symbolic source can break, and a failure names the
    // earliest source line involved
    void check_layout() {
        std::stable_sort(pieces_.begin(), pieces_.end(), [](const Piece& a, const Piece& b) { return a.line < b.line; });
        std::stable_sort(poly_pieces_.begin(), poly_pieces_.end(), [](const Piece& a, const Piece& b) { return a.line < b.line; });
        const int line = src_.name_line;
        const Coord space = rule("M1_b", line);
        const Coord wide_space = rule("M1_e", line);
        const Coord margin = space / 2;
        const Region rails = rail_region();

        for (const auto& piece : pieces_) {
            for (const auto& [net, region] : net_metal_) {
                if (net != piece.net && closer_than(piece.region, region, space)) {
                    fail(piece.line, "Metal1 of net '" + piece.net + "' is closer than M1_b (" + um_text(space) + ") to net '" + net + "'");
                }
            }
            if (piece.net != "VSS" && piece.net != "VDD" && closer_than(piece.region, rails, wide_space)) {
                fail(piece.line, "Metal1 of net '" + piece.net + "' is closer than M1_e (" + um_text(wide_space) + ") to a rail");
            }
            Rect box;
            boost::polygon::extents(box, piece.region);
            if (boost::polygon::xl(box) < margin || boost::polygon::xh(box) > cell_.width - margin) {
                fail(piece.line, "Metal1 of net '" + piece.net + "' is closer than half M1_b (" + um_text(margin) + ") to a cell side");
            }
        }

        const Coord poly_space = rule("Gat_b", line);
        for (const auto& piece : poly_pieces_) {
            for (const auto& [net, region] : net_poly_) {
                if (net != piece.net && closer_than(piece.region, region, poly_space)) {
                    fail(piece.line, "poly of net '" + piece.net + "' is closer than Gat_b (" + um_text(poly_space) + ") to net '" + net + "'");
                }
            }
        }

        check_metal_area();
    }

    void check_metal_area() {
        double least = 0;
        try {
            least = rules_.um("M1_d") * dbu_per_um * dbu_per_um;
        } catch (const RuleError& e) {
            fail(src_.name_line, e.what());
        }
        std::vector<boost::polygon::polygon_90_with_holes_data<Coord>> islands;
        cell_.shapes.on(layer::metal1).get(islands);
        for (const auto& island : islands) {
            if (static_cast<double>(boost::polygon::area(island)) >= least) continue;
            int line = src_.name_line;
            Region shape;
            shape.insert(island);
            for (const auto& piece : pieces_) {
                Region overlap = piece.region;
                overlap &= shape;
                if (!overlap.empty()) {
                    line = piece.line;
                    break;
                }
            }
            fail(line, "a Metal1 island is under M1_d (" + um_text(to_dbu(rules_.um("M1_d"))) + " um2); wire it or grow it");
        }
    }

    Region rail_region() const {
        Region rails;
        rails.insert(t_.vss_rail(cell_.width));
        rails.insert(t_.vdd_rail(cell_.width));
        return rails;
    }

    static std::string um_text(Coord value) {
        std::ostringstream out;
        out << to_um(value);
        return out.str();
    }

    // PINS
    void draw_pins() {
        std::set<std::string> on_rows;
        for (const auto& rowline : src_.rowlines) on_rows.insert(rowline.net);
        for (const auto& pin : src_.pins) {
            std::string direction = pin.direction == "input" ? "INPUT" : pin.direction == "output" ? "OUTPUT" : "INOUT";

            // A net joined by a row line above is a pin on its Metal2 risers, one label on each
            if (on_rows.count(pin.net)) {
                auto it = upper_metal_.find(pin.net);
                if (it == upper_metal_.end() || it->second.empty()) fail(pin.line, "pin '" + pin.net + "' has no Metal2 riser");
                Region merged = it->second;
                std::vector<Rect> rects;
                merged.get_rectangles(rects);
                cell_.pins.push_back({pin.net, direction, "SIGNAL", "Metal2", rects});
                cell_.shapes.add(layer::metal2_pin, merged);
                std::vector<boost::polygon::polygon_90_with_holes_data<Coord>> risers;
                merged.get(risers);
                for (const auto& riser : risers) {
                    Region piece;
                    piece.insert(riser);
                    std::vector<Rect> parts;
                    piece.get_rectangles(parts);
                    cell_.labels.push_back(label_on(largest(parts), layer::metal2_text, pin.net));
                }
                continue;
            }

            auto it = net_metal_.find(pin.net);
            if (it == net_metal_.end() || it->second.empty()) fail(pin.line, "pin '" + pin.net + "' has no Metal1");
            std::vector<Rect> rects;
            Region merged = it->second;
            merged.clean();
            merged.get_rectangles(rects);
            if (!covers_pin_track(rects, pin.line)) {
                fail(pin.line, "pin '" + pin.net + "' covers no pin track (x = " + um_text(t_.site_width / 2) + " + k " +
                                   um_text(t_.site_width) + " um)");
            }
            cell_.pins.push_back({pin.net, direction, "SIGNAL", "Metal1", rects});
            cell_.shapes.add(layer::metal1_pin, merged);

            cell_.labels.push_back(label_on(largest(rects), layer::metal1_text, pin.net));
        }
    }

    // A label sits at the centre of the largest rectangle of its metal, since the centre of a bent riser's
    // extent can lie off the metal
    static const Rect& largest(const std::vector<Rect>& rects) {
        const Rect* best = &rects.front();
        for (const auto& r : rects) {
            if (height_of(r) * width_of(r) > height_of(*best) * width_of(*best)) best = &r;
        }
        return *best;
    }

    static Label label_on(const Rect& r, const std::string& layer, const std::string& net) {
        return {layer, (boost::polygon::xl(r) + boost::polygon::xh(r)) / 2, (boost::polygon::yl(r) + boost::polygon::yh(r)) / 2, net};
    }

    // A pin track runs up the middle of each site, where the router's Metal2 tracks reach down, and a pin holds
    // a strip of least Metal1 width centred on one
    bool covers_pin_track(const std::vector<Rect>& rects, int line) const {
        const Coord half = rule("M1_a", line) / 2;
        for (const auto& r : rects) {
            for (Coord x = t_.site_width / 2; x < cell_.width; x += t_.site_width) {
                if (boost::polygon::xl(r) <= x - half && x + half <= boost::polygon::xh(r)) return true;
            }
        }
        return false;
    }

    struct Piece {
        int line;
        std::string net;
        Region region;
    };

    const CellSource& src_;
    const RuleTable& rules_;
    const Template& t_;
    Cell cell_;
    std::map<std::string, PlacedRow> rows_;
    std::map<std::string, Region> net_metal_;
    std::map<std::string, int> net_lines_;
    std::vector<Piece> pieces_;
    std::vector<Piece> poly_pieces_;
    std::map<std::string, Region> net_poly_;
    std::map<std::string, Region> upper_metal_;
    std::vector<std::pair<std::string, std::string>> strap_groups_;
};

}  // namespace

Cell compile_cell(const CellSource& source, const RuleTable& rules, const Template& tmpl) {
    return Compiler(source, rules, tmpl).run();
}

}  // namespace cisla
