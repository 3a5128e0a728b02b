#pragma once

#include "geometry/geometry.hpp"
#include "rules/rules.hpp"

#include <string>

namespace cisla {

// Layer names used throughout, as in the kit's layer definitions
namespace layer {
inline const std::string activ = "Activ.drawing";
inline const std::string poly = "GatPoly.drawing";
inline const std::string cont = "Cont.drawing";
inline const std::string metal1 = "Metal1.drawing";
inline const std::string metal1_pin = "Metal1.pin";
inline const std::string metal1_text = "Metal1.text";
inline const std::string via1 = "Via1.drawing";
inline const std::string metal2 = "Metal2.drawing";
inline const std::string metal2_pin = "Metal2.pin";
inline const std::string metal2_text = "Metal2.text";
inline const std::string via2 = "Via2.drawing";
inline const std::string metal3 = "Metal3.drawing";
inline const std::string metal3_pin = "Metal3.pin";
inline const std::string metal3_text = "Metal3.text";
inline const std::string psd = "pSD.drawing";
inline const std::string nwell = "NWell.drawing";
inline const std::string boundary = "prBoundary.drawing";
}  // namespace layer

// Horizontal band [low, high] in dbu
struct Band {
    Coord low = 0;
    Coord high = 0;
};

// Every number of the cell template, in dbu. Choices are fixed here; the rest follows from the rule table.
struct Template {
    // CHOICES
    Coord site_width = 0;
    Coord height = 0;
    Coord track_pitch = 0;
    Coord rail_width = 0;

    // FROM THE RULES
    Coord bar = 0;                 // ring bar width, one contact with its Activ enclosure
    Coord contact = 0;
    Band ptap_bottom, ptap_middle;
    Band ntap_middle, ntap_top;
    Band nwell;
    Coord nwell_overhang = 0;      // past each cell edge
    Coord psd_margin = 0;          // pSD past the ptap bars
    Band nmos_gate;                // low edge fixed, high edge the widest finger
    Band pmos_gate;
    Band nmos_pad, pmos_pad;
    Band pmos_psd;
    Coord pmos_psd_inset = 0;      // pSD edge inside each cell edge
    Coord device_inset = 0;        // nearest device Activ to a cell edge

    static Template from_rules(const RuleTable& rules);

    Coord width(int sites) const { return sites * site_width; }
    Coord max_nmos_finger() const { return nmos_gate.high - nmos_gate.low; }
    Coord max_pmos_finger() const { return pmos_gate.high - pmos_gate.low; }
    Rect vss_rail(Coord cell_width) const;
    Rect vdd_rail(Coord cell_width) const;
};

// Rails, tap rings, wells, implants, boundary and rail pins of an empty cell
void draw_template(Cell& cell, int sites, const Template& t);

}  // namespace cisla
