#pragma once

#include "geometry/geometry.hpp"

#include <string>

namespace cisla {

struct SiteSpec {
    std::string name;
    Coord width = 0;
    Coord height = 0;
};

std::string cell_lef(const Cell& cell);
std::string site_lef(const SiteSpec& site);

void write_text_file(const std::string& path, const std::string& text);

}  // namespace cisla
