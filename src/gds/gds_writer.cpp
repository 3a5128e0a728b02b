#include "gds/gds_writer.hpp"

#include <cstdint>
#include <filesystem>
#include <fstream>
#include <initializer_list>
#include <set>
#include <string>
#include <system_error>
#include <vector>

namespace cisla {

namespace {

// RECORD TYPES
enum Record : std::uint16_t {
    HEADER = 0x0002,
    BGNLIB = 0x0102,
    LIBNAME = 0x0206,
    UNITS = 0x0305,
    ENDLIB = 0x0400,
    BGNSTR = 0x0502,
    STRNAME = 0x0606,
    ENDSTR = 0x0700,
    BOUNDARY = 0x0800,
    TEXT = 0x0C00,
    LAYER = 0x0D02,
    DATATYPE = 0x0E02,
    XY = 0x1003,
    ENDEL = 0x1100,
    TEXTTYPE = 0x1602,
    STRING = 0x1906,
};

constexpr int stream_version = 600;
constexpr std::size_t max_name_length = 32;
constexpr std::size_t max_text_length = 512;
constexpr int max_layer_number = 32767;

// BGNLIB and BGNSTR carry this modification and access time, so the output depends on the cells only
const std::vector<int> fixed_times = {1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0};

class Stream {
public:
    void empty(Record type) { begin(type, 0); }

    void int16s(Record type, const std::vector<int>& values) {
        begin(type, 2 * values.size());
        for (int value : values) put(static_cast<std::uint16_t>(value), 2);
    }

    void int32s(Record type, const std::vector<Coord>& values) {
        begin(type, 4 * values.size());
        for (Coord value : values) put(static_cast<std::uint32_t>(value), 4);
    }

    void reals(Record type, std::initializer_list<std::uint64_t> values) {
        begin(type, 8 * values.size());
        for (std::uint64_t value : values) put(value, 8);
    }

    // Odd-length strings get one NUL, since every record has an even length
    void text(Record type, const std::string& value) {
        const std::size_t padded = value.size() + value.size() % 2;
        begin(type, padded);
        bytes_ += value;
        if (padded != value.size()) bytes_ += '\0';
    }

    const std::string& bytes() const { return bytes_; }

private:
    void begin(Record type, std::size_t payload) {
        put(static_cast<std::uint16_t>(payload + 4), 2);
        put(type, 2);
    }

    void put(std::uint64_t value, int count) {
        for (int shift = 8 * (count - 1); shift >= 0; shift -= 8) {
            bytes_ += static_cast<char>((value >> shift) & 0xFF);
        }
    }

    std::string bytes_;
};

// CHECKS
bool valid_name(const std::string& name) {
    if (name.empty() || name.size() > max_name_length) return false;
    for (char c : name) {
        const bool letter = (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z');
        const bool digit = c >= '0' && c <= '9';
        if (!letter && !digit && c != '_' && c != '$' && c != '?') return false;
    }
    return true;
}

bool valid_text(const std::string& text) {
    if (text.empty() || text.size() > max_text_length) return false;
    for (char c : text) {
        if (c < 0x20 || c > 0x7E) return false;
    }
    return true;
}

LayerSpec lookup(const LayerTable& layers, const std::string& layer, const std::string& cell) {
    const std::string where = "GDS: cell '" + cell + "': layer '" + layer + "'";
    if (!layers.has(layer)) throw GdsError(where + " is not in the layer table");

    LayerSpec spec;
    try {
        spec = layers.get(layer);
    } catch (const std::exception& e) {
        throw GdsError(where + ": " + e.what());
    }

    if (spec.layer < 0 || spec.layer > max_layer_number || spec.datatype < 0 ||
        spec.datatype > max_layer_number) {
        throw GdsError(where + " maps to " + std::to_string(spec.layer) + "/" +
                       std::to_string(spec.datatype) + ", outside 0 to " +
                       std::to_string(max_layer_number));
    }
    return spec;
}

// ELEMENTS
void write_boundary(Stream& out, const LayerSpec& spec, const Rect& r) {
    namespace gtl = boost::polygon;
    const Coord x1 = gtl::xl(r);
    const Coord y1 = gtl::yl(r);
    const Coord x2 = gtl::xh(r);
    const Coord y2 = gtl::yh(r);

    out.empty(BOUNDARY);
    out.int16s(LAYER, {spec.layer});
    out.int16s(DATATYPE, {spec.datatype});
    out.int32s(XY, {x1, y1, x2, y1, x2, y2, x1, y2, x1, y1});
    out.empty(ENDEL);
}

void write_label(Stream& out, const LayerSpec& spec, const Label& label) {
    out.empty(TEXT);
    out.int16s(LAYER, {spec.layer});
    out.int16s(TEXTTYPE, {spec.datatype});
    out.int32s(XY, {label.x, label.y});
    out.text(STRING, label.text);
    out.empty(ENDEL);
}

void write_cell(Stream& out, const Cell& cell, const LayerTable& layers) {
    out.int16s(BGNSTR, fixed_times);
    out.text(STRNAME, cell.name);

    for (const std::string& layer : cell.shapes.layers()) {
        const LayerSpec spec = lookup(layers, layer, cell.name);
        for (const Rect& r : cell.shapes.rectangles(layer)) write_boundary(out, spec, r);
    }

    for (const Label& label : cell.labels) {
        if (!valid_text(label.text)) {
            throw GdsError("GDS: cell '" + cell.name + "': label '" + label.text +
                           "' must be 1 to " + std::to_string(max_text_length) +
                           " printable ASCII characters");
        }
        write_label(out, lookup(layers, label.layer, cell.name), label);
    }

    out.empty(ENDSTR);
}

// FILE
void remove_quietly(const std::string& path) {
    std::error_code ignored;
    std::filesystem::remove(path, ignored);
}

void commit(const std::string& path, const std::string& bytes) {
    const std::string part = path + ".part";

    std::ofstream file(part, std::ios::binary | std::ios::trunc);
    if (!file) throw GdsError("GDS: cannot open '" + part + "' for writing");
    file.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    file.close();
    if (!file) {
        remove_quietly(part);
        throw GdsError("GDS: writing '" + part + "' failed");
    }

    std::error_code error;
    std::filesystem::rename(part, path, error);
    if (error) {
        remove_quietly(part);
        throw GdsError("GDS: cannot rename '" + part + "' to '" + path + "': " + error.message());
    }
}

}  // namespace

std::uint64_t gds_real(std::int64_t significand, int power_of_ten) {
    if (power_of_ten < -18 || power_of_ten > 18) {
        throw GdsError("GDS: real with power of ten " + std::to_string(power_of_ten) +
                       " is outside -18 to 18");
    }
    if (significand == 0) return 0;

    // Exact rational arithmetic: 2^63 * 10^18 and sixteen times it both fit in 128 bits
    __extension__ typedef unsigned __int128 Wide;
    const std::uint64_t sign = significand < 0 ? 1 : 0;
    const std::uint64_t magnitude = significand < 0 ? 0 - static_cast<std::uint64_t>(significand)
                                                    : static_cast<std::uint64_t>(significand);
    Wide numerator = magnitude;
    Wide denominator = 1;
    for (int i = 0; i < power_of_ten; ++i) numerator *= 10;
    for (int i = 0; i > power_of_ten; --i) denominator *= 10;

    // fraction into [1/16, 1)
    int exponent = 0;
    while (numerator >= denominator) {
        denominator *= 16;
        ++exponent;
    }
    while (numerator * 16 < denominator) {
        numerator *= 16;
        --exponent;
    }

    // 56 mantissa bits by long division
    std::uint64_t mantissa = 0;
    Wide remainder = numerator;
    for (int bit = 0; bit < 56; ++bit) {
        remainder *= 2;
        mantissa <<= 1;
        if (remainder >= denominator) {
            remainder -= denominator;
            mantissa |= 1;
        }
    }

    // round half to even
    remainder *= 2;
    if (remainder > denominator || (remainder == denominator && (mantissa & 1))) ++mantissa;
    if (mantissa >> 56) {
        mantissa >>= 4;
        ++exponent;
    }

    return sign << 63 | static_cast<std::uint64_t>(exponent + 64) << 56 | mantissa;
}

void write_gds(const std::string& path, const std::vector<const Cell*>& cells,
               const LayerTable& layers, const std::string& library) {
    if (path.empty()) throw GdsError("GDS: empty output path");
    if (!valid_name(library)) {
        throw GdsError("GDS: library name '" + library + "' must be 1 to " +
                       std::to_string(max_name_length) + " letters, digits, _, $ or ?");
    }

    // structure names
    std::set<std::string> names;
    for (const Cell* cell : cells) {
        if (!cell) throw GdsError("GDS: null cell in library '" + library + "'");
        if (!valid_name(cell->name)) {
            throw GdsError("GDS: structure name '" + cell->name + "' must be 1 to " +
                           std::to_string(max_name_length) + " letters, digits, _, $ or ?");
        }
        if (!names.insert(cell->name).second) {
            throw GdsError("GDS: structure '" + cell->name + "' appears twice");
        }
    }

    // library, built whole before any file is touched
    Stream out;
    out.int16s(HEADER, {stream_version});
    out.int16s(BGNLIB, fixed_times);
    out.text(LIBNAME, library);
    out.reals(UNITS, {gds_real(1, -3), gds_real(1, -9)});
    for (const Cell* cell : cells) write_cell(out, *cell, layers);
    out.empty(ENDLIB);

    commit(path, out.bytes());
}

}  // namespace cisla
