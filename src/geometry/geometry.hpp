#pragma once

#include <boost/polygon/polygon.hpp>

#include <map>
#include <string>
#include <vector>

namespace cisla {

// Database units are nanometres, as in the kit's GDS.
using Coord = int;
constexpr double dbu_per_um = 1000.0;

using Rect = boost::polygon::rectangle_data<Coord>;
using Region = boost::polygon::polygon_90_set_data<Coord>;

Coord to_dbu(double microns);
double to_um(Coord value);

Rect make_rect(Coord x1, Coord y1, Coord x2, Coord y2);
Coord width_of(const Rect& r);
Coord height_of(const Rect& r);

// Shapes by layer name, such as "Metal1.drawing"
class Shapes {
public:
    void add(const std::string& layer, const Rect& r);
    void add(const std::string& layer, const Region& region);
    bool has(const std::string& layer) const;
    const Region& on(const std::string& layer) const;
    std::vector<std::string> layers() const;

    // Non-overlapping rectangles covering the merged layer, in a fixed order
    std::vector<Rect> rectangles(const std::string& layer) const;

private:
    std::map<std::string, Region> regions_;
};

// True when some part of a lies closer than space to some part of b.
// Distances are measured as the larger of the x and y gaps, which errs on the safe side at corners.
bool closer_than(const Region& a, const Region& b, Coord space);

Region bloated(const Region& region, Coord amount);

struct Label {
    std::string layer;
    Coord x = 0;
    Coord y = 0;
    std::string text;
};

struct Pin {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, POWER, GROUND
    std::string layer;      // routing layer name, such as "Metal1"
    std::vector<Rect> shapes;
};

// A via that the level above draws onto the cell's metal, under a Metal2 column or on a Metal3 row line
struct Landing {
    std::string net;
    std::string layer;      // cut layer, such as "Via1.drawing"
    Rect cut;
};

struct Cell {
    std::string name;
    Coord width = 0;
    Coord height = 0;
    bool row = true;        // LEF CLASS CORE on the site, else CLASS BLOCK
    std::string symmetry = "X Y";
    std::string site;
    Shapes shapes;
    std::vector<Label> labels;
    std::vector<Pin> pins;
    std::vector<Landing> landings;
    // Drawn Activ of each source and drain between its gates, by "NET/nmos" or "NET/pmos"
    std::map<std::string, std::vector<Rect>> diffusions;
};

}  // namespace cisla
