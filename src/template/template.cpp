#include "template/template.hpp"

#include <stdexcept>

namespace cisla {

Template Template::from_rules(const RuleTable& rules) {
    Template t;

    // CHOICES
    t.site_width = to_dbu(0.48);
    t.track_pitch = to_dbu(0.42);
    t.height = 12 * t.track_pitch;
    t.rail_width = to_dbu(0.44);

    // RING BARS
    t.contact = rules.dbu("Cnt_a");
    t.bar = t.contact + 2 * rules.dbu("Cnt_c");
    const Coord half_bar = t.bar / 2;
    t.ptap_bottom = {-half_bar, half_bar};
    t.ntap_top = {t.height - half_bar, t.height + half_bar};

    // WELL EDGE AT HALF HEIGHT
    const Coord well_edge = t.height / 2;
    t.nwell = {well_edge, t.ntap_top.high + rules.dbu("NW_e")};
    t.nwell_overhang = half_bar + rules.dbu("NW_e");
    t.ptap_middle = {well_edge - rules.dbu("NW_f") - t.bar, well_edge - rules.dbu("NW_f")};
    t.ntap_middle = {well_edge + rules.dbu("NW_e"), well_edge + rules.dbu("NW_e") + t.bar};
    t.psd_margin = rules.dbu("pSD_c1");

    // POLY PADS FACING THE MIDDLE BARS
    const Coord pad = t.contact + 2 * rules.dbu("Cnt_d");
    t.nmos_pad = {t.ptap_middle.low - rules.dbu("Gat_d") - pad, t.ptap_middle.low - rules.dbu("Gat_d")};
    t.pmos_pad = {t.ntap_middle.high + rules.dbu("Gat_d"), t.ntap_middle.high + rules.dbu("Gat_d") + pad};

    // GATE ZONES
    t.nmos_gate = {t.ptap_bottom.high + t.psd_margin + rules.dbu("pSD_j"),
                   t.nmos_pad.low + rules.dbu("Cnt_d") - rules.dbu("Cnt_e")};
    t.pmos_gate.low = t.pmos_pad.high - rules.dbu("Cnt_d") + rules.dbu("Cnt_e");
    t.pmos_psd_inset = half_bar + rules.dbu("pSD_d1");
    const Coord psd_top = t.ntap_top.low - rules.dbu("pSD_d1");
    t.pmos_gate.high = psd_top - rules.dbu("pSD_i");
    t.pmos_psd = {t.pmos_gate.low - rules.dbu("pSD_i"), psd_top};
    t.device_inset = half_bar + rules.dbu("Act_b");

    if (t.pmos_psd.low < t.ntap_middle.high + rules.dbu("pSD_d1")) {
        throw RuleError("template: PMOS pSD reaches the ntap1 middle bar (pSD_d1)");
    }
    if (t.pmos_psd.high > t.height - t.contact / 2 - rules.dbu("Cnt_g1")) {
        throw RuleError("template: PMOS pSD reaches the ring contacts under VDD (Cnt_g1)");
    }
    if (t.nmos_gate.high <= t.nmos_gate.low || t.pmos_gate.high <= t.pmos_gate.low) {
        throw RuleError("template: a gate zone closes up");
    }
    return t;
}

Rect Template::vss_rail(Coord cell_width) const {
    return make_rect(0, -rail_width / 2, cell_width, rail_width / 2);
}

Rect Template::vdd_rail(Coord cell_width) const {
    return make_rect(0, height - rail_width / 2, cell_width, height + rail_width / 2);
}

namespace {

void draw_ring(Shapes& s, const std::string& activ, Band bottom, Band top, Coord width, bool solid) {
    const Coord half = (bottom.high - bottom.low) / 2;
    if (solid) {
        s.add(activ, make_rect(-half, bottom.low, width + half, top.high));
        return;
    }
    s.add(activ, make_rect(-half, bottom.low, width + half, bottom.high));
    s.add(activ, make_rect(-half, top.low, width + half, top.high));
    s.add(activ, make_rect(-half, bottom.low, half, top.high));
    s.add(activ, make_rect(width - half, bottom.low, width + half, top.high));
}

}  // namespace

void draw_template(Cell& cell, int sites, const Template& t) {
    if (sites < 1) throw std::invalid_argument("a cell needs at least one site");
    cell.width = t.width(sites);
    cell.height = t.height;
    Shapes& s = cell.shapes;
    const Coord w = cell.width;

    // A one-site cell has no room for two vertical bars, so its taps fill each zone
    const bool solid = sites == 1;

    // TAP RINGS
    Shapes ptap;
    draw_ring(ptap, layer::activ, t.ptap_bottom, t.ptap_middle, w, solid);
    s.add(layer::activ, ptap.on(layer::activ));
    s.add(layer::psd, bloated(ptap.on(layer::activ), t.psd_margin));
    draw_ring(s, layer::activ, t.ntap_middle, t.ntap_top, w, solid);

    // WELL AND PMOS IMPLANT
    s.add(layer::nwell, make_rect(-t.nwell_overhang, t.nwell.low, w + t.nwell_overhang, t.nwell.high));
    if (!solid) {
        s.add(layer::psd, make_rect(t.pmos_psd_inset, t.pmos_psd.low, w - t.pmos_psd_inset, t.pmos_psd.high));
    }

    // RING CONTACTS UNDER THE RAILS
    const Coord half_contact = t.contact / 2;
    for (int k = 0; k < sites; ++k) {
        const Coord x = t.site_width / 2 + k * t.site_width;
        s.add(layer::cont, make_rect(x - half_contact, -half_contact, x + half_contact, half_contact));
        s.add(layer::cont, make_rect(x - half_contact, t.height - half_contact, x + half_contact, t.height + half_contact));
    }

    // RAILS
    const Rect vss = t.vss_rail(w);
    const Rect vdd = t.vdd_rail(w);
    s.add(layer::metal1, vss);
    s.add(layer::metal1, vdd);
    s.add(layer::metal1_pin, vss);
    s.add(layer::metal1_pin, vdd);
    cell.labels.push_back({layer::metal1_text, w / 2, 0, "VSS"});
    cell.labels.push_back({layer::metal1_text, w / 2, t.height, "VDD"});
    cell.pins.push_back({"VDD", "INOUT", "POWER", "Metal1", {vdd}});
    cell.pins.push_back({"VSS", "INOUT", "GROUND", "Metal1", {vss}});

    // BOUNDARY
    s.add(layer::boundary, make_rect(0, 0, w, t.height));
}

}  // namespace cisla
