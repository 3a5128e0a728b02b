#pragma once

#include "geometry/geometry.hpp"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace cisla {

struct RuleError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Rule values in um, by the kit's names (M1_a, Cnt_c, NW_e)
class RuleTable {
public:
    static RuleTable load(const std::string& path);
    static RuleTable parse(const std::string& text, const std::string& origin);

    bool has(const std::string& name) const;
    double um(const std::string& name) const;   // throws RuleError naming the rule
    Coord dbu(const std::string& name) const;
    const std::string& origin() const { return origin_; }

private:
    std::string origin_;
    std::map<std::string, double> values_;
};

struct LayerSpec {
    int layer = 0;
    int datatype = 0;
};

// GDS numbers by the kit's layer and purpose names (Metal1.drawing, Metal1.pin)
class LayerTable {
public:
    static LayerTable load(const std::string& path);
    static LayerTable parse(const std::string& text, const std::string& origin);

    bool has(const std::string& name) const;
    LayerSpec get(const std::string& name) const;  // throws RuleError naming the layer

private:
    std::string origin_;
    std::map<std::string, LayerSpec> specs_;
};

}  // namespace cisla
