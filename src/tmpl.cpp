#include "tmpl.hpp"

#include <cmath>
#include <limits>
#include <sstream>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace pix {

namespace {

std::string decimal(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

std::string parse_failure(const std::string& path, const toml::parse_error& error) {
    const toml::source_position& at = error.source().begin;
    std::string where = path;
    if (at.line > 0) where += ":" + std::to_string(at.line) + ":" + std::to_string(at.column);
    return where + ": " + std::string(error.description());
}

// A length or count that is zero or negative has no meaning for most keys, and a zero site width or
// pitch is a division by zero further on
enum class Least { positive, zero };

class Reader {
public:
    Reader(const toml::table& root, const std::string& path) : root_(root), path_(path) {}

    double number(const std::string& key) const {
        auto node = root_.at_path(key);
        if (!node) fail(key, "is missing");
        if (auto value = node.value<double>()) {
            if (!std::isfinite(*value)) fail(key, "is not a finite number");
            return *value;
        }
        fail(key, "is not a number");
        return 0;
    }

    Coord length(const std::string& key, Coord grid, Least least) const {
        const double um = number(key);
        const double nm = um * 1000.0;
        if (std::fabs(nm) > 1e12) fail(key, "is " + decimal(um) + " um, out of range");
        const Coord rounded = static_cast<Coord>(std::llround(nm));
        if (std::fabs(nm - rounded) > 1e-6) fail(key, "is not a whole number of nm");
        if (grid > 0 && rounded % grid != 0) fail(key, "is off the manufacturing grid");
        if (least == Least::positive && rounded <= 0) fail(key, "is " + decimal(um) + " um, must be greater than zero");
        if (least == Least::zero && rounded < 0) fail(key, "is " + decimal(um) + " um, must not be negative");
        return rounded;
    }

    int integer(const std::string& key, int least) const {
        auto node = root_.at_path(key);
        if (!node) fail(key, "is missing");
        auto value = node.value_exact<int64_t>();
        if (!value) fail(key, "is not an integer");
        if (*value < least) fail(key, "is " + std::to_string(*value) + ", must be at least " + std::to_string(least));
        if (*value > std::numeric_limits<int>::max()) fail(key, "is " + std::to_string(*value) + ", out of range");
        return static_cast<int>(*value);
    }

    std::string text(const std::string& key) const {
        auto node = root_.at_path(key);
        if (!node) fail(key, "is missing");
        if (auto value = node.value_exact<std::string>()) return *value;
        fail(key, "is not a string");
        return {};
    }

    // Names the line of the key where the file has it
    [[noreturn]] void fail(const std::string& key, const std::string& what) const {
        std::string where = path_;
        if (auto node = root_.at_path(key); node && node.node()->source().begin.line > 0)
            where += ":" + std::to_string(node.node()->source().begin.line);
        throw std::runtime_error(where + ": " + key + " " + what);
    }

    const toml::table& root() const { return root_; }

private:
    const toml::table& root_;
    std::string path_;
};

}  // namespace

double to_um(Coord value) { return static_cast<double>(value) / 1000.0; }

Template load_template(const std::string& path) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(parse_failure(path, error));
    }
    const Reader in(root, path);
    Template t;
    t.path = path;
    constexpr Least positive = Least::positive, zero = Least::zero;

    if (in.number("grid.dbu") != 0.001) in.fail("grid.dbu", "must be 0.001");
    t.grid = in.length("grid.manufacturing", 0, positive);
    const Coord g = t.grid;

    // SITE
    t.site_name = in.text("site.name");
    t.site_symmetry = in.text("site.symmetry");
    t.site_width = in.length("site.width", g, positive);
    t.height = in.length("site.height", g, positive);
    t.rail_width = in.length("rails.width", g, positive);

    // Heights above the VSS edge, inside the cell
    auto inside = [&](const std::string& key) {
        const Coord y = in.length(key, g, positive);
        if (y >= t.height)
            in.fail(key, "is " + decimal(to_um(y)) + " um, not below site.height " + decimal(to_um(t.height)) + " um");
        return y;
    };

    // TRACKS
    const Coord first = inside("tracks.metal1.first");
    const Coord pitch1 = in.length("tracks.metal1.pitch", g, positive);
    const int count = in.integer("tracks.metal1.count", 1);
    for (int k = 0; k < count; ++k) t.metal1_tracks.push_back(first + k * pitch1);
    if (t.metal1_tracks.back() >= t.height) in.fail("tracks.metal1.count", "puts a track outside the cell");
    t.metal2_pitch = in.length("tracks.metal2.pitch", g, positive);
    t.metal2_offset = in.length("tracks.metal2.offset", g, zero);
    t.metal2_width = in.length("tracks.metal2.width", g, positive);

    // DEVICES
    t.nmos_model = in.text("devices.nmos");
    t.pmos_model = in.text("devices.pmos");
    t.gate_length = in.length("devices.gate_length", g, positive);
    t.nmos_activ_bottom = inside("nmos.activ_bottom");
    t.nmos_activ_top_max = inside("nmos.activ_top_max");
    t.pmos_activ_bottom_min = inside("pmos.activ_bottom_min");
    t.pmos_activ_top = inside("pmos.activ_top");
    if (t.nmos_finger_max() <= 0) in.fail("nmos.activ_top_max", "is not above nmos.activ_bottom");
    if (t.pmos_finger_max() <= 0) in.fail("pmos.activ_top", "is not above pmos.activ_bottom_min");

    t.well_split = inside("wells.split");
    t.nwell_overhang = in.length("wells.nwell_overhang", g, zero);
    t.psd_overhang = in.length("wells.psd_overhang", g, zero);
    t.psd_overhang_top = in.length("wells.psd_overhang_top", g, zero);

    t.contact_row_y = inside("contact_row.y");
    t.pad = in.length("contact_row.pad", g, positive);
    t.pad_offset_max = in.length("contact_row.pad_offset_max", g, zero);

    t.edge_activ = in.length("edges.activ", g, zero);
    t.edge_gatpoly = in.length("edges.gatpoly", g, zero);
    t.edge_metal1 = in.length("edges.metal1", g, zero);

    // RULES
    // Widths and spaces within one layer must be positive, while enclosures, end caps and spaces to another
    // layer may be zero
    Rules& r = t.rules;
    r.act_b = in.length("rules.act_b", g, positive);
    r.gat_b = in.length("rules.gat_b", g, positive);
    r.gat_c = in.length("rules.gat_c", g, zero);
    r.gat_d = in.length("rules.gat_d", g, zero);
    r.cnt_a = in.length("rules.cnt_a", g, positive);
    r.cnt_b = in.length("rules.cnt_b", g, positive);
    r.cnt_c = in.length("rules.cnt_c", g, zero);
    r.cnt_d = in.length("rules.cnt_d", g, zero);
    r.cnt_e = in.length("rules.cnt_e", g, zero);
    r.cnt_f = in.length("rules.cnt_f", g, zero);
    r.m1_a = in.length("rules.m1_a", g, positive);
    r.m1_b = in.length("rules.m1_b", g, positive);
    r.m1_c1 = in.length("rules.m1_c1", g, zero);
    r.v1_a = in.length("rules.v1_a", g, positive);
    r.v1_b = in.length("rules.v1_b", g, positive);
    r.v1_c = in.length("rules.v1_c", g, zero);
    r.v1_c1 = in.length("rules.v1_c1", g, zero);
    r.m2_b = in.length("rules.m2_b", g, positive);
    r.m2_c = in.length("rules.m2_c", g, zero);
    r.m2_c1 = in.length("rules.m2_c1", g, zero);
    auto area = [&](const std::string& key) {
        const double value = in.number(key);
        if (!(value > 0)) in.fail(key, "must be a positive area in um2");
        if (value > 1e6) in.fail(key, "is out of range");
        return static_cast<long long>(std::llround(value * 1e6));
    };
    r.m1_d = area("rules.m1_d");
    r.m2_d = area("rules.m2_d");

    TapRules& tap = t.tap;
    tap.sites = in.integer("tap.sites", 1);
    tap.pitch = in.length("tap.pitch", g, positive);
    tap.ntie_side = in.length("tap.ntie_side", g, zero);
    tap.ntie_top = in.length("tap.ntie_top", g, zero);
    tap.ntie_height = in.length("tap.ntie_height", g, positive);
    tap.psd_inset = in.length("tap.psd_inset", g, zero);
    tap.psd_top = inside("tap.psd_top");
    tap.psd_c1 = in.length("tap.psd_c1", g, zero);

    PlacerLimits& placer = t.placer;
    placer.max_fingers = in.integer("placer.max_fingers", 1);
    placer.rlimit = in.integer("placer.rlimit", 1);
    placer.seed = in.integer("placer.seed", 0);
    placer.candidates = in.integer("placer.candidates", 1);
    placer.extra_sites = in.integer("placer.extra_sites", 0);
    placer.cpsat_time = in.number("placer.cpsat_time");
    if (!(placer.cpsat_time > 0)) in.fail("placer.cpsat_time", "must be positive");

    RouterLimits& router = t.router;
    router.iterations = in.integer("router.iterations", 1);
    router.present_cost = in.integer("router.present_cost", 1);
    router.history_cost = in.integer("router.history_cost", 1);
    router.metal2_cost = in.integer("router.metal2_cost", 1);
    router.via_cost = in.integer("router.via_cost", 1);
    router.access_paths = in.integer("router.access_paths", 1);
    router.strap_cost = in.integer("router.strap_cost", 1);
    router.bend_cost = in.integer("router.bend_cost", 1);
    router.access_reroutes = in.integer("router.access_reroutes", 1);

    // A signal pin without an access point cannot be reached by the block router
    t.min_access_points = in.integer("access.min_points", 1);

    // LAYERS
    const toml::table* layers = root["layers"].as_table();
    if (!layers) in.fail("layers", "is missing");
    for (const auto& [name, node] : *layers) {
        const toml::array* pair = node.as_array();
        const std::string key = "layers." + std::string(name.str());
        if (!pair || pair->size() != 2) in.fail(key, "must be [layer, datatype]");
        auto layer = (*pair)[0].value_exact<int64_t>();
        auto datatype = (*pair)[1].value_exact<int64_t>();
        if (!layer || !datatype || *layer < 0 || *datatype < 0) in.fail(key, "must hold two whole numbers");
        t.layers[std::string(name.str())] = GdsLayer{static_cast<int>(*layer), static_cast<int>(*datatype)};
    }
    for (const char* needed : {"Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "Via1", "Metal2",
                               "Metal2.pin", "Metal2.text", "pSD", "NWell", "DigiBnd", "prBoundary"}) {
        if (!t.layers.count(needed)) in.fail(std::string("layers.") + needed, "is missing");
    }
    return t;
}

}  // namespace pix
