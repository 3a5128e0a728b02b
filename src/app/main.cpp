#include "gds/gds_writer.hpp"
#include "lef/lef_writer.hpp"
#include "measure/measure.hpp"
#include "rules/rules.hpp"
#include "symbolic/symbolic.hpp"
#include "template/template.hpp"
#include "tiler/tiler.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

using namespace cisla;

namespace {

const char* usage =
    "usage: cisla cell --rules FILE --layers FILE --gds FILE [--lef FILE] SOURCE.sym\n"
    "       cisla array --rules FILE --layers FILE --gds FILE [--lef FILE] SOURCE.array\n"
    "       cisla site --rules FILE --lef FILE\n"
    "       cisla spacing --rules FILE SOURCE.sym NET/nmos:NET/pmos ...\n";

struct Arguments {
    std::string command;
    std::map<std::string, std::string> options;
    std::vector<std::string> inputs;
};

Arguments parse(int argc, char** argv) {
    Arguments args;
    if (argc < 2) throw std::invalid_argument("no command");
    args.command = argv[1];
    for (int k = 2; k < argc; ++k) {
        std::string word = argv[k];
        if (word.rfind("--", 0) == 0) {
            if (k + 1 >= argc) throw std::invalid_argument("option " + word + " needs a value");
            args.options[word.substr(2)] = argv[++k];
        } else {
            args.inputs.push_back(word);
        }
    }
    return args;
}

std::string required(const Arguments& args, const std::string& name) {
    auto it = args.options.find(name);
    if (it == args.options.end()) throw std::invalid_argument("missing --" + name);
    return it->second;
}

// Writes the views of the cell that make gives, from one source. A failed run leaves no view behind.
template <typename Make>
int build_views(const Arguments& args, const std::string& what, Make make) {
    if (args.inputs.size() != 1) throw std::invalid_argument("one " + what + " expected");
    const std::string gds = required(args, "gds");
    const auto lef = args.options.find("lef");
    std::remove(gds.c_str());
    if (lef != args.options.end()) std::remove(lef->second.c_str());

    const RuleTable rules = RuleTable::load(required(args, "rules"));
    const LayerTable layers = LayerTable::load(required(args, "layers"));
    const Template tmpl = Template::from_rules(rules);
    const Cell cell = make(args.inputs.front(), rules, tmpl);

    // The abstract is made first, so that a cell it refuses leaves no GDS either
    const std::string generated_by = "cisla " + args.command + " from " + args.inputs.front();
    const std::string abstract = lef != args.options.end() ? cell_lef(cell, generated_by) : "";
    write_gds(gds, {&cell}, layers);
    if (lef != args.options.end()) write_text_file(lef->second, abstract);
    return 0;
}

int build_cell(const Arguments& args) {
    return build_views(args, "symbolic source", [](const std::string& path, const RuleTable& rules, const Template& tmpl) {
        return compile_cell(load_symbolic(path), rules, tmpl);
    });
}

// Each leaf is compiled from CELL/CELL.sym in the folder above the array's own
int build_array(const Arguments& args) {
    return build_views(args, "array description", [](const std::string& path, const RuleTable& rules, const Template& tmpl) {
        const ArraySource source = load_array(path);
        const std::filesystem::path cells = std::filesystem::path(path).parent_path().parent_path();
        std::map<std::string, Cell> leaves;
        for (const auto& leaf : source.leaves) {
            if (leaves.count(leaf.cell)) continue;
            const std::string leaf_source = (cells / leaf.cell / (leaf.cell + ".sym")).string();
            if (!std::filesystem::exists(leaf_source)) throw SourceError(path, leaf.line, "no leaf cell '" + leaf.cell + "' at " + leaf_source);
            leaves.emplace(leaf.cell, compile_cell(load_symbolic(leaf_source), rules, tmpl));
        }
        return tile_array(source, leaves, rules, tmpl);
    });
}

// Least spacing of each pair of nodes in the drawn cell, in um
int measure_spacing(const Arguments& args) {
    if (args.inputs.size() < 2) throw std::invalid_argument("a symbolic source and one node pair or more expected");
    const RuleTable rules = RuleTable::load(required(args, "rules"));
    const Template tmpl = Template::from_rules(rules);
    const Cell cell = compile_cell(load_symbolic(args.inputs.front()), rules, tmpl);
    for (size_t k = 1; k < args.inputs.size(); ++k) {
        const std::string& pair = args.inputs[k];
        const auto colon = pair.find(':');
        if (colon == std::string::npos) throw std::invalid_argument("node pair '" + pair + "' is not FIRST:SECOND");
        const double spacing = node_spacing(cell, pair.substr(0, colon), pair.substr(colon + 1));
        std::printf("%s = %.3f\n", pair.c_str(), to_um(static_cast<Coord>(std::lround(spacing))));
    }
    return 0;
}

int build_site(const Arguments& args) {
    const RuleTable rules = RuleTable::load(required(args, "rules"));
    const Template tmpl = Template::from_rules(rules);
    const std::string generated_by = "cisla site from " + required(args, "rules");
    write_text_file(required(args, "lef"), site_lef({"cisla_site", tmpl.site_width, tmpl.height}, generated_by));
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const Arguments args = parse(argc, argv);
        if (args.command == "cell") return build_cell(args);
        if (args.command == "array") return build_array(args);
        if (args.command == "site") return build_site(args);
        if (args.command == "spacing") return measure_spacing(args);
        throw std::invalid_argument("unknown command '" + args.command + "'");
    } catch (const std::invalid_argument& e) {
        std::cerr << "cisla: " << e.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& e) {
        std::cerr << "cisla: " << e.what() << "\n";
        return 1;
    }
}
