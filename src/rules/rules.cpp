#include "rules/rules.hpp"

#include <charconv>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>

namespace cisla {

namespace {

constexpr int gds_number_max = 65535;

struct TableLine {
    int number = 0;
    std::string text;
    std::vector<std::string> tokens;
};

std::string trimmed(const std::string& line) {
    const char* space = " \t\r\v\f";
    auto first = line.find_first_not_of(space);
    if (first == std::string::npos) return "";
    auto last = line.find_last_not_of(space);
    return line.substr(first, last - first + 1);
}

// Content lines with their numbers, blank lines and # comments dropped
std::vector<TableLine> content_lines(const std::string& text) {
    std::vector<TableLine> lines;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string body = trimmed(line);
        if (body.empty() || body[0] == '#') continue;

        TableLine entry;
        entry.number = number;
        entry.text = body;
        std::istringstream words(body);
        std::string word;
        while (words >> word) entry.tokens.push_back(word);
        lines.push_back(std::move(entry));
    }
    return lines;
}

std::string where(const std::string& origin, int line) {
    return origin + ":" + std::to_string(line) + ": ";
}

bool read_double(const std::string& token, double& value) {
    const char* end = token.data() + token.size();
    auto [stop, error] = std::from_chars(token.data(), end, value);
    return error == std::errc() && stop == end;
}

bool read_int(const std::string& token, int& value) {
    const char* end = token.data() + token.size();
    auto [stop, error] = std::from_chars(token.data(), end, value);
    return error == std::errc() && stop == end;
}

std::string read_table(const std::string& path, const std::string& kind) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw RuleError("cannot open " + kind + " table '" + path + "'");
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad()) throw RuleError("cannot read " + kind + " table '" + path + "'");
    return text.str();
}

}  // namespace

// RULE TABLE

RuleTable RuleTable::load(const std::string& path) {
    return parse(read_table(path, "rule"), path);
}

RuleTable RuleTable::parse(const std::string& text, const std::string& origin) {
    RuleTable table;
    table.origin_ = origin;
    std::map<std::string, int> first_line;

    for (const auto& line : content_lines(text)) {
        std::string at = where(origin, line.number);
        if (line.tokens.size() != 2) {
            throw RuleError(at + "garbled rule line '" + line.text + "'");
        }

        const std::string& name = line.tokens[0];
        const std::string& token = line.tokens[1];
        double value = 0.0;
        if (!read_double(token, value)) {
            throw RuleError(at + "rule '" + name + "' has value '" + token +
                            "', which is not a number");
        }
        if (!std::isfinite(value)) {
            throw RuleError(at + "rule '" + name + "' has value '" + token +
                            "', which is not finite");
        }
        if (value < 0.0 || std::signbit(value)) {
            throw RuleError(at + "rule '" + name + "' has negative value '" + token + "'");
        }

        auto [seen, fresh] = first_line.emplace(name, line.number);
        if (!fresh) {
            throw RuleError(at + "rule '" + name + "' repeats line " +
                            std::to_string(seen->second));
        }
        table.values_[name] = value;
    }

    // An empty table is a truncated or wrong file, never a kit without rules
    if (table.values_.empty()) throw RuleError(origin + ": no rules in the table");
    return table;
}

bool RuleTable::has(const std::string& name) const {
    return values_.count(name) != 0;
}

double RuleTable::um(const std::string& name) const {
    auto it = values_.find(name);
    if (it == values_.end()) throw RuleError("rule '" + name + "' missing from " + origin_);
    return it->second;
}

Coord RuleTable::dbu(const std::string& name) const {
    double value = um(name);
    double scaled = value * dbu_per_um;
    if (scaled > static_cast<double>(std::numeric_limits<Coord>::max())) {
        throw RuleError("rule '" + name + "' in " + origin_ + " is too large for database units");
    }

    // Decimal values such as 0.07 are not exact in binary, so allow a sliver of rounding
    if (std::fabs(scaled - std::round(scaled)) > 1e-6) {
        std::ostringstream shown;
        shown << value;
        throw RuleError("rule '" + name + "' in " + origin_ + " is " + shown.str() +
                        " um, off the 1 nm grid");
    }
    return to_dbu(value);
}

// LAYER TABLE

LayerTable LayerTable::load(const std::string& path) {
    return parse(read_table(path, "layer"), path);
}

LayerTable LayerTable::parse(const std::string& text, const std::string& origin) {
    LayerTable table;
    table.origin_ = origin;
    std::map<std::string, int> first_line;

    for (const auto& line : content_lines(text)) {
        std::string at = where(origin, line.number);
        if (line.tokens.size() != 3) {
            throw RuleError(at + "garbled layer line '" + line.text + "'");
        }

        const std::string& name = line.tokens[0];
        int numbers[2] = {0, 0};
        for (int i = 0; i < 2; ++i) {
            const std::string& token = line.tokens[1 + i];
            if (!read_int(token, numbers[i]) || numbers[i] < 0 || numbers[i] > gds_number_max) {
                throw RuleError(at + "layer '" + name + "' has " +
                                (i == 0 ? "layer" : "datatype") + " '" + token +
                                "', not an integer from 0 to 65535");
            }
        }

        auto [seen, fresh] = first_line.emplace(name, line.number);
        if (!fresh) {
            throw RuleError(at + "layer '" + name + "' repeats line " +
                            std::to_string(seen->second));
        }
        table.specs_[name] = LayerSpec{numbers[0], numbers[1]};
    }

    if (table.specs_.empty()) throw RuleError(origin + ": no layers in the table");
    return table;
}

bool LayerTable::has(const std::string& name) const {
    return specs_.count(name) != 0;
}

LayerSpec LayerTable::get(const std::string& name) const {
    auto it = specs_.find(name);
    if (it == specs_.end()) throw RuleError("layer '" + name + "' missing from " + origin_);
    return it->second;
}

}  // namespace cisla
