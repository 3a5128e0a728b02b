#pragma once

#include "geometry/geometry.hpp"
#include "rules/rules.hpp"

#include <string>
#include <vector>

namespace cisla {

struct GdsError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One GDSII library with one structure per cell; user unit 1 um, database unit 1 nm.
// The file appears only when it is complete.
void write_gds(const std::string& path, const std::vector<const Cell*>& cells,
               const LayerTable& layers, const std::string& library = "cisla");

}  // namespace cisla
