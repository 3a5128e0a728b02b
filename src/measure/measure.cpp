#include "measure/measure.hpp"

#include <cmath>
#include <limits>

namespace cisla {

namespace {

const std::vector<Rect>& diffusion(const Cell& cell, const std::string& node) {
    const auto it = cell.diffusions.find(node);
    if (it == cell.diffusions.end() || it->second.empty()) {
        throw MeasureError("cell " + cell.name + " has no drawn diffusion of " + node);
    }
    return it->second;
}

double distance(const Rect& a, const Rect& b) {
    namespace gtl = boost::polygon;
    const double dx = std::max({0, gtl::xl(b) - gtl::xh(a), gtl::xl(a) - gtl::xh(b)});
    const double dy = std::max({0, gtl::yl(b) - gtl::yh(a), gtl::yl(a) - gtl::yh(b)});
    return std::hypot(dx, dy);
}

}  // namespace

double node_spacing(const Cell& cell, const std::string& first, const std::string& second) {
    if (first == second) throw MeasureError("a node is measured against another node, not itself: " + first);
    double least = std::numeric_limits<double>::infinity();
    for (const Rect& a : diffusion(cell, first)) {
        for (const Rect& b : diffusion(cell, second)) least = std::min(least, distance(a, b));
    }
    return least;
}

}  // namespace cisla
