#pragma once

#include "geometry/geometry.hpp"
#include "rules/rules.hpp"
#include "template/template.hpp"

#include <stdexcept>
#include <string>
#include <vector>

namespace cisla {

struct SourceError : std::runtime_error {
    SourceError(const std::string& file, int line, const std::string& message);
    std::string file;
    int line = 0;
};

// A point of a wire: an anchor (row.element), an anchor with its y replaced, or plain coordinates in um
struct PointRef {
    std::string anchor;
    bool has_x = false;
    bool has_y = false;
    double x = 0;
    double y = 0;
    std::string rail;  // "vss" or "vdd" in place of y
};

struct RowSource {
    int line = 0;
    std::string name;
    std::string type;             // nmos or pmos
    double at = 0;                // x of the first diffusion's contacts, um
    double width = 0;             // channel width of each finger, um
    double length = 0;            // channel length, um; 0 for the least the rules allow
    std::vector<std::string> elements;  // diffusion, gate, diffusion, ... nets; a diffusion "~" has no contacts
};

struct PadSource {
    int line = 0;
    std::string gate;             // row.element
    bool has_at = false;          // otherwise right above the gate
    double at = 0;
};

struct StrapSource {
    int line = 0;
    std::string from, to;         // gates joined in poly along the pad band
};

struct WireSource {
    int line = 0;
    std::string net;
    std::string layer;            // Metal1
    double width = 0;
    std::vector<PointRef> points;
};

struct RouteSource {
    int line = 0;
    std::vector<std::string> nets;  // wired by the router in this order
};

// A Metal2 column at x = 0.24 + 0.48 index, kept free for the level above, under which the net offers a via landing
struct ColumnSource {
    int line = 0;
    std::string net;
    int index = 0;
};

// A Metal3 row line of the level above at y = track times the track pitch, which joins the net's pieces
struct RowlineSource {
    int line = 0;
    std::string net;
    int track = 0;
};

struct PinSource {
    int line = 0;
    std::string net;
    std::string direction;        // input, output, inout
};

struct CellSource {
    std::string file;
    std::string name;
    int name_line = 0;
    int sites = 0;
    bool row = true;
    int ties_line = 0;            // non-zero: contact columns from each rail across its tap zone
    std::vector<RowSource> rows;
    std::vector<PadSource> pads;
    std::vector<StrapSource> straps;
    std::vector<WireSource> wires;
    std::vector<RouteSource> routes;
    std::vector<ColumnSource> columns;
    std::vector<RowlineSource> rowlines;
    std::vector<PinSource> pins;
};

CellSource parse_symbolic(const std::string& text, const std::string& file);
CellSource load_symbolic(const std::string& path);

Cell compile_cell(const CellSource& source, const RuleTable& rules, const Template& tmpl);

}  // namespace cisla
