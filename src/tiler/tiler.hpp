#pragma once

#include "geometry/geometry.hpp"
#include "rules/rules.hpp"
#include "symbolic/symbolic.hpp"
#include "template/template.hpp"

#include <map>
#include <string>
#include <vector>

namespace cisla {

// One leaf of a row, with the array net on each of its ports
struct LeafSource {
    int line = 0;
    std::string instance;
    std::string cell;
    std::map<std::string, std::string> nets;
};

// A Metal3 line over the whole row at y = track times the track pitch
struct LineSource {
    int line = 0;
    std::string net;
    int track = 0;
};

struct ArraySource {
    std::string file;
    std::string name;
    int name_line = 0;
    std::vector<LeafSource> leaves;  // left to right
    std::vector<LineSource> lines;
    std::vector<PinSource> pins;
};

ArraySource parse_array(const std::string& text, const std::string& file);
ArraySource load_array(const std::string& path);

// The leaves side by side, with the Metal2 columns and Metal3 lines that reach their landings, flattened into
// one cell. Leaves are given by cell name.
Cell tile_array(const ArraySource& source, const std::map<std::string, Cell>& leaves, const RuleTable& rules, const Template& tmpl);

}  // namespace cisla
