#include "geometry/geometry.hpp"

#include <cmath>
#include <stdexcept>

namespace cisla {

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

Coord to_dbu(double microns) {
    return static_cast<Coord>(std::llround(microns * dbu_per_um));
}

double to_um(Coord value) {
    return value / dbu_per_um;
}

Rect make_rect(Coord x1, Coord y1, Coord x2, Coord y2) {
    return Rect(std::min(x1, x2), std::min(y1, y2), std::max(x1, x2), std::max(y1, y2));
}

Coord width_of(const Rect& r) {
    return gtl::delta(r, gtl::HORIZONTAL);
}

Coord height_of(const Rect& r) {
    return gtl::delta(r, gtl::VERTICAL);
}

void Shapes::add(const std::string& layer, const Rect& r) {
    regions_[layer].insert(r);
}

void Shapes::add(const std::string& layer, const Region& region) {
    regions_[layer].insert(region);
}

bool Shapes::has(const std::string& layer) const {
    auto it = regions_.find(layer);
    return it != regions_.end() && !it->second.empty();
}

const Region& Shapes::on(const std::string& layer) const {
    static const Region empty;
    auto it = regions_.find(layer);
    return it == regions_.end() ? empty : it->second;
}

std::vector<std::string> Shapes::layers() const {
    std::vector<std::string> names;
    for (const auto& [name, region] : regions_) {
        if (!region.empty()) names.push_back(name);
    }
    return names;
}

std::vector<Rect> Shapes::rectangles(const std::string& layer) const {
    std::vector<Rect> out;
    Region merged = on(layer);
    merged.clean();
    merged.get_rectangles(out);
    return out;
}

Region bloated(const Region& region, Coord amount) {
    Region out = region;
    out.bloat(amount, amount, amount, amount);
    return out;
}

bool closer_than(const Region& a, const Region& b, Coord space) {
    if (a.empty() || b.empty() || space <= 0) return false;

    // Grown by space, a overlaps b with some area exactly when a gap is under space
    Region grown = bloated(a, space);
    Region overlap = grown & b;
    return !overlap.empty();
}

}  // namespace cisla
