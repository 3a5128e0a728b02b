#include "lef/lef_writer.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace cisla {

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

namespace {

// Routing layers of the kit, bottom to top
const char* const routing_layers[] = {
    "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"};

bool is_routing_layer(const std::string& name) {
    for (const char* layer : routing_layers) {
        if (name == layer) return true;
    }
    return false;
}

// Printed from the integer nanometres, so no rounding, exponent or -0.000 can appear
std::string microns(Coord value) {
    long long magnitude = std::llabs(static_cast<long long>(value));
    char text[32];
    std::snprintf(text, sizeof text, "%s%lld.%03lld", value < 0 ? "-" : "",
                  magnitude / 1000, magnitude % 1000);
    return text;
}

std::string rect_line(const Rect& r) {
    return "RECT " + microns(gtl::xl(r)) + " " + microns(gtl::yl(r)) + " " +
           microns(gtl::xh(r)) + " " + microns(gtl::yh(r)) + " ;";
}

void sort_rectangles(std::vector<Rect>& rects) {
    std::sort(rects.begin(), rects.end(), [](const Rect& a, const Rect& b) {
        return std::make_tuple(gtl::yl(a), gtl::xl(a), gtl::yh(a), gtl::xh(a)) <
               std::make_tuple(gtl::yl(b), gtl::xl(b), gtl::yh(b), gtl::xh(b));
    });
}

std::string header() {
    return "VERSION 5.8 ;\n"
           "BUSBITCHARS \"[]\" ;\n"
           "DIVIDERCHAR \"/\" ;\n\n";
}

[[noreturn]] void fail_pin(const Cell& cell, const Pin& pin, const std::string& reason) {
    throw std::runtime_error("LEF of cell " + cell.name + ": pin " + pin.name + " " + reason);
}

void check_pin(const Cell& cell, const Pin& pin) {
    if (pin.name.empty()) {
        throw std::runtime_error("LEF of cell " + cell.name + ": pin without a name");
    }
    if (pin.direction != "INPUT" && pin.direction != "OUTPUT" && pin.direction != "INOUT") {
        fail_pin(cell, pin, "has unknown direction '" + pin.direction + "'");
    }
    if (pin.use != "SIGNAL" && pin.use != "POWER" && pin.use != "GROUND") {
        fail_pin(cell, pin, "has unknown use '" + pin.use + "'");
    }
    if (!is_routing_layer(pin.layer)) {
        fail_pin(cell, pin, "is on '" + pin.layer + "', which is not a routing layer");
    }
    if (pin.shapes.empty()) {
        fail_pin(cell, pin, "has no shapes");
    }

    const Region& drawn = cell.shapes.on(pin.layer + ".drawing");
    for (const Rect& shape : pin.shapes) {
        if (width_of(shape) <= 0 || height_of(shape) <= 0) {
            fail_pin(cell, pin, "has an empty shape " + rect_line(shape));
        }
        Region uncovered;
        uncovered.insert(shape);
        uncovered -= drawn;
        if (!uncovered.empty()) {
            fail_pin(cell, pin, "shape " + rect_line(shape) + " is not inside the drawn " +
                                    pin.layer);
        }
    }
}

void check_cell(const Cell& cell) {
    if (cell.name.empty()) {
        throw std::runtime_error("LEF: cell without a name");
    }
    if (cell.width <= 0 || cell.height <= 0) {
        throw std::runtime_error("LEF of cell " + cell.name + ": size " + microns(cell.width) +
                                 " by " + microns(cell.height) + " is not positive");
    }
    if (cell.row && cell.site.empty()) {
        throw std::runtime_error("LEF of cell " + cell.name + ": row cell without a site");
    }

    std::set<std::string> names;
    for (const Pin& pin : cell.pins) {
        check_pin(cell, pin);
        if (!names.insert(pin.name).second) {
            fail_pin(cell, pin, "is given twice");
        }
    }
}

void write_pin(std::ostringstream& out, const Pin& pin) {
    out << "  PIN " << pin.name << "\n";
    out << "    DIRECTION " << pin.direction << " ;\n";
    out << "    USE " << pin.use << " ;\n";
    if (pin.use == "POWER" || pin.use == "GROUND") out << "    SHAPE ABUTMENT ;\n";
    out << "    PORT\n";
    out << "      LAYER " << pin.layer << " ;\n";
    for (const Rect& shape : pin.shapes) out << "        " << rect_line(shape) << "\n";
    out << "    END\n";
    out << "  END " << pin.name << "\n";
}

// Drawn metal outside every pin, per routing layer
void write_obstructions(std::ostringstream& out, const Cell& cell) {
    std::ostringstream body;

    for (const char* layer : routing_layers) {
        Region rest = cell.shapes.on(std::string(layer) + ".drawing");
        if (rest.empty()) continue;

        for (const Pin& pin : cell.pins) {
            if (pin.layer != layer) continue;
            for (const Rect& shape : pin.shapes) rest -= shape;
        }
        rest.clean();

        std::vector<Rect> rects;
        rest.get_rectangles(rects);
        if (rects.empty()) continue;
        sort_rectangles(rects);

        body << "    LAYER " << layer << " ;\n";
        for (const Rect& r : rects) body << "      " << rect_line(r) << "\n";
    }

    if (body.str().empty()) return;
    out << "  OBS\n" << body.str() << "  END\n";
}

}  // namespace

std::string cell_lef(const Cell& cell) {
    check_cell(cell);

    std::ostringstream out;
    out << header();
    out << "MACRO " << cell.name << "\n";
    out << "  CLASS " << (cell.row ? "CORE" : "BLOCK") << " ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell.name << " 0 0 ;\n";
    out << "  SIZE " << microns(cell.width) << " BY " << microns(cell.height) << " ;\n";
    out << "  SYMMETRY " << cell.symmetry << " ;\n";
    if (cell.row) out << "  SITE " << cell.site << " ;\n";

    for (const Pin& pin : cell.pins) write_pin(out, pin);
    write_obstructions(out, cell);

    out << "END " << cell.name << "\n\n";
    out << "END LIBRARY\n";
    return out.str();
}

std::string site_lef(const SiteSpec& site) {
    if (site.name.empty()) {
        throw std::runtime_error("LEF: site without a name");
    }
    if (site.width <= 0 || site.height <= 0) {
        throw std::runtime_error("LEF of site " + site.name + ": size " + microns(site.width) +
                                 " by " + microns(site.height) + " is not positive");
    }

    std::ostringstream out;
    out << header();
    out << "SITE " << site.name << "\n";
    out << "  CLASS CORE ;\n";
    out << "  SYMMETRY Y ;\n";
    out << "  SIZE " << microns(site.width) << " BY " << microns(site.height) << " ;\n";
    out << "END " << site.name << "\n\n";
    out << "END LIBRARY\n";
    return out.str();
}

// The rename replaces the old file only once the new text is complete
void write_text_file(const std::string& path, const std::string& text) {
    const std::string part = path + ".part";

    std::ofstream file(part, std::ios::binary | std::ios::trunc);
    if (file) {
        file.write(text.data(), static_cast<std::streamsize>(text.size()));
        file.close();
    }
    bool written = !file.fail();

    if (written && std::rename(part.c_str(), path.c_str()) == 0) return;
    std::remove(part.c_str());
    throw std::runtime_error("cannot write " + path);
}

}  // namespace cisla
