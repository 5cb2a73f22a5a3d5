#include "cellsrc.hpp"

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
        fail(path, std::string(error.description()));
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
    // The characteriser reads the functions, so pixgen only checks that each names an output.
    if (const toml::table* functions = top["function"].as_table()) {
        for (const auto& [key, node] : *functions) {
            const std::string name(key.str());
            const PinSource* pin = cell.pin(name);
            if (!pin || (pin->kind != "output" && pin->kind != "inout"))
                fail(path, "function." + name + " is not an output pin");
            auto expression = node.value_exact<std::string>();
            if (!expression || expression->empty()) fail(path, "function." + name + " must be a non-empty string");
        }
    } else if (top.contains("function")) {
        fail(path, "function must be a table");
    }

    return cell;
}

}  // namespace pix
