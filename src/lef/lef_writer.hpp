#pragma once

#include "geometry/geometry.hpp"

#include <string>

namespace cisla {

struct SiteSpec {
    std::string name;
    Coord width = 0;
    Coord height = 0;
};

// generated_by names the command and source, such as "cisla cell from cells/inv_x1/inv_x1.sym"
std::string cell_lef(const Cell& cell, const std::string& generated_by);
std::string site_lef(const SiteSpec& site, const std::string& generated_by);

void write_text_file(const std::string& path, const std::string& text);

}  // namespace cisla
