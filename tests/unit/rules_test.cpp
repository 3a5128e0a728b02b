#include "rules/rules.hpp"

#include <gtest/gtest.h>

#include <functional>
#include <string>

using namespace cisla;

namespace {

const std::string source_dir = CISLA_SOURCE_DIR;
const std::string rules_path = source_dir + "/rules/sg13g2.rules";
const std::string layers_path = source_dir + "/rules/sg13g2.layers";

std::string rule_case(const std::string& name) {
    return source_dir + "/tests/cases/rules/" + name;
}

// Message of the RuleError thrown, or a note that none was
std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const RuleError& error) {
        return error.what();
    }
    return "no RuleError thrown";
}

std::string rule_load_error(const std::string& name) {
    return error_of([&] { RuleTable::load(rule_case(name)); });
}

std::string layer_load_error(const std::string& name) {
    return error_of([&] { LayerTable::load(rule_case(name)); });
}

}  // namespace

// RULE TABLE

TEST(RuleTable, MissingRuleIsNamed) {
    auto table = RuleTable::load(rule_case("short.rules"));
    EXPECT_TRUE(table.has("M1_a"));
    EXPECT_FALSE(table.has("M1_b"));
    EXPECT_EQ(error_of([&] { table.um("M1_b"); }),
              "rule 'M1_b' missing from " + rule_case("short.rules"));
    EXPECT_EQ(error_of([&] { table.dbu("M1_b"); }),
              "rule 'M1_b' missing from " + rule_case("short.rules"));
}

TEST(RuleTable, CommittedTableLacksMadeUpRule) {
    auto table = RuleTable::load(rules_path);
    EXPECT_EQ(error_of([&] { table.um("M1_q"); }), "rule 'M1_q' missing from " + rules_path);
}

TEST(RuleTable, OneTokenLineFails) {
    EXPECT_EQ(rule_load_error("one_token.rules"),
              rule_case("one_token.rules") + ":4: garbled rule line 'M1_b'");
}

TEST(RuleTable, ThreeTokenLineFails) {
    EXPECT_EQ(rule_load_error("three_tokens.rules"),
              rule_case("three_tokens.rules") + ":2: garbled rule line 'M1_a 0.16 um'");
}

TEST(RuleTable, ValueNotANumberFails) {
    EXPECT_EQ(rule_load_error("not_number.rules"),
              rule_case("not_number.rules") +
                  ":6: rule 'Cnt_c' has value 'O.07', which is not a number");
}

TEST(RuleTable, NegativeValueFails) {
    EXPECT_EQ(rule_load_error("negative.rules"),
              rule_case("negative.rules") + ":2: rule 'M1_a' has negative value '-0.16'");
}

TEST(RuleTable, InfiniteValueFails) {
    EXPECT_EQ(rule_load_error("infinite.rules"),
              rule_case("infinite.rules") + ":3: rule 'M1_b' has value 'inf', which is not finite");
}

TEST(RuleTable, NanValueFails) {
    EXPECT_EQ(rule_load_error("nan.rules"),
              rule_case("nan.rules") + ":2: rule 'M1_a' has value 'nan', which is not finite");
}

TEST(RuleTable, DuplicateNameFails) {
    EXPECT_EQ(rule_load_error("duplicate.rules"),
              rule_case("duplicate.rules") + ":4: rule 'M1_a' repeats line 2");
}

TEST(RuleTable, TableWithoutRulesFails) {
    EXPECT_EQ(rule_load_error("empty.rules"), rule_case("empty.rules") + ": no rules in the table");
}

TEST(RuleTable, MissingFileFails) {
    EXPECT_EQ(rule_load_error("nokit.rules"),
              "cannot open rule table '" + rule_case("nokit.rules") + "'");
}

TEST(RuleTable, ZeroIsAllowed) {
    auto table = RuleTable::parse("M1_c 0.0\n", "inline");
    EXPECT_EQ(table.dbu("M1_c"), 0);
}

TEST(RuleTable, OffGridValueFails) {
    auto table = RuleTable::parse("Fine_a 0.001\nOdd_a 0.0005\nOdd_b 0.0015\n", "inline");
    EXPECT_EQ(table.dbu("Fine_a"), 1);
    EXPECT_EQ(error_of([&] { table.dbu("Odd_a"); }),
              "rule 'Odd_a' in inline is 0.0005 um, off the 1 nm grid");
    EXPECT_EQ(error_of([&] { table.dbu("Odd_b"); }),
              "rule 'Odd_b' in inline is 0.0015 um, off the 1 nm grid");
    EXPECT_DOUBLE_EQ(table.um("Odd_a"), 0.0005);
}

TEST(RuleTable, ValueTooLargeForDatabaseUnitsFails) {
    auto table = RuleTable::parse("Huge_a 3000000\nLarge_a 2000000\n", "inline");
    EXPECT_EQ(table.dbu("Large_a"), 2000000000);
    EXPECT_EQ(error_of([&] { table.dbu("Huge_a"); }),
              "rule 'Huge_a' in inline is too large for database units");
}

TEST(RuleTable, CommittedTableGivesKitValues) {
    auto table = RuleTable::load(rules_path);
    EXPECT_EQ(table.origin(), rules_path);
    EXPECT_DOUBLE_EQ(table.um("M1_a"), 0.16);
    EXPECT_DOUBLE_EQ(table.um("M1_b"), 0.18);
    EXPECT_DOUBLE_EQ(table.um("Cnt_c"), 0.07);
    EXPECT_DOUBLE_EQ(table.um("NW_e"), 0.24);
    EXPECT_DOUBLE_EQ(table.um("Gat_d"), 0.07);
    EXPECT_DOUBLE_EQ(table.um("pSD_j"), 0.3);
    EXPECT_EQ(table.dbu("M1_a"), 160);
    EXPECT_EQ(table.dbu("Cnt_c"), 70);
    EXPECT_EQ(table.dbu("Gat_d"), 70);
}

// LAYER TABLE

TEST(LayerTable, CommittedTableGivesKitNumbers) {
    auto table = LayerTable::load(layers_path);
    struct Expected {
        const char* name;
        int layer;
        int datatype;
    };
    const Expected expected[] = {
        {"Metal1.drawing", 8, 0},  {"Metal1.pin", 8, 2},     {"Metal1.text", 8, 25},
        {"Activ.drawing", 1, 0},   {"GatPoly.drawing", 5, 0}, {"Cont.drawing", 6, 0},
        {"pSD.drawing", 14, 0},    {"NWell.drawing", 31, 0}, {"prBoundary.drawing", 189, 0},
    };
    for (const auto& want : expected) {
        SCOPED_TRACE(want.name);
        ASSERT_TRUE(table.has(want.name));
        EXPECT_EQ(table.get(want.name).layer, want.layer);
        EXPECT_EQ(table.get(want.name).datatype, want.datatype);
    }
}

TEST(LayerTable, MissingLayerIsNamed) {
    auto table = LayerTable::load(layers_path);
    EXPECT_FALSE(table.has("Metal9.drawing"));
    EXPECT_EQ(error_of([&] { table.get("Metal9.drawing"); }),
              "layer 'Metal9.drawing' missing from " + layers_path);

    auto short_table = LayerTable::load(rule_case("short.layers"));
    EXPECT_EQ(error_of([&] { short_table.get("Metal1.text"); }),
              "layer 'Metal1.text' missing from " + rule_case("short.layers"));
}

TEST(LayerTable, TwoTokenLineFails) {
    EXPECT_EQ(layer_load_error("two_tokens.layers"),
              rule_case("two_tokens.layers") + ":2: garbled layer line 'Metal1.drawing 8'");
}

TEST(LayerTable, FourTokenLineFails) {
    EXPECT_EQ(layer_load_error("four_tokens.layers"),
              rule_case("four_tokens.layers") +
                  ":2: garbled layer line 'Metal1.drawing 8 0 drawing'");
}

TEST(LayerTable, FractionalNumberFails) {
    EXPECT_EQ(layer_load_error("not_integer.layers"),
              rule_case("not_integer.layers") +
                  ":3: layer 'Metal1.drawing' has layer '8.5', not an integer from 0 to 65535");
}

TEST(LayerTable, NegativeNumberFails) {
    EXPECT_EQ(layer_load_error("negative.layers"),
              rule_case("negative.layers") +
                  ":2: layer 'Metal1.drawing' has datatype '-1', not an integer from 0 to 65535");
}

TEST(LayerTable, LayerPastGdsLimitFails) {
    EXPECT_EQ(layer_load_error("past_limit.layers"),
              rule_case("past_limit.layers") +
                  ":3: layer 'Metal9.drawing' has layer '65536', not an integer from 0 to 65535");
}

TEST(LayerTable, DatatypePastGdsLimitFails) {
    EXPECT_EQ(layer_load_error("datatype_past_limit.layers"),
              rule_case("datatype_past_limit.layers") +
                  ":2: layer 'Metal1.drawing' has datatype '65536', not an integer from 0 to 65535");
}

TEST(LayerTable, GdsLimitsThemselvesAreAllowed) {
    auto table = LayerTable::load(rule_case("at_limit.layers"));
    EXPECT_EQ(table.get("Edge.drawing").layer, 65535);
    EXPECT_EQ(table.get("Edge.drawing").datatype, 65535);
    EXPECT_EQ(table.get("Zero.drawing").layer, 0);
    EXPECT_EQ(table.get("Zero.drawing").datatype, 0);
}

TEST(LayerTable, DuplicateNameFails) {
    EXPECT_EQ(layer_load_error("duplicate.layers"),
              rule_case("duplicate.layers") + ":3: layer 'Metal1.drawing' repeats line 2");
}

TEST(LayerTable, TableWithoutLayersFails) {
    EXPECT_EQ(layer_load_error("empty.layers"),
              rule_case("empty.layers") + ": no layers in the table");
}

TEST(LayerTable, MissingFileFails) {
    EXPECT_EQ(layer_load_error("nokit.layers"),
              "cannot open layer table '" + rule_case("nokit.layers") + "'");
}
