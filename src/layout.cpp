#include "layout.hpp"

#include <algorithm>
#include <cstdlib>
#include <limits>
#include <map>
#include <set>

#include "access.hpp"
#include "route.hpp"

namespace pix {

namespace {

constexpr Coord unbounded = std::numeric_limits<Coord>::max() / 4;

// A placement that cannot be drawn or routed, so the next one is tried
class Rejected : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

[[noreturn]] void fail(const CellSource& source, const std::string& what) {
    throw LayoutError(source.path + ": " + what);
}

Coord floor_to(Coord value, Coord grid) {
    Coord q = value / grid;
    if (value % grid != 0 && value < 0) --q;
    return q * grid;
}

// A column of contacts centred in [lo, hi], as many as fit at Cnt.a plus Cnt.b pitch
std::vector<std::pair<Coord, Coord>> contact_stack(Coord lo, Coord hi, const Rules& r, Coord grid) {
    std::vector<std::pair<Coord, Coord>> spans;
    if (hi - lo < r.cnt_a) return spans;
    const Coord pitch = r.cnt_a + r.cnt_b;
    const Coord count = (hi - lo + r.cnt_b) / pitch;
    const Coord stack = count * r.cnt_a + (count - 1) * r.cnt_b;
    const Coord start = lo + floor_to((hi - lo - stack) / 2, grid);
    for (Coord k = 0; k < count; ++k) spans.push_back({start + k * pitch, start + k * pitch + r.cnt_a});
    return spans;
}

// Metal1 half width of a Via1 landing, across the wire
Coord via_side(const Template& t) { return t.rules.v1_a / 2 + t.rules.v1_c; }

// Left edge of the contact centred between two gates that share a contacted diffusion
Coord shared_contact_x0(const Template& t, Coord left_gate, Coord right_gate) {
    return floor_to((left_gate + right_gate) / 2 - t.rules.cnt_a / 2, t.grid);
}

struct Builder {
    const Template& t;
    const Subckt& sch;
    const CellSource& src;
    CellLayout cell;
    std::string power, ground;
    int metal2_shapes = 0;  // drawn by the router
    long long wiring = 0;   // area the router drew on Metal1 and Metal2, nm2

    Builder(const Template& tmpl, const Subckt& schematic, const CellSource& source)
        : t(tmpl), sch(schematic), src(source) {}

    void add(const std::string& layer, Rect box, const std::string& net = "") {
        cell.shapes.push_back({layer, box, net});
    }

    std::vector<Rect> metal1_of(const std::string& net) const {
        std::vector<Rect> boxes;
        for (const Shape& s : cell.shapes)
            if (s.layer == "Metal1" && s.net == net) boxes.push_back(s.box);
        return boxes;
    }

    void ports() {
        if (src.name != sch.name) fail(src, "cell " + src.name + " but the schematic holds " + sch.name);
        std::set<std::string> port_names;
        for (const PortInfo& port : sch.ports) {
            port_names.insert(port.name);
            const PinSource* pin = src.pin(port.name);
            if (!pin) fail(src, "port " + port.name + " of the schematic has no entry in [pins]");
            static const std::map<std::string, char> letter{
                {"input", 'I'}, {"output", 'O'}, {"inout", 'B'}, {"power", 'B'}, {"ground", 'B'}};
            if (letter.at(pin->kind) != port.direction)
                fail(src, "pin " + port.name + " is " + pin->kind + " but *.PININFO gives " + port.direction);
            Pin p;
            p.name = port.name;
            if (pin->kind == "power" || pin->kind == "ground") {
                p.direction = "INOUT";
                p.use = pin->kind == "power" ? "POWER" : "GROUND";
                std::string& slot = pin->kind == "power" ? power : ground;
                if (!slot.empty()) fail(src, "more than one " + pin->kind + " pin");
                slot = port.name;
            } else {
                p.direction = pin->kind == "input" ? "INPUT" : pin->kind == "output" ? "OUTPUT" : "INOUT";
                p.use = "SIGNAL";
            }
            cell.pins.push_back(p);
        }
        for (const PinSource& pin : src.pins)
            if (!port_names.count(pin.name)) fail(src, "pin " + pin.name + " is not a port of the schematic");
        if (power.empty() || ground.empty()) fail(src, "a cell needs one power and one ground pin");
    }

    void frame() {
        const Coord w = cell.width, h = cell.height, rail = t.rail_width / 2;
        add("Metal1", {0, -rail, w, rail}, ground);
        add("Metal1", {0, h - rail, w, h + rail}, power);
        add("NWell", {-t.nwell_overhang, t.well_split, w + t.nwell_overhang, h + t.nwell_overhang});
        add("DigiBnd", {0, 0, w, h});
        add("prBoundary", {0, 0, w, h});
    }

    void tap() {
        const Rules& r = t.rules;
        const TapRules& tap = t.tap;
        const Coord w = cell.width, h = cell.height;

        // NWELL TIE
        const Rect ntie{tap.ntie_side, h - tap.ntie_top - tap.ntie_height, w - tap.ntie_side, h - tap.ntie_top};
        add("Activ", ntie);
        const Coord ny0 = ntie.y0 + r.cnt_c;
        const auto ncolumns = contact_stack(ntie.x0 + r.cnt_c, ntie.x1 - r.cnt_c, r, t.grid);
        if (ncolumns.empty() || ny0 + r.cnt_a > ntie.y1 - r.cnt_c) fail(src, "the NWell tie holds no contact");
        for (const auto& [x0, x1] : ncolumns) add("Cont", {x0, ny0, x1, ny0 + r.cnt_a});
        add("Metal1", {ncolumns.front().first - r.m1_c1, ny0, ncolumns.back().second + r.m1_c1, h}, power);

        // SUBSTRATE TIE
        const Rect psd{tap.psd_inset, tap.psd_inset, w - tap.psd_inset, tap.psd_top};
        const Rect ptie{psd.x0 + tap.psd_c1, psd.y0 + tap.psd_c1, psd.x1 - tap.psd_c1, psd.y1 - tap.psd_c1};
        add("pSD", psd);
        add("Activ", ptie);
        const auto pcolumns = contact_stack(ptie.x0 + r.cnt_c, ptie.x1 - r.cnt_c, r, t.grid);
        const auto prows = contact_stack(ptie.y0 + r.cnt_c, ptie.y1 - r.cnt_c, r, t.grid);
        if (pcolumns.empty() || prows.empty()) fail(src, "the substrate tie holds no contact");
        for (const auto& [x0, x1] : pcolumns)
            for (const auto& [y0, y1] : prows) add("Cont", {x0, y0, x1, y1});
        add("Metal1", {pcolumns.front().first, 0, pcolumns.back().second, prows.back().second + r.m1_c1}, ground);
    }

    // PLACED DEVICES
    // One contact column of a row, between two fingers or at the end of one
    struct ContactColumn {
        bool pmos = false;
        std::string net;
        Coord x0 = 0;
        Coord band0 = 0, band1 = 0;  // Activ both fingers cover
    };

    std::pair<Coord, Coord> band(const Finger& f) const {
        return f.pmos ? std::make_pair(t.pmos_activ_top - f.width, t.pmos_activ_top)
                      : std::make_pair(t.nmos_activ_bottom, t.nmos_activ_bottom + f.width);
    }

    std::vector<std::pair<Rect, std::string>> gate_contacts;
    std::vector<Station> stations;  // contact columns and pads, where routing may land

    void logic(const PlacementProblem& problem, const Placement& placement, bool routed) {
        const Rules& r = t.rules;
        const Coord w = cell.width, h = cell.height, gl = t.gate_length;
        add("pSD", {-t.psd_overhang, t.well_split, w + t.psd_overhang, h + t.psd_overhang});

        // ROWS
        std::vector<ContactColumn> contacts;
        std::vector<bool> column_nmos(placement.columns()), column_pmos(placement.columns());
        for (bool pmos : {false, true}) {
            std::vector<int> row;
            for (int f = 0; f < static_cast<int>(problem.fingers.size()); ++f)
                if (problem.fingers[f].pmos == pmos) row.push_back(f);
            std::sort(row.begin(), row.end(), [&](int a, int b) { return placement.column[a] < placement.column[b]; });

            for (size_t i = 0; i < row.size(); ++i) {
                const Finger& f = problem.fingers[row[i]];
                const int col = placement.column[row[i]];
                (pmos ? column_pmos : column_nmos)[col] = true;
                const Coord x = placement.gate_x[col];
                const std::string left = placement.flip[row[i]] ? f.drain : f.source;
                const std::string right = placement.flip[row[i]] ? f.source : f.drain;
                const auto [y0, y1] = band(f);
                if (pmos ? (left == ground || right == ground) : (left == power || right == power))
                    fail(src, "a supply net sits in the wrong row");

                // A finger wider than its neighbour keeps Gat.d from the neighbour's gate line, which runs past
                // the narrower Activ, and only their common band reaches the shared diffusion.
                Coord full_left = 0, full_right = 0;
                auto narrower = [&](const Finger& other, Coord other_x, Coord edge, Coord& full, bool to_left) {
                    const auto [o0, o1] = band(other);
                    full = edge;
                    if (o0 <= y0 && y1 <= o1) return;
                    full = to_left ? std::max(edge, other_x + gl / 2 + r.gat_d) : std::min(edge, other_x - gl / 2 - r.gat_d);
                    const Coord c0 = std::max(y0, o0), c1 = std::min(y1, o1);
                    const Rect common = to_left ? Rect{edge, c0, full, c1} : Rect{full, c0, edge, c1};
                    if (!common.empty()) add("Activ", common);
                };

                // left side
                Coord x_left;
                bool shared_left = false;
                if (i > 0) {
                    const int prev = row[i - 1];
                    const Finger& p = problem.fingers[prev];
                    const std::string prev_right = placement.flip[prev] ? p.source : p.drain;
                    shared_left = placement.column[prev] + 1 == col && prev_right == left;
                    if (shared_left) {
                        const Coord px = placement.gate_x[placement.column[prev]];
                        if (problem.uncontacted(left)) {
                            x_left = px + gl / 2;
                        } else {
                            const Coord x0 = shared_contact_x0(t, px, x);
                            x_left = x0 - r.cnt_c;
                            const auto [p0, p1] = band(p);
                            contacts.push_back({pmos, left, x0, std::max(y0, p0), std::min(y1, p1)});
                        }
                        narrower(p, px, x_left, full_left, true);
                    }
                }
                if (!shared_left) {
                    const Coord x0 = x - gl / 2 - r.cnt_f - r.cnt_a;
                    x_left = full_left = x0 - r.cnt_c;
                    contacts.push_back({pmos, left, x0, y0, y1});
                }

                // right side
                Coord x_right;
                bool shared_right = false;
                if (i + 1 < row.size()) {
                    const int next = row[i + 1];
                    const Finger& n = problem.fingers[next];
                    const std::string next_left = placement.flip[next] ? n.drain : n.source;
                    shared_right = placement.column[next] == col + 1 && next_left == right;
                    if (shared_right) {
                        const Coord nx = placement.gate_x[placement.column[next]];
                        x_right = problem.uncontacted(right) ? nx - gl / 2
                                                             : shared_contact_x0(t, x, nx) + r.cnt_a + r.cnt_c;
                        narrower(n, nx, x_right, full_right, false);
                    }
                }
                if (!shared_right) {
                    const Coord x0 = x + gl / 2 + r.cnt_f;
                    x_right = full_right = x0 + r.cnt_a + r.cnt_c;
                    contacts.push_back({pmos, right, x0, y0, y1});
                }
                add("Activ", {full_left, y0, full_right, y1});
            }
        }

        // GATES AND PADS
        std::vector<Rect> polys;
        const Coord pad_y0 = t.contact_row_y - t.pad / 2, pad_y1 = t.contact_row_y + t.pad / 2;
        for (int c = 0; c < placement.columns(); ++c) {
            std::string net;
            for (size_t f = 0; f < problem.fingers.size(); ++f)
                if (placement.column[f] == c) net = problem.fingers[f].gate;
            const Coord x = placement.gate_x[c], pad_x = placement.pad_x[c];
            const Rect line{x - gl / 2, column_nmos[c] ? t.nmos_activ_bottom - r.gat_c : pad_y0, x + gl / 2,
                            column_pmos[c] ? t.pmos_activ_top + r.gat_c : pad_y1};
            const Rect pad{pad_x - t.pad / 2, pad_y0, pad_x + t.pad / 2, pad_y1};
            if (pad.x0 < t.edge_gatpoly || pad.x1 > w - t.edge_gatpoly || line.x0 < t.edge_gatpoly ||
                line.x1 > w - t.edge_gatpoly)
                fail(src, "column " + std::to_string(c) + ": poly too near the cell side");
            for (size_t j = 0; j < polys.size(); ++j)
                if (gap(pad, polys[j]) < r.gat_b || gap(line, polys[j]) < r.gat_b)
                    fail(src, "column " + std::to_string(c) + ": poly closer than Gat.b to column " +
                                  std::to_string(j / 2));
            polys.push_back(line);
            polys.push_back(pad);
            add("GatPoly", line);
            add("GatPoly", pad);
            const Coord half = r.cnt_a / 2;
            const Rect contact{pad_x - half, t.contact_row_y - half, pad_x + half, t.contact_row_y + half};
            add("Cont", contact);
            gate_contacts.push_back({contact, net});
        }

        // DIFFUSION CONTACTS AND STRAPS
        const Coord rail_top = t.rail_width / 2;
        const Coord landing = via_side(t);
        const Coord row_low = t.contact_row_y - landing - r.m1_b;
        const Coord row_high = t.contact_row_y + landing + r.m1_b;
        std::vector<bool> done(contacts.size());
        for (size_t i = 0; i < contacts.size(); ++i) {
            if (done[i] || contacts[i].pmos) continue;
            done[i] = true;
            const ContactColumn& n = contacts[i];
            const ContactColumn* p = nullptr;
            for (size_t j = 0; j < contacts.size(); ++j)
                if (!done[j] && contacts[j].pmos && contacts[j].x0 == n.x0 && contacts[j].net == n.net) {
                    p = &contacts[j];
                    done[j] = true;
                    break;
                }
            strap(n, p, rail_top, row_low, row_high);
        }
        for (size_t j = 0; j < contacts.size(); ++j)
            if (!done[j]) strap(contacts[j], nullptr, rail_top, row_low, row_high);

        // GATE CONTACT METAL
        // Routing lands on the track through the contact row, so a routed cell covers its gate contacts along
        // x. Unrouted, they are covered along y, the narrower way.
        for (const auto& [contact, net] : gate_contacts) {
            const Rect along_x{contact.x0 - r.m1_c1, contact.y0, contact.x1 + r.m1_c1, contact.y1};
            const Rect along_y{contact.x0, contact.y0 - r.m1_c1, contact.x1, contact.y1 + r.m1_c1};
            add("Metal1", routed ? along_x : along_y, net);
            stations.push_back({(contact.x0 + contact.x1) / 2, along_x.width() / 2});
        }
        if (routed) wire();
    }

    // One strap over an NMOS contact column, joined through the contact row to a PMOS one of the same
    // net at the same x, or over a PMOS column alone. A supply strap stops short of routed Metal1 of other
    // nets on its way to the rail.
    void strap(const ContactColumn& first, const ContactColumn* joined, Coord rail_top, Coord row_low, Coord row_high,
               const std::vector<Shape>& routed = {}) {
        const Rules& r = t.rules;
        const Coord h = cell.height;
        const Coord x0 = first.x0, x1 = x0 + r.cnt_a;
        const size_t start = cell.shapes.size();
        auto stack = [&](const ContactColumn& c, Coord lo, Coord hi) {
            const bool down = c.net == ground && !c.pmos, up = c.net == power && c.pmos;
            for (const Shape& o : routed) {
                if (o.layer != "Metal1" || o.net == c.net || o.box.x0 >= x1 + r.m1_b || o.box.x1 <= x0 - r.m1_b) continue;
                if (down && o.box.y0 < hi) hi = o.box.y0 - r.m1_b;
                if (up && o.box.y1 > lo) lo = o.box.y1 + r.m1_b;
            }
            return contact_stack(std::max(c.band0 + r.cnt_c, lo + r.m1_c1), std::min(c.band1 - r.cnt_c, hi - r.m1_c1), r,
                                 t.grid);
        };
        constexpr Coord open = unbounded;
        auto limits = [&](const ContactColumn& c, bool through) {
            if (!c.pmos) return std::make_pair(c.net == ground ? -open : rail_top + r.m1_b, through ? open : row_low);
            return std::make_pair(through ? -open : row_high, c.net == power ? open : h - rail_top - r.m1_b);
        };
        const auto [lo1, hi1] = limits(first, joined != nullptr);
        const auto spans1 = stack(first, lo1, hi1);
        if (spans1.empty()) throw Rejected("the " + first.net + " diffusion at x " + std::to_string(x0) + " has no room for a contact");
        for (const auto& [y0, y1] : spans1) add("Cont", {x0, y0, x1, y1});
        Coord bottom = spans1.front().first - r.m1_c1, top = spans1.back().second + r.m1_c1;
        if (joined) {
            const auto [lo2, hi2] = limits(*joined, true);
            const auto spans2 = stack(*joined, lo2, hi2);
            if (spans2.empty()) throw Rejected("the " + joined->net + " diffusion at x " + std::to_string(x0) + " has no room for a contact");
            for (const auto& [y0, y1] : spans2) add("Cont", {x0, y0, x1, y1});
            top = spans2.back().second + r.m1_c1;
        }
        Rect box{x0, bottom, x1, top};
        if (first.net == ground) box.y0 = 0;
        if (first.net == power) box.y1 = h;
        widen(box, first.net);
        add("Metal1", box, first.net);
        if (!routed.empty()) return;
        stations.push_back({x0 + r.cnt_a / 2, r.cnt_a / 2});

        // The contact nearest the rail is kept whatever the routing does
        if (joined || (first.net != ground && first.net != power)) return;
        const Coord reach = r.cnt_c + r.cnt_a + r.m1_c1;
        const Rect core = first.pmos ? Rect{x0, first.band1 - reach, x1, h} : Rect{x0, 0, x1, first.band0 + reach};
        supply_straps.push_back({first, start, cell.shapes.size(), core, box});
    }

    struct SupplyStrap {
        ContactColumn column;
        size_t begin, end;  // its contacts and Metal1 in cell.shapes
        Rect core, full;
    };
    std::vector<SupplyStrap> supply_straps;

    void wire() {
        RouteProblem job;
        job.cell = cell.name;
        job.width = cell.width;
        std::set<size_t> straps;
        for (const SupplyStrap& s : supply_straps) {
            for (size_t i = s.begin; i < s.end; ++i) straps.insert(i);
            job.fixed.push_back({"Metal1", s.core, s.column.net});
            job.soft.push_back({"Metal1", s.full, s.column.net});
        }
        for (size_t i = 0; i < cell.shapes.size(); ++i)
            if (cell.shapes[i].layer == "Metal1" && !straps.count(i)) job.fixed.push_back(cell.shapes[i]);
        job.stations = stations;
        for (const Pin& pin : cell.pins)
            if (pin.use == "SIGNAL") job.signals.push_back(pin.name);
        job.supplies = {power, ground};
        try {
            const RouteResult result = route(t, job);
            for (const Shape& shape : result.shapes) {
                if (shape.layer == "Metal2") ++metal2_shapes;
                if (shape.layer != "Via1") wiring += shape.box.width() * shape.box.height();
            }

            // SUPPLY STRAPS CUT BACK
            std::set<size_t> drop;
            const Coord rail_top = t.rail_width / 2;
            for (const SupplyStrap& s : supply_straps) {
                bool crossed = false;
                for (const Shape& o : result.shapes)
                    if (o.layer == "Metal1" && o.net != s.column.net && gap(o.box, s.full) < t.rules.m1_b) crossed = true;
                if (!crossed) continue;
                for (size_t i = s.begin; i < s.end; ++i) drop.insert(i);
                strap(s.column, nullptr, rail_top, 0, 0, result.shapes);
            }
            std::vector<Shape> kept;
            for (size_t i = 0; i < cell.shapes.size(); ++i)
                if (!drop.count(i)) kept.push_back(cell.shapes[i]);
            cell.shapes = kept;
            cell.shapes.insert(cell.shapes.end(), result.shapes.begin(), result.shapes.end());
            check_spacing(t, cell.name, cell.shapes);
        } catch (const RouteError& error) {
            throw Rejected(error.what());
        }
    }

    // A signal strap takes in the Via1 landing of the nearest Metal2 track, where that track runs over it
    void widen(Rect& box, const std::string& net) const {
        if (net == power || net == ground) return;
        const Coord landing = via_side(t);
        const Coord centre = (box.x0 + box.x1) / 2;
        const Coord index = (centre - t.metal2_offset + t.metal2_pitch / 2) / t.metal2_pitch;
        const Coord track = t.metal2_track(static_cast<int>(index));
        if (std::llabs(track - centre) > landing) return;
        box.x0 = std::min(box.x0, track - landing);
        box.x1 = std::max(box.x1, track + landing);
    }

    void pins_and_labels() {
        const Coord w = cell.width, h = cell.height;
        for (Pin& pin : cell.pins) {
            if (pin.use != "SIGNAL") {
                const bool top = pin.use == "POWER";
                const Coord rail = t.rail_width / 2;
                add("Metal1.pin", top ? Rect{0, h - rail, w, h + rail} : Rect{0, -rail, w, rail}, pin.name);
                cell.labels.push_back({"Metal1.text", pin.name, w / 2, top ? h : 0});
                continue;
            }
            const std::vector<Rect> metal = metal1_of(pin.name);
            if (metal.empty()) throw Rejected("pin " + pin.name + " has no Metal1");
            for (const Rect& box : metal) add("Metal1.pin", box, pin.name);
            for (size_t i = 0, n = cell.shapes.size(); i < n; ++i)
                if (cell.shapes[i].layer == "Metal2" && cell.shapes[i].net == pin.name)
                    add("Metal2.pin", cell.shapes[i].box, pin.name);
            pin.access = access_points(cell, t, pin.name);
            if (static_cast<int>(pin.access.size()) < t.min_access_points)
                throw Rejected("pin " + pin.name + " has " + std::to_string(pin.access.size()) +
                               " Metal2 access points, fewer than " + std::to_string(t.min_access_points));
            cell.labels.push_back({"Metal1.text", pin.name, pin.access.front().x, pin.access.front().y});
        }
    }
};


Builder start(const Template& tmpl, const Subckt& schematic, const CellSource& source, Coord width) {
    Builder b(tmpl, schematic, source);
    b.cell.name = source.name;
    b.cell.site = tmpl.site_name;
    b.cell.lef_class = source.kind == "tap" ? "CORE WELLTAP" : "CORE";
    b.cell.width = width;
    b.cell.height = tmpl.height;
    b.ports();
    b.frame();
    return b;
}

PlacementProblem logic_problem(const Template& tmpl, const Subckt& schematic, const CellSource& source) {
    if (source.kind != "logic") fail(source, "cell.kind must be logic for a placed cell");
    if (source.name != schematic.name) fail(source, "cell " + source.name + " but the schematic holds " + schematic.name);
    try {
        return build_problem(tmpl, schematic);
    } catch (const PlaceError& error) {
        fail(source, error.what());
    }
}

}  // namespace

CellLayout build_layout(const Template& tmpl, const Subckt& schematic, const CellSource& source,
                        GenerationReport* report) {
    if (source.kind == "tap") {
        Builder b = start(tmpl, schematic, source, source.sites * tmpl.site_width);
        if (!schematic.devices.empty()) fail(source, "a tap cell holds no devices");
        b.tap();
        try {
            b.pins_and_labels();
        } catch (const Rejected& error) {
            fail(source, error.what());
        }
        return b.cell;
    }
    const PlacementProblem problem = logic_problem(tmpl, schematic, source);
    Placer placer(tmpl, problem);
    GenerationReport local;
    GenerationReport& out = report ? *report : local;
    out.minimum_sites = placer.minimum().sites;

    // ROUTED PLACEMENTS
    std::vector<std::string> reasons;
    for (int sites = out.minimum_sites; sites <= out.minimum_sites + tmpl.placer.extra_sites; ++sites) {
        const std::vector<Placement> placements = placer.placements(sites, tmpl.placer.candidates);
        std::vector<CellLayout> routed;
        std::vector<AccessScore> scores;
        std::vector<int> index;
        for (size_t k = 0; k < placements.size(); ++k) {
            Builder b = start(tmpl, schematic, source, sites * tmpl.site_width);
            try {
                b.logic(problem, placements[k], true);
                b.pins_and_labels();
            } catch (const Rejected& error) {
                // The first failure of each width is enough to show why
                if (reasons.size() < static_cast<size_t>(sites - out.minimum_sites + 1))
                    reasons.push_back("placement " + std::to_string(k + 1) + " of " + std::to_string(sites) +
                                      " sites: " + error.what());
                continue;
            }
            AccessScore score{std::numeric_limits<int>::max(), 0};
            for (const Pin& pin : b.cell.pins)
                if (pin.use == "SIGNAL") {
                    score.worst = std::min(score.worst, static_cast<int>(pin.access.size()));
                    score.total += static_cast<int>(pin.access.size());
                }
            score.metal2 = b.metal2_shapes;
            score.wiring = b.wiring;
            routed.push_back(b.cell);
            scores.push_back(score);
            index.push_back(static_cast<int>(k) + 1);
            if (b.metal2_shapes) ++out.metal2;
        }
        if (routed.empty()) continue;
        const size_t best = keep_best(scores);
        out.sites = sites;
        out.placements = static_cast<int>(placements.size());
        out.routed = static_cast<int>(routed.size());
        out.chosen = index[best];
        out.rlimit = placer.rlimit_used();
        if (source.sites && source.sites != sites)
            fail(source, "comes out in " + std::to_string(sites) + " sites, the cell source gives " +
                             std::to_string(source.sites));
        return routed[best];
    }

    std::string why = reasons.empty() ? "z3 found none" : reasons.front();
    for (size_t k = 1; k < reasons.size(); ++k) why += "; " + reasons[k];
    fail(source, "no placement of " + std::to_string(out.minimum_sites) + " to " +
                     std::to_string(out.minimum_sites + tmpl.placer.extra_sites) + " sites routes: " + why);
}

CellLayout build_placement(const Template& tmpl, const Subckt& schematic, const CellSource& source,
                           GenerationReport* report) {
    const PlacementProblem problem = logic_problem(tmpl, schematic, source);
    Placer placer(tmpl, problem);
    const int sites = placer.minimum().sites;
    const std::vector<Placement> placements = placer.placements(sites, 1);
    if (placements.empty()) fail(source, "z3 found no placement at its own least width");
    Builder b = start(tmpl, schematic, source, sites * tmpl.site_width);
    try {
        b.logic(problem, placements.front(), false);
    } catch (const Rejected& error) {
        fail(source, error.what());
    }
    if (report) {
        report->minimum_sites = report->sites = sites;
        report->rlimit = placer.rlimit_used();
        report->placements = report->chosen = 1;
    }
    return b.cell;
}

}  // namespace pix
