#pragma once

#include "symbolic/symbolic.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace cisla {

inline std::vector<std::string> split_words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    std::string word;
    while (in >> word) words.push_back(word);
    return words;
}

inline bool is_name(const std::string& text) {
    if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_')) return false;
    for (char c : text) {
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
    }
    return true;
}

class LineReader {
public:
    LineReader(const std::string& file, int line, std::vector<std::string> words)
        : file_(file), line_(line), words_(std::move(words)) {}

    [[noreturn]] void fail(const std::string& message) const { throw SourceError(file_, line_, message); }

    bool done() const { return next_ >= words_.size(); }

    std::string word(const std::string& what) {
        if (done()) fail("missing " + what);
        return words_[next_++];
    }

    void expect(const std::string& keyword) {
        const std::string got = word("'" + keyword + "'");
        if (got != keyword) fail("expected '" + keyword + "', found '" + got + "'");
    }

    double number(const std::string& what) {
        return to_number(word(what), what);
    }

    double to_number(const std::string& text, const std::string& what) const {
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            fail(what + " '" + text + "' is not a number");
        }
        if (used != text.size() || !std::isfinite(value)) fail(what + " '" + text + "' is not a number");
        return value;
    }

    int whole(const std::string& what, int least = 1) {
        const std::string text = word(what);
        const double value = to_number(text, what);
        if (value != std::floor(value) || value < least || value > 10000) {
            fail(what + " '" + text + "' is not a whole number from " + std::to_string(least));
        }
        return static_cast<int>(value);
    }

    std::string name(const std::string& what) {
        const std::string text = word(what);
        if (!is_name(text)) fail("bad " + what + " '" + text + "'");
        return text;
    }

    void finish() const {
        if (!done()) fail("unexpected '" + words_[next_] + "'");
    }

    int line() const { return line_; }

private:
    std::string file_;
    int line_;
    std::vector<std::string> words_;
    size_t next_ = 0;
};

// Words of each line of a source, comments dropped, with the line's number
template <typename Handle>
void read_lines(const std::string& text, Handle handle) {
    std::istringstream in(text);
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        const auto hash = raw.find('#');
        if (hash != std::string::npos) raw.erase(hash);
        auto words = split_words(raw);
        if (!words.empty()) handle(number, std::move(words));
    }
}

// The whole text of a source file, or a SourceError naming it as what
inline std::string read_source(const std::string& path, const std::string& what) {
    std::ifstream in(path);
    if (!in) throw SourceError(path, 0, "cannot open the " + what);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// A pin statement after its keyword, with the pins declared so far
inline PinSource read_pin(LineReader& reader, std::set<std::string>& names) {
    PinSource pin;
    pin.line = reader.line();
    pin.net = reader.name("pin name");
    if (pin.net == "VDD" || pin.net == "VSS") reader.fail("the rails are pins of the template");
    if (!names.insert(pin.net).second) reader.fail("pin '" + pin.net + "' declared twice");
    pin.direction = reader.word("pin direction");
    if (pin.direction != "input" && pin.direction != "output" && pin.direction != "inout") {
        reader.fail("pin direction is input, output or inout, not '" + pin.direction + "'");
    }
    return pin;
}

// A rule in database units, or a SourceError at the source line that needs it
inline Coord rule_at(const RuleTable& rules, const std::string& name, const std::string& file, int line) {
    try {
        return rules.dbu(name);
    } catch (const RuleError& e) {
        throw SourceError(file, line, e.what());
    }
}

}  // namespace cisla
