#include "gds/gds_writer.hpp"

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <sstream>
#include <tuple>

using namespace cisla;
namespace fs = std::filesystem;

namespace {

// FIXTURES
const char* const layer_text =
    "Activ.drawing 1 0\n"
    "GatPoly.drawing 5 0\n"
    "Cont.drawing 6 0\n"
    "Metal1.drawing 8 0\n"
    "Metal1.pin 8 2\n"
    "Metal1.text 8 25\n"
    "Metal2.drawing 10 0\n";

LayerTable test_layers() {
    return LayerTable::parse(layer_text, "gds test");
}

fs::path scratch(const std::string& name) {
    const fs::path folder = fs::path(CISLA_BINARY_DIR) / "gds_test";
    fs::create_directories(folder);
    const fs::path path = folder / name;
    fs::remove_all(path);
    fs::remove(path.string() + ".part");
    return path;
}

Cell inverter() {
    Cell cell;
    cell.name = "inv_x1";
    cell.width = 1440;
    cell.height = 5040;
    cell.shapes.add("Activ.drawing", make_rect(240, 480, 1200, 1540));
    cell.shapes.add("GatPoly.drawing", make_rect(650, 300, 780, 4700));
    cell.shapes.add("Cont.drawing", make_rect(370, 920, 530, 1080));
    cell.shapes.add("Metal1.drawing", make_rect(0, -220, 1440, 220));
    cell.shapes.add("Metal1.drawing", make_rect(0, 4820, 1440, 5260));
    cell.shapes.add("Metal1.pin", make_rect(940, 1260, 1100, 3780));

    // L-shape drawn as two overlapping bars
    cell.shapes.add("Metal2.drawing", make_rect(200, 600, 360, 2000));
    cell.shapes.add("Metal2.drawing", make_rect(200, 1840, 900, 2000));

    cell.labels.push_back({"Metal1.text", 720, 0, "VSS"});
    cell.labels.push_back({"Metal1.text", 720, 5040, "VDD"});
    cell.labels.push_back({"Metal1.text", 1020, 2520, "Y"});
    return cell;
}

Cell tap() {
    Cell cell;
    cell.name = "tap";
    cell.width = 480;
    cell.height = 5040;
    cell.shapes.add("Activ.drawing", make_rect(-150, -150, 630, 150));
    cell.shapes.add("Cont.drawing", make_rect(160, -80, 320, 80));
    cell.shapes.add("Metal1.drawing", make_rect(0, -220, 480, 220));
    cell.labels.push_back({"Metal1.text", -40, -10, "VSS"});
    return cell;
}

std::string read_bytes(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

std::string quoted(const std::string& text) {
    std::string out = "'";
    for (char c : text) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return out + "'";
}

// EXPECTATIONS
using Box = std::tuple<Coord, Coord, Coord, Coord>;

struct LayerBoxes {
    LayerSpec spec;
    std::vector<Box> boxes;
};

struct Expected {
    std::string name;
    std::vector<LayerBoxes> layers;
    std::vector<std::tuple<LayerSpec, Label>> labels;
};

Expected expected_of(const Cell& cell, const LayerTable& table) {
    namespace gtl = boost::polygon;
    Expected out;
    out.name = cell.name;
    for (const std::string& layer : cell.shapes.layers()) {
        LayerBoxes entry{table.get(layer), {}};
        for (const Rect& r : cell.shapes.rectangles(layer)) {
            entry.boxes.emplace_back(gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r));
        }
        std::sort(entry.boxes.begin(), entry.boxes.end());
        out.layers.push_back(entry);
    }
    for (const Label& label : cell.labels) out.labels.emplace_back(table.get(label.layer), label);
    return out;
}

std::string to_json(const std::vector<Expected>& cells) {
    std::ostringstream out;
    out << "{\"cells\": [";
    for (std::size_t c = 0; c < cells.size(); ++c) {
        const Expected& cell = cells[c];
        out << (c ? ", " : "") << "{\"name\": \"" << cell.name << "\", \"layers\": [";
        for (std::size_t l = 0; l < cell.layers.size(); ++l) {
            const LayerBoxes& layer = cell.layers[l];
            out << (l ? ", " : "") << "{\"layer\": " << layer.spec.layer
                << ", \"datatype\": " << layer.spec.datatype << ", \"boxes\": [";
            for (std::size_t b = 0; b < layer.boxes.size(); ++b) {
                const auto& [x1, y1, x2, y2] = layer.boxes[b];
                out << (b ? ", " : "") << "[" << x1 << ", " << y1 << ", " << x2 << ", " << y2 << "]";
            }
            out << "]}";
        }
        out << "], \"labels\": [";
        for (std::size_t t = 0; t < cell.labels.size(); ++t) {
            const auto& [spec, label] = cell.labels[t];
            out << (t ? ", " : "") << "{\"layer\": " << spec.layer << ", \"datatype\": "
                << spec.datatype << ", \"x\": " << label.x << ", \"y\": " << label.y
                << ", \"string\": \"" << label.text << "\"}";
        }
        out << "]}";
    }
    out << "]}\n";
    return out.str();
}

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    out << text;
    ASSERT_TRUE(out.good()) << path;
}

// READBACK
struct Outcome {
    int status = -1;
    std::string output;
};

// The prefix sets variables for the interpreter, such as PYTHONPATH
Outcome readback(const fs::path& gds, const fs::path& json, const std::string& prefix = "") {
    const char* python = std::getenv("PYTHON_EXE");
    const std::string interpreter = python && *python ? python : "python3";
    const fs::path script = fs::path(CISLA_SOURCE_DIR) / "tests" / "gds_readback.py";
    const std::string command = prefix + quoted(interpreter) + " " + quoted(script.string()) +
                                " " + quoted(gds.string()) + " " + quoted(json.string()) + " 2>&1";

    Outcome run;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) {
        run.output = "cannot start " + command;
        return run;
    }
    char buffer[4096];
    std::size_t count;
    while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) run.output.append(buffer, count);
    const int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return run;
}

class GdsReadback : public ::testing::Test {
protected:
    void SetUp() override {
        // CTest may run these cases at once, so each has its own files
        const std::string name = ::testing::UnitTest::GetInstance()->current_test_info()->name();
        gds_ = scratch(name + ".gds");
        json_ = scratch(name + ".json");
        const Cell first = inverter();
        const Cell second = tap();
        write_gds(gds_.string(), {&first, &second}, layers_, "cisla_test");
        cells_ = {expected_of(first, layers_), expected_of(second, layers_)};
    }

    Outcome check(const std::vector<Expected>& cells) {
        write_text(json_, to_json(cells));
        return readback(gds_, json_);
    }

    LayerTable layers_ = test_layers();
    fs::path gds_;
    fs::path json_;
    std::vector<Expected> cells_;
};

// Payload of the first record of this type, or an empty string
std::string record_payload(const std::string& bytes, std::uint16_t type) {
    std::size_t offset = 0;
    while (offset + 4 <= bytes.size()) {
        const auto length = static_cast<std::size_t>(static_cast<unsigned char>(bytes[offset]) << 8 |
                                                     static_cast<unsigned char>(bytes[offset + 1]));
        const auto kind = static_cast<std::uint16_t>(static_cast<unsigned char>(bytes[offset + 2]) << 8 |
                                                     static_cast<unsigned char>(bytes[offset + 3]));
        if (length < 4) break;
        if (kind == type) return bytes.substr(offset + 4, length - 4);
        offset += length;
    }
    return {};
}

}  // namespace

// EIGHT-BYTE REALS
TEST(GdsReal, UnitsAreNearestPatterns) {
    // 1e-3 is 0.256 * 16^-2, and 0.256 * 2^56 ends in 0xEF with 0.616 left over, so it rounds up
    EXPECT_EQ(gds_real(1, -3), 0x3E4189374BC6A7F0u);
    // 1e-9 is 0.268435456 * 16^-7, and the mantissa ends in 0x52 with 0.795 left over
    EXPECT_EQ(gds_real(1, -9), 0x3944B82FA09B5A53u);
}

TEST(GdsReal, ExactValues) {
    EXPECT_EQ(gds_real(1, 0), 0x4110000000000000u);
    EXPECT_EQ(gds_real(5, -1), 0x4080000000000000u);
    EXPECT_EQ(gds_real(0, 0), 0x0000000000000000u);
    EXPECT_EQ(gds_real(-1, 0), 0xC110000000000000u);
    EXPECT_EQ(gds_real(16, 0), 0x4210000000000000u);
    EXPECT_EQ(gds_real(15, 0), 0x41F0000000000000u);
}

TEST(GdsReal, PowerOfTenLimits) {
    EXPECT_NO_THROW(gds_real(1, -18));
    EXPECT_NO_THROW(gds_real(1, 18));
    EXPECT_THROW(gds_real(1, -19), GdsError);
    EXPECT_THROW(gds_real(1, 19), GdsError);
}

// READBACK THROUGH KLAYOUT
TEST_F(GdsReadback, TwoCellLibraryMatches) {
    const Outcome run = check(cells_);
    EXPECT_EQ(run.status, 0) << run.output;
    EXPECT_EQ(run.output, "readback ok\n");
}

TEST_F(GdsReadback, BoxMovedByOneNanometreFails) {
    auto& [x1, y1, x2, y2] = cells_[1].layers[0].boxes[0];
    ++x1;
    ++x2;
    const Outcome run = check(cells_);
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_EQ(run.output.find("readback ok"), std::string::npos) << run.output;
}

TEST_F(GdsReadback, SameAreaInMoreBoxesFails) {
    auto& boxes = cells_[1].layers[0].boxes;
    const auto [x1, y1, x2, y2] = boxes[0];
    boxes[0] = {x1, y1, x1 + 100, y2};
    boxes.emplace_back(x1 + 100, y1, x2, y2);
    const Outcome run = check(cells_);
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_EQ(run.output.find("readback ok"), std::string::npos) << run.output;
}

TEST_F(GdsReadback, WrongLabelFails) {
    std::get<Label>(cells_[0].labels[2]).text = "A";
    const Outcome run = check(cells_);
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_EQ(run.output.find("readback ok"), std::string::npos) << run.output;
}

TEST_F(GdsReadback, SwappedCellOrderFails) {
    std::swap(cells_[0], cells_[1]);
    const Outcome run = check(cells_);
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_EQ(run.output.find("readback ok"), std::string::npos) << run.output;
}

TEST_F(GdsReadback, ChangedUnitBitFails) {
    std::string bytes = read_bytes(gds_);
    const std::string units = record_payload(bytes, 0x0305);
    ASSERT_EQ(units.size(), 16u);
    const std::size_t last = bytes.find(units) + 15;
    bytes[last] = static_cast<char>(bytes[last] ^ 1);
    write_text(gds_, bytes);

    const Outcome run = check(cells_);
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("database unit bits"), std::string::npos) << run.output;
}

TEST_F(GdsReadback, TruncatedFileFails) {
    const std::string bytes = read_bytes(gds_);
    write_text(gds_, bytes.substr(0, bytes.size() - 4));
    const Outcome run = check(cells_);
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_EQ(run.output.find("readback ok"), std::string::npos) << run.output;
}

TEST_F(GdsReadback, MissingFileFails) {
    write_text(json_, to_json(cells_));
    const Outcome run = readback(gds_.string() + ".absent", json_);
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_EQ(run.output.find("readback ok"), std::string::npos) << run.output;
}

TEST_F(GdsReadback, GarbledExpectationFails) {
    write_text(json_, to_json(cells_).substr(0, 40));
    const Outcome run = readback(gds_, json_);
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_EQ(run.output.find("readback ok"), std::string::npos) << run.output;
}

TEST_F(GdsReadback, MissingKlayoutFails) {
    // A klayout package earlier on the path that refuses to import stands in for a missing one
    const fs::path shadow = scratch("shadow");
    fs::create_directories(shadow / "klayout");
    write_text(shadow / "klayout" / "__init__.py", "raise ImportError('klayout hidden')\n");
    write_text(json_, to_json(cells_));

    const Outcome run = readback(gds_, json_, "PYTHONPATH=" + quoted(shadow.string()) + " ");
    EXPECT_NE(run.status, 0) << run.output;
    EXPECT_NE(run.output.find("klayout"), std::string::npos) << run.output;
    EXPECT_EQ(run.output.find("readback ok"), std::string::npos) << run.output;
}

// WRITER
TEST(GdsWriter, StreamStartsWithVersionAndFixedDates) {
    const fs::path path = scratch("header.gds");
    const Cell cell = tap();
    write_gds(path.string(), {&cell}, test_layers());
    const std::string bytes = read_bytes(path);

    ASSERT_GE(bytes.size(), 6u);
    EXPECT_EQ(bytes.substr(0, 6), std::string("\x00\x06\x00\x02\x02\x58", 6));
    const std::string dates = record_payload(bytes, 0x0102);
    const std::string epoch("\x07\xB2\x00\x01\x00\x01\x00\x00\x00\x00\x00\x00", 12);
    EXPECT_EQ(dates, epoch + epoch);
    EXPECT_EQ(record_payload(bytes, 0x0502), epoch + epoch);
    EXPECT_EQ(bytes.substr(bytes.size() - 4), std::string("\x00\x04\x04\x00", 4));
}

TEST(GdsWriter, OddStringsArePaddedWithNul) {
    const fs::path path = scratch("padding.gds");
    const Cell cell = tap();
    write_gds(path.string(), {&cell}, test_layers());
    const std::string bytes = read_bytes(path);

    EXPECT_EQ(record_payload(bytes, 0x0206), std::string("cisla\0", 6));
    EXPECT_EQ(record_payload(bytes, 0x0606), std::string("tap\0", 4));
    EXPECT_EQ(record_payload(bytes, 0x1906), std::string("VSS\0", 4));

    std::size_t offset = 0;
    while (offset < bytes.size()) {
        const std::size_t length = static_cast<unsigned char>(bytes[offset]) << 8 |
                                   static_cast<unsigned char>(bytes[offset + 1]);
        ASSERT_GE(length, 4u);
        ASSERT_EQ(length % 2, 0u) << "at byte " << offset;
        offset += length;
    }
    EXPECT_EQ(offset, bytes.size());
}

TEST(GdsWriter, RepeatedWritesAreByteIdentical) {
    const fs::path first = scratch("first.gds");
    const fs::path second = scratch("second.gds");
    const Cell a = inverter();
    const Cell b = tap();
    write_gds(first.string(), {&a, &b}, test_layers());
    write_gds(second.string(), {&a, &b}, test_layers());

    const std::string bytes = read_bytes(first);
    EXPECT_FALSE(bytes.empty());
    EXPECT_EQ(bytes, read_bytes(second));
}

TEST(GdsWriter, UnknownLayerThrowsNamingIt) {
    const fs::path path = scratch("unknown.gds");
    Cell cell = tap();
    cell.shapes.add("Metal9.drawing", make_rect(0, 0, 100, 100));

    try {
        write_gds(path.string(), {&cell}, test_layers());
        FAIL() << "no error for Metal9.drawing";
    } catch (const GdsError& e) {
        EXPECT_NE(std::string(e.what()).find("Metal9.drawing"), std::string::npos) << e.what();
    }
    EXPECT_FALSE(fs::exists(path));
    EXPECT_FALSE(fs::exists(path.string() + ".part"));
}

TEST(GdsWriter, UnknownLabelLayerThrowsNamingIt) {
    const fs::path path = scratch("unknown_label.gds");
    Cell cell = tap();
    cell.labels.push_back({"Metal9.text", 0, 0, "A"});

    try {
        write_gds(path.string(), {&cell}, test_layers());
        FAIL() << "no error for Metal9.text";
    } catch (const GdsError& e) {
        EXPECT_NE(std::string(e.what()).find("Metal9.text"), std::string::npos) << e.what();
    }
    EXPECT_FALSE(fs::exists(path));
    EXPECT_FALSE(fs::exists(path.string() + ".part"));
}

TEST(GdsWriter, FailedWriteKeepsEarlierFile) {
    const fs::path path = scratch("kept.gds");
    const Cell good = tap();
    write_gds(path.string(), {&good}, test_layers());
    const std::string before = read_bytes(path);

    Cell bad = tap();
    bad.shapes.add("Metal9.drawing", make_rect(0, 0, 100, 100));
    EXPECT_THROW(write_gds(path.string(), {&bad}, test_layers()), GdsError);
    EXPECT_EQ(read_bytes(path), before);
    EXPECT_FALSE(fs::exists(path.string() + ".part"));
}

TEST(GdsWriter, UnwritablePathThrows) {
    const fs::path folder = scratch("absent_folder");
    const fs::path path = folder / "cell.gds";
    const Cell cell = tap();

    EXPECT_THROW(write_gds(path.string(), {&cell}, test_layers()), GdsError);
    EXPECT_FALSE(fs::exists(path));
    EXPECT_FALSE(fs::exists(path.string() + ".part"));
}

TEST(GdsWriter, StructureNames) {
    const fs::path path = scratch("names.gds");
    const LayerTable layers = test_layers();
    Cell cell = tap();

    cell.name = std::string(32, 'a');
    EXPECT_NO_THROW(write_gds(path.string(), {&cell}, layers));
    cell.name = "a$b?c_9";
    EXPECT_NO_THROW(write_gds(path.string(), {&cell}, layers));
    fs::remove(path);

    for (const std::string& bad : {std::string(33, 'a'), std::string("inv-x1"),
                                  std::string("inv x1"), std::string("")}) {
        cell.name = bad;
        EXPECT_THROW(write_gds(path.string(), {&cell}, layers), GdsError) << "'" << bad << "'";
    }
    EXPECT_FALSE(fs::exists(path));
    EXPECT_FALSE(fs::exists(path.string() + ".part"));
}

TEST(GdsWriter, LibraryNameIsChecked) {
    const fs::path path = scratch("library_name.gds");
    const Cell cell = tap();
    EXPECT_THROW(write_gds(path.string(), {&cell}, test_layers(), "cisla lib"), GdsError);
    EXPECT_THROW(write_gds(path.string(), {&cell}, test_layers(), std::string(33, 'a')), GdsError);
    EXPECT_FALSE(fs::exists(path));
}

TEST(GdsWriter, DuplicateStructureThrows) {
    const fs::path path = scratch("duplicate.gds");
    const Cell a = tap();
    const Cell b = tap();
    EXPECT_THROW(write_gds(path.string(), {&a, &b}, test_layers()), GdsError);
    EXPECT_FALSE(fs::exists(path));
}

TEST(GdsWriter, LabelLength) {
    const fs::path path = scratch("label.gds");
    Cell cell = tap();

    cell.labels = {{"Metal1.text", 0, 0, std::string(512, 'n')}};
    EXPECT_NO_THROW(write_gds(path.string(), {&cell}, test_layers()));
    fs::remove(path);

    cell.labels = {{"Metal1.text", 0, 0, std::string(513, 'n')}};
    EXPECT_THROW(write_gds(path.string(), {&cell}, test_layers()), GdsError);
    cell.labels = {{"Metal1.text", 0, 0, ""}};
    EXPECT_THROW(write_gds(path.string(), {&cell}, test_layers()), GdsError);
    EXPECT_FALSE(fs::exists(path));
}

TEST(GdsWriter, LayerNumberLimit) {
    const fs::path path = scratch("layer_number.gds");
    const LayerTable layers = LayerTable::parse(
        "Edge.drawing 32767 32767\nHigh.drawing 32768 0\nWide.drawing 0 32768\n", "gds test");
    Cell cell = tap();
    cell.shapes = Shapes();
    cell.labels.clear();

    cell.shapes.add("Edge.drawing", make_rect(0, 0, 100, 100));
    EXPECT_NO_THROW(write_gds(path.string(), {&cell}, layers));
    fs::remove(path);

    for (const std::string layer : {"High.drawing", "Wide.drawing"}) {
        Cell over = cell;
        over.shapes.add(layer, make_rect(0, 0, 100, 100));
        try {
            write_gds(path.string(), {&over}, layers);
            ADD_FAILURE() << "no error for " << layer;
        } catch (const GdsError& e) {
            EXPECT_NE(std::string(e.what()).find(layer), std::string::npos) << e.what();
        }
    }
    EXPECT_FALSE(fs::exists(path));
    EXPECT_FALSE(fs::exists(path.string() + ".part"));
}
