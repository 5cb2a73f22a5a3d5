#include "problem_json.hpp"

#include "fileio.hpp"

#include <algorithm>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace pix {
namespace {

using Json = nlohmann::ordered_json;

// Every finger in a column of its own at the widest pitch, with each pad on its gate centre, always fits.
int max_sites(const Template& tmpl, const PlacementProblem& problem) {
    const Pitches p = pitches(tmpl);
    const Coord pitch = std::max({p.contacted, p.same_gate, p.different_gate, p.diffusion_break, p.pad_to_line,
                                  p.pad_to_pad});
    const Coord columns = static_cast<Coord>(problem.fingers.size());
    const Coord width = 2 * std::max(p.edge, p.pad_edge) + std::max<Coord>(columns - 1, 0) * pitch;
    return static_cast<int>((width + tmpl.site_width - 1) / tmpl.site_width);
}

std::string list(const std::string& key, const Json& entries) {
    std::string text = " \"" + key + "\": [\n";
    for (std::size_t i = 0; i < entries.size(); ++i)
        text += "  " + entries[i].dump() + (i + 1 < entries.size() ? ",\n" : "\n");
    return text + " ]";
}

std::string problem_text(const Template& tmpl, const PlacementProblem& problem) {
    const Rules& r = tmpl.rules;
    const Json rules = {{"site_width", tmpl.site_width},
                        {"gate_length", tmpl.gate_length},
                        {"gat_b", r.gat_b},
                        {"cnt_a", r.cnt_a},
                        {"cnt_c", r.cnt_c},
                        {"cnt_f", r.cnt_f},
                        {"act_b", r.act_b},
                        {"pad", tmpl.pad},
                        {"pad_offset_max", tmpl.pad_offset_max},
                        {"edge_activ", tmpl.edge_activ},
                        {"edge_gatpoly", tmpl.edge_gatpoly}};

    Json fingers = Json::array();
    std::vector<std::string> order;
    std::set<std::string> gates;
    for (const Finger& finger : problem.fingers) {
        fingers.push_back({{"device", finger.device},
                           {"fold", finger.fold},
                           {"type", finger.pmos ? "pmos" : "nmos"},
                           {"gate", finger.gate},
                           {"source", finger.source},
                           {"drain", finger.drain},
                           {"width", finger.width}});
        gates.insert(finger.gate);
        for (const std::string* net : {&finger.gate, &finger.source, &finger.drain})
            if (std::find(order.begin(), order.end(), *net) == order.end()) order.push_back(*net);
    }

    Json nets = Json::array();
    for (const std::string& net : order)
        nets.push_back({{"name", net}, {"port", problem.ports.count(net) > 0}, {"gate", gates.count(net) > 0}});

    std::string text = "{\"generator\": \"pixgen\",\n";
    text += " \"cell\": " + Json(problem.cell).dump() + ",\n";
    text += " \"grid\": " + std::to_string(tmpl.grid) + ",\n";
    text += " \"max_sites\": " + std::to_string(max_sites(tmpl, problem)) + ",\n";
    text += " \"cpsat_time\": " + Json(tmpl.placer.cpsat_time).dump() + ",\n";
    text += " \"rules\": " + rules.dump() + ",\n";
    text += list("nets", nets) + ",\n";
    text += list("fingers", fingers) + "\n";
    return text + "}\n";
}

}  // namespace

std::string problem_json(const Template& tmpl, const PlacementProblem& problem) {
    try {
        return problem_text(tmpl, problem);
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error("problem: " + problem.cell + ": " + error.what());
    }
}

void write_problem(const Template& tmpl, const PlacementProblem& problem, const std::string& path) {
    write_file(path, problem_json(tmpl, problem), "problem");
}

}  // namespace pix
