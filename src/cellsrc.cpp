#include "cellsrc.hpp"

#include <cctype>
#include <set>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace pix {

namespace {

[[noreturn]] void fail(const std::string& path, const std::string& what) {
    throw std::runtime_error(path + ": " + what);
}

std::string text(const toml::node_view<const toml::node>& node, const std::string& path, const std::string& key) {
    if (!node) fail(path, key + " is missing");
    auto value = node.value_exact<std::string>();
    if (!value) fail(path, key + " is not a string");
    return *value;
}

int integer(const toml::node_view<const toml::node>& node, const std::string& path, const std::string& key) {
    if (!node) fail(path, key + " is missing");
    auto value = node.value_exact<int64_t>();
    if (!value) fail(path, key + " is not an integer");
    return static_cast<int>(*value);
}

void only_keys(const toml::table& table, const std::set<std::string>& allowed, const std::string& path,
               const std::string& where) {
    for (const auto& [key, node] : table) {
        (void)node;
        if (!allowed.count(std::string(key.str())))
            fail(path, "unknown key " + where + std::string(key.str()));
    }
}

// Names read by a function, split as the characteriser splits them: a name starts with a letter or an
// underscore, and the digits 0 and 1 alone are constants
std::vector<std::string> names_read(const std::string& expression) {
    std::vector<std::string> names;
    auto part_of_name = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; };
    for (size_t i = 0; i < expression.size();) {
        const char c = expression[i];
        if (!std::isalpha(static_cast<unsigned char>(c)) && c != '_') {
            ++i;
            continue;
        }
        size_t end = i + 1;
        while (end < expression.size() && part_of_name(expression[end])) ++end;
        names.push_back(expression.substr(i, end - i));
        i = end;
    }
    return names;
}

}  // namespace

const PinSource* CellSource::pin(const std::string& pin_name) const {
    for (const auto& p : pins)
        if (p.name == pin_name) return &p;
    return nullptr;
}

CellSource load_cell_source(const std::string& path) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        const toml::source_position& at = error.source().begin;
        if (at.line == 0) fail(path, std::string(error.description()));
        fail(path + ":" + std::to_string(at.line) + ":" + std::to_string(at.column), std::string(error.description()));
    }
    const toml::table& top = root;
    only_keys(top, {"cell", "pins", "function"}, path, "");

    CellSource cell;
    cell.path = path;
    const toml::node_view<const toml::node> view{top};
    cell.name = text(view["cell"]["name"], path, "cell.name");
    cell.kind = text(view["cell"]["kind"], path, "cell.kind");
    if (cell.kind != "logic" && cell.kind != "tap") fail(path, "cell.kind must be logic or tap");
    if (view["cell"]["sites"] || cell.kind == "tap") {
        cell.sites = integer(view["cell"]["sites"], path, "cell.sites");
        if (cell.sites < 1) fail(path, "cell.sites must be positive");
    }
    if (const toml::table* section = top["cell"].as_table()) only_keys(*section, {"name", "kind", "sites"}, path, "cell.");

    // PINS
    const toml::table* pins = top["pins"].as_table();
    if (!pins) fail(path, "[pins] is missing");
    for (const auto& [key, node] : *pins) {
        const std::string name(key.str());
        auto kind = node.value_exact<std::string>();
        static const std::set<std::string> kinds{"input", "output", "inout", "power", "ground"};
        if (!kind || !kinds.count(*kind)) fail(path, "pins." + name + " must be input, output, inout, power or ground");
        cell.pins.push_back({name, *kind});
    }

    // LOGIC FUNCTION
    // The characteriser parses the functions, so pixgen checks only that each names an output and reads pins
    // of the cell.
    if (const toml::table* functions = top["function"].as_table()) {
        for (const auto& [key, node] : *functions) {
            const std::string name(key.str());
            const PinSource* pin = cell.pin(name);
            if (!pin || (pin->kind != "output" && pin->kind != "inout"))
                fail(path, "function." + name + " is not an output pin");
            auto expression = node.value_exact<std::string>();
            if (!expression || expression->empty()) fail(path, "function." + name + " must be a non-empty string");
            for (const std::string& read : names_read(*expression))
                if (!cell.pin(read))
                    fail(path + ":" + std::to_string(node.source().begin.line),
                         "function." + name + " reads " + read + ", which is not a pin of " + cell.name);
        }
    } else if (top.contains("function")) {
        fail(path, "function must be a table");
    }

    return cell;
}

}  // namespace pix
