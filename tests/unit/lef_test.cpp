#include "lef/lef_writer.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <sys/stat.h>
#include <sys/wait.h>

using namespace cisla;
using namespace boost::polygon::operators;

namespace {

const std::string generator = "cisla cell from tests/cases/inv_test.sym";

// TEST CELLS

Pin make_pin(const std::string& name, const std::string& direction, const std::string& use,
             std::vector<Rect> shapes) {
    Pin pin;
    pin.name = name;
    pin.direction = direction;
    pin.use = use;
    pin.layer = "Metal1";
    pin.shapes = std::move(shapes);
    return pin;
}

// Four sites wide, with metal beside the pins on Metal1 and Metal2
Cell inverter(bool reversed = false) {
    Cell cell;
    cell.name = "inv_test";
    cell.width = 1920;
    cell.height = 5040;
    cell.site = "cisla_site";

    std::vector<std::pair<std::string, Rect>> drawn = {
        {"Metal1.drawing", make_rect(0, -220, 1920, 220)},
        {"Metal1.drawing", make_rect(0, 4820, 1920, 5260)},
        {"Metal1.drawing", make_rect(300, 1300, 560, 1800)},
        {"Metal1.drawing", make_rect(1300, 600, 1560, 4400)},
        {"Metal1.drawing", make_rect(700, 220, 960, 1100)},
        {"Metal1.drawing", make_rect(960, 2400, 1560, 2660)},
        {"Metal1.drawing", make_rect(500, 3000, 1100, 3200)},
        {"Metal1.drawing", make_rect(900, 3000, 1100, 3800)},
        {"Metal2.drawing", make_rect(300, 2000, 1500, 2200)},
        {"Metal1.pin", make_rect(300, 1300, 560, 1800)},
        {"Activ.drawing", make_rect(200, 500, 1700, 1500)},
    };
    if (reversed) std::reverse(drawn.begin(), drawn.end());
    for (const auto& [layer, r] : drawn) cell.shapes.add(layer, r);

    cell.pins.push_back(make_pin("VDD", "INOUT", "POWER", {make_rect(0, 4820, 1920, 5260)}));
    cell.pins.push_back(make_pin("VSS", "INOUT", "GROUND", {make_rect(0, -220, 1920, 220)}));
    cell.pins.push_back(make_pin("A", "INPUT", "SIGNAL", {make_rect(300, 1300, 560, 1800)}));
    cell.pins.push_back(make_pin("Y", "OUTPUT", "SIGNAL", {make_rect(1300, 600, 1560, 4400)}));
    return cell;
}

Cell array_leaf() {
    Cell cell;
    cell.name = "leaf_test";
    cell.width = 2400;
    cell.height = 5040;
    cell.row = false;
    cell.shapes.add("Metal1.drawing", make_rect(0, -220, 2400, 220));
    cell.shapes.add("Metal1.drawing", make_rect(0, 4820, 2400, 5260));
    cell.pins.push_back(make_pin("VDD", "INOUT", "POWER", {make_rect(0, 4820, 2400, 5260)}));
    cell.pins.push_back(make_pin("VSS", "INOUT", "GROUND", {make_rect(0, -220, 2400, 220)}));
    return cell;
}

std::string error_of(const Cell& cell) {
    try {
        cell_lef(cell, generator);
    } catch (const std::runtime_error& e) {
        return e.what();
    }
    return "";
}

// LEF READING

std::string pin_block(const std::string& lef, const std::string& name) {
    auto begin = lef.find("  PIN " + name + "\n");
    auto end = lef.find("  END " + name + "\n", begin);
    if (begin == std::string::npos || end == std::string::npos) return "";
    return lef.substr(begin, end - begin);
}

// OBS rectangles by layer, in nanometres
std::map<std::string, std::vector<Rect>> obstructions(const std::string& lef) {
    std::map<std::string, std::vector<Rect>> out;
    auto begin = lef.find("  OBS\n");
    if (begin == std::string::npos) return out;

    std::istringstream lines(lef.substr(begin + 6));
    std::string line, layer;
    while (std::getline(lines, line) && line != "  END") {
        std::istringstream words(line);
        std::string keyword;
        words >> keyword;
        if (keyword == "LAYER") {
            words >> layer;
        } else if (keyword == "RECT") {
            double x1, y1, x2, y2;
            words >> x1 >> y1 >> x2 >> y2;
            out[layer].push_back(make_rect(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2)));
        }
    }
    return out;
}

void expect_exact_cover(const std::vector<Rect>& rects, const Region& expected) {
    Region written;
    long long area = 0;
    for (const Rect& r : rects) {
        written.insert(r);
        area += static_cast<long long>(width_of(r)) * height_of(r);
    }
    Region difference = written ^ expected;
    EXPECT_TRUE(difference.empty());
    EXPECT_EQ(area, static_cast<long long>(boost::polygon::area(expected)));
}

// OPENROAD

struct ReaderRun {
    int status = -1;
    std::string output;
};

ReaderRun read_with_openroad(const std::string& site_path, const std::string& cell_path,
                             const std::string& cell_name) {
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (pdk_root == nullptr) return {-1, "PDK_ROOT is not set"};
    std::string tech = std::string(pdk_root) +
                       "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";

    setenv("TECH_LEF", tech.c_str(), 1);
    setenv("SITE_LEF", site_path.c_str(), 1);
    setenv("CELL_LEF", cell_path.c_str(), 1);
    setenv("CELL_NAME", cell_name.c_str(), 1);

    std::string command =
        "openroad -no_init -exit " CISLA_SOURCE_DIR "/tests/lef_read.tcl 2>&1";
    ReaderRun run;
    FILE* pipe = popen(command.c_str(), "r");
    if (pipe == nullptr) return {-1, "cannot start openroad"};
    char buffer[4096];
    size_t count;
    while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) run.output.append(buffer, count);
    int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return run;
}

// One folder per test, so that tests run in parallel never share a file
std::string reader_folder() {
    std::string parent = CISLA_BINARY_DIR "/lef_read";
    std::string folder =
        parent + "/" + ::testing::UnitTest::GetInstance()->current_test_info()->name();
    mkdir(parent.c_str(), 0755);
    mkdir(folder.c_str(), 0755);
    return folder;
}

bool reader_complained(const std::string& output) {
    return output.find("[WARNING") != std::string::npos ||
           output.find("[ERROR") != std::string::npos;
}

}  // namespace

// MACRO

TEST(Lef, InverterHasMacroSizeSiteAndPins) {
    std::string lef = cell_lef(inverter(), generator);

    EXPECT_EQ(lef.rfind("# generated by cisla cell from tests/cases/inv_test.sym; do not edit\n"
                        "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n", 0), 0u);
    EXPECT_NE(lef.find("MACRO inv_test\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n"
                       "  FOREIGN inv_test 0 0 ;\n  SIZE 1.920 BY 5.040 ;\n"
                       "  SYMMETRY X Y ;\n  SITE cisla_site ;\n"),
              std::string::npos);
    EXPECT_NE(lef.find("END inv_test\n\nEND LIBRARY\n"), std::string::npos);

    auto vdd = lef.find("  PIN VDD\n");
    auto vss = lef.find("  PIN VSS\n");
    auto a = lef.find("  PIN A\n");
    auto y = lef.find("  PIN Y\n");
    ASSERT_NE(y, std::string::npos);
    EXPECT_LT(vdd, vss);
    EXPECT_LT(vss, a);
    EXPECT_LT(a, y);

    EXPECT_EQ(pin_block(lef, "VDD"),
              "  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n"
              "    PORT\n      LAYER Metal1 ;\n        RECT 0.000 4.820 1.920 5.260 ;\n"
              "    END\n");
    EXPECT_NE(pin_block(lef, "VSS").find("USE GROUND ;\n    SHAPE ABUTMENT ;\n"),
              std::string::npos);
    EXPECT_NE(pin_block(lef, "VSS").find("RECT 0.000 -0.220 1.920 0.220 ;"), std::string::npos);
    EXPECT_NE(pin_block(lef, "A").find("DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n"),
              std::string::npos);
    EXPECT_NE(pin_block(lef, "Y").find("DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    PORT\n"),
              std::string::npos);
    EXPECT_EQ(pin_block(lef, "A").find("SHAPE"), std::string::npos);
    EXPECT_EQ(pin_block(lef, "Y").find("SHAPE"), std::string::npos);
}

TEST(Lef, ObstructionsCoverExactlyTheMetalOutsidePins) {
    Cell cell = inverter();
    auto obs = obstructions(cell_lef(cell, generator));

    ASSERT_EQ(obs.size(), 2u);
    ASSERT_EQ(obs.count("Metal1"), 1u);
    ASSERT_EQ(obs.count("Metal2"), 1u);

    Region metal1 = cell.shapes.on("Metal1.drawing");
    for (const Pin& pin : cell.pins) {
        for (const Rect& shape : pin.shapes) metal1 -= shape;
    }
    expect_exact_cover(obs["Metal1"], metal1);
    expect_exact_cover(obs["Metal2"], cell.shapes.on("Metal2.drawing"));

    // The strap off the VSS rail, the part of the link beside Y and the L
    Region internal;
    internal.insert(make_rect(700, 220, 960, 1100));
    internal.insert(make_rect(960, 2400, 1300, 2660));
    internal.insert(make_rect(500, 3000, 1100, 3200));
    internal.insert(make_rect(900, 3200, 1100, 3800));
    expect_exact_cover(obs["Metal1"], internal);
}

TEST(Lef, CellWithAllMetalInPinsHasNoObstructions) {
    std::string lef = cell_lef(array_leaf(), generator);
    EXPECT_EQ(lef.find("OBS"), std::string::npos);
}

TEST(Lef, OutputDoesNotDependOnDrawingOrder) {
    std::string forward = cell_lef(inverter(), generator);
    EXPECT_EQ(forward, cell_lef(inverter(), generator));
    EXPECT_EQ(forward, cell_lef(inverter(true), generator));
}

TEST(Lef, ArrayLeafIsBlockWithoutSite) {
    std::string lef = cell_lef(array_leaf(), generator);
    EXPECT_NE(lef.find("  CLASS BLOCK ;\n"), std::string::npos);
    EXPECT_EQ(lef.find("CLASS CORE"), std::string::npos);
    EXPECT_EQ(lef.find("SITE"), std::string::npos);
    EXPECT_NE(lef.find("  SIZE 2.400 BY 5.040 ;\n"), std::string::npos);
}

// NUMBERS

TEST(Lef, NumbersHaveThreeDecimalsAndNoNegativeZero) {
    Cell cell;
    cell.name = "numbers_test";
    cell.width = 1920;
    cell.height = 5040;
    cell.site = "cisla_site";
    cell.shapes.add("Metal1.drawing", make_rect(-5, -220, 1920, 220));
    cell.pins.push_back(make_pin("VSS", "INOUT", "GROUND", {make_rect(-5, -220, 5, 220)}));

    std::string lef = cell_lef(cell, generator);
    EXPECT_NE(lef.find("RECT -0.005 -0.220 0.005 0.220 ;"), std::string::npos);
    EXPECT_NE(lef.find("RECT 0.005 -0.220 1.920 0.220 ;"), std::string::npos);
    EXPECT_EQ(lef.find("-0.000"), std::string::npos);
    EXPECT_EQ(lef.find("e+"), std::string::npos);
    EXPECT_EQ(lef.find("e-"), std::string::npos);
}

// REFUSED INPUT

TEST(Lef, PinOneGridStepPastItsMetalThrows) {
    Cell cell = inverter();
    cell.pins[2].shapes[0] = make_rect(300, 1300, 560, 1805);
    std::string error = error_of(cell);
    EXPECT_NE(error.find("pin A"), std::string::npos) << error;
}

TEST(Lef, PinOnLayerWithoutMetalThrows) {
    Cell cell = inverter();
    cell.pins[3].layer = "Metal3";
    std::string error = error_of(cell);
    EXPECT_NE(error.find("pin Y"), std::string::npos) << error;
}

TEST(Lef, PinOnNonRoutingLayerThrows) {
    Cell cell = inverter();
    cell.pins[2].layer = "Activ";
    std::string error = error_of(cell);
    EXPECT_NE(error.find("pin A"), std::string::npos) << error;
}

TEST(Lef, PinWithoutShapesThrows) {
    Cell cell = inverter();
    cell.pins[3].shapes.clear();
    std::string error = error_of(cell);
    EXPECT_NE(error.find("pin Y"), std::string::npos) << error;
}

TEST(Lef, UnknownDirectionThrows) {
    Cell cell = inverter();
    cell.pins[2].direction = "IN";
    std::string error = error_of(cell);
    EXPECT_NE(error.find("pin A"), std::string::npos) << error;
}

TEST(Lef, UnknownUseThrows) {
    Cell cell = inverter();
    cell.pins[0].use = "SUPPLY";
    std::string error = error_of(cell);
    EXPECT_NE(error.find("pin VDD"), std::string::npos) << error;
}

TEST(Lef, RepeatedPinThrows) {
    Cell cell = inverter();
    cell.pins.push_back(cell.pins[2]);
    std::string error = error_of(cell);
    EXPECT_NE(error.find("pin A"), std::string::npos) << error;
}

TEST(Lef, RowCellWithoutSiteThrows) {
    Cell cell = inverter();
    cell.site.clear();
    EXPECT_NE(error_of(cell).find("inv_test"), std::string::npos);
}

TEST(Lef, CellWithoutSizeThrows) {
    Cell cell = inverter();
    cell.width = 0;
    EXPECT_NE(error_of(cell).find("inv_test"), std::string::npos);
}

// SITE

TEST(Lef, SiteHasCoreClassSymmetryAndSize) {
    std::string lef = site_lef({"cisla_site", 480, 5040}, generator);
    EXPECT_NE(lef.find("SITE cisla_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
                       "  SIZE 0.480 BY 5.040 ;\nEND cisla_site\n\nEND LIBRARY\n"),
              std::string::npos);
}

TEST(Lef, FirstLineNamesTheGenerator) {
    EXPECT_EQ(site_lef({"cisla_site", 480, 5040}, "cisla site from rules/sg13g2.rules").rfind(
                  "# generated by cisla site from rules/sg13g2.rules; do not edit\nVERSION 5.8 ;\n", 0),
              0u);
    EXPECT_THROW(cell_lef(inverter(), ""), std::runtime_error);
    EXPECT_THROW(site_lef({"cisla_site", 480, 5040}, ""), std::runtime_error);
}

TEST(Lef, SiteWithoutSizeThrows) {
    EXPECT_THROW(site_lef({"cisla_site", 480, 0}, generator), std::runtime_error);
    EXPECT_THROW(site_lef({"", 480, 5040}, generator), std::runtime_error);
}

// FILES

TEST(Lef, TextFileIsWrittenWithoutPart) {
    std::string path = reader_folder() + "/written.lef";
    write_text_file(path, "END LIBRARY\n");

    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    EXPECT_EQ(text.str(), "END LIBRARY\n");
    EXPECT_FALSE(std::ifstream(path + ".part").good());
}

TEST(Lef, UnwritablePathThrowsNamingIt) {
    std::string path = reader_folder() + "/no_such_folder/cell.lef";
    try {
        write_text_file(path, "END LIBRARY\n");
        FAIL() << "no error for " << path;
    } catch (const std::runtime_error& e) {
        EXPECT_NE(std::string(e.what()).find(path), std::string::npos) << e.what();
    }
    EXPECT_FALSE(std::ifstream(path + ".part").good());
}

// SECOND READER

TEST(Lef, OpenroadReadsSiteAndInverter) {
    std::string folder = reader_folder();
    write_text_file(folder + "/site.lef", site_lef({"cisla_site", 480, 5040}, generator));
    write_text_file(folder + "/inv_test.lef", cell_lef(inverter(), generator));

    ReaderRun run = read_with_openroad(folder + "/site.lef", folder + "/inv_test.lef", "inv_test");
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_FALSE(reader_complained(run.output)) << run.output;
    EXPECT_NE(run.output.find("master inv_test type CORE site cisla_site 480 5040\n"),
              std::string::npos)
        << run.output;
    EXPECT_NE(run.output.find("width 1920 height 5040 pins 4\n"), std::string::npos)
        << run.output;
}

TEST(Lef, OpenroadReadsArrayLeaf) {
    std::string folder = reader_folder();
    write_text_file(folder + "/site.lef", site_lef({"cisla_site", 480, 5040}, generator));
    write_text_file(folder + "/leaf_test.lef", cell_lef(array_leaf(), generator));

    ReaderRun run =
        read_with_openroad(folder + "/site.lef", folder + "/leaf_test.lef", "leaf_test");
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_FALSE(reader_complained(run.output)) << run.output;
    EXPECT_NE(run.output.find("master leaf_test type BLOCK site none\n"), std::string::npos)
        << run.output;
    EXPECT_NE(run.output.find("width 2400 height 5040 pins 2\n"), std::string::npos)
        << run.output;
}

TEST(Lef, OpenroadRunFailsForMissingMaster) {
    std::string folder = reader_folder();
    write_text_file(folder + "/site.lef", site_lef({"cisla_site", 480, 5040}, generator));
    write_text_file(folder + "/inv_test.lef", cell_lef(inverter(), generator));

    ReaderRun run =
        read_with_openroad(folder + "/site.lef", folder + "/inv_test.lef", "no_such_cell");
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("no master no_such_cell\n"), std::string::npos) << run.output;
    EXPECT_EQ(run.output.find("width "), std::string::npos) << run.output;
}

TEST(Lef, OpenroadWarningIsCaught) {
    std::string folder = reader_folder();
    Cell cell = inverter();
    cell.site = "other_site";
    write_text_file(folder + "/site.lef", site_lef({"cisla_site", 480, 5040}, generator));
    write_text_file(folder + "/other_site.lef", cell_lef(cell, generator));

    ReaderRun run =
        read_with_openroad(folder + "/site.lef", folder + "/other_site.lef", "inv_test");
    EXPECT_TRUE(reader_complained(run.output)) << run.output;
}

TEST(Lef, OpenroadRunFailsForCutLef) {
    std::string folder = reader_folder();
    std::string lef = cell_lef(inverter(), generator);
    write_text_file(folder + "/site.lef", site_lef({"cisla_site", 480, 5040}, generator));
    write_text_file(folder + "/cut.lef", lef.substr(0, lef.find("  PIN A\n")));

    ReaderRun run = read_with_openroad(folder + "/site.lef", folder + "/cut.lef", "inv_test");
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_TRUE(reader_complained(run.output)) << run.output;
}
