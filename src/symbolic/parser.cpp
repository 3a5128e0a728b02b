#include "symbolic/symbolic.hpp"
#include "symbolic/line_reader.hpp"

#include <cmath>
#include <set>

namespace cisla {

SourceError::SourceError(const std::string& file_name, int line_number, const std::string& message)
    : std::runtime_error(file_name + ":" + std::to_string(line_number) + ": " + message),
      file(file_name),
      line(line_number) {}

namespace {

PointRef parse_point(LineReader& reader, const std::string& text) {
    PointRef point;
    const auto comma = text.find(',');
    if (comma != std::string::npos) {
        point.has_x = point.has_y = true;
        point.x = reader.to_number(text.substr(0, comma), "x");
        point.y = reader.to_number(text.substr(comma + 1), "y");
        return point;
    }
    const auto colon = text.find(':');
    point.anchor = text.substr(0, colon);
    if (point.anchor.find('.') == std::string::npos) reader.fail("point '" + text + "' is neither x,y nor row.element");
    if (colon != std::string::npos) {
        const std::string y = text.substr(colon + 1);
        if (y == "vss" || y == "vdd") {
            point.rail = y;
        } else {
            point.has_y = true;
            point.y = reader.to_number(y, "y");
        }
    }
    return point;
}

}  // namespace

CellSource parse_symbolic(const std::string& text, const std::string& file) {
    CellSource cell;
    cell.file = file;
    std::set<std::string> row_names;
    std::set<std::string> pin_names;
    std::set<std::string> routed_nets;

    int last = 0;
    read_lines(text, [&](int number, std::vector<std::string> words) {
        last = number;
        LineReader reader(file, number, std::move(words));
        const std::string keyword = reader.word("statement");

        if (keyword == "cell") {
            if (!cell.name.empty()) reader.fail("second 'cell' statement");
            cell.name = reader.name("cell name");
            cell.name_line = number;
        } else if (keyword == "sites") {
            cell.sites = reader.whole("site count");
        } else if (keyword == "class") {
            const std::string kind = reader.word("class");
            if (kind == "row") cell.row = true;
            else if (kind == "block") cell.row = false;
            else reader.fail("class is row or block, not '" + kind + "'");
        } else if (keyword == "ties") {
            if (cell.ties_line) reader.fail("second 'ties' statement");
            cell.ties_line = number;
        } else if (keyword == "row") {
            RowSource row;
            row.line = number;
            row.name = reader.name("row name");
            if (!row_names.insert(row.name).second) reader.fail("row '" + row.name + "' defined twice");
            row.type = reader.word("device type");
            if (row.type != "nmos" && row.type != "pmos") reader.fail("device type is nmos or pmos, not '" + row.type + "'");
            reader.expect("at");
            row.at = reader.number("row position");
            reader.expect("width");
            row.width = reader.number("channel width");
            if (row.width <= 0) reader.fail("channel width must be positive");
            std::string next = reader.word("':' or 'length'");
            if (next == "length") {
                row.length = reader.number("channel length");
                if (row.length <= 0) reader.fail("channel length must be positive");
                next = reader.word("':'");
            }
            if (next != ":") reader.fail("expected ':', found '" + next + "'");
            while (!reader.done()) {
                const std::string net = reader.word("net");
                const bool bare = net == "~" && row.elements.size() % 2 == 0;
                if (!bare && !is_name(net)) reader.fail("bad net name '" + net + "'");
                row.elements.push_back(net);
            }
            if (row.elements.size() < 3 || row.elements.size() % 2 == 0) {
                reader.fail("a row is diffusion, gate, diffusion, ... and ends on a diffusion");
            }
            if (row.elements.front() == "~" || row.elements.back() == "~") reader.fail("a row ends on a contactless diffusion '~'");
            cell.rows.push_back(row);
        } else if (keyword == "pad") {
            PadSource pad;
            pad.line = number;
            pad.gate = reader.word("gate");
            if (!reader.done()) {
                reader.expect("at");
                pad.has_at = true;
                pad.at = reader.number("pad position");
            }
            cell.pads.push_back(pad);
        } else if (keyword == "strap") {
            StrapSource strap;
            strap.line = number;
            strap.from = reader.word("gate");
            strap.to = reader.word("gate");
            cell.straps.push_back(strap);
        } else if (keyword == "wire") {
            WireSource wire;
            wire.line = number;
            wire.net = reader.name("net name");
            wire.layer = reader.word("layer");
            if (wire.layer != "Metal1") reader.fail("cell wires are drawn on Metal1, not '" + wire.layer + "'");
            wire.width = reader.number("wire width");
            if (wire.width <= 0) reader.fail("wire width must be positive");
            reader.expect(":");
            while (!reader.done()) wire.points.push_back(parse_point(reader, reader.word("point")));
            if (wire.points.size() < 2) reader.fail("a wire needs two points or more");
            cell.wires.push_back(wire);
        } else if (keyword == "route") {
            RouteSource route;
            route.line = number;
            while (!reader.done()) {
                const std::string net = reader.name("net name");
                if (!routed_nets.insert(net).second) reader.fail("net '" + net + "' is routed twice");
                route.nets.push_back(net);
            }
            if (route.nets.empty()) reader.fail("a route names one net or more");
            cell.routes.push_back(route);
        } else if (keyword == "column") {
            ColumnSource column;
            column.line = number;
            column.net = reader.name("net name");
            column.index = reader.whole("column index", 0);
            cell.columns.push_back(column);
        } else if (keyword == "rowline") {
            RowlineSource rowline;
            rowline.line = number;
            rowline.net = reader.name("net name");
            rowline.track = reader.whole("track");
            cell.rowlines.push_back(rowline);
        } else if (keyword == "pin") {
            cell.pins.push_back(read_pin(reader, pin_names));
        } else {
            reader.fail("unknown statement '" + keyword + "'");
        }
        reader.finish();
    });

    if (cell.name.empty()) throw SourceError(file, last, "no 'cell' statement");
    if (cell.sites == 0) throw SourceError(file, cell.name_line, "no 'sites' statement");
    return cell;
}

CellSource load_symbolic(const std::string& path) {
    return parse_symbolic(read_source(path, "symbolic source"), path);
}

}  // namespace cisla
