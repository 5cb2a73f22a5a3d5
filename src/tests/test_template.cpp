#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>
#include <variant>
#include <vector>

#include <unistd.h>

#include <toml++/toml.hpp>

#include "tmpl.hpp"

namespace fs = std::filesystem;
using namespace pix;

namespace {

const std::string root = PIX_SOURCE_DIR;
const std::string template_path = root + "/tech/template.toml";

fs::path scratch() {
    const fs::path dir = fs::temp_directory_path() / ("pixtests_template_" + std::to_string(::getpid()));
    fs::create_directories(dir);
    return dir;
}

using Value = std::variant<double, long long>;

// The template with one key set to a new value
std::string template_setting(const std::string& key, Value value) {
    toml::table table = toml::parse_file(template_path);
    const size_t dot = key.rfind('.');
    toml::table* parent = table.at_path(key.substr(0, dot)).as_table();
    EXPECT_NE(parent, nullptr) << key;
    if (!parent) return template_path;
    const std::string leaf = key.substr(dot + 1);
    if (std::holds_alternative<double>(value)) parent->insert_or_assign(leaf, std::get<double>(value));
    else parent->insert_or_assign(leaf, static_cast<int64_t>(std::get<long long>(value)));
    const std::string path = (scratch() / "template.toml").string();
    std::ofstream(path) << table << "\n";
    return path;
}

std::string template_text(const std::string& from, const std::string& to) {
    std::ifstream in(template_path);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    const size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) text.replace(at, from.size(), to);
    const std::string path = (scratch() / "template.toml").string();
    std::ofstream(path) << text;
    return path;
}

std::string error_of(const std::string& path) {
    try {
        load_template(path);
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no error";
}

void expect_refused(const std::string& key, Value value, const std::string& cause) {
    const std::string path = template_setting(key, value);
    const std::string message = error_of(path);
    EXPECT_EQ(message.rfind(path + ":", 0), 0u) << key << ": " << message;
    EXPECT_NE(message.find(key + " "), std::string::npos) << key << ": " << message;
    EXPECT_NE(message.find(cause), std::string::npos) << key << ": " << message;
}

void expect_loaded(const std::string& key, Value value) {
    EXPECT_EQ(error_of(template_setting(key, value)), "no error") << key;
}

}  // namespace

// LENGTHS
// Zero and one grid step below it fail, one grid step above passes
TEST(Template, PositiveLengthsRefuseZeroAndNegative) {
    for (const char* key : {"site.width", "rails.width", "tracks.metal1.pitch", "tracks.metal2.pitch",
                            "tracks.metal2.width", "devices.gate_length", "contact_row.pad", "rules.act_b",
                            "rules.gat_b", "rules.cnt_a", "rules.cnt_b", "rules.m1_a", "rules.m1_b", "rules.v1_a",
                            "rules.v1_b", "rules.m2_b", "tap.pitch", "tap.ntie_height"}) {
        expect_refused(key, 0.0, "must be greater than zero");
        expect_refused(key, -0.005, "must be greater than zero");
        expect_loaded(key, 0.005);
    }
    expect_refused("site.width", -0.48, "is -0.48 um, must be greater than zero");
}

TEST(Template, GridMustBePositive) {
    expect_refused("grid.manufacturing", 0.0, "must be greater than zero");
    expect_refused("grid.manufacturing", -0.005, "must be greater than zero");
    expect_loaded("grid.manufacturing", 0.001);
}

TEST(Template, ClearancesMayBeZero) {
    for (const char* key : {"tracks.metal2.offset", "wells.nwell_overhang", "wells.psd_overhang",
                            "wells.psd_overhang_top", "contact_row.pad_offset_max", "edges.activ", "edges.gatpoly",
                            "edges.metal1",
                            "rules.gat_c", "rules.gat_d", "rules.cnt_c", "rules.cnt_d", "rules.cnt_e", "rules.cnt_f",
                            "rules.m1_c1", "rules.v1_c", "rules.v1_c1", "rules.m2_c", "rules.m2_c1", "tap.ntie_side",
                            "tap.ntie_top", "tap.psd_inset", "tap.psd_c1"}) {
        expect_refused(key, -0.005, "must not be negative");
        expect_loaded(key, 0.0);
    }
}

// Heights above the VSS edge lie inside the cell
TEST(Template, HeightsLieInsideTheCell) {
    for (const char* key : {"tracks.metal1.first", "nmos.activ_bottom", "pmos.activ_bottom_min", "wells.split",
                            "contact_row.y", "tap.psd_top"}) {
        expect_refused(key, 0.0, "must be greater than zero");
        expect_refused(key, -0.005, "must be greater than zero");
        expect_loaded(key, 0.005);
    }
    expect_refused("wells.split", 2.94, "not below site.height 2.94 um");
    expect_loaded("wells.split", 2.935);
}

// 2.67 um is the top of the PMOS diffusion, the highest of the heights
TEST(Template, SiteHeightHoldsEveryHeight) {
    expect_refused("site.height", 0.0, "must be greater than zero");
    expect_refused("site.height", -2.94, "must be greater than zero");
    const std::string path = template_setting("site.height", 2.67);
    const std::string message = error_of(path);
    EXPECT_NE(message.find("pmos.activ_top is 2.67 um, not below site.height 2.67 um"), std::string::npos) << message;
    expect_loaded("site.height", 2.675);
}

TEST(Template, FingersNeedRoom) {
    expect_refused("nmos.activ_top_max", 0.27, "is not above nmos.activ_bottom");
    expect_loaded("nmos.activ_top_max", 0.275);
    expect_refused("pmos.activ_top", 1.61, "is not above pmos.activ_bottom_min");
    expect_loaded("pmos.activ_top", 1.615);
}

TEST(Template, AreasMustBePositive) {
    for (const char* key : {"rules.m1_d", "rules.m2_d"}) {
        expect_refused(key, 0.0, "must be a positive area");
        expect_refused(key, -0.09, "must be a positive area");
        expect_loaded(key, 0.000001);
    }
}

// COUNTS
TEST(Template, CountsMustBeAtLeastOne) {
    for (const char* key : {"tracks.metal1.count", "tap.sites", "placer.max_fingers", "placer.rlimit",
                            "placer.candidates", "router.iterations", "router.present_cost", "router.history_cost",
                            "router.metal2_cost", "router.via_cost", "router.access_paths", "router.strap_cost",
                            "router.bend_cost", "router.access_reroutes", "access.min_points"}) {
        expect_refused(key, 0LL, "is 0, must be at least 1");
        expect_refused(key, -1LL, "is -1, must be at least 1");
        expect_loaded(key, 1LL);
    }
}

TEST(Template, SeedAndExtraSitesMayBeZero) {
    for (const char* key : {"placer.seed", "placer.extra_sites"}) {
        expect_refused(key, -1LL, "is -1, must be at least 0");
        expect_loaded(key, 0LL);
    }
}

TEST(Template, CountPastIntFails) {
    expect_refused("placer.rlimit", 2147483648LL, "out of range");
    expect_loaded("placer.rlimit", 2147483647LL);
}

TEST(Template, CpsatTimeMustBePositive) {
    expect_refused("placer.cpsat_time", 0.0, "must be positive");
    expect_refused("placer.cpsat_time", -1.0, "must be positive");
    expect_loaded("placer.cpsat_time", 0.001);
}

TEST(Template, LengthPastRangeFails) {
    expect_refused("tap.pitch", 1e300, "out of range");
    expect_loaded("tap.pitch", 1e6);
}

// The refusal names the line of the key
TEST(Template, RefusalNamesTheLine) {
    const std::string path = template_text("width = 0.48", "width = 0");
    const std::string message = error_of(path);
    EXPECT_EQ(message, path + ":11: site.width is 0 um, must be greater than zero");
}

// SYNTAX
TEST(Template, SyntaxErrorGivesLineAndColumn) {
    const std::string path = template_text("width = 0.48", "width = 0.48.");
    const std::string message = error_of(path);
    EXPECT_EQ(message.rfind(path + ":11:13: ", 0), 0u) << message;

    const std::string bare = template_text("name = \"PixSite\"", "name = PixSite");
    const std::string garbled = error_of(bare);
    EXPECT_EQ(garbled.rfind(bare + ":10:8: ", 0), 0u) << garbled;
    EXPECT_NE(garbled.find("could not determine value type"), std::string::npos) << garbled;
}

TEST(Template, MissingFileNamesThePath) {
    const std::string path = root + "/tech/no_such_template.toml";
    const std::string message = error_of(path);
    EXPECT_EQ(message.rfind(path + ": ", 0), 0u) << message;
}
