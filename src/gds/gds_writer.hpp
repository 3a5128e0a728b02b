#pragma once

#include "geometry/geometry.hpp"
#include "rules/rules.hpp"

#include <cstdint>
#include <string>
#include <vector>

namespace cisla {

struct GdsError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Nearest GDSII 8-byte real to significand * 10^power_of_ten, for power_of_ten in -18..18
std::uint64_t gds_real(std::int64_t significand, int power_of_ten);

// One GDSII library with one structure per cell; user unit 1 um, database unit 1 nm.
// The file appears only when it is complete.
void write_gds(const std::string& path, const std::vector<const Cell*>& cells,
               const LayerTable& layers, const std::string& library = "cisla");

}  // namespace cisla
