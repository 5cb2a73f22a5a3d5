#include "place.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <memory>
#include <sstream>
#include <utility>

#include <z3++.h>

namespace pix {

namespace {

[[noreturn]] void fail(const std::string& cell, const std::string& what) {
    throw PlaceError(cell + ": " + what);
}

std::string decimal(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

}  // namespace

bool PlacementProblem::uncontacted(const std::string& net) const {
    if (ports.count(net)) return false;
    int terminals = 0;
    for (const Finger& f : fingers) {
        if (f.gate == net) return false;
        terminals += (f.source == net) + (f.drain == net);
    }
    return terminals == 2;
}

namespace {

// Every pitch at twice its length, so that the halves of the pad and the gate length stay exact
Pitches doubled(const Template& t) {
    const Rules& r = t.rules;
    Pitches p;
    p.edge = t.gate_length + 2 * (r.cnt_f + r.cnt_a + r.cnt_c + t.edge_activ);
    p.contacted = 2 * (t.gate_length + 2 * r.cnt_f + r.cnt_a);
    p.same_gate = 2 * (t.gate_length + r.gat_b);
    p.different_gate = 2 * (t.pad + r.gat_b);
    p.diffusion_break = 2 * (t.gate_length + 2 * (r.cnt_f + r.cnt_a + r.cnt_c) + r.act_b);
    p.pad_offset = 2 * t.pad_offset_max;
    p.pad_to_line = t.pad + 2 * r.gat_b + t.gate_length;
    p.pad_to_pad = 2 * (t.pad + r.gat_b);
    p.pad_edge = t.pad + 2 * t.edge_gatpoly;
    return p;
}

const std::pair<const char*, Coord Pitches::*> pitch_names[] = {
    {"gate to cell edge", &Pitches::edge},
    {"contacted pitch", &Pitches::contacted},
    {"same-gate pitch", &Pitches::same_gate},
    {"different-gate pitch", &Pitches::different_gate},
    {"diffusion break", &Pitches::diffusion_break},
    {"pad offset", &Pitches::pad_offset},
    {"pad to gate line", &Pitches::pad_to_line},
    {"pad to pad", &Pitches::pad_to_pad},
    {"pad to cell edge", &Pitches::pad_edge},
};

// Lengths of the z3 model, all in grid steps
struct Steps {
    Pitches pitch;
    Coord site = 0;
};

Steps steps(const Template& t, const std::string& cell) {
    if (t.grid <= 0) fail(cell, "the manufacturing grid of " + std::to_string(t.grid) + " nm is not positive");
    const Pitches twice = doubled(t);
    Steps s;
    for (const auto& [name, field] : pitch_names) {
        if (twice.*field % (2 * t.grid) != 0)
            fail(cell, std::string(name) + " of " + std::to_string(twice.*field / 2) +
                           (twice.*field % 2 ? ".5" : "") + " nm is not a whole number of " +
                           std::to_string(t.grid) + " nm grid steps");
        s.pitch.*field = twice.*field / (2 * t.grid);
    }
    if (t.site_width % t.grid != 0)
        fail(cell, "the site width of " + std::to_string(t.site_width) + " nm is not a whole number of " +
                       std::to_string(t.grid) + " nm grid steps");
    s.site = t.site_width / t.grid;
    return s;
}

}  // namespace

Pitches pitches(const Template& t) {
    const Pitches twice = doubled(t);
    Pitches p;
    for (const auto& [name, field] : pitch_names) {
        if (twice.*field % 2 != 0) throw PlaceError(t.path + ": " + name + " is not a whole number of nm");
        p.*field = twice.*field / 2;
    }
    return p;
}

// FOLDING
PlacementProblem build_problem(const Template& t, const Subckt& schematic) {
    PlacementProblem problem;
    problem.cell = schematic.name;
    for (const PortInfo& port : schematic.ports) problem.ports.insert(port.name);
    if (schematic.devices.empty()) fail(schematic.name, "the schematic holds no devices");

    for (const Mosfet& m : schematic.devices) {
        const std::string where =
            schematic.file + ":" + std::to_string(m.line) + ": " + m.name + " w=" + decimal(m.w) + "u";
        const Coord limit = m.is_pmos() ? t.pmos_finger_max() : t.nmos_finger_max();
        const double total = m.w * 1000.0;
        if (!(total > 0) || total > static_cast<double>(limit) * t.placer.max_fingers)
            throw DeviceError(where + " is wider than " + std::to_string(t.placer.max_fingers) + " fingers of " +
                              std::to_string(limit) + " nm");
        int count = m.ng;
        while (total / count > static_cast<double>(limit) + 1e-6) ++count;
        if (count > t.placer.max_fingers)
            throw DeviceError(where + " ng=" + std::to_string(m.ng) + " needs more than " +
                              std::to_string(t.placer.max_fingers) + " fingers");
        const double each = total / count;
        const Coord width = std::llround(each);
        if (std::fabs(each - width) > 1e-6 || width % t.grid != 0)
            throw DeviceError(where + " folds into " + std::to_string(count) + (count > 1 ? " fingers" : " finger") +
                              " of " + decimal(each) + " nm, off the " + std::to_string(t.grid) +
                              " nm manufacturing grid");
        for (int k = 0; k < count; ++k)
            problem.fingers.push_back({m.name, k, m.is_pmos(), m.gate, m.source, m.drain, width});
    }
    return problem;
}

// Z3 MODEL
// Columns are numbered from the left and the used ones form a prefix. Positions and the width are in
// grid steps, so that no optimum can fall between two grid points.
struct Placer::Model {
    z3::context ctx;
    Coord grid = 0, site = 0;
    std::vector<z3::expr> column, flip, gate_x, pad_x, used, gate_net;
    z3::expr width;
    z3::expr unbroken;  // with `series`, every series net is one diffusion shared by its two fingers
    z3::expr_vector rules;
    int fingers = 0;

    z3::expr value(Coord v) { return ctx.int_val(static_cast<int64_t>(v)); }

    z3::expr apart(const z3::expr& a, const z3::expr& b, Coord least) {
        return a - b >= value(least) || b - a >= value(least);
    }

    // Every expression made in the context can change the order in which z3 finds placements, so the series
    // rule is made only where it is used
    Model(const Template& t, const PlacementProblem& problem, bool series = false)
        : width(ctx.int_const("width")), unbroken(ctx.bool_val(true)), rules(ctx) {
        const Steps lengths = steps(t, problem.cell);
        const Pitches& p = lengths.pitch;
        grid = t.grid;
        site = lengths.site;
        const std::vector<Finger>& list = problem.fingers;
        fingers = static_cast<int>(list.size());
        const int columns = fingers;

        std::map<std::string, int> net_id;
        auto id = [&](const std::string& net) {
            return net_id.emplace(net, static_cast<int>(net_id.size())).first->second;
        };
        for (int f = 0; f < fingers; ++f) {
            column.push_back(ctx.int_const(("column_" + std::to_string(f)).c_str()));
            flip.push_back(ctx.bool_const(("flip_" + std::to_string(f)).c_str()));
        }
        for (int c = 0; c < columns; ++c) {
            gate_x.push_back(ctx.int_const(("gate_x_" + std::to_string(c)).c_str()));
            pad_x.push_back(ctx.int_const(("pad_x_" + std::to_string(c)).c_str()));
            used.push_back(ctx.bool_const(("used_" + std::to_string(c)).c_str()));
            gate_net.push_back(ctx.int_const(("gate_net_" + std::to_string(c)).c_str()));
        }

        // COLUMNS
        for (int f = 0; f < fingers; ++f) rules.push_back(column[f] >= 0 && column[f] < columns);
        for (int c = 0; c < columns; ++c) {
            z3::expr_vector holders(ctx);
            for (int f = 0; f < fingers; ++f) {
                holders.push_back(column[f] == c);
                rules.push_back(z3::implies(column[f] == c, gate_net[c] == id(list[f].gate)));
            }
            rules.push_back(used[c] == z3::mk_or(holders));
            if (c + 1 < columns) rules.push_back(z3::implies(used[c + 1], used[c]));
            rules.push_back(z3::implies(!used[c], gate_x[c] == 0 && pad_x[c] == 0));
        }

        // One finger of each row per column, and a shared poly only on one gate net
        for (int f = 0; f < fingers; ++f)
            for (int g = f + 1; g < fingers; ++g)
                if (list[f].pmos == list[g].pmos || list[f].gate != list[g].gate)
                    rules.push_back(column[f] != column[g]);

        // EDGES AND ADJACENT COLUMNS
        for (int c = 0; c < columns; ++c) {
            rules.push_back(z3::implies(
                used[c], gate_x[c] >= value(p.edge) && gate_x[c] <= width - value(p.edge) &&
                             pad_x[c] >= value(p.pad_edge) && pad_x[c] <= width - value(p.pad_edge) &&
                             pad_x[c] - gate_x[c] <= value(p.pad_offset) &&
                             gate_x[c] - pad_x[c] <= value(p.pad_offset)));
            if (c + 1 < columns)
                rules.push_back(z3::implies(
                    used[c + 1], gate_x[c + 1] - gate_x[c] >=
                                     z3::ite(gate_net[c] == gate_net[c + 1], value(p.same_gate),
                                             value(p.different_gate))));
        }

        // PADS
        for (int c = 0; c < columns; ++c)
            for (int d = 0; d < columns; ++d) {
                if (c == d) continue;
                rules.push_back(z3::implies(used[c] && used[d], apart(pad_x[c], gate_x[d], p.pad_to_line)));
                if (c < d) rules.push_back(z3::implies(used[c] && used[d], apart(pad_x[c], pad_x[d], p.pad_to_pad)));
            }

        // ROW NEIGHBOURS
        std::map<std::string, z3::expr_vector> shares;  // per series net, the ways its fingers share it
        std::vector<z3::expr> x;
        for (int f = 0; f < fingers; ++f) {
            x.push_back(ctx.int_const(("finger_x_" + std::to_string(f)).c_str()));
            for (int c = 0; c < columns; ++c) rules.push_back(z3::implies(column[f] == c, x[f] == gate_x[c]));
        }
        for (int f = 0; f < fingers; ++f) {
            for (int g = 0; g < fingers; ++g) {
                if (f == g || list[f].pmos != list[g].pmos) continue;
                z3::expr_vector between(ctx);
                for (int h = 0; h < fingers; ++h)
                    if (h != f && h != g && list[h].pmos == list[f].pmos)
                        between.push_back(column[f] < column[h] && column[h] < column[g]);
                const z3::expr neighbours = column[f] < column[g] && !z3::mk_or(between);

                // The facing terminals: the right one of f and the left one of g
                const Finger& a = list[f];
                const Finger& b = list[g];
                const z3::expr right = z3::ite(flip[f], value(id(a.source)), value(id(a.drain)));
                const z3::expr left = z3::ite(flip[g], value(id(b.drain)), value(id(b.source)));
                auto need = [&](const std::string& net) {
                    if (!problem.uncontacted(net)) return p.contacted;
                    return a.gate == b.gate ? p.same_gate : p.different_gate;
                };
                const z3::expr share_need = z3::ite(flip[f], value(need(a.source)), value(need(a.drain)));
                const z3::expr shared = column[g] == column[f] + 1 && right == left;
                for (const std::string& net : {a.source, a.drain})
                    if (series && problem.uncontacted(net) && (b.source == net || b.drain == net))
                        shares.try_emplace(net, ctx).first->second.push_back(neighbours && shared && right == value(id(net)));
                rules.push_back(z3::implies(neighbours && shared, x[g] - x[f] >= share_need));
                rules.push_back(z3::implies(neighbours && !shared, x[g] - x[f] >= value(p.diffusion_break)));
            }
        }
        for (const auto& [net, ways] : shares) unbroken = unbroken && z3::mk_or(ways);
    }

    void tune(z3::params& params, const Template& t) {
        params.set("rlimit", static_cast<unsigned>(t.placer.rlimit));
        params.set("random_seed", static_cast<unsigned>(t.placer.seed));
    }

    z3::solver checker(const Template& t) {
        z3::solver solver(ctx);
        z3::params params(ctx);
        tune(params, t);
        solver.set(params);
        solver.add(rules);
        return solver;
    }

    Placement read(const z3::model& m, int sites) {
        Placement placement;
        placement.sites = sites;
        int count = 0;
        for (int f = 0; f < fingers; ++f) {
            placement.column.push_back(m.eval(column[f], true).get_numeral_int());
            placement.flip.push_back(m.eval(flip[f], true).is_true());
            count = std::max(count, placement.column.back() + 1);
        }
        for (int c = 0; c < count; ++c) {
            placement.gate_x.push_back(m.eval(gate_x[c], true).get_numeral_int64() * grid);
            placement.pad_x.push_back(m.eval(pad_x[c], true).get_numeral_int64() * grid);
        }
        return placement;
    }

    z3::expr same_choice(const Placement& placement) {
        z3::expr_vector terms(ctx);
        for (int f = 0; f < fingers; ++f) {
            terms.push_back(column[f] == placement.column[f]);
            terms.push_back(placement.flip[f] ? flip[f] : !flip[f]);
        }
        return z3::mk_and(terms);
    }

    z3::expr sites_wide(int sites) { return width == value(sites * site); }

    z3::expr same_columns(const Placement& placement) {
        z3::expr_vector terms(ctx);
        for (int f = 0; f < fingers; ++f) terms.push_back(column[f] == placement.column[f]);
        return z3::mk_and(terms);
    }

    // Which side of its gate each used column's pad lies on
    z3::expr same_sides(const Placement& placement) {
        z3::expr_vector terms(ctx);
        for (int c = 0; c < placement.columns(); ++c) {
            const z3::expr right = pad_x[c] >= gate_x[c];
            terms.push_back(placement.pad_x[c] >= placement.gate_x[c] ? right : !right);
        }
        return z3::mk_and(terms);
    }
};

namespace {

// The same columns in the opposite order
Placement mirrored(const Placement& placement) {
    Placement mirror = placement;
    for (int& column : mirror.column) column = placement.columns() - 1 - column;
    return mirror;
}

}  // namespace

Placer::Placer(const Template& tmpl, const PlacementProblem& problem) : tmpl_(tmpl), problem_(problem) {}

Placer::~Placer() = default;

namespace {

long long rlimit_count(const z3::stats& stats) {
    for (unsigned k = 0; k < stats.size(); ++k)
        if (stats.key(k) == "rlimit count")
            return stats.is_uint(k) ? static_cast<long long>(stats.uint_value(k))
                                    : static_cast<long long>(stats.double_value(k));
    return 0;
}

int sites_lower_bound(const Template& t, const PlacementProblem& problem) {
    const Pitches p = pitches(t);
    int nmos = 0, pmos = 0;
    for (const Finger& f : problem.fingers) (f.pmos ? pmos : nmos) += 1;
    const Coord least = 2 * p.edge + (std::max(nmos, pmos) - 1) * p.same_gate;
    return static_cast<int>((least + t.site_width - 1) / t.site_width);
}

}  // namespace

Solve Placer::minimum() {
    Model model(tmpl_, problem_);
    z3::solver solver = model.checker(tmpl_);

    // The rlimit param bounds each check. Each width is refuted before the next one is tried, so the first
    // that holds is the least.
    const int widest = sites_lower_bound(tmpl_, problem_) +
                       static_cast<int>((model.fingers * pitches(tmpl_).diffusion_break) / tmpl_.site_width) + 1;
    Solve result;
    for (int sites = sites_lower_bound(tmpl_, problem_); sites <= widest; ++sites) {
        solver.push();
        solver.add(model.sites_wide(sites));
        const z3::check_result answer = solver.check();
        result.rlimit = rlimit_count(solver.statistics());  // counted from the solver's start
        solver.pop();
        if (answer == z3::unknown)
            fail(problem_.cell, "z3 gave no answer at " + std::to_string(sites) + " sites (" +
                                    solver.reason_unknown() + ")");
        if (answer == z3::sat) {
            result.sites = sites;
            rlimit_used_ += result.rlimit;
            return result;
        }
    }
    fail(problem_.cell, "no placement fits in " + std::to_string(widest) + " sites");
}

bool Placer::admits(const Placement& placement) {
    Model model(tmpl_, problem_);
    if (static_cast<int>(placement.column.size()) != model.fingers || placement.flip.size() != placement.column.size())
        fail(problem_.cell, "a placement to test must give every finger a column and a flip");
    if (placement.columns() > model.fingers)
        fail(problem_.cell, "a placement to test has more columns than fingers");
    for (Coord x : placement.gate_x)
        if (x % model.grid != 0) return false;

    z3::solver solver = model.checker(tmpl_);
    solver.add(model.sites_wide(placement.sites));
    solver.add(model.same_choice(placement));
    for (int c = 0; c < placement.columns(); ++c)
        solver.add(model.gate_x[c] == model.value(placement.gate_x[c] / model.grid));
    const z3::check_result answer = solver.check();
    rlimit_used_ += rlimit_count(solver.statistics());
    if (answer == z3::unknown) fail(problem_.cell, "z3 gave no answer (" + solver.reason_unknown() + ")");
    return answer == z3::sat;
}

std::vector<Placement> Placer::placements(int sites, int count, bool wider) {
    Model model(tmpl_, problem_, wider);
    z3::params params(model.ctx);
    model.tune(params, tmpl_);
    z3::expr_vector rules = model.rules;
    rules.push_back(model.sites_wide(sites));

    // The solver picks columns, flips and the side of each pad. The optimiser then moves each pad as far
    // from its gate as it can, to its side, and packs the gates to the left, so that equal choices give
    // equal drawings. Column orders come first, each with its mirror blocked, because placements that differ
    // only in flips mostly route alike. When the orders run out, the flips of the orders found are tried.
    //
    // At a width past the least (`wider`), the added sites would all lie at the right side, where no wire
    // needs them. So the optimiser first makes the least distance between neighbouring columns as large as
    // it can. The placements that keep every series net as one shared diffusion come first, each group in
    // the order above, because a series net split by a diffusion break takes two contacts and a wire of
    // its own. At the least width the order is z3's alone.
    z3::solver solver(model.ctx);
    z3::expr gates = model.value(0);
    for (int c = 0; c < model.fingers; ++c) gates = gates + model.gate_x[c];

    // By default the optimiser expands an integer of small range into Booleans, and positions in grid
    // steps have such ranges. That made the packings of INV_X1 about 30 times slower, so elim_01 is
    // turned off.
    z3::params packing(model.ctx);
    model.tune(packing, tmpl_);
    packing.set("elim_01", false);

    // The solver and every optimiser share one rlimit count in the context, so the last reading holds them all
    long long counted = 0;
    std::vector<Placement> found;
    std::vector<z3::expr> groups{model.unbroken};
    if (wider) groups.push_back(!model.unbroken);
    for (const z3::expr& group : groups) {
        // A copy of an expr_vector shares the vector, so the group's rules go into a new one
        z3::expr_vector within(model.ctx);
        for (const z3::expr& rule : rules) within.push_back(rule);
        if (wider) within.push_back(group);
        auto restart = [&]() {
            counted = std::max(counted, rlimit_count(solver.statistics()));
            solver.reset();
            solver.set(params);
            solver.add(within);
        };
        restart();
        for (const Placement& placement : found) {
            solver.add(!model.same_columns(placement));
            solver.add(!model.same_columns(mirrored(placement)));
        }
        bool orders = true;
        while (static_cast<int>(found.size()) < count) {
            const std::string which =
                "placement " + std::to_string(found.size() + 1) + " at " + std::to_string(sites) + " sites";
            const z3::check_result answer = solver.check();
            if (answer == z3::unknown)
                fail(problem_.cell, "z3 gave no answer for " + which + " (" + solver.reason_unknown() + ")");
            if (answer == z3::unsat && orders) {
                orders = false;
                restart();
                if (found.empty()) break;
                z3::expr_vector known(model.ctx);
                for (const Placement& placement : found) {
                    known.push_back(model.same_columns(placement));
                    known.push_back(model.same_columns(mirrored(placement)));
                    solver.add(!model.same_choice(placement));
                }
                solver.add(z3::mk_or(known));
                continue;
            }
            if (answer == z3::unsat) break;
            const Placement choice = model.read(solver.get_model(), sites);

            z3::optimize optimize(model.ctx);
            optimize.set(packing);
            optimize.add(within);
            optimize.add(model.same_choice(choice));
            optimize.add(model.same_sides(choice));
            if (wider && choice.columns() > 1) {
                const z3::expr least_gap = model.ctx.int_const("least_gap");
                for (int c = 0; c + 1 < choice.columns(); ++c)
                    optimize.add(least_gap <= model.gate_x[c + 1] - model.gate_x[c]);
                optimize.maximize(least_gap);
            }
            z3::expr offsets = model.value(0);
            for (int c = 0; c < choice.columns(); ++c) {
                const z3::expr offset = model.pad_x[c] - model.gate_x[c];
                offsets = offsets + (choice.pad_x[c] >= choice.gate_x[c] ? -offset : offset);
            }
            optimize.minimize(offsets);
            optimize.minimize(gates);
            const z3::check_result packed = optimize.check();
            counted = std::max(counted, rlimit_count(optimize.statistics()));
            if (packed != z3::sat)
                fail(problem_.cell, "z3 could not pack " + which + " (" +
                                        std::string(Z3_optimize_get_reason_unknown(model.ctx, optimize)) + ")");
            found.push_back(model.read(optimize.get_model(), sites));
            if (orders) {
                solver.add(!model.same_columns(choice));
                solver.add(!model.same_columns(mirrored(choice)));
            } else {
                solver.add(!model.same_choice(choice));
            }
        }
    }
    rlimit_used_ += std::max(counted, rlimit_count(solver.statistics()));
    return found;
}

}  // namespace pix
