#include "rules/rules.hpp"
#include "symbolic/symbolic.hpp"
#include "template/template.hpp"
#include "tiler/tiler.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

using namespace cisla;
namespace fs = std::filesystem;

namespace {

const std::string root = CISLA_SOURCE_DIR;

const RuleTable& rules() {
    static const RuleTable table = RuleTable::load(root + "/rules/sg13g2.rules");
    return table;
}

Cell compile_case(const std::string& name, const RuleTable& table = rules()) {
    const Template tmpl = Template::from_rules(table);
    return compile_cell(load_symbolic(root + "/tests/cases/symbolic/" + name), table, tmpl);
}

// The message of the SourceError that compiling the case throws
std::string refusal(const std::string& name, const RuleTable& table = rules()) {
    try {
        compile_case(name, table);
    } catch (const SourceError& e) {
        return e.what();
    }
    return "accepted";
}

RuleTable rules_without(const std::string& dropped) {
    std::ifstream in(root + "/rules/sg13g2.rules");
    std::ostringstream kept;
    std::string line;
    while (std::getline(in, line)) {
        if (line.rfind(dropped + " ", 0) != 0) kept << line << "\n";
    }
    return RuleTable::parse(kept.str(), "short.rules");
}

}  // namespace

// WIDTH AND SPACING AT THE RULE

TEST(Symbolic, WireNarrowerThanRuleIsRefusedNamingIt) {
    const std::string message = refusal("width_under.sym");
    EXPECT_NE(message.find("width_under.sym:6:"), std::string::npos) << message;
    EXPECT_NE(message.find("M1_a"), std::string::npos) << message;
}

TEST(Symbolic, WireAtRuleWidthIsAccepted) {
    EXPECT_EQ(refusal("width_at.sym"), "accepted");
}

TEST(Symbolic, WiresCloserThanRuleAreRefusedNamingIt) {
    const std::string message = refusal("space_under.sym");
    EXPECT_NE(message.find("space_under.sym:5:"), std::string::npos) << message;
    EXPECT_NE(message.find("M1_b"), std::string::npos) << message;
}

TEST(Symbolic, WiresAtRuleSpacingAreAccepted) {
    EXPECT_EQ(refusal("space_at.sym"), "accepted");
}

// SOURCE ERRORS NAME FILE AND LINE

TEST(Symbolic, UnknownStatementNamesFileAndLine) {
    const std::string message = refusal("unknown_statement.sym");
    EXPECT_NE(message.find("unknown_statement.sym:5: unknown statement 'via'"), std::string::npos) << message;
}

TEST(Symbolic, LongGateIsDrawnAtItsLength) {
    const Cell cell = compile_case("long_gate.sym");
    bool found = false;
    for (const Rect& r : cell.shapes.rectangles(layer::poly)) {
        found = found || (width_of(r) == 450 && boost::polygon::yl(r) < 480);
    }
    EXPECT_TRUE(found);
    const Rect& drain = cell.diffusions.at("Y/nmos").front();
    EXPECT_EQ(boost::polygon::xl(drain), 720 + 80 + 110 + 450);
}

TEST(Symbolic, GateShorterThanTheRuleIsRefused) {
    const std::string message = refusal("short_gate.sym");
    EXPECT_NE(message.find("short_gate.sym:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("Gat_a"), std::string::npos) << message;
}

TEST(Symbolic, EmptyRowIsRefusedNamingTheLine) {
    const std::string message = refusal("empty_row.sym");
    EXPECT_NE(message.find("empty_row.sym:3: a row is diffusion, gate"), std::string::npos) << message;
}

TEST(Symbolic, RowEndingOnContactlessDiffusionIsRefused) {
    const std::string message = refusal("bare_row_end.sym");
    EXPECT_NE(message.find("bare_row_end.sym:3: a row ends on a contactless diffusion"), std::string::npos) << message;
}

TEST(Symbolic, UnknownNameIsRefused) {
    EXPECT_NE(refusal("unknown_net.sym").find("unknown_net.sym:5: unknown net 'Z'"), std::string::npos);
}

TEST(Symbolic, GarbledSiteCountIsRefused) {
    EXPECT_NE(refusal("garbled_sites.sym").find("garbled_sites.sym:2:"), std::string::npos);
}

TEST(Symbolic, ColumnBelowZeroIsRefused) {
    const std::string message = refusal("column_below_zero.sym");
    EXPECT_NE(message.find("column_below_zero.sym:3: column index '-1'"), std::string::npos) << message;
}

TEST(Symbolic, FirstColumnIsRead) {
    const CellSource source = load_symbolic(root + "/tests/cases/symbolic/first_column.sym");
    ASSERT_EQ(source.columns.size(), 1u);
    EXPECT_EQ(source.columns[0].index, 0);
    ASSERT_EQ(source.rowlines.size(), 1u);
    EXPECT_EQ(source.rowlines[0].net, "B");
}

TEST(Symbolic, BadRouteNetIsRefused) {
    const std::string message = refusal("bad_route_net.sym");
    EXPECT_NE(message.find("bad_route_net.sym:3: bad net name '2B'"), std::string::npos) << message;
}

TEST(Symbolic, BentSegmentIsRefused) {
    EXPECT_NE(refusal("bent_segment.sym").find("bent_segment.sym:3:"), std::string::npos);
}

TEST(Symbolic, DeviceWiderThanItsZoneIsRefused) {
    const std::string message = refusal("wide_pmos.sym");
    EXPECT_NE(message.find("wide_pmos.sym:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("fold"), std::string::npos) << message;
}

TEST(Symbolic, RowPastTheRingBarsIsRefused) {
    const std::string message = refusal("row_off_zone.sym");
    EXPECT_NE(message.find("row_off_zone.sym:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("Act_b"), std::string::npos) << message;
}

TEST(Symbolic, GateWithoutPadIsRefused) {
    EXPECT_NE(refusal("gate_without_pad.sym").find("has no pad"), std::string::npos);
}

TEST(Symbolic, MissingSourceFileIsRefused) {
    EXPECT_THROW(load_symbolic(root + "/tests/cases/symbolic/absent.sym"), SourceError);
}

// RULES THE CODE NEEDS

TEST(Symbolic, RuleMissingFromTableIsNamed) {
    const RuleTable table = rules_without("Cnt_f");
    ASSERT_FALSE(table.has("Cnt_f"));
    const std::string message = refusal("gate_without_pad.sym", table);
    EXPECT_NE(message.find("Cnt_f"), std::string::npos) << message;
}

TEST(Template, RuleMissingFromTableIsNamed) {
    try {
        Template::from_rules(rules_without("NW_e"));
        FAIL() << "template built without NW_e";
    } catch (const RuleError& e) {
        EXPECT_NE(std::string(e.what()).find("NW_e"), std::string::npos) << e.what();
    }
}

// TEMPLATE NUMBERS

TEST(Template, NumbersFollowTheRuleTable) {
    const Template t = Template::from_rules(rules());
    EXPECT_EQ(t.height, 5040);
    EXPECT_EQ(t.site_width, 480);
    EXPECT_EQ(t.bar, 300);
    EXPECT_EQ(t.ptap_middle.low, 1980);
    EXPECT_EQ(t.ptap_middle.high, 2280);
    EXPECT_EQ(t.ntap_middle.low, 2760);
    EXPECT_EQ(t.ntap_middle.high, 3060);
    EXPECT_EQ(t.nwell.low, 2520);
    EXPECT_EQ(t.nwell.high, 5430);
    EXPECT_EQ(t.nwell_overhang, 390);
    EXPECT_EQ(t.nmos_gate.low, 480);
    EXPECT_EQ(t.nmos_gate.high, 1540);
    EXPECT_EQ(t.pmos_gate.low, 3500);
    EXPECT_EQ(t.pmos_gate.high, 4560);
    EXPECT_EQ(t.nmos_pad.low, 1610);
    EXPECT_EQ(t.pmos_pad.low, 3130);
    EXPECT_EQ(t.pmos_psd.low, 3200);
    EXPECT_EQ(t.pmos_psd.high, 4860);
    EXPECT_EQ(t.pmos_psd_inset, 180);
    EXPECT_EQ(t.device_inset, 360);
}

TEST(Template, FoldedPmosOf112NeedsFiveSites) {
    const Cell cell = compile_case("folded_pmos.sym");
    EXPECT_EQ(cell.width, 2400);
    const std::string message = refusal("folded_pmos_short.sym");
    EXPECT_NE(message.find("folded_pmos_short.sym:7:"), std::string::npos) << message;
    EXPECT_NE(message.find("Act_b"), std::string::npos) << message;
}

TEST(Template, InverterTakesFourSites) {
    const Cell cell = compile_cell(load_symbolic(root + "/cells/inv_x1/inv_x1.sym"), rules(), Template::from_rules(rules()));
    EXPECT_EQ(cell.width, 1920);
    ASSERT_EQ(cell.pins.size(), 4u);
    EXPECT_EQ(cell.pins[0].name, "A");
    EXPECT_EQ(cell.pins[1].name, "Y");
    EXPECT_EQ(cell.pins[3].name, "VSS");
}

// COMMAND LINE

namespace {

int run_cisla(const std::string& source, const fs::path& gds, const fs::path& errors) {
    const std::string command = std::string(CISLA_BINARY_DIR) + "/cisla cell --rules " + root + "/rules/sg13g2.rules --layers " +
                                root + "/rules/sg13g2.layers --gds " + gds.string() + " " + root + "/" + source + " 2> " +
                                errors.string();
    return std::system(command.c_str());
}

fs::path command_folder() {
    const fs::path folder = fs::path(CISLA_BINARY_DIR) / "command_test";
    fs::create_directories(folder);
    return folder;
}

}  // namespace

TEST(Command, SourceErrorLeavesNoGds) {
    const fs::path folder = command_folder();
    const fs::path gds = folder / "probe.gds";
    std::ofstream(gds) << "stale";

    EXPECT_NE(run_cisla("tests/cases/symbolic/space_under.sym", gds, folder / "probe.txt"), 0);
    EXPECT_FALSE(fs::exists(gds));
    EXPECT_FALSE(fs::exists(gds.string() + ".part"));

    std::ifstream err(folder / "probe.txt");
    std::string text((std::istreambuf_iterator<char>(err)), std::istreambuf_iterator<char>());
    EXPECT_NE(text.find("space_under.sym:5:"), std::string::npos) << text;
}

TEST(Command, UnroutableNetLeavesNoGdsAndIsNamed) {
    const fs::path folder = command_folder();
    const fs::path gds = folder / "unroutable.gds";
    std::ofstream(gds) << "stale";

    EXPECT_NE(run_cisla("tests/cases/symbolic/unroutable.sym", gds, folder / "unroutable.txt"), 0);
    EXPECT_FALSE(fs::exists(gds));

    std::ifstream err(folder / "unroutable.txt");
    std::string text((std::istreambuf_iterator<char>(err)), std::istreambuf_iterator<char>());
    EXPECT_NE(text.find("unroutable.sym:11: cell probe: net 'Y'"), std::string::npos) << text;
}

TEST(Command, CleanSourceWritesGds) {
    const fs::path folder = command_folder();
    const fs::path gds = folder / "inv_x1.gds";
    fs::remove(gds);
    EXPECT_EQ(run_cisla("cells/inv_x1/inv_x1.sym", gds, folder / "inv_x1.txt"), 0);
    EXPECT_TRUE(fs::exists(gds));
}

// PIN TRACKS

TEST(Symbolic, PinClearOfEveryTrackIsRefused) {
    const std::string message = refusal("pin_off_track.sym");
    EXPECT_NE(message.find("pin_off_track.sym:3: pin 'P' covers no pin track"), std::string::npos) << message;
}

TEST(Symbolic, PinCentredOnTrackIsAccepted) {
    EXPECT_EQ(refusal("pin_on_track.sym"), "accepted");
}

// POLY, RING AND RAIL CLEARANCES

TEST(Symbolic, PadWithinGatDOfRingBarIsRefused) {
    const std::string message = refusal("pad_near_ring.sym");
    EXPECT_NE(message.find("pad_near_ring.sym:7: pad poly closer than Gat_d"), std::string::npos) << message;
}

TEST(Symbolic, PadAtGatDFromRingBarIsAccepted) {
    EXPECT_EQ(refusal("pad_at_ring_gap.sym"), "accepted");
}

TEST(Symbolic, PadWithinGatBOfAnotherGateIsRefused) {
    const std::string message = refusal("pad_near_other_gate.sym");
    EXPECT_NE(message.find("Gat_b"), std::string::npos) << message;
    EXPECT_NE(message.find("'A'"), std::string::npos) << message;
    EXPECT_NE(message.find("'B'"), std::string::npos) << message;
}

TEST(Symbolic, PadAtGatBFromAnotherGateIsAccepted) {
    EXPECT_EQ(refusal("pad_at_poly_space.sym"), "accepted");
}

TEST(Symbolic, UnwiredContactUnderLeastAreaIsRefused) {
    const std::string message = refusal("lone_contact.sym");
    EXPECT_NE(message.find("lone_contact.sym:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("M1_d"), std::string::npos) << message;
}

TEST(Symbolic, MetalWithinM1EOfRailIsRefused) {
    const std::string message = refusal("near_rail.sym");
    EXPECT_NE(message.find("near_rail.sym:4:"), std::string::npos) << message;
    EXPECT_NE(message.find("M1_e"), std::string::npos) << message;
}

TEST(Symbolic, MetalAtM1EFromRailIsAccepted) {
    EXPECT_EQ(refusal("rail_at_space.sym"), "accepted");
}

TEST(Symbolic, MetalWithinHalfSpaceOfCellSideIsRefused) {
    const std::string message = refusal("near_side.sym");
    EXPECT_NE(message.find("near_side.sym:4:"), std::string::npos) << message;
    EXPECT_NE(message.find("cell side"), std::string::npos) << message;
}

TEST(Symbolic, MetalAtHalfSpaceFromCellSideIsAccepted) {
    EXPECT_EQ(refusal("side_at_margin.sym"), "accepted");
}

TEST(Symbolic, FullFingersWithPadsAboveTheirGatesAreAccepted) {
    EXPECT_EQ(refusal("full_fingers.sym"), "accepted");
}

// DRAWN SENSE GATE
// The sense gate's row-line risers bend around other nets, and its spread tracks fall between the fixed rows

namespace {

const Cell& sense_gate() {
    static const Cell cell = [] {
        const Template tmpl = Template::from_rules(rules());
        return compile_cell(load_symbolic(root + "/cells/dcsl_sense_ph/dcsl_sense_ph.sym"), rules(), tmpl);
    }();
    return cell;
}

}  // namespace

TEST(Symbolic, EveryLabelOfTheSenseGateSitsOnItsMetal) {
    const Cell& cell = sense_gate();
    ASSERT_FALSE(cell.labels.empty());
    for (const Label& label : cell.labels) {
        const std::string drawing = label.layer.substr(0, label.layer.find('.')) + ".drawing";
        std::vector<Rect> rects;
        cell.shapes.on(drawing).get_rectangles(rects);
        const bool on_metal = std::any_of(rects.begin(), rects.end(), [&](const Rect& r) {
            return boost::polygon::contains(r, boost::polygon::point_data<Coord>(label.x, label.y));
        });
        EXPECT_TRUE(on_metal) << label.text << " at " << label.x << ", " << label.y << " on " << label.layer;
    }
}

TEST(Symbolic, EveryShapeOfTheSenseGateIsOnTheManufacturingGrid) {
    const Cell& cell = sense_gate();
    const Coord grid = rules().dbu("grid");
    for (const std::string& layer : cell.shapes.layers()) {
        std::vector<Rect> rects;
        cell.shapes.on(layer).get_rectangles(rects);
        for (const Rect& r : rects) {
            for (Coord value : {boost::polygon::xl(r), boost::polygon::yl(r), boost::polygon::xh(r), boost::polygon::yh(r)}) {
                EXPECT_EQ(value % grid, 0) << layer << " edge at " << value << " nm";
            }
        }
    }
}

// TILED ROW

namespace {

const Cell& bit_leaf() {
    static const Cell cell = [] {
        const Template tmpl = Template::from_rules(rules());
        return compile_cell(load_symbolic(root + "/cells/cam_bit/cam_bit.sym"), rules(), tmpl);
    }();
    return cell;
}

Cell tile_case(const std::string& name) {
    const Template tmpl = Template::from_rules(rules());
    return tile_array(load_array(root + "/tests/cases/tiler/" + name), {{"cam_bit", bit_leaf()}}, rules(), tmpl);
}

std::string tiling_refusal(const std::string& name) {
    try {
        tile_case(name);
    } catch (const SourceError& e) {
        return e.what();
    }
    return "accepted";
}

const Pin* find_pin(const Cell& cell, const std::string& name) {
    for (const auto& pin : cell.pins) {
        if (pin.name == name) return &pin;
    }
    return nullptr;
}

}  // namespace

TEST(Tiler, TwoBitsSitSideBySideUnderTheirLines) {
    const Cell row = tile_case("two_bits.array");
    EXPECT_EQ(row.width, 2 * bit_leaf().width);
    EXPECT_FALSE(row.row);

    std::vector<Rect> lines, vias;
    row.shapes.on("Metal3.drawing").get_rectangles(lines);
    row.shapes.on("Via2.drawing").get_rectangles(vias);
    EXPECT_EQ(lines.size(), 4u);
    size_t landings = 0;
    for (const auto& landing : bit_leaf().landings) landings += landing.layer == "Via2.drawing";
    EXPECT_EQ(vias.size(), 2 * landings);
}

TEST(Tiler, ColumnNetsArePinsOnFullHeightMetal2) {
    const Cell row = tile_case("two_bits.array");
    const Pin* pin = find_pin(row, "BL0");
    ASSERT_NE(pin, nullptr);
    EXPECT_EQ(pin->layer, "Metal2");
    ASSERT_EQ(pin->shapes.size(), 1u);
    EXPECT_EQ(boost::polygon::yl(pin->shapes[0]), 0);
    EXPECT_EQ(boost::polygon::yh(pin->shapes[0]), row.height);
    EXPECT_GE(boost::polygon::xl(pin->shapes[0]), bit_leaf().width);

    const Pin* line = find_pin(row, "WL");
    ASSERT_NE(line, nullptr);
    EXPECT_EQ(line->layer, "Metal3");
    EXPECT_EQ(find_pin(row, "ML"), nullptr);
}

TEST(Tiler, UnboundLeafPortIsRefused) {
    const std::string message = tiling_refusal("unbound_port.array");
    EXPECT_NE(message.find("unbound_port.array:2: port 'SLB'"), std::string::npos) << message;
}

TEST(Tiler, PortTheLeafLacksIsRefused) {
    const std::string message = tiling_refusal("unknown_port.array");
    EXPECT_NE(message.find("has no port 'DATA'"), std::string::npos) << message;
}

TEST(Tiler, UnknownLeafCellIsRefused) {
    const std::string message = tiling_refusal("unknown_leaf.array");
    EXPECT_NE(message.find("unknown_leaf.array:3: no leaf cell 'cam_cell'"), std::string::npos) << message;
}

TEST(Tiler, LandingWithoutItsLineIsRefused) {
    const std::string message = tiling_refusal("line_missing.array");
    EXPECT_NE(message.find("net 'VSS' lands on no line"), std::string::npos) << message;
}

TEST(Tiler, LineThatNoLeafReachesIsRefused) {
    const std::string message = tiling_refusal("line_without_landing.array");
    EXPECT_NE(message.find("line_without_landing.array:5: no leaf lands on the line of net 'BL0'"), std::string::npos) << message;
}

TEST(Tiler, GarbledBindingIsRefused) {
    const std::string message = tiling_refusal("garbled_binding.array");
    EXPECT_NE(message.find("garbled_binding.array:2: 'SL:SL1' is not port=net"), std::string::npos) << message;
}

TEST(Tiler, LineOffTheRowIsRefused) {
    const std::string message = tiling_refusal("line_off_row.array");
    EXPECT_NE(message.find("track 12 lies outside the row"), std::string::npos) << message;
}

TEST(Tiler, LandingOffItsLineIsRefused) {
    const std::string message = tiling_refusal("swapped_lines.array");
    EXPECT_NE(message.find("swapped_lines.array:2: the leaf lands net 'ML' off its line at track 4"), std::string::npos) << message;
}

TEST(Tiler, TwoLinesOnOneTrackAreRefused) {
    const std::string message = tiling_refusal("shared_track.array");
    EXPECT_NE(message.find("shared_track.array:7: track 3 holds a line already"), std::string::npos) << message;
}

TEST(Tiler, ColumnNetInTwoLeavesIsRefused) {
    const std::string message = tiling_refusal("column_twice.array");
    EXPECT_NE(message.find("column_twice.array:3: column net 'BL0' is reached in two leaves"), std::string::npos) << message;
}

TEST(Tiler, NetOfOneLeafAloneIsRefused) {
    const std::string message = tiling_refusal("lone_net.array");
    EXPECT_NE(message.find("lone_net.array:2: net 'SLX' reaches no other leaf and no pin"), std::string::npos) << message;
}

TEST(Tiler, RowMirrorsOnlyAboutX) {
    EXPECT_EQ(tile_case("two_bits.array").symmetry, "X");
}
