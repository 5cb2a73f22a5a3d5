#include "enumerate.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "cellsrc.hpp"

namespace pix {

namespace {

constexpr Coord unbounded = std::numeric_limits<Coord>::max() / 4;

[[noreturn]] void fail(const std::string& message) { throw std::runtime_error(message); }

std::string decimal(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

// A length given at twice its value, so that halves of the pad and the gate length stay exact
Coord in_grid(const Template& tmpl, const std::string& cell, const std::string& key, Coord twice) {
    if (tmpl.grid <= 0) fail(cell + ": the manufacturing grid of " + std::to_string(tmpl.grid) + " nm is not positive");
    if (twice % (2 * tmpl.grid) != 0)
        fail(cell + ": " + key + " of " + decimal(static_cast<double>(twice) / 2) + " nm is not a whole number of " +
             std::to_string(tmpl.grid) + " nm grid steps");
    return twice / 2;
}

}  // namespace

// FOLDING
std::vector<Finger> fold_devices(const Template& tmpl, const Subckt& netlist) {
    std::vector<Finger> fingers;
    const int cap = tmpl.placer.max_fingers;
    for (const Mosfet& device : netlist.devices) {
        const bool pmos = device.is_pmos();
        const Coord limit = pmos ? tmpl.pmos_finger_max() : tmpl.nmos_finger_max();
        if (limit <= 0) fail(tmpl.path + ": the " + std::string(pmos ? "PMOS" : "NMOS") + " row holds no finger");

        const std::string where = netlist.file + ":" + std::to_string(device.line) + ": " + device.name + " w=" +
                                  decimal(device.w) + "u";

        // Counted in double, because llround has no defined result for absurd widths
        const double exact = device.w * 1000.0;
        int count = device.ng;
        while (count <= cap && static_cast<double>(count) * limit < exact - 1e-6)
            ++count;
        if (count > cap)
            fail(where + " ng=" + std::to_string(device.ng) + " folds past placer.max_fingers " + std::to_string(cap) +
                 " with fingers of at most " + std::to_string(limit) + " nm");

        const Coord total = static_cast<Coord>(std::llround(exact));
        const bool whole = std::fabs(exact - static_cast<double>(total)) < 1e-6 && total % count == 0;
        if (!whole || (total / count) % tmpl.grid != 0)
            fail(where + " folds into " + std::to_string(count) + (count > 1 ? " fingers" : " finger") + " of " +
                 decimal(exact / count) + " nm, off the " + std::to_string(tmpl.grid) + " nm manufacturing grid");

        for (int fold = 0; fold < count; ++fold)
            fingers.push_back({device.name, fold, pmos, device.gate, device.source, device.drain, total / count});
    }
    return fingers;
}

// MODEL
Spacing spacing(const Template& tmpl, const std::string& cell) {
    const Rules& r = tmpl.rules;
    auto length = [&](const std::string& key, Coord twice) { return in_grid(tmpl, cell, key, twice); };

    // Every position the search makes is a sum of these lengths, so checking them keeps the search on the grid.
    Spacing s;
    s.grid = tmpl.grid;
    s.site = length("site width", 2 * tmpl.site_width);
    s.gate_edge = length("gate to cell edge", tmpl.gate_length + 2 * (r.cnt_f + r.cnt_a + r.cnt_c + tmpl.edge_activ));
    s.pad_edge = length("pad to cell edge", tmpl.pad + 2 * tmpl.edge_gatpoly);
    s.same_gate = length("same-gate pitch", 2 * (tmpl.gate_length + r.gat_b));
    s.other_gate = length("different-gate pitch", 2 * (tmpl.pad + r.gat_b));
    s.contacted = length("contacted pitch", 2 * (tmpl.gate_length + 2 * r.cnt_f + r.cnt_a));
    s.diffusion_break = length("diffusion break", 2 * (tmpl.gate_length + 2 * (r.cnt_f + r.cnt_a + r.cnt_c) + r.act_b));
    s.pad_offset = length("pad offset", 2 * tmpl.pad_offset_max);
    s.pad_line = length("pad to gate line", tmpl.pad + 2 * r.gat_b + tmpl.gate_length);
    s.pad_pitch = length("pad to pad", 2 * (tmpl.pad + r.gat_b));

    // The position pass and the search lean on pads keeping the order of their gates,
    // which holds only while a pad cannot reach past the next gate line.
    if (s.pad_line <= s.pad_offset)
        fail(tmpl.path + ": contact_row.pad_offset_max lets a pad pass the next gate line, so pads may leave the "
                         "order of their gates");
    if (s.site <= 0 || s.same_gate <= 0 || s.pad_offset < 0) fail(tmpl.path + ": site or pitch is not positive");
    return s;
}

Model build_model(const Template& tmpl, const Subckt& netlist) {
    Model model;
    model.cell = netlist.name;
    model.rule = spacing(tmpl, netlist.name);
    model.fingers = fold_devices(tmpl, netlist);
    if (model.fingers.empty()) fail(netlist.file + ": " + netlist.name + " has no devices");

    std::map<std::string, int> index;
    auto net = [&](const std::string& name) {
        auto [at, added] = index.emplace(name, static_cast<int>(model.nets.size()));
        if (added) model.nets.push_back(name);
        return at->second;
    };
    for (const Finger& finger : model.fingers) {
        model.gate.push_back(net(finger.gate));
        model.source.push_back(net(finger.source));
        model.drain.push_back(net(finger.drain));
    }

    // Uncontacted diffusions
    // A net that drives a gate keeps its contacts, because without one the gate would float.
    std::vector<int> diffusions(model.nets.size(), 0), gates(model.nets.size(), 0);
    for (std::size_t i = 0; i < model.fingers.size(); ++i) {
        ++diffusions[model.source[i]];
        ++diffusions[model.drain[i]];
        ++gates[model.gate[i]];
    }
    std::set<std::string> ports;
    for (const PortInfo& port : netlist.ports) ports.insert(port.name);
    for (std::size_t n = 0; n < model.nets.size(); ++n)
        model.bare.push_back(!ports.count(model.nets[n]) && diffusions[n] == 2 && gates[n] == 0);
    return model;
}

// PLACEMENT
namespace {

// What the columns to the right need from a placed prefix. Past the next column only the row
// neighbour pitches reach (the pad rules stop there, see fit_pads), so older gates and pads are dropped.
struct State {
    int net_n = -1, net_p = -1;        // right-facing net of the last finger in each row
    int column_n = -1, column_p = -1;  // column of that finger, -1 while the row is empty
    Coord x = 0, pad = 0;              // gate and pad of the last column
    Coord x_n = 0, x_p = 0;            // gate of the last finger in each row
    int parent = -1;
    bool flip_n = false, flip_p = false;
};

int left_net(const Model& model, int finger, bool flip) { return flip ? model.drain[finger] : model.source[finger]; }

int right_net(const Model& model, int finger, bool flip) { return flip ? model.source[finger] : model.drain[finger]; }

int column_gate(const Model& model, const Column& column) {
    return column.nmos >= 0 ? model.gate[column.nmos] : model.gate[column.pmos];
}

// Least gate of a finger from its row neighbour on the left, 0 without one
Coord neighbour_floor(const Model& model, int column, int last_column, int last_net, Coord last_x, int net,
                      bool same_gate) {
    const Spacing& s = model.rule;
    if (last_column < 0) return 0;
    if (last_column + 1 == column && last_net == net)
        return last_x + (model.bare[net] ? (same_gate ? s.same_gate : s.other_gate) : s.contacted);
    return last_x + s.diffusion_break;
}

// Least gate and pad of one column after a placed prefix. Every rule between two columns
// bounds the right one from below, so the least values of the prefix give the least values here.
State advance(const Model& model, const State* previous, int previous_gate, int column, const Column& placed) {
    const Spacing& s = model.rule;
    const int gate = column_gate(model, placed);
    const bool same_gate = previous && gate == previous_gate;

    State next;
    Coord least_x = s.gate_edge;
    Coord least_pad = s.pad_edge;
    if (previous) {
        next = *previous;
        least_x = std::max({least_x, previous->x + (same_gate ? s.same_gate : s.other_gate), previous->pad + s.pad_line});
        least_pad = std::max({least_pad, previous->pad + s.pad_pitch, previous->x + s.pad_line});
    }
    if (placed.nmos >= 0)
        least_x = std::max(least_x, neighbour_floor(model, column, next.column_n, next.net_n, next.x_n,
                                                    left_net(model, placed.nmos, placed.flip_nmos), same_gate));
    if (placed.pmos >= 0)
        least_x = std::max(least_x, neighbour_floor(model, column, next.column_p, next.net_p, next.x_p,
                                                    left_net(model, placed.pmos, placed.flip_pmos), same_gate));

    next.x = std::max(least_x, least_pad - s.pad_offset);
    next.pad = std::max(least_pad, next.x - s.pad_offset);
    if (placed.nmos >= 0) {
        next.net_n = right_net(model, placed.nmos, placed.flip_nmos);
        next.column_n = column;
        next.x_n = next.x;
    }
    if (placed.pmos >= 0) {
        next.net_p = right_net(model, placed.pmos, placed.flip_pmos);
        next.column_p = column;
        next.x_p = next.x;
    }
    next.flip_n = placed.flip_nmos;
    next.flip_p = placed.flip_pmos;
    return next;
}

Coord finish(const Spacing& s, const State& last) { return std::max(last.x + s.gate_edge, last.pad + s.pad_edge); }

}  // namespace

std::string placement_fault(const Model& model, const Placement& placement) {
    std::vector<int> seen(model.fingers.size(), 0);
    for (std::size_t k = 0; k < placement.size(); ++k) {
        const Column& column = placement[k];
        const std::string where = "column " + std::to_string(k);
        if (column.nmos < 0 && column.pmos < 0) return where + " holds no finger";
        for (int finger : {column.nmos, column.pmos}) {
            if (finger < 0) continue;
            if (finger >= static_cast<int>(model.fingers.size())) return where + " names finger " + std::to_string(finger);
            if (seen[finger]++) return "finger " + std::to_string(finger) + " is placed twice";
        }
        if (column.nmos >= 0 && model.fingers[column.nmos].pmos) return where + " holds a PMOS finger in the NMOS row";
        if (column.pmos >= 0 && !model.fingers[column.pmos].pmos) return where + " holds an NMOS finger in the PMOS row";
        if (column.nmos >= 0 && column.pmos >= 0 && model.gate[column.nmos] != model.gate[column.pmos])
            return where + " pairs gates " + model.nets[model.gate[column.nmos]] + " and " +
                   model.nets[model.gate[column.pmos]];
    }
    for (std::size_t i = 0; i < seen.size(); ++i)
        if (!seen[i]) return "finger " + std::to_string(i) + " is not placed";
    return {};
}

std::optional<Positions> place(const Model& model, const Placement& placement) {
    if (!placement_fault(model, placement).empty()) return std::nullopt;

    Positions positions;
    State state;
    for (std::size_t k = 0; k < placement.size(); ++k) {
        const int previous_gate = k ? column_gate(model, placement[k - 1]) : -1;
        state = advance(model, k ? &state : nullptr, previous_gate, static_cast<int>(k), placement[k]);
        positions.gates.push_back(state.x);
        positions.pads.push_back(state.pad);
    }
    positions.width = finish(model.rule, state);
    return positions;
}

// With gates strictly rising, a pad never lies past a later gate line: P(k) > X(j) - 395 for some j > k
// would need X(j) < P(k) + 395 <= X(k) + 215 + 395, and |P(k) - X(j)| >= 395 then forces P(k) >= X(j) + 395,
// so X(j) <= X(k) + 215 - 395 < X(k). Hence X(k-1) + 395 <= P(k) <= X(k+1) - 395, pads rise with their
// gates, and only the nearest gate and pad on each side can bind. This needs pad_line > pad_offset.
std::optional<std::vector<Coord>> fit_pads(const Spacing& rule, const std::vector<Coord>& gates) {
    std::vector<Coord> pads;
    for (std::size_t k = 0; k < gates.size(); ++k) {
        if (k && gates[k] <= gates[k - 1]) return std::nullopt;
        Coord pad = std::max(rule.pad_edge, gates[k] - rule.pad_offset);
        if (k) pad = std::max({pad, gates[k - 1] + rule.pad_line, pads[k - 1] + rule.pad_pitch});
        Coord ceiling = gates[k] + rule.pad_offset;
        if (k + 1 < gates.size()) ceiling = std::min(ceiling, gates[k + 1] - rule.pad_line);
        if (pad > ceiling) return std::nullopt;
        pads.push_back(pad);
    }
    return pads;
}

std::optional<Positions> fit(const Model& model, const Placement& placement, const std::vector<Coord>& gates) {
    if (!placement_fault(model, placement).empty() || gates.size() != placement.size()) return std::nullopt;
    for (Coord x : gates)
        if (x % model.rule.grid != 0) return std::nullopt;

    const Spacing& s = model.rule;
    State state;
    for (std::size_t k = 0; k < placement.size(); ++k) {
        const int column = static_cast<int>(k);
        const Column& placed = placement[k];
        const bool same_gate = k && column_gate(model, placed) == column_gate(model, placement[k - 1]);
        Coord least = k ? gates[k - 1] + (same_gate ? s.same_gate : s.other_gate) : s.gate_edge;
        if (placed.nmos >= 0) {
            least = std::max(least, neighbour_floor(model, column, state.column_n, state.net_n, state.x_n,
                                                    left_net(model, placed.nmos, placed.flip_nmos), same_gate));
            state.net_n = right_net(model, placed.nmos, placed.flip_nmos);
            state.column_n = column;
            state.x_n = gates[k];
        }
        if (placed.pmos >= 0) {
            least = std::max(least, neighbour_floor(model, column, state.column_p, state.net_p, state.x_p,
                                                    left_net(model, placed.pmos, placed.flip_pmos), same_gate));
            state.net_p = right_net(model, placed.pmos, placed.flip_pmos);
            state.column_p = column;
            state.x_p = gates[k];
        }
        if (gates[k] < least) return std::nullopt;
    }

    auto pads = fit_pads(s, gates);
    if (!pads) return std::nullopt;
    Positions positions{gates, *pads, 0};
    if (!gates.empty()) positions.width = std::max(gates.back() + s.gate_edge, pads->back() + s.pad_edge);
    return positions;
}

std::vector<std::string> violations(const Model& model, const Placement& placement, const Positions& positions) {
    std::vector<std::string> found;
    const std::string fault = placement_fault(model, placement);
    if (!fault.empty()) return {fault};
    const std::size_t count = placement.size();
    if (positions.gates.size() != count || positions.pads.size() != count) return {"positions do not match columns"};

    const Spacing& s = model.rule;
    const auto& x = positions.gates;
    const auto& p = positions.pads;
    const Coord w = positions.width;
    auto report = [&](bool broken, const std::string& what) {
        if (broken) found.push_back(what);
    };
    auto name = [](std::size_t k) { return "column " + std::to_string(k); };

    // Grid and edges
    report(w % s.grid != 0, "width off the grid");
    for (std::size_t k = 0; k < count; ++k) {
        report(x[k] % s.grid != 0 || p[k] % s.grid != 0, name(k) + " off the grid");
        report(x[k] < s.gate_edge || w - x[k] < s.gate_edge, name(k) + " gate too near an edge");
        report(p[k] < s.pad_edge || w - p[k] < s.pad_edge, name(k) + " pad too near an edge");
        report(std::llabs(p[k] - x[k]) > s.pad_offset, name(k) + " pad too far from its gate");
    }

    // Pads against every other column
    for (std::size_t k = 0; k < count; ++k) {
        for (std::size_t j = 0; j < count; ++j) {
            if (j == k) continue;
            report(std::llabs(p[k] - x[j]) < s.pad_line, name(k) + " pad too near the gate of " + name(j));
            if (j > k) report(std::llabs(p[k] - p[j]) < s.pad_pitch, name(k) + " pad too near the pad of " + name(j));
        }
    }

    // Adjacent columns
    for (std::size_t k = 1; k < count; ++k) {
        const bool same = column_gate(model, placement[k]) == column_gate(model, placement[k - 1]);
        report(x[k] - x[k - 1] < (same ? s.same_gate : s.other_gate), name(k) + " too near " + name(k - 1));
    }

    // Row neighbours
    for (bool pmos : {false, true}) {
        int last = -1;
        for (std::size_t k = 0; k < count; ++k) {
            const Column& here = placement[k];
            const int finger = pmos ? here.pmos : here.nmos;
            if (finger < 0) continue;
            if (last >= 0) {
                const Column& before = placement[last];
                const int left_finger = pmos ? before.pmos : before.nmos;
                const int facing = right_net(model, left_finger, pmos ? before.flip_pmos : before.flip_nmos);
                const int net = left_net(model, finger, pmos ? here.flip_pmos : here.flip_nmos);
                Coord least = s.diffusion_break;
                if (last + 1 == static_cast<int>(k) && facing == net) {
                    const bool same = model.gate[left_finger] == model.gate[finger];
                    least = model.bare[net] ? (same ? s.same_gate : s.other_gate) : s.contacted;
                }
                report(x[k] - x[last] < least, std::string(pmos ? "PMOS" : "NMOS") + " neighbours in " + name(last) +
                                                   " and " + name(k) + " too near");
            }
            last = static_cast<int>(k);
        }
    }
    return found;
}

// SEARCH
const Candidate& narrower(const Candidate& first, const Candidate& second) {
    return second.width < first.width ? second : first;
}

namespace {

// Fingers of one row with the same gate and the same pair of diffusion nets are interchangeable:
// swapping two of them in any placement, with their flips, leaves every rule unchanged. The search
// therefore takes each kind in a fixed order and never tries the swapped copies.
struct Kind {
    bool pmos = false;
    int gate = -1;
    std::vector<int> members;
    int used = 0;
    bool flips = true;  // false when source and drain are one net
};

class Enumerator {
public:
    explicit Enumerator(const Model& model) : model_(model), rule_(model.rule) {
        std::map<std::tuple<bool, int, int, int>, int> index;
        for (std::size_t i = 0; i < model.fingers.size(); ++i) {
            const int low = std::min(model.source[i], model.drain[i]);
            const int high = std::max(model.source[i], model.drain[i]);
            const auto key = std::make_tuple(model.fingers[i].pmos, model.gate[i], low, high);
            auto [at, added] = index.emplace(key, static_cast<int>(kinds_.size()));
            if (added) kinds_.push_back({model.fingers[i].pmos, model.gate[i], {}, 0, low != high});
            kinds_[at->second].members.push_back(static_cast<int>(i));
        }

        left_n_.assign(model.nets.size(), 0);
        left_p_.assign(model.nets.size(), 0);
        for (std::size_t i = 0; i < model.fingers.size(); ++i)
            ++(model.fingers[i].pmos ? left_p_ : left_n_)[model.gate[i]];
        for (std::size_t n = 0; n < model.nets.size(); ++n)
            columns_left_ += std::max(left_n_[n], left_p_[n]);

        remaining_ = static_cast<int>(model.fingers.size());
        levels_.resize(model.fingers.size() + 1);
        placed_.reserve(model.fingers.size());
    }

    Search run() {
        extend();
        Search search;
        search.best = best_;
        search.sites = static_cast<int>((best_.width + rule_.site - 1) / rule_.site);
        search.orders = orders_;
        return search;
    }

private:
    // A lower bound on the width of every placement that starts with this prefix and still needs at
    // least `columns` columns. Each further pad keeps pad_pitch from the one before, the first of them
    // also pad_line from the last gate, and the last pad keeps pad_edge from W as well as
    // gate_edge - pad_offset, because its own gate keeps gate_edge. Each further gate keeps at least
    // the smaller adjacent pitch from the one before and gate_edge from W.
    Coord bound(const State& state, int columns) const {
        if (columns == 0) return finish(rule_, state);
        const Coord tail = std::max(rule_.pad_edge, rule_.gate_edge - rule_.pad_offset);
        const Coord first_pad = std::max(state.pad + rule_.pad_pitch, state.x + rule_.pad_line);
        const Coord by_pads = first_pad + (columns - 1) * rule_.pad_pitch + tail;
        const Coord by_gates = state.x + columns * std::min(rule_.same_gate, rule_.other_gate) + rule_.gate_edge;
        return std::max(by_pads, by_gates);
    }

    static bool dominates(const State& a, const State& b) {
        return a.net_n == b.net_n && a.net_p == b.net_p && a.x <= b.x && a.pad <= b.pad && a.x_n <= b.x_n &&
               a.x_p <= b.x_p;
    }

    // Keeps only states that no other state of the same facing nets beats on every position
    static void insert(std::vector<State>& states, const State& state) {
        for (const State& kept : states)
            if (dominates(kept, state)) return;
        states.erase(std::remove_if(states.begin(), states.end(),
                                    [&](const State& kept) { return dominates(state, kept); }),
                     states.end());
        states.push_back(state);
    }

    void take(int kind_n, int kind_p, int sign) {
        const int gate = kind_n >= 0 ? kinds_[kind_n].gate : kinds_[kind_p].gate;
        const int before = std::max(left_n_[gate], left_p_[gate]);
        if (kind_n >= 0) {
            kinds_[kind_n].used += sign;
            left_n_[gate] -= sign;
        }
        if (kind_p >= 0) {
            kinds_[kind_p].used += sign;
            left_p_[gate] -= sign;
        }
        columns_left_ += std::max(left_n_[gate], left_p_[gate]) - before;
        remaining_ -= sign * ((kind_n >= 0) + (kind_p >= 0));
    }

    void extend() {
        const int depth = static_cast<int>(placed_.size());
        if (remaining_ == 0) {
            complete(depth);
            return;
        }

        // Paired columns first, so that narrow placements turn up early and tighten the limit
        for (std::size_t n = 0; n < kinds_.size(); ++n) {
            if (kinds_[n].pmos || !open(n)) continue;
            for (std::size_t p = 0; p < kinds_.size(); ++p)
                if (kinds_[p].pmos && open(p) && kinds_[p].gate == kinds_[n].gate)
                    branch(static_cast<int>(n), static_cast<int>(p));
        }
        for (std::size_t k = 0; k < kinds_.size(); ++k) {
            if (!open(k)) continue;
            if (kinds_[k].pmos)
                branch(-1, static_cast<int>(k));
            else
                branch(static_cast<int>(k), -1);
        }
    }

    bool open(std::size_t kind) const { return kinds_[kind].used < static_cast<int>(kinds_[kind].members.size()); }

    void branch(int kind_n, int kind_p) {
        const int depth = static_cast<int>(placed_.size());
        Column column;
        if (kind_n >= 0) column.nmos = kinds_[kind_n].members[kinds_[kind_n].used];
        if (kind_p >= 0) column.pmos = kinds_[kind_p].members[kinds_[kind_p].used];
        const int flips_n = kind_n >= 0 && kinds_[kind_n].flips ? 2 : 1;
        const int flips_p = kind_p >= 0 && kinds_[kind_p].flips ? 2 : 1;

        take(kind_n, kind_p, +1);
        const int previous_gate = depth ? column_gate(model_, placed_.back()) : -1;
        const std::vector<State>& from = levels_[depth];
        std::vector<State>& to = levels_[depth + 1];
        to.clear();
        const int parents = depth ? static_cast<int>(from.size()) : 1;
        for (int parent = 0; parent < parents; ++parent) {
            for (int flip_n = 0; flip_n < flips_n; ++flip_n) {
                for (int flip_p = 0; flip_p < flips_p; ++flip_p) {
                    column.flip_nmos = flip_n;
                    column.flip_pmos = flip_p;
                    State next = advance(model_, depth ? &from[parent] : nullptr, previous_gate, depth, column);
                    if (bound(next, columns_left_) > limit_) continue;
                    next.parent = parent;
                    insert(to, next);
                }
            }
        }

        if (!to.empty()) {
            column.flip_nmos = column.flip_pmos = false;
            placed_.push_back(column);
            extend();
            placed_.pop_back();
        }
        take(kind_n, kind_p, -1);
    }

    void complete(int depth) {
        ++orders_;
        const std::vector<State>& last = levels_[depth];
        int chosen = 0;
        for (int i = 1; i < static_cast<int>(last.size()); ++i)
            if (finish(rule_, last[i]) < finish(rule_, last[chosen])) chosen = i;

        Candidate candidate;
        candidate.width = finish(rule_, last[chosen]);
        if (found_ && &narrower(best_, candidate) == &best_) return;

        // Flips come back from the parent chain
        candidate.placement = placed_;
        for (int k = depth, at = chosen; k >= 1; --k) {
            const State& state = levels_[k][at];
            candidate.placement[k - 1].flip_nmos = state.flip_n;
            candidate.placement[k - 1].flip_pmos = state.flip_p;
            at = state.parent;
        }
        best_ = candidate;
        found_ = true;
        const Coord sites = (best_.width + rule_.site - 1) / rule_.site;
        limit_ = sites * rule_.site;
    }

    const Model& model_;
    const Spacing& rule_;
    std::vector<Kind> kinds_;
    std::vector<int> left_n_, left_p_;  // unplaced fingers per gate net
    int columns_left_ = 0;              // least columns the unplaced fingers still need
    int remaining_ = 0;
    std::vector<std::vector<State>> levels_;  // states after each prefix length
    Placement placed_;
    Candidate best_;
    bool found_ = false;
    Coord limit_ = unbounded;  // widest placement still worth a look, the best width in whole sites
    long long orders_ = 0;
};

}  // namespace

Search enumerate_placements(const Model& model) {
    if (model.fingers.empty()) fail(model.cell + " has no devices");
    return Enumerator(model).run();
}

// CELL
CellRun enumerate_cell(const std::string& template_path, const std::string& cell_dir) {
    const auto start = std::chrono::steady_clock::now();
    namespace fs = std::filesystem;

    fs::path dir(cell_dir);
    if (dir.filename().empty()) dir = dir.parent_path();
    const std::string name = dir.filename().string();
    if (name.empty() || name == "." || name == "..") fail(cell_dir + " does not name a cell folder");

    const Template tmpl = load_template(template_path);
    CdlLimits limits;
    limits.nmos_model = tmpl.nmos_model;
    limits.pmos_model = tmpl.pmos_model;
    limits.gate_length = to_um(tmpl.gate_length);
    const Subckt netlist = read_cdl((dir / (name + ".cdl")).string(), limits);
    const CellSource source = load_cell_source((dir / (name + ".cell.toml")).string());
    if (netlist.name != name) fail(netlist.file + ": subcircuit " + netlist.name + " is not " + name);
    if (source.name != name) fail(source.path + ": cell.name " + source.name + " is not " + name);

    CellRun run;
    run.name = name;
    run.search = enumerate_placements(build_model(tmpl, netlist));
    run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return run;
}

std::string result_line(const CellRun& run) {
    std::ostringstream line;
    line << run.name << ": minimum " << run.search.sites << " sites (" << run.search.best.width << " nm), "
         << run.search.orders << " orders visited, " << std::fixed << std::setprecision(2) << run.seconds << " s";
    return line.str();
}

}  // namespace pix
