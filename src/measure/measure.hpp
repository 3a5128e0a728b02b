#pragma once

#include "geometry/geometry.hpp"

#include <stdexcept>
#include <string>

namespace cisla {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Least distance in dbu between the drawn diffusions of two nodes of a cell, each named "NET/nmos" or
// "NET/pmos", measured edge to edge and corner to corner
double node_spacing(const Cell& cell, const std::string& first, const std::string& second);

}  // namespace cisla
