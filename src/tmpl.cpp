#include "tmpl.hpp"

#include <cmath>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace pix {

namespace {

class Reader {
public:
    Reader(const toml::table& root, const std::string& path) : root_(root), path_(path) {}

    double number(const std::string& key) const {
        auto node = root_.at_path(key);
        if (!node) fail(key, "is missing");
        if (auto value = node.value<double>()) return *value;
        fail(key, "is not a number");
        return 0;
    }

    Coord length(const std::string& key, Coord grid) const {
        const double um = number(key);
        const double nm = um * 1000.0;
        const Coord rounded = static_cast<Coord>(std::llround(nm));
        if (std::fabs(nm - rounded) > 1e-6) fail(key, "is not a whole number of nm");
        if (grid > 0 && rounded % grid != 0) fail(key, "is off the manufacturing grid");
        return rounded;
    }

    int integer(const std::string& key) const {
        auto node = root_.at_path(key);
        if (!node) fail(key, "is missing");
        if (auto value = node.value_exact<int64_t>()) return static_cast<int>(*value);
        fail(key, "is not an integer");
        return 0;
    }

    std::string text(const std::string& key) const {
        auto node = root_.at_path(key);
        if (!node) fail(key, "is missing");
        if (auto value = node.value_exact<std::string>()) return *value;
        fail(key, "is not a string");
        return {};
    }

    [[noreturn]] void fail(const std::string& key, const std::string& what) const {
        throw std::runtime_error(path_ + ": " + key + " " + what);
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
        throw std::runtime_error(path + ": " + std::string(error.description()));
    }
    const Reader in(root, path);
    Template t;
    t.path = path;

    if (in.number("grid.dbu") != 0.001) in.fail("grid.dbu", "must be 0.001");
    t.grid = in.length("grid.manufacturing", 0);
    const Coord g = t.grid;

    // SITE
    t.site_name = in.text("site.name");
    t.site_symmetry = in.text("site.symmetry");
    t.site_width = in.length("site.width", g);
    t.height = in.length("site.height", g);
    t.rail_width = in.length("rails.width", g);

    // TRACKS
    const Coord first = in.length("tracks.metal1.first", g);
    const Coord pitch1 = in.length("tracks.metal1.pitch", g);
    const int count = in.integer("tracks.metal1.count");
    if (count < 1) in.fail("tracks.metal1.count", "must be positive");
    for (int k = 0; k < count; ++k) t.metal1_tracks.push_back(first + k * pitch1);
    if (t.metal1_tracks.back() >= t.height) in.fail("tracks.metal1.count", "puts a track outside the cell");
    t.metal2_pitch = in.length("tracks.metal2.pitch", g);
    t.metal2_offset = in.length("tracks.metal2.offset", g);
    t.metal2_width = in.length("tracks.metal2.width", g);

    // DEVICES
    t.nmos_model = in.text("devices.nmos");
    t.pmos_model = in.text("devices.pmos");
    t.gate_length = in.length("devices.gate_length", g);
    t.nmos_activ_bottom = in.length("nmos.activ_bottom", g);
    t.nmos_activ_top_max = in.length("nmos.activ_top_max", g);
    t.pmos_activ_bottom_min = in.length("pmos.activ_bottom_min", g);
    t.pmos_activ_top = in.length("pmos.activ_top", g);

    t.well_split = in.length("wells.split", g);
    t.nwell_overhang = in.length("wells.nwell_overhang", g);
    t.psd_overhang = in.length("wells.psd_overhang", g);
    t.psd_overhang_top = in.length("wells.psd_overhang_top", g);

    t.contact_row_y = in.length("contact_row.y", g);
    t.pad = in.length("contact_row.pad", g);
    t.pad_offset_max = in.length("contact_row.pad_offset_max", g);

    t.edge_activ = in.length("edges.activ", g);
    t.edge_gatpoly = in.length("edges.gatpoly", g);
    t.edge_metal1 = in.length("edges.metal1", g);

    // RULES
    Rules& r = t.rules;
    r.act_b = in.length("rules.act_b", g);
    r.gat_b = in.length("rules.gat_b", g);
    r.gat_c = in.length("rules.gat_c", g);
    r.gat_d = in.length("rules.gat_d", g);
    r.cnt_a = in.length("rules.cnt_a", g);
    r.cnt_b = in.length("rules.cnt_b", g);
    r.cnt_c = in.length("rules.cnt_c", g);
    r.cnt_d = in.length("rules.cnt_d", g);
    r.cnt_e = in.length("rules.cnt_e", g);
    r.cnt_f = in.length("rules.cnt_f", g);
    r.m1_a = in.length("rules.m1_a", g);
    r.m1_b = in.length("rules.m1_b", g);
    r.m1_c1 = in.length("rules.m1_c1", g);
    r.v1_a = in.length("rules.v1_a", g);
    r.v1_b = in.length("rules.v1_b", g);
    r.v1_c = in.length("rules.v1_c", g);
    r.v1_c1 = in.length("rules.v1_c1", g);
    r.m2_b = in.length("rules.m2_b", g);
    r.m2_c = in.length("rules.m2_c", g);
    r.m2_c1 = in.length("rules.m2_c1", g);
    auto area = [&](const std::string& key) {
        const double value = in.number(key);
        if (!(value > 0)) throw std::runtime_error(key + " must be a positive area in um2");
        return static_cast<long long>(std::llround(value * 1e6));
    };
    r.m1_d = area("rules.m1_d");
    r.m2_d = area("rules.m2_d");

    TapRules& tap = t.tap;
    tap.sites = in.integer("tap.sites");
    tap.pitch = in.length("tap.pitch", g);
    tap.ntie_side = in.length("tap.ntie_side", g);
    tap.ntie_top = in.length("tap.ntie_top", g);
    tap.ntie_height = in.length("tap.ntie_height", g);
    tap.psd_inset = in.length("tap.psd_inset", g);
    tap.psd_top = in.length("tap.psd_top", g);
    tap.psd_c1 = in.length("tap.psd_c1", g);

    PlacerLimits& placer = t.placer;
    placer.max_fingers = in.integer("placer.max_fingers");
    placer.rlimit = in.integer("placer.rlimit");
    placer.seed = in.integer("placer.seed");
    placer.candidates = in.integer("placer.candidates");
    placer.extra_sites = in.integer("placer.extra_sites");
    placer.cpsat_time = in.number("placer.cpsat_time");
    if (placer.max_fingers < 1) in.fail("placer.max_fingers", "must be positive");
    if (placer.rlimit < 1) in.fail("placer.rlimit", "must be positive");
    if (placer.candidates < 1) in.fail("placer.candidates", "must be positive");
    if (placer.extra_sites < 0) in.fail("placer.extra_sites", "must not be negative");
    if (!(placer.cpsat_time > 0)) in.fail("placer.cpsat_time", "must be positive");

    RouterLimits& router = t.router;
    router.iterations = in.integer("router.iterations");
    router.present_cost = in.integer("router.present_cost");
    router.history_cost = in.integer("router.history_cost");
    router.metal2_cost = in.integer("router.metal2_cost");
    router.via_cost = in.integer("router.via_cost");
    router.access_paths = in.integer("router.access_paths");
    router.strap_cost = in.integer("router.strap_cost");
    router.bend_cost = in.integer("router.bend_cost");
    router.access_reroutes = in.integer("router.access_reroutes");
    if (router.iterations < 1) in.fail("router.iterations", "must be positive");
    for (const char* key : {"router.present_cost", "router.history_cost", "router.metal2_cost", "router.via_cost",
                            "router.access_paths", "router.strap_cost", "router.bend_cost", "router.access_reroutes"})
        if (in.integer(key) < 1) in.fail(key, "must be positive");

    t.min_access_points = in.integer("access.min_points");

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
