#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <iostream>
#include <stdexcept>
#include <string>
#include <system_error>

#include "cdl.hpp"
#include "cellsrc.hpp"
#include "dump.hpp"
#include "fileio.hpp"
#include "gds.hpp"
#include "layout.hpp"
#include "lef.hpp"
#include "place.hpp"
#include "problem_json.hpp"
#include "source_dir.hpp"
#include "tmpl.hpp"

#include <nlohmann/json.hpp>

namespace fs = std::filesystem;
using Json = nlohmann::ordered_json;

namespace {

void usage() {
    std::cerr << "usage: pixgen --template tech/template.toml --cell cells/NAME [--gds FILE] [--lef FILE] [--dump FILE]\n"
                 "              [--writer own|klayout] [--report FILE]\n"
                 "              [--minimum | --placement-only | --dump-problem FILE]\n";
}

void make_parent(const std::string& path, const std::string& what) {
    const fs::path parent = fs::path(path).parent_path();
    std::error_code error;
    if (!parent.empty()) fs::create_directories(parent, error);
    if (error) throw std::runtime_error(what + ": cannot make the folder of " + path + ": " + error.message());
}

std::string quoted(const std::string& text) {
    std::string out = "'";
    for (char c : text) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return out + "'";
}

// The klayout.db writer takes the shape dump, so the dump is written first. It writes into the set's
// temporary for the GDS, so its stream is put in place with the other views.
void write_gds_through_klayout(const pix::CellLayout& cell, const pix::LayerMap& layers, const std::string& path,
                               pix::FileSet& views) {
    const char* python = std::getenv("PYTHON_EXE");
    if (!python || !*python) throw std::runtime_error("--writer klayout needs PYTHON_EXE");
    const std::string temporary = views.reserve(path, "gds");
    const std::string dump = temporary + ".dump.json";
    pix::write_dump(cell, layers, dump);
    const std::string script = std::string(pix::source_dir()) + "/src/gds_klayout.py";
    const std::string command = quoted(python) + " " + quoted(script) + " " + quoted(dump) + " " + quoted(temporary);
    const int status = std::system(command.c_str());
    fs::remove(dump);
    if (status != 0) throw std::runtime_error("gds_klayout.py failed for " + path);
}

double seconds_since(std::chrono::steady_clock::time_point start) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// A failed run writes its report too, with the error and the figures known by then, so that a caller can
// tell a refused cell from a crash.
void write_report(const Json& figures, const std::string& path) {
    make_parent(path, "report");
    pix::write_file(path, figures.dump(1) + "\n", "report");
}

}  // namespace

int main(int argc, char** argv) {
    std::string template_path, cell_dir, gds_path, lef_path, dump_path, problem_path, report_path, writer = "own";
    bool minimum_only = false, placement_only = false;
    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        auto value = [&](std::string& target) {
            if (i + 1 >= argc) {
                usage();
                std::exit(2);
            }
            target = argv[++i];
        };
        if (arg == "--template") value(template_path);
        else if (arg == "--cell") value(cell_dir);
        else if (arg == "--gds") value(gds_path);
        else if (arg == "--lef") value(lef_path);
        else if (arg == "--dump") value(dump_path);
        else if (arg == "--writer") value(writer);
        else if (arg == "--dump-problem") value(problem_path);
        else if (arg == "--report") value(report_path);
        else if (arg == "--minimum") minimum_only = true;
        else if (arg == "--placement-only") placement_only = true;
        else {
            usage();
            return 2;
        }
    }
    if (template_path.empty() || cell_dir.empty() || (writer != "own" && writer != "klayout") ||
        (minimum_only && placement_only) ||
        (!problem_path.empty() && (minimum_only || placement_only || !report_path.empty()))) {
        usage();
        return 2;
    }

    const auto start = std::chrono::steady_clock::now();
    const std::string name = fs::path(cell_dir).filename().string();
    Json figures;
    bool reporting = false;  // the report itself is being written
    figures["generator"] = "pixgen";
    figures["cell"] = name;
    figures["mode"] = minimum_only ? "minimum" : placement_only ? "placement" : "layout";
    try {
        const pix::Template tmpl = pix::load_template(template_path);
        const std::string base = (fs::path(cell_dir) / name).string();

        pix::CdlLimits limits;
        limits.nmos_model = tmpl.nmos_model;
        limits.pmos_model = tmpl.pmos_model;
        limits.gate_length = pix::to_um(tmpl.gate_length);
        const pix::Subckt schematic = pix::read_cdl(base + ".cdl", limits);
        pix::check_gates_driven(schematic);
        const pix::CellSource source = pix::load_cell_source(base + ".cell.toml");
        figures["kind"] = source.kind;
        figures["devices"] = schematic.devices.size();

        if (!problem_path.empty()) {
            const pix::PlacementProblem problem = pix::build_problem(tmpl, schematic);
            make_parent(problem_path, "problem");
            pix::write_problem(tmpl, problem, problem_path);
            return 0;
        }

        if (minimum_only) {
            const auto solve_start = std::chrono::steady_clock::now();
            const pix::PlacementProblem problem = pix::build_problem(tmpl, schematic);
            pix::Placer placer(tmpl, problem);
            const pix::Solve solve = placer.minimum();
            const double seconds = seconds_since(solve_start);
            std::printf("%s: minimum %d sites, z3 rlimit %lld, %.3f s\n", schematic.name.c_str(), solve.sites,
                        solve.rlimit, seconds);
            if (!report_path.empty()) {
                figures["fingers"] = problem.fingers.size();
                figures["minimum_sites"] = solve.sites;
                figures["rlimit"] = solve.rlimit;
                figures["seconds"] = seconds;
                reporting = true;
                write_report(figures, report_path);
            }
            return 0;
        }

        // Everything is built before the first file is written, so a failed cell leaves no views.
        pix::GenerationReport report;
        const pix::CellLayout cell = [&] {
            try {
                return placement_only ? pix::build_placement(tmpl, schematic, source, &report)
                                      : pix::build_layout(tmpl, schematic, source, &report);
            } catch (...) {
                if (report.minimum_sites > 0) figures["minimum_sites"] = report.minimum_sites;
                throw;
            }
        }();
        const double seconds = seconds_since(start);

        std::printf("%s: %d sites, %.3f x %.3f um, %.4f um2\n", cell.name.c_str(),
                    static_cast<int>(cell.width / tmpl.site_width), pix::to_um(cell.width), pix::to_um(cell.height),
                    pix::to_um(cell.width) * pix::to_um(cell.height));
        if (source.kind == "logic")
            std::printf("  placement: minimum %d sites, drawn %d sites, %d of %d placements routed (%d with Metal2), "
                        "placement %d kept, z3 rlimit %lld\n",
                        report.minimum_sites, report.sites, report.routed, report.placements, report.metal2,
                        report.chosen, report.rlimit);
        for (const pix::Pin& pin : cell.pins) {
            if (pin.use != "SIGNAL" || placement_only) continue;
            std::printf("  pin %s: %zu access points", pin.name.c_str(), pin.access.size());
            for (const pix::AccessPoint& point : pin.access)
                std::printf(" (%.3f, %.3f)", pix::to_um(point.x), pix::to_um(point.y));
            std::printf("\n");
        }

        // VIEWS
        // Every view is written before an old one is replaced, so a failed run leaves the old views together
        pix::FileSet views;
        if (!gds_path.empty()) {
            make_parent(gds_path, "gds");
            if (writer == "own") views.add(gds_path, pix::gds_bytes(cell, tmpl.layers), "gds");
            else write_gds_through_klayout(cell, tmpl.layers, gds_path, views);
        }
        if (!lef_path.empty()) {
            make_parent(lef_path, "lef");
            views.add(lef_path, pix::lef_text(cell), "lef");
        }
        if (!dump_path.empty()) {
            make_parent(dump_path, "dump");
            views.add(dump_path, pix::dump_json(cell, tmpl.layers), "dump");
        }
        views.commit();

        // FIGURES
        if (!report_path.empty()) {
            figures["sites"] = static_cast<int>(cell.width / tmpl.site_width);
            if (source.kind == "logic") {
                figures["fingers"] = pix::build_problem(tmpl, schematic).fingers.size();
                figures["minimum_sites"] = report.minimum_sites;
                figures["rlimit"] = report.rlimit;
                figures["placements"] = report.placements;
                figures["routed_placements"] = report.routed;
                figures["metal2_placements"] = report.metal2;
                figures["chosen"] = report.chosen;
            }
            int metal2 = 0;
            for (const pix::Shape& shape : cell.shapes)
                if (shape.layer == "Metal2") ++metal2;
            figures["metal2_shapes"] = metal2;
            Json pins = Json::array();
            for (const pix::Pin& pin : cell.pins)
                if (pin.use == "SIGNAL" && !placement_only)
                    pins.push_back({{"name", pin.name}, {"access", pin.access.size()}});
            figures["pins"] = pins;
            figures["seconds"] = seconds;
            reporting = true;
            write_report(figures, report_path);
        }
    } catch (const std::exception& error) {
        std::cerr << "pixgen: " << error.what() << "\n";
        if (!report_path.empty() && !reporting) {
            figures["error"] = error.what();
            figures["seconds"] = seconds_since(start);
            try {
                write_report(figures, report_path);
            } catch (const std::exception& failure) {
                std::cerr << "pixgen: " << failure.what() << "\n";
            }
        }
        return 1;
    }
    return 0;
}
